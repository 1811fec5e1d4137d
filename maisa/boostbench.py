"""Booster loop margins: each booster loop broken at gates on the netlist it is given.

The differential loop of a booster is broken at its input-pair gates, its common-mode
loop at the gates that sense its outputs. A Tian probe goes between the net and the
gates, inside a copy of the booster's subcircuit, and ota_core is run open loop with
the stage is frozen in its amplify phase, so each booster sees its real load and the main loop
closed around it.
"""

import os
import re
import sys

from maisa import loopgain
from maisa.kit import simulate
from maisa.waveform import MeasureError, exit_status

BREAKS = {
    "pm_n_dm_deg": ("boost_n", "xboostn", ("INP", "INN"), "dm"),
    "pm_n_cm_deg": ("boost_n", "xboostn", ("OUTP", "OUTN"), "cm"),
    "pm_p_dm_deg": ("boost_p", "xboostp", ("INP", "INN"), "dm"),
    "pm_p_cm_deg": ("boost_p", "xboostp", ("OUTP", "OUTN"), "cm"),
}

NETWORK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "amplify_network.inc")


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_gates(netlist, subckt, nets, probe):
    """Copy of netlist in which the MOSFET gates on nets inside subckt move to NET_B, behind probe lines."""
    lines = logical_lines(netlist)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(subckt)}(\s|$)", line, re.I)), None)
    if start is None:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise MeasureError(f"subcircuit {subckt} has no .ends")
    ports = lines[start].split()[2:]
    for net in nets:
        if net.upper() not in (port.upper() for port in ports):
            raise MeasureError(f"{subckt} has no port {net}")
    moved = {net.upper(): 0 for net in nets}
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or not fields[0][0] in "xXmM" or not re.search(r"fet", lines[index], re.I):
            continue
        gate = fields[2].upper()
        if gate in moved:
            moved[gate] += 1
            fields[2] = fields[2] + "_B"
            lines[index] = " ".join(fields)
    for net, count in moved.items():
        if count == 0:
            raise MeasureError(f"no transistor gate on {net} in {subckt}")
    lines[end:end] = probe
    return "\n".join(lines) + "\n"


def probe_lines(nets, mode, injection):
    """Tian probe between each net (driver) and its gates (NET_B); injection is 'voltage' or 'current'."""
    first, second = nets
    if mode == "dm":
        voltage, current, phase = (0.5, 0, 180) if injection == "voltage" else (0, 1, 180)
    else:
        voltage, current, phase = (1, 0, 0) if injection == "voltage" else (0, 0.5, 0)
    return [
        f"vprobea {first}_B {first} dc 0 ac {voltage}",
        f"vprobeb {second}_B {second} dc 0 ac {voltage} {phase}",
        f"iprobea 0 {first}_B dc 0 ac {current}",
        f"iprobeb 0 {second}_B dc 0 ac {current} {phase}",
    ]


def deck(header, netlist_path, instance, nets, mode, output):
    first, second = (f"xcore.{instance}.{net.lower()}_b" for net in nets)
    probe_a, probe_b = (f"v.xcore.{instance}.vprobe{side}" for side in "ab")
    if mode == "dm":
        vx = f"v({first}) - v({second})"
        ix = f"(i({probe_a}) - i({probe_b})) / 2"
    else:
        vx = f"(v({first}) + v({second})) / 2"
        ix = f"i({probe_a}) + i({probe_b})"
    return (f"booster loop break\n.include {header}\n.include {netlist_path}\n.include {NETWORK}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nop\nac dec 40 1 100g\n"
            f"let vx = {vx}\nlet ix = {ix}\nwrdata {output} vx ix\n.endc\n.end\n")


def run(folder, header, netlist):
    with open(netlist) as handle:
        text = handle.read()
    results = {}
    for figure, (subckt, instance, nets, mode) in BREAKS.items():
        for injection in ("voltage", "current"):
            name = f"{figure}_{injection[0]}"
            broken = break_gates(text, subckt, nets, probe_lines(nets, mode, injection))
            netlist_path = os.path.join(folder, name + ".spice")
            with open(netlist_path, "w") as handle:
                handle.write(broken)
            simulate(folder, name, deck(header, netlist_path, instance, nets, mode, name + ".dat"))
        margin, crossing = loopgain.margin_from_files(os.path.join(folder, f"{figure}_v.dat"),
                                                      os.path.join(folder, f"{figure}_c.dat"))
        print(f"* {figure}: unity loop gain at {crossing / 1e6:.1f} MHz")
        print(f"{figure} = {margin:.3f}")
        results[figure] = margin
    return results


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    return exit_status(run, folder, header, netlist)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
