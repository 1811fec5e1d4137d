"""Resistance of each transmission gate from 0.4 V to 1.3 V, against its budget.

The gate and well levels come from a transient of the cell with its clock running, read late
in the on-phase. The sweep then holds them, with both terminals at the swept level, 1 mV apart.
"""

import os
import re
import sys

from maisa.kit import ROOT, header, simulate, run_check
from maisa.waveform import MeasureError

BUDGETS = {"switch_sample": 1300.0, "switch_loop": 300.0}
CORNERS = ("ss_cold", "ss_cold_1v65", "ss_hot", "ff_hot")
STEP = 1e-3
HELD = ("gate_n", "gate_p", "vnw")

# clock as the stage's longest on-phase (P1, 50 ns), read 0.5 ns before a falling edge; the well
# filter's 0.2 us sets the number of cycles to the periodic state
PERIOD = 100e-9
READ = 14 * PERIOD + 50.5e-9
CYCLE_DRIFT = 1e-3

# the channel draws the most charge from the reservoir with its terminals at the low end
TERMINALS = 0.4


def cell_netlist(cell, netlist=None):
    return netlist or os.path.join(ROOT, "build", "cells", cell + ".spice")


def levels_deck(corner, cell, netlist=None):
    """Transient of one cell, clocked to its periodic state, its well on a well_filter."""
    well = os.path.join(ROOT, "build", "cells", "well_filter.spice")
    # measure names must differ from node names, which they would shadow
    probes = {"gate_n": "v(xswitch.gate_n)", "gate_p": "v(xswitch.gate_p)", "vnw": "v(vnw)", "vdd": "v(vdd)"}
    lines = [f"{cell} gate levels at {corner}", header(corner),
             f".include {cell_netlist(cell, netlist)}", f".include {well}",
             "vsup vdd 0 {vdd}", "xwell vdd 0 vnw well_filter",
             "vclk clk_source 0 pulse(0 {vdd} 1n 0.2n 0.2n 49.8n 100n)", "rclk clk_source clk 100",
             f"vterminal a 0 {TERMINALS}", "vshort b a 0",
             f"xswitch vdd 0 vnw a b clk {cell}",
             ".control", f"tran 0.05n {READ + 5e-9:.4g}"]
    for name, probe in probes.items():
        lines.append(f"meas tran late_{name} find {probe} at={READ:.4g}")
        lines.append(f"meas tran early_{name} find {probe} at={READ - PERIOD:.4g}")
        lines.append(f'echo "held {name} $&late_{name} $&early_{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_levels(log):
    """Levels at the read instant, refusing a missing probe or a cell still drifting."""
    levels = {}
    for name in HELD + ("vdd",):
        match = re.search(rf"^\"?held {name} (\S+) (\S+?)\"?$", log, re.M)
        if not match:
            raise MeasureError(f"no {name} level in the transient's log")
        try:
            now, before = float(match[1]), float(match[2])
        except ValueError:
            raise MeasureError(f"cannot read the {name} level")
        if abs(now - before) > CYCLE_DRIFT:
            raise MeasureError(f"{name} moved {1e3 * (now - before):+.1f} mV over the last cycle")
        levels[name] = now
    if not 0 <= levels["gate_p"] < levels["gate_n"] <= levels["vdd"] + 0.05:
        raise MeasureError(f"the gates are not in the on-phase (gate_n {levels['gate_n']:.3f} V, "
                           f"gate_p {levels['gate_p']:.3f} V)")
    return levels


def deck(corner, cell, levels, netlist=None):
    """DC sweep with the gates and the well held at the given levels."""
    return "\n".join([
        f"{cell} resistance at {corner}", header(corner),
        f".include {cell_netlist(cell, netlist)}",
        "vsup vdd 0 {vdd}", "vclk clk 0 {vdd}", f"vwell vnw 0 {levels['vnw']:.6f}",
        "vlevel a 0 0.85", f"vstep b a {STEP}",
        f"xswitch vdd 0 vnw a b clk {cell}",
        f"vgate_n xswitch.gate_n 0 {levels['gate_n']:.6f}",
        f"vgate_p xswitch.gate_p 0 {levels['gate_p']:.6f}",
        ".control", "dc vlevel 0.4 1.3 0.01",
        "let resistance = -v(b, a) / i(vstep)",
        'echo "levels $&v(a)"', 'echo "ohms $&resistance"',
        ".endc", ".end"]) + "\n"


def parse(log):
    rows = {}
    for name in ("levels", "ohms"):
        match = re.search(rf"^\"?{name} ([^\"]+)\"?$", log, re.M)
        if not match:
            raise MeasureError(f"no {name} in the sweep's log")
        try:
            rows[name] = [float(field) for field in match[1].split()]
        except ValueError:
            raise MeasureError(f"cannot read the {name} of the sweep")
    if len(rows["levels"]) != len(rows["ohms"]) or len(rows["levels"]) < 90:
        raise MeasureError("the sweep is incomplete")
    if any(ohms <= 0 for ohms in rows["ohms"]):
        raise MeasureError("a resistance is not positive: the probe is reversed")
    return list(zip(rows["levels"], rows["ohms"]))


def worst(points):
    level, ohms = max(points, key=lambda point: point[1])
    return level, ohms


def measure(folder, corner, cell, netlist=None):
    """Held levels and the sweep's points of one cell at one corner."""
    levels = parse_levels(simulate(folder, f"{cell}_{corner}_levels", levels_deck(corner, cell, netlist)))
    points = parse(simulate(folder, f"{cell}_{corner}", deck(corner, cell, levels, netlist)))
    return levels, points


def collect(budgets=BUDGETS, corners=CORNERS, netlists=None, folder=None):
    failures, passes = {}, set()
    folder = folder or os.path.join(ROOT, "build", "checks", "switch_sweep")
    for cell, budget in budgets.items():
        for corner in corners:
            levels, points = measure(folder, corner, cell, (netlists or {}).get(cell))
            level, ohms = worst(points)
            item = f"{corner}/{cell}"
            print(f"{item}: gate_n {levels['gate_n']:.3f} V ({1e3 * (levels['vdd'] - levels['gate_n']):.0f} mV under VDD), "
                  f"gate_p {1e3 * levels['gate_p']:.1f} mV, VNW {levels['vnw']:.3f} V; "
                  f"worst {ohms:.0f} ohm at {level:.2f} V, budget {budget:.0f} ohm")
            if ohms > budget:
                failures[item] = f"{ohms:.0f} ohm at {level:.2f} V"
            else:
                passes.add(item)
    return failures, passes, set()


def main(argv):
    return run_check("switch_sweep", collect)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
