"""Booster loop margins: each booster loop broken at device terminals of the flat core.

ota_core is flattened first (the extracted core already is), so the breaks work alike on
the schematic and the extracted netlist. The differential loop of a booster is broken at
the gates on the folding nodes, which only its input pair has. Its common-mode loop is
broken at the gates on its outputs (GN or GP) of the devices that touch neither a main
output nor a folding node, which leaves the main cascodes on those nets alone. A Tian probe
goes between each net and the moved gates, with the stage frozen in its amplify phase, so
each booster sees its real load and the main loop closed around it.
"""

import os
import re
import sys

from maisa import loopgain
from maisa.kit import command_bench, logical_lines, simulate
from maisa.waveform import MeasureError

CORE = "ota_core"
OUTPUTS = ("OUTP", "OUTN")

# figure: gate nets at the core's level, the nets whose devices are never moved, mode
BREAKS = {
    "pm_n_dm_deg": (("FN1", "FN2"), (), "dm"),
    "pm_n_cm_deg": (("GN1", "GN2"), OUTPUTS + ("FN1", "FN2"), "cm"),
    "pm_p_dm_deg": (("FP1", "FP2"), (), "dm"),
    "pm_p_cm_deg": (("GP1", "GP2"), OUTPUTS + ("FP1", "FP2"), "cm"),
}

NETWORK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "amplify_network.inc")


def subcircuits(lines):
    """{name: (ports, body lines, first index, last index)} of every .subckt in lines."""
    found, name = {}, None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if name is not None:
                raise MeasureError(f"subcircuit {fields[1]} opens inside {name}")
            name, ports, first, body = fields[1].lower(), [field for field in fields[2:] if "=" not in field], index, []
        elif head == ".ends":
            if name is None:
                raise MeasureError(".ends with no subcircuit open")
            found[name] = (ports, body, first, index)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return found


def element(line, defined):
    """(kind, name, nodes, rest) of an element line: kind 'x' for a subcircuit call, whose
    model is the first field that names a defined or a kit subcircuit."""
    fields = line.split()
    name = fields[0]
    if name[0] in "xX":
        for index in range(1, len(fields)):
            if fields[index].lower() in defined or fields[index].lower().startswith("sky130_fd_pr__"):
                return "x", name, fields[1:index], fields[index:]
        raise MeasureError(f"{name}: no subcircuit named on its line")
    if name[0] in "cCrRlLvViI":
        return name[0].lower(), name, fields[1:3], fields[3:]
    if name[0] in "mM":
        return "m", name, fields[1:5], fields[5:]
    raise MeasureError(f"{name}: an element the loop breaker does not know")


def flatten(text, top=CORE):
    """The lines of top's subcircuit with every project subcircuit inside it expanded, so that
    the schematic (hierarchical) and the extracted (flat) core look alike. Inner nets of an
    instance X take the name X_NET, as in an extracted netlist."""
    lines = logical_lines(text)
    defined = subcircuits(lines)
    if top not in defined:
        raise MeasureError(f"no subcircuit {top} in the netlist")

    def expand(name, mapping, prefix):
        ports, body, _, _ = defined[name]
        out = []
        for line in body:
            if not line.strip() or line.lstrip()[0] in "*.":
                continue
            kind, element_name, nodes, rest = element(line, defined)
            nodes = [mapping.get(node.upper(), f"{prefix}{node}") for node in nodes]
            model = rest[0].lower() if kind == "x" else ""
            if kind == "x" and model in defined:
                inner_ports = defined[model][0]
                if len(inner_ports) != len(nodes):
                    raise MeasureError(f"{element_name}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                inner = {port.upper(): node for port, node in zip(inner_ports, nodes)}
                out += expand(model, inner, f"{prefix}{element_name.lower()}_")
            else:
                out.append(" ".join([f"{element_name[0]}{prefix}{element_name[1:]}" if prefix else element_name]
                                    + nodes + rest))
        return out

    ports = defined[top][0]
    body = expand(top, {port.upper(): port for port in ports}, "")
    return ports, body


def break_gates(text, gates, keep, probe, top=CORE):
    """The netlist with top replaced by its flat copy, in which every MOSFET gate on one of
    the nets gates moves to NET_B, unless a drain or source of that device lies on a net in
    keep, and the probe lines sit between each net and NET_B."""
    ports, body = flatten(text, top)
    defined = subcircuits(logical_lines(text))
    gates = [gate.upper() for gate in gates]
    keep = {net.upper() for net in keep}
    moved = {gate: 0 for gate in gates}
    flat = []
    for line in body:
        kind, name, nodes, rest = element(line, defined)
        if kind in "xm" and re.search(r"fet", rest[0] if kind == "x" else line, re.I) and len(nodes) == 4:
            drain, gate, source, _ = nodes
            if gate.upper() in moved and drain.upper() not in keep and source.upper() not in keep:
                moved[gate.upper()] += 1
                nodes = [drain, gate + "_B", source, nodes[3]]
                line = " ".join([name] + nodes + rest)
        flat.append(line)
    for gate, count in moved.items():
        if count == 0:
            raise MeasureError(f"no transistor gate on {gate} to break in {top}")
    lines = logical_lines(text)
    _, _, first, last = subcircuits(lines)[top]
    core = [f".subckt {top} " + " ".join(ports)] + flat + probe + [".ends"]
    return "\n".join(lines[:first] + core + lines[last + 1:]) + "\n"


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


def deck(header, netlist_path, nets, mode, output):
    first, second = (f"xcore.{net.lower()}_b" for net in nets)
    probe_a, probe_b = ("v.xcore.vprobea", "v.xcore.vprobeb")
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
    for figure, (nets, keep, mode) in BREAKS.items():
        for injection in ("voltage", "current"):
            name = f"{figure}_{injection[0]}"
            broken = break_gates(text, nets, keep, probe_lines(nets, mode, injection))
            netlist_path = os.path.join(folder, name + ".spice")
            with open(netlist_path, "w") as handle:
                handle.write(broken)
            simulate(folder, name, deck(header, netlist_path, nets, mode, name + ".dat"))
        margin, crossing = loopgain.margin_from_files(os.path.join(folder, f"{figure}_v.dat"),
                                                      os.path.join(folder, f"{figure}_c.dat"))
        print(f"* {figure}: unity loop gain at {crossing / 1e6:.1f} MHz")
        print(f"{figure} = {margin:.3f}")
        results[figure] = margin
    return results


def main(argv):
    return command_bench(run)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
