"""Resistance of each transmission gate from 0.4 V to 1.3 V, against its budget.

Both terminals sit at the swept level, 1 mV apart, with the gate's clock high.
"""

import os
import re
import sys

from maisa.kit import ROOT, header, simulate, run_check
from maisa.waveform import MeasureError

BUDGETS = {"switch_sample": 1300.0, "switch_loop": 300.0}
CORNERS = ("ss_cold", "ss_cold_1v65", "ss_hot", "ff_hot")
STEP = 1e-3


def deck(corner, cell, netlist=None):
    """Sweep deck of one cell; netlist defaults to the cell's schematic netlist in build/cells."""
    netlist = netlist or os.path.join(ROOT, "build", "cells", cell + ".spice")
    return "\n".join([
        f"{cell} resistance at {corner}", header(corner),
        f".include {netlist}",
        "vsup vdd 0 {vdd}", "vclk clk 0 {vdd}", "vlevel a 0 0.85", f"vstep b a {STEP}",
        f"xswitch vdd 0 a b clk {cell}",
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


def collect():
    failures, passes = {}, set()
    for cell, budget in BUDGETS.items():
        for corner in CORNERS:
            log = simulate(os.path.join(ROOT, "build", "checks", "switch_sweep"), f"{cell}_{corner}", deck(corner, cell))
            level, ohms = worst(parse(log))
            item = f"{corner}/{cell}"
            print(f"{item}: worst {ohms:.0f} ohm at {level:.2f} V, budget {budget:.0f} ohm")
            if ohms > budget:
                failures[item] = f"{ohms:.0f} ohm at {level:.2f} V"
            else:
                passes.add(item)
    return failures, passes, set()


def main(argv):
    return run_check("switch_sweep", collect)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
