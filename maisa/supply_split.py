"""The held sample's shift under a supply edge, split by the path that the edge takes.

The stage runs ten cycles of a full-scale sample to its periodic steady state, and a 100 mV
edge (50 mV under the corner's supply to 50 mV over it, or the reverse) is placed 1 ns
before P2E of the eleventh. A copy of the stage in the run folder puts each separable path
on its own supply net: the switches' NMOS-gate drivers, the switches' n-wells, the CMFB, and
ota_core with its bias and cascode-well filter. Each path's edge run, and one with every
path moving, is taken against the same deck on a quiet supply at the level before the edge.

With --split, the rest of the stage stays quiet and ota_core is split further: each group
of devices, or each device, is put on its own supply, with its own copy of VBP, VBS, VCP and VRP
that moves with it and a copy of its cascode well's filter. Every copy is a series source
that is zero in the quiet run, so the quiet run is the stage itself.

python3 -m maisa.supply_split [--corners a,b] [--schematic] [-j CORES]
python3 -m maisa.supply_split --split groups|devices|LABEL,LABEL [--corners a,b] [--signs +,-] [--ways rise,fall]

A LABEL is a group, a device of the flat ota_core (x4), a device moved without its
junctions (x4/junctions), or a test capacitor from a net to the moving supply with nothing
else moved (cap:fp1:1e-13).
"""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from maisa import kit
from maisa.kit import ROOT, header, logical_lines, simulate
from maisa.waveform import MeasureError, column, exit_status, load, samples, value_at

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PATHS = ("drivers", "wells", "cmfb", "ota")
TARGETS = {"drivers": 0.05, "wells": 0.05, "cmfb": 0.05, "ota": 0.15, "sum": 0.30}
CELL_PATHS = {"bias": "ota", "ota_core": "ota", "cmfb": "cmfb", "sc_network": "drivers"}
CELLS = ("bias", "cmfb", "switch_sample", "switch_loop", "well_filter")
CYCLES = 11
P2E_FALLS = 96.9e-9
LEAD = 1e-9
STEP = 0.1
FULL_SCALE = 0.4
WRITTEN = "v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(xdut.otp) v(xdut.otn)"
TRACKED = ("vbp", "vbs", "vcp", "vrp")
MOVED = {"vdd": "vdd_split", "vbp": "vbp_split", "vbs": "vbs_split", "vcp": "vcp_split", "vrp": "vrp_split",
         "vnw": "vnw_split"}
GROUPS = ("tail", "sources", "cascodes", "pair_wells", "boost_p", "boost_n", "bias", "parasitics", "other")
NAMED = {"xmain.xmt": "tail", "xmain.xm7": "sources", "xmain.xm8": "sources", "xmain.xm5": "cascodes",
         "xmain.xm6": "cascodes", "xmain.xm1": "pair_wells", "xmain.xm2": "pair_wells"}


def subcircuits(text):
    """name: (ports, body lines), names and ports in lower case."""
    found, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            name = fields[1].lower()
            found[name] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif head == ".ends":
            name = None
        elif name and fields and not line.startswith("*"):
            found[name][1].append(line)
    return found


def instance(line, cells):
    """(name, nets, cell, rest) of a subcircuit call whose cell is known."""
    fields = line.split()
    for index in range(len(fields) - 1, 0, -1):
        cell = fields[index].lower()
        if cell in cells:
            return fields[0], fields[1:index], cell, fields[index + 1:]
    raise MeasureError(f"no known cell in: {line}")


# stage fixture

def stage_fixture(stage, network, switches, ports):
    """The stage and switch cells rewritten so that each path has its own supply net
    (vdd_drivers, vdd_wells, vdd_cmfb, vdd_ota). stage, network: texts of spice/maisa.spice
    and spice/sc_network.spice; switches: cell name to netlist text; ports: cell name to its
    port list. Returns (stage text, switch texts)."""
    top = subcircuits(stage).get("maisa")
    if not top:
        raise MeasureError("no subcircuit maisa in the stage")
    cells = set(ports) | {"sc_network"}
    ports = dict(ports, sc_network=subcircuits(network)["sc_network"][0])
    calls = [instance(line, cells) for line in top[1] if line.lower().startswith("x")]
    users = {}
    for name, nets, cell, _ in calls:
        for net in nets:
            users.setdefault(net.lower(), []).append(cell)
    out, wells = [], False
    for name, nets, cell, rest in calls:
        if cell == "well_filter":
            fed = [user for user in users[nets[ports[cell].index("vnw")].lower()] if user != cell]
            if fed == ["ota_core"]:
                path = "ota"
            elif fed == ["sc_network"]:
                path, wells = "wells", True
            else:
                raise MeasureError(f"well filter {name} feeds {fed}, which is no single path")
        elif cell in CELL_PATHS:
            path = CELL_PATHS[cell]
        else:
            raise MeasureError(f"{name} ({cell}) belongs to no supply path")
        nets = list(nets)
        nets[ports[cell].index("vdd")] = f"vdd_{path}"
        out.append(" ".join([name] + nets + [cell] + rest))
    text = ".subckt maisa " + " ".join(subcircuits(stage)["maisa"][0]) + "\n" + "\n".join(out) + "\n.ends\n"
    return text, {cell: switch_wells(body, wells) for cell, body in switches.items()}


def switch_wells(text, filtered):
    """Switch cell text with its transmission-gate PMOS bodies on vdd_wells, unless the stage
    already feeds them from their own well filter, in which case no body may sit on VDD."""
    out, moved = [], 0
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) > 5 and re.match(r"sky130_fd_pr__pfet", fields[5]) and fields[4].upper() == "VDD" \
                and fields[1].upper() not in ("VDD", "VSS") and fields[3].upper() not in ("VDD", "VSS"):
            if filtered:
                raise MeasureError(f"switch PMOS {fields[0]} still has its body on VDD beside a well filter")
            fields[4] = "vdd_wells"
            line, moved = " ".join(fields), moved + 1
        out.append(line)
    if not filtered and not moved:
        raise MeasureError("no switch PMOS body on VDD to move onto the well path")
    return "\n".join(out) + "\n"


# ota_core as flat device lines

def flatten(text, top="ota_core"):
    """The schematic ota_core as (name, nets, tail) device lines, with nets of the leaves named
    as the extraction names them (xmain_tail for TAIL in xmain)."""
    cells = subcircuits(text)
    ports, body = cells[top]
    devices = []
    for line in body:
        name, nets, cell, _ = instance(line, cells)
        mapping = dict(zip(cells[cell][0], [net.lower() for net in nets]))
        prefix = name.lower()
        for device in cells[cell][1]:
            fields = device.split()
            split = model_index(fields)
            local = [mapping.get(net.lower(), f"{prefix}_{net.lower()}") for net in fields[1:split]]
            devices.append((f"{prefix}.{fields[0].lower()}", local, " ".join(fields[split:])))
    return ports, devices


def model_index(fields):
    if fields[0].lower().startswith("c") and len(fields) >= 4:
        return 3
    for index, field in enumerate(fields[1:], start=1):
        if field.lower().startswith("sky130_fd_pr__"):
            return index
    raise MeasureError(f"no kit model in: {' '.join(fields)}")


def flat_devices(text):
    """(ports, devices) of a flat ota_core: kit devices and capacitors, nets in lower case."""
    cells = subcircuits(text)
    if "ota_core" not in cells:
        raise MeasureError("no subcircuit ota_core")
    ports, body = cells["ota_core"]
    devices = []
    for line in body:
        fields = line.split()
        if fields[0].lower()[0] not in "xc":
            raise MeasureError(f"unexpected line in the flat ota_core: {line}")
        split = model_index(fields)
        devices.append((fields[0].lower(), [net.lower() for net in fields[1:split]], " ".join(fields[split:])))
    return ports, devices


def signature(nets, tail):
    model = tail.split()[0].lower()
    if len(nets) == 4:
        return model, nets[1], nets[3], frozenset((nets[0], nets[2]))
    return model, frozenset(nets)


def schematic_names(extracted, schematic):
    """Extracted device name to schematic device name, where the connections say so."""
    by_signature = {}
    for name, nets, tail in schematic:
        by_signature.setdefault(signature(nets, tail), []).append(name)
    names = {}
    for name, nets, tail in extracted:
        if name.startswith("x"):
            found = by_signature.get(signature(nets, tail), [])
            if len(found) == 1:
                names[name] = found[0]
    return names


def group_of(name, nets, schematic_name):
    if "vnw" in nets:
        return "cascodes"
    label = schematic_name or name
    if label in NAMED:
        return NAMED[label]
    if label.startswith("xboostp."):
        return "boost_p"
    if label.startswith("xboostn."):
        return "boost_n"
    if label.split(".")[-1].startswith("c"):
        return "parasitics"
    return "other"


def on_supply(nets):
    return any(net in MOVED for net in nets)


def split_core(ports, devices, chosen, bare=(), added=()):
    """Flat ota_core text with the devices in chosen on vdd_split and their own tracking
    copies of VBP, VBS, VCP, VRP and of the cascode well. Devices in bare lose their junctions
    (ad, as, pd, ps), and added holds (net, farads) of capacitors from a net to vdd_split."""
    lines = [".subckt ota_core " + " ".join(ports)]
    for name, nets, tail in devices:
        if name in chosen:
            nets = [MOVED.get(net, net) for net in nets]
        if name in bare:
            tail = re.sub(r"\b(ad|as|pd|ps)=\S+", r"\1=0", tail)
        lines.append(" ".join([name] + nets + [tail]))
    lines += [f"cadded{index} {net} vdd_split {value:.4g}" for index, (net, value) in enumerate(added)]
    lines += [f"e{net}_split {net}_split {net} vdd_split vdd 1" for net in TRACKED]
    lines += ["xwell_moved vdd_split vss vnw_moved well_filter", "xwell_still vdd vss vnw_still well_filter",
              "evnw_split vnw_split vnw vnw_moved vnw_still 1", ".ends"]
    return "\n".join(lines) + "\n"


REFERENCED = ("VBP", "VBS", "VCP", "VRP")


def bias_split(stage_text):
    """The fixture stage with the bias generator alone on vdd_split; each P-referenced output
    reaches the stage less the move, so that only the bias's own tracking error remains."""
    out = []
    for line in stage_text.splitlines():
        fields = line.split()
        if fields and fields[-1].lower() == "bias":
            fields[1] = "vdd_split"
            tracked = [net for net in fields[2:-1] if net.upper() in REFERENCED]
            fields = [field + "_bias" if field in tracked else field for field in fields]
            out.append(" ".join(fields))
            out += [f"e{net}_bias {net} {net}_bias vdd_split vdd_ota -1" for net in tracked]
        else:
            out.append(line)
    if not any(line.startswith("eVBP_bias") for line in out):
        raise MeasureError("no bias generator in the stage")
    return "\n".join(out) + "\n"


# decks

def levels(corner, way):
    supply = kit.CORNERS[corner][1]
    return supply - 0.05 * way, supply + 0.05 * way


def edge_time():
    return (CYCLES - 1) * 100e-9 + P2E_FALLS - LEAD


def pwl(before, after=None):
    if after is None:
        return f"[ 0 {before} 1 {before} ]"
    centre = edge_time()
    return f"[ 0 {before} {centre - 0.5e-9:.4e} {before} {centre + 0.5e-9:.4e} {after} ]"


def deck(corner, sign, way, core, cells, stage, runs, title):
    """runs: (record name, nets that move); the first run must move nothing."""
    before, after = levels(corner, way)
    nets = ("vdd",) + tuple(f"vdd_{path}" for path in PATHS) + ("vdd_split",)
    with open(os.path.join(ROOT, "benches", "stage_load.inc")) as handle:
        load_text = handle.read()
    load_text = re.sub(r"^\.include\s+(\S+)", lambda match: include(stage if match[1] == "spice/maisa.spice"
                                                                     else os.path.join(ROOT, match[1])),
                       load_text, flags=re.M)
    lines = [title, header(corner), ".global " + " ".join(nets[1:])]
    lines += [include(path) for path in [core] + cells]
    lines.append(load_text)
    lines += [f"v{net} {net} 0 pwl(0 {before} 1 {before})" for net in nets]
    lines.append(include(os.path.join(ROOT, "benches", "clocks.inc")))
    high, low = 0.85 + FULL_SCALE / 2 * sign, 0.85 - FULL_SCALE / 2 * sign
    lines += [f"vinp vinp 0 {high:.3f}", f"vinn vinn 0 {low:.3f}", ".control", "set wr_singlescale", "set wr_vecnames"]
    moving = set()
    for record, moved in runs:
        for net in nets:
            if (net in moved) != (net in moving):
                lines.append(f"alter @v{net}[pwl] = " + (pwl(before, after) if net in moved else pwl(before)))
        moving = set(moved)
        lines += [f"tran 0.1n {CYCLES * 100}n", f"wrdata {record}.dat {WRITTEN} " + " ".join(f"v({net})" for net in nets)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def include(path):
    return f".include {path}"


# measurement

def shift(quiet, edged, sign, way, moved, still=()):
    """Held sample of the last cycle in edged less that in quiet, in volts. moved: the supply
    columns that must step by the edge; still: those that must not."""
    held_quiet = samples(quiet)[-1].steady().periodic()
    held_edge = samples(edged)[-1].steady()
    for held in (held_quiet, held_edge):
        if abs(held.vin - FULL_SCALE * sign) > 1e-3:
            raise MeasureError(f"the last sample is {held.vin:+.4f} V, not the {'+' if sign > 0 else '-'}FS sample")
    p2e = held_edge.converted_at
    time = column(edged, "time")
    for name, wanted in [(name, STEP * way) for name in moved] + [(name, 0.0) for name in still]:
        values = column(edged, name)
        step = value_at(time, values, p2e) - value_at(time, values, p2e - LEAD - 1e-9)
        if abs(step - wanted) > 0.005:
            raise MeasureError(f"{name} moves {step * 1e3:+.1f} mV over the edge, not {wanted * 1e3:+.0f} mV")
    if not moved:
        raise MeasureError("no supply column is named as moving")
    return held_edge.held - held_quiet.held


def corner_rows(results):
    """results: (corner, sign, way) to path shifts in volts, with 'whole'. Returns rows with
    the sum of the paths' magnitudes, and the worst sum of each corner."""
    rows, worst = [], {}
    for (corner, sign, way), shifts in results.items():
        missing = [path for path in PATHS + ("whole",) if path not in shifts]
        if missing:
            raise MeasureError(f"{corner}: no shift for {', '.join(missing)}")
        total = sum(abs(shifts[path]) for path in PATHS)
        rows.append((corner, sign, way, shifts, total))
        if corner not in worst or total > worst[corner][0]:
            worst[corner] = (total, sign, way)
    return rows, worst


def mark(value, limit):
    return " *" if abs(value) > limit else ""


def print_table(rows, worst):
    print("| corner | sample | edge | " + " | ".join(PATHS) + " | sum of magnitudes | whole stage |")
    print("|---|---|---|" + "---|" * (len(PATHS) + 2))
    for corner, sign, way, shifts, total in rows:
        cells = [f"{shifts[path] * 1e3:+.3f}{mark(shifts[path] * 1e3, TARGETS[path])}" for path in PATHS]
        print(f"| {corner} | {'+' if sign > 0 else '-'}FS | {'rise' if way > 0 else 'fall'} | " + " | ".join(cells)
              + f" | {total * 1e3:.3f}{mark(total * 1e3, TARGETS['sum'])} | {shifts['whole'] * 1e3:+.3f} |")
    print("\nshifts in mV on the held differential sample; * over its target "
          + ", ".join(f"{path} {limit} mV" for path, limit in TARGETS.items()))
    print("\n| corner | worst sum (mV) | at |\n|---|---|---|")
    for corner in worst:
        total, sign, way = worst[corner]
        print(f"| {corner} | {total * 1e3:.3f}{mark(total * 1e3, TARGETS['sum'])} | "
              f"{'+' if sign > 0 else '-'}FS, {'rise' if way > 0 else 'fall'} |")


# runs

class Fixture:
    """The rewritten stage and cells in one folder under build/supply_split."""

    def __init__(self, out, schematic):
        self.out = out
        os.makedirs(out, exist_ok=True)
        texts = {cell: read(os.path.join(ROOT, "build", "cells", cell + ".spice")) for cell in CELLS}
        ports = {cell: subcircuits(texts[cell])[cell][0] for cell in CELLS}
        core_path = os.path.join(ROOT, "build", "cells" if schematic else "extracted",
                                 "ota_core.spice" if schematic else "ota_core_merged.spice")
        self.core_text = read(core_path)
        ports["ota_core"] = subcircuits(self.core_text)["ota_core"][0]
        switches = {cell: texts[cell] for cell in ("switch_sample", "switch_loop")}
        stage, switches = stage_fixture(read(os.path.join(ROOT, "spice", "maisa.spice")),
                                        read(os.path.join(ROOT, "spice", "sc_network.spice")), switches, ports)
        self.stage = self.write("maisa.spice", stage)
        self.stage_text = stage
        self.cells = [self.write(f"{cell}.spice", switches[cell]) if cell in switches
                      else os.path.join(ROOT, "build", "cells", cell + ".spice") for cell in CELLS]
        self.core = core_path
        self.schematic = schematic

    def write(self, name, text):
        path = os.path.join(self.out, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


def read(path):
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}: run make netlists layout extracted")
    with open(path) as handle:
        return handle.read()


def case_name(corner, sign, way):
    return f"{corner}_{'pos' if sign > 0 else 'neg'}_{'rise' if way > 0 else 'fall'}"


def path_case(fixture, corner, sign, way):
    folder = os.path.join(fixture.out, case_name(corner, sign, way))
    runs = [("quiet", ())] + [(path, (f"vdd_{path}",)) for path in PATHS]
    runs.append(("whole", ("vdd",) + tuple(f"vdd_{path}" for path in PATHS)))
    kind = "schematic" if fixture.schematic else "extracted"
    simulate(folder, "split", deck(corner, sign, way, fixture.core, fixture.cells, fixture.stage, runs,
                                   f"supply paths at {corner}, {kind} ota_core"))
    quiet = load(os.path.join(folder, "quiet.dat"))
    shifts = {}
    for record, moved in runs[1:]:
        still = [f"v({net})" for net in ("vdd",) + tuple(f"vdd_{path}" for path in PATHS) if net not in moved]
        shifts[record] = shift(quiet, load(os.path.join(folder, record + ".dat")), sign, way,
                               [f"v({net})" for net in moved], still)
    return shifts


def split_case(fixture, corner, sign, way, label, chosen, devices, ports):
    folder = os.path.join(fixture.out, re.sub(r"[^\w.-]", "_", f"{case_name(corner, sign, way)}_{label}"))
    stage, core = fixture.stage, fixture.core
    if label == "bias":
        stage = fixture.write(os.path.join(os.path.basename(folder) + ".maisa.spice"), bias_split(fixture.stage_text))
    else:
        bare = chosen if label.endswith("/junctions") else ()
        added = [(net, float(value)) for _, net, value in [label.split(":")]] if label.startswith("cap:") else ()
        core = fixture.write(os.path.basename(folder) + ".ota_core.spice",
                             split_core(ports, devices, chosen, bare, added))
    runs = [("quiet", ()), ("moved", ("vdd_split",))]
    simulate(folder, "split", deck(corner, sign, way, core, fixture.cells, stage, runs,
                                   f"ota_core split at {corner}: {label}"))
    still = [f"v({net})" for net in ("vdd",) + tuple(f"vdd_{path}" for path in PATHS)]
    return shift(load(os.path.join(folder, "quiet.dat")), load(os.path.join(folder, "moved.dat")), sign, way,
                 ["v(vdd_split)"], still)


def core_devices(fixture):
    """(ports, devices, schematic name of each device, group of each device)."""
    schematic_ports, schematic = flatten(read(os.path.join(ROOT, "build", "cells", "ota_core.spice")))
    if fixture.schematic:
        ports, devices = schematic_ports, schematic
        names = {name: name for name, _, _ in devices}
    else:
        ports, devices = flat_devices(fixture.core_text)
        names = schematic_names(devices, schematic)
    groups = {name: group_of(name, nets, names.get(name)) for name, nets, _ in devices}
    return ports, devices, names, groups


def run_paths(arguments, fixture):
    cases = [(corner, sign, way) for corner in arguments.corners for sign in arguments.signs for way in arguments.ways]
    with ThreadPoolExecutor(max_workers=arguments.cores) as pool:
        futures = {case: pool.submit(path_case, fixture, *case) for case in cases}
        results = {case: future.result() for case, future in futures.items()}
    rows, worst = corner_rows(results)
    print_table(rows, worst)


def chosen_by(label, supplied, groups, devices):
    """(label, devices moved) for a group, a device, a device with /junctions (moved without
    its junctions), or cap:NET:FARADS (only a capacitor from NET to the moving supply)."""
    name = label.split("/")[0]
    if label.startswith("cap:"):
        fields = label.split(":")
        if len(fields) != 3 or not any(fields[1] in nets for _, nets, _ in devices):
            raise MeasureError(f"{label}: not cap:NET:FARADS on a net of ota_core")
        float(fields[2])
        return label, set()
    if label not in (name, name + "/junctions") or (name not in supplied and name not in GROUPS):
        raise MeasureError(f"no device or group on the supply named {label}")
    return label, {item for item in supplied if groups[item] == name} if name in GROUPS else {name}


def run_split(arguments, fixture):
    ports, devices, names, groups = core_devices(fixture)
    supplied = {name for name, nets, _ in devices if on_supply(nets)}
    if arguments.split == "groups":
        jobs = [(group, {name for name in supplied if groups[name] == group}) for group in GROUPS]
    elif arguments.split == "devices":
        transistors = [name for name in supplied if not name.split(".")[-1].startswith("c")]
        jobs = [(name, {name}) for name in sorted(transistors, key=lambda item: (groups[item], item))]
    else:
        jobs = [chosen_by(label, supplied, groups, devices) for label in arguments.split.split(",") if label]
    for label, chosen in jobs:
        if not chosen and label != "bias" and not label.startswith("cap:"):
            print(f"{label}: no device on the supply, VBP, VBS, VCP, VRP or the cascode well, not run")
    jobs = [(label, chosen) for label, chosen in jobs if chosen or label == "bias" or label.startswith("cap:")]
    cases = [(corner, sign, way) for corner in arguments.corners for sign in arguments.signs for way in arguments.ways]
    with ThreadPoolExecutor(max_workers=arguments.cores) as pool:
        futures = {(case, label): pool.submit(split_case, fixture, *case, label, chosen, devices, ports)
                   for case in cases for label, chosen in jobs}
        results = {key: future.result() for key, future in futures.items()}
    print("| device or group | group | schematic name | " + " | ".join(case_name(*case) for case in cases) + " |")
    print("|---|---|---|" + "---|" * len(cases))
    for label, chosen in jobs:
        device = label.split("/")[0]
        if label == "bias":
            group, name = "bias", "bias cell"
        elif label.startswith("cap:"):
            group, name = "fixture", "capacitor to the supply"
        elif label in GROUPS:
            group, name = label, f"{len(chosen)} devices"
        else:
            group, name = groups[device], names.get(device, "no match") + (" without junctions" if "/" in label else "")
        cells = [f"{results[(case, label)] * 1e3:+.3f}" for case in cases]
        print(f"| {label} | {group} | {name} | " + " | ".join(cells) + " |")
    print("\nshifts in mV on the held differential sample, the rest of the stage quiet")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m maisa.supply_split")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--signs", default="+,-")
    parser.add_argument("--ways", default="rise,fall")
    parser.add_argument("--schematic", action="store_true", help="the schematic ota_core instead of the extracted one")
    parser.add_argument("--split", help="groups, devices, or a list of groups and devices of ota_core")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    arguments = parser.parse_args(argv)
    arguments.corners = [corner for corner in arguments.corners.split(",") if corner]
    arguments.signs = [{"+": 1, "-": -1}[sign] for sign in arguments.signs.split(",") if sign]
    arguments.ways = [{"rise": 1, "fall": -1}[way] for way in arguments.ways.split(",") if way]
    unknown = [corner for corner in arguments.corners if corner not in kit.CORNERS]
    if unknown or not (arguments.corners and arguments.signs and arguments.ways) or arguments.cores < 1:
        print(f"error: bad corners, signs, ways or cores {' '.join(unknown)}", file=sys.stderr)
        return 2
    kind = "schematic" if arguments.schematic else "extracted"
    out = os.path.join(ROOT, "build", "supply_split", re.sub(r"[^\w.-]", "_", f"{kind}_{arguments.split or 'paths'}")[:80])
    shutil.rmtree(out, ignore_errors=True)
    started = time.time()

    def work():
        fixture = Fixture(out, arguments.schematic)
        print(f"{kind} ota_core, run folders in {os.path.relpath(out, ROOT)}, {arguments.cores} at a time\n", flush=True)
        (run_split if arguments.split else run_paths)(arguments, fixture)
    status = exit_status(work)
    print(f"\nwall time {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
