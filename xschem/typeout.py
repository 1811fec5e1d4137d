#!/usr/bin/env python3
"""Types out the xschem schematics of bias, boost_n and boost_p from their device tables.

The .sch files it writes are generated: edit a table here and run it again
(python3 xschem/typeout.py), then commit both. Each device is placed on a grid with
a label on every pin and its sizing note beside it.
"""

import os
import sys

FOLDER = os.path.dirname(os.path.abspath(__file__))
FET = ("mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
       "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
       "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

BOOSTER_PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"),
                 ("opin", "OUTN"), ("ipin", "VCM"), ("ipin", "VBN"), ("ipin", "VBP"), ("ipin", "VCN"), ("ipin", "VCP")]

# name, model, W, L, nf, drain (or top plate), gate (or bottom plate), source (or body of a resistor), body, note
CELLS = {
    "boost_n": (BOOSTER_PORTS, [
        ("M1", "pfet_01v8", 96, 1, 12, "TAIL", "VBP", "VDD", "VDD", "4 units, 20 ua into each input"),
        ("M2", "pfet_01v8_lvt", 20, 0.5, 4, "FA", "INP", "TAIL", "TAIL", "lvt, 20 um for less booster noise, l 0.5 for gain"),
        ("M3", "pfet_01v8_lvt", 20, 0.5, 4, "FB", "INN", "TAIL", "TAIL", "lvt, 20 um for less booster noise, l 0.5 for gain"),
        ("M4", "nfet_01v8", 16, 1, 4, "FA", "VBN", "VSS", "VSS", "4 units, input plus 2-unit branch"),
        ("M5", "nfet_01v8", 16, 1, 4, "FB", "VBN", "VSS", "VSS", "4 units, input plus 2-unit branch"),
        ("M6", "nfet_01v8", 8, 0.5, 2, "OUTN", "VCN", "FA", "VSS", "2 units at vcn density"),
        ("M7", "nfet_01v8", 8, 0.5, 2, "OUTP", "VCN", "FB", "VSS", "2 units at vcn density"),
        ("M8", "pfet_01v8", 16, 0.5, 2, "OUTN", "VCP", "PA", "VDD", "2 units at vcp density"),
        ("M9", "pfet_01v8", 16, 0.5, 2, "OUTP", "VCP", "PB", "VDD", "2 units at vcp density"),
        ("M10", "pfet_01v8", 96, 1, 12, "PA", "VBP", "VDD", "VDD", "4 units, branch plus half the cm tail"),
        ("M11", "pfet_01v8", 96, 1, 12, "PB", "VBP", "VDD", "VDD", "4 units, branch plus half the cm tail"),
        ("M12", "nfet_01v8", 16, 1, 4, "CA", "VBN", "VSS", "VSS", "4 units, cm loop gain near 48 db"),
        ("M13", "nfet_01v8", 6, 0.5, 3, "PA", "OUTP", "CA", "VSS", "3 fingers of 2 um, 10 ua"),
        ("M14", "nfet_01v8", 6, 0.5, 3, "PA", "OUTN", "CA", "VSS", "3 fingers of 2 um, 10 ua"),
        ("M15", "nfet_01v8", 10, 0.5, 5, "VDD", "VCM", "CA", "VSS", "5 fingers against 6, offsets the sinks' low-vds deficit"),
        ("M16", "nfet_01v8", 16, 1, 4, "CB", "VBN", "VSS", "VSS", "4 units, cm loop gain near 48 db"),
        ("M17", "nfet_01v8", 6, 0.5, 3, "PB", "OUTP", "CB", "VSS", "3 fingers of 2 um, 10 ua"),
        ("M18", "nfet_01v8", 6, 0.5, 3, "PB", "OUTN", "CB", "VSS", "3 fingers of 2 um, 10 ua"),
        ("M19", "nfet_01v8", 10, 0.5, 5, "VDD", "VCM", "CB", "VSS", "5 fingers against 6, offsets the sinks' low-vds deficit"),
        ("C1", "mim", 3.5, 3.5, 0, "OUTP", "VSS", None, None, "27 ff, ugf 200 to 300 mhz"),
        ("C2", "mim", 3.5, 3.5, 0, "OUTN", "VSS", None, None, "27 ff, ugf 200 to 300 mhz"),
    ], []),
    "boost_p": (BOOSTER_PORTS, [
        ("M1", "nfet_01v8", 16, 1, 4, "TAIL", "VBN", "VSS", "VSS", "4 units, 20 ua into each input"),
        ("M2", "nfet_01v8", 8, 0.5, 2, "FA", "INP", "TAIL", "VSS", "senses vdd - 0.25 v, l 0.5 for gain"),
        ("M3", "nfet_01v8", 8, 0.5, 2, "FB", "INN", "TAIL", "VSS", "senses vdd - 0.25 v, l 0.5 for gain"),
        ("M4", "pfet_01v8", 96, 1, 12, "FA", "VBP", "VDD", "VDD", "4 units, input plus 2-unit branch"),
        ("M5", "pfet_01v8", 96, 1, 12, "FB", "VBP", "VDD", "VDD", "4 units, input plus 2-unit branch"),
        ("M6", "pfet_01v8", 16, 0.5, 2, "OUTN", "VCP", "FA", "VDD", "2 units at vcp density, fold pole near 0.6 ghz"),
        ("M7", "pfet_01v8", 16, 0.5, 2, "OUTP", "VCP", "FB", "VDD", "2 units at vcp density, fold pole near 0.6 ghz"),
        ("M8", "nfet_01v8", 8, 0.5, 2, "OUTN", "VCN", "NA", "VSS", "2 units at vcn density"),
        ("M9", "nfet_01v8", 8, 0.5, 2, "OUTP", "VCN", "NB", "VSS", "2 units at vcn density"),
        ("M10", "nfet_01v8", 16, 1, 4, "NA", "VBN", "VSS", "VSS", "4 units, branch plus half the cm tail"),
        ("M11", "nfet_01v8", 16, 1, 4, "NB", "VBN", "VSS", "VSS", "4 units, branch plus half the cm tail"),
        ("M12", "pfet_01v8", 96, 1, 12, "CA", "VBP", "VDD", "VDD", "4 units, wide sense pair keeps the tail saturated at 1.65 v"),
        ("M13", "pfet_01v8_lvt", 15, 0.5, 3, "NA", "OUTP", "CA", "CA", "lvt, 3 fingers of 5 um, 10 ua"),
        ("M14", "pfet_01v8_lvt", 15, 0.5, 3, "NA", "OUTN", "CA", "CA", "lvt, 3 fingers of 5 um, 10 ua"),
        ("M15", "pfet_01v8_lvt", 30, 0.5, 6, "VSS", "VCM", "CA", "CA", "lvt, twice the sense width"),
        ("M16", "pfet_01v8", 96, 1, 12, "CB", "VBP", "VDD", "VDD", "4 units, wide sense pair keeps the tail saturated at 1.65 v"),
        ("M17", "pfet_01v8_lvt", 15, 0.5, 3, "NB", "OUTP", "CB", "CB", "lvt, 3 fingers of 5 um, 10 ua"),
        ("M18", "pfet_01v8_lvt", 15, 0.5, 3, "NB", "OUTN", "CB", "CB", "lvt, 3 fingers of 5 um, 10 ua"),
        ("M19", "pfet_01v8_lvt", 30, 0.5, 6, "VSS", "VCM", "CB", "CB", "lvt, twice the sense width"),
        ("C1", "mim", 4, 4, 0, "OUTP", "VDD", None, None, "34 ff to vdd, boost loop pm above 53 deg"),
        ("C2", "mim", 4, 4, 0, "OUTN", "VDD", None, None, "34 ff to vdd, boost loop pm above 53 deg"),
    ], []),
    "bias": ([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREF"), ("opin", "VBN"), ("opin", "VBP"),
              ("opin", "VCN"), ("opin", "VCP"), ("opin", "VRN"), ("opin", "VRP")], [
        ("MN1", "nfet_01v8", 4, 1, 1, "NC1", "IREF", "VSS", "VSS", "unit reference sink, runs at the sinks' own drain level"),
        ("MN2", "nfet_01v8", 4, 0.5, 1, "IREF", "VCN", "NC1", "VSS", "reference cascode, same as the vcn replica"),
        ("MNST", "nfet_01v8", 0.42, 1, 1, "IREF", "IREF", "VCN", "VSS", "start-up, lifts vcn if iref has no path, vgs=0 in operation"),
        ("MNB", "nfet_01v8_lvt", 60, 1, 5, "NBD", "VBN", "SN", "VSS", "weak-inversion follower, sn = vbn - vgs tracks vdsat + 0.1 v"),
        ("MNBC", "nfet_01v8_lvt", 16, 0.5, 2, "VDD", "VCN", "NBD", "VSS", "cascode, keeps vdd edges off vbn through the follower"),
        ("MNS", "nfet_01v8", 12, 1, 3, "SN", "VBN", "VSS", "VSS", "three unit sinks under sn"),
        ("MNRC", "nfet_01v8", 4, 0.5, 1, "VCN", "VCN", "SN", "VSS", "vcn replica, 10 ua at 2.5 ua/um"),
        ("MNRR", "nfet_01v8", 2.2, 0.3, 1, "VRN", "VRN", "SN", "VSS", "vrn replica, main cascode density 4.6 ua/um"),
        ("MPFC", "pfet_01v8", 24, 1, 3, "VCN", "VBP", "VDD", "VDD", "unit source into the vcn replica"),
        ("MPFR", "pfet_01v8", 24, 1, 3, "VRN", "VBP", "VDD", "VDD", "unit source into the vrn replica"),
        ("MP1", "pfet_01v8", 24, 1, 3, "PC1", "VBP", "VDD", "VDD", "unit reference source, runs at the sources' own drain level"),
        ("MP2", "pfet_01v8", 8, 0.5, 1, "VBP", "VCP", "PC1", "VDD", "reference cascode, same as the vcp replica"),
        ("MN3", "nfet_01v8", 4, 1, 1, "N3D", "VBN", "VSS", "VSS", "unit sink feeding the pmos reference"),
        ("MN3C", "nfet_01v8", 4, 0.5, 1, "VBP", "VCN", "N3D", "VSS", "cascode, removes 5 % clm error of mn3"),
        ("MPB", "pfet_01v8", 16, 1, 2, "VSS", "GP", "SP", "VDD", "moderate-inversion follower, sp tracks vdd - vdsat - 55 to 80 mv"),
        ("MPS", "pfet_01v8", 72, 1, 9, "SP", "VBP", "VDD", "VDD", "three unit sources over sp"),
        ("MPRC", "pfet_01v8", 8, 0.5, 1, "VCP", "VCP", "SP", "VDD", "vcp replica, 10 ua at 1.25 ua/um"),
        ("MPRR", "pfet_01v8_lvt", 18, 0.5, 2, "VRP", "VRP", "SP", "VDD", "vrp replica, 0.6 ua/um against the cascode 0.76, lifts fp to sp"),
        ("MPG", "pfet_01v8", 8, 2.7, 1, "GP", "GP", "VDD", "VDD", "long diode, sets the follower gate, l trims sp"),
        ("MNFG", "nfet_01v8", 4, 1, 1, "GP", "VBN", "VSS", "VSS", "unit sink for mpg"),
        ("MNW", "nfet_01v8", 12, 1, 3, "GW", "GW", "VSS", "VSS", "third-density diode, vdsat 72 mv at ss_cold"),
        ("MPFW", "pfet_01v8", 24, 1, 3, "GW", "VBP", "VDD", "VDD", "unit source into mnw"),
        ("MN4", "nfet_01v8", 12, 1, 3, "VCP", "GW", "VSS", "VSS", "low-vdsat sink, vcp falls to 0.25 v at ss_cold 1.65 v"),
        ("MN5", "nfet_01v8", 12, 1, 3, "VRP", "GW", "VSS", "VSS", "low-vdsat sink for the vrp replica"),
        ("R1", "res_high_po", 0.35, 5, 0, "IREF", "VBN", "VSS", None, "5 kohm, no dc current, splits iref from the vbn line"),
        ("C1", "mim", 22, 22, 0, "VBN", "VSS", None, None, "1 pf decoupling to the rail of its devices"),
        ("C2", "mim", 22, 22, 0, "VCN", "VSS", None, None, "1 pf decoupling to the rail of its devices"),
        ("C3", "mim", 22, 22, 0, "VRN", "VSS", None, None, "1 pf decoupling to the rail of its devices"),
        ("C4", "mim", 22, 22, 0, "VBP", "VDD", None, None, "1 pf decoupling to the rail of its devices"),
        ("C5", "mim", 22, 22, 0, "VCP", "VDD", None, None, "1 pf decoupling to the rail of its devices"),
        ("C6", "mim", 22, 22, 0, "VRP", "VDD", None, None, "1 pf decoupling to the rail of its devices"),
    ], ["VBN", "VBP", "VCN", "VCP", "VRN", "VRP"]),
}


def schematic(cell):
    ports, devices, wired = CELLS[cell]
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, label) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={label}}}")
    lines.append(f"T {{typed out by typeout.py from its device table}} -400 {len(ports) * 40 + 20} 0 0 0.3 0.3 {{}}")
    count = 0

    def label(x, y, net, right=True):
        nonlocal count
        count += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count} lab={net}}}")

    for index, (name, model, width, length, fingers, first, second, third, body, note) in enumerate(devices):
        x, y = 600 * (index % 4), 240 * (index // 4)
        if model == "mim":
            lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                         f"{{name={name} model=cap_mim_m3_1 W={width} L={length} MF=1 spiceprefix=X}}")
            label(x, y - 30, first)
            label(x, y + 30, second)
        elif model.startswith("res"):
            lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                         f"{{name={name} W={width} L={length} model={model} spiceprefix=X mult=1}}")
            label(x, y - 30, first)
            label(x, y + 30, second)
            label(x - 20, y, third, right=False)
        else:
            lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                         f"{{name={name} L={length} W={width} nf={fingers} {FET} model={model} spiceprefix=X}}")
            top, bottom = (first, third) if model.startswith("n") else (third, first)
            label(x + 20, y - 30, top)
            label(x + 20, y + 30, bottom)
            label(x + 20, y, body)
            label(x - 20, y, second, right=False)
        lines.append(f"T {{{note}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")

    row = 240 * ((len(devices) + 3) // 4) + 100
    for index, net in enumerate(wired):
        x = 200 * index
        lines.append(f"C {{capa.sym}} {x} {row} 0 0 {{name=CW{index + 1} m=1 value=20f lvs_ignore=open}}")
        label(x, row - 30, net)
        label(x, row + 30, "VSS")
    if wired:
        lines.append(f"T {{wire estimates, absent from the lvs netlist}} 0 {row + 60} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv):
    for cell in argv or CELLS:
        with open(os.path.join(FOLDER, cell + ".sch"), "w") as handle:
            handle.write(schematic(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
