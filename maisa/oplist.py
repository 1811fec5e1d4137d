"""Operating-point listing of V_DS - V_DSsat for every transistor of ota_core and bias.

ota_core runs open loop with its outputs held through 1e11 H at the centre and at both
ends of the swing (0.45 V and 1.25 V), at the five corners of the stage's rows and at each
of them with 1.65 V. A transistor with less than 50 mV of margin fails, unless it is off.
"""

import os
import re
import sys

from maisa import kit
from maisa.kit import ROOT, header, simulate, run_check
from maisa.waveform import MeasureError

MARGIN = 0.050
OFF_CURRENT = 10e-9
CORNERS = tuple(kit.CORNERS)
LEVELS = {"centre": 0.0, "high": 0.8, "low": -0.8}
NETLISTS = ("build/cells/ota_core.spice", "build/cells/bias.spice")

FIXTURE = """
.subckt oplist_fixture vdd vbn vbp vbs vcn vcp vrn vrp level=0
xcore vdd 0 inp inn outp outn vbn vbp vbs vcn vcp vrn vrp vcmfb vdd ota_core
lholdp outp holdp 1e11
lholdn outn holdn 1e11
vholdp holdp 0 '0.85 + level / 2'
vholdn holdn 0 '0.85 - level / 2'
edm inp inn vol = '-1e5 * (i(vholdp) - i(vholdn))'
ecm inn 0 vol = '0.4 - 0.5 * v(inp, inn)'
egcm vcmfb 0 vol = 'v(vbn) + 1e4 * (i(vholdp) + i(vholdn))'
.ends
xbias vdd 0 iref vbn vbp vbs vcn vcp vrn vrp bias
iref vdd iref 10u
vsup vdd 0 {vdd}
"""


def transistors(text, subckt):
    """Instance names of the kit transistors in one subcircuit, with their model names."""
    inside, found = False, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == subckt
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX":
            model = next((field for field in fields if field.startswith("sky130_fd_pr__") and "fet" in field), None)
            if model:
                found.append((fields[0].lower(), model.lower()))
    if not found:
        raise MeasureError(f"no transistor found in {subckt}")
    return found


def devices(text):
    """(label, ngspice device path) for each transistor, in every fixture and in the bias cell."""
    listed = []
    for level in LEVELS:
        for block, instance in (("ota_main", "xmain"), ("boost_n", "xboostn"), ("boost_p", "xboostp")):
            for name, model in transistors(text, block):
                listed.append((f"{level}/{block}/{name}", f"m.x{level}.xcore.{instance}.{name}.m{model}"))
    for name, model in transistors(text, "bias"):
        listed.append((f"bias/{name}", f"m.xbias.{name}.m{model}"))
    return listed


def deck(corner, text, listed):
    lines = [f"operating-point listing at {corner}", header(corner)]
    lines += [f".include {os.path.join(ROOT, path)}" for path in NETLISTS]
    lines.append(FIXTURE)
    lines += [f"x{level} vdd vbn vbp vbs vcn vcp vrn vrp oplist_fixture level={value}" for level, value in LEVELS.items()]
    lines.append(".nodeset " + " ".join(f"v(x{level}.xcore.fp{side})={{vdd - 0.17}}" for level in LEVELS for side in (1, 2)))
    lines += [".control", "op"]
    for label, path in listed:
        lines.append(f'echo "device {label} $&@{path}[vds] $&@{path}[vdsat] $&@{path}[id]"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, listed):
    values = {}
    for match in re.finditer(r"^device (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        try:
            values[match[1]] = tuple(float(field) for field in match.group(2, 3, 4))
        except ValueError:
            raise MeasureError(f"cannot read the operating point of {match[1]}: {match[0]}")
    missing = [label for label, _ in listed if label not in values]
    if missing:
        raise MeasureError(f"no operating point for {len(missing)} transistors, first {missing[0]}")
    return values


def margins(values):
    """V_DS - V_DSsat of each transistor that conducts; None for one that is off."""
    return {label: (abs(vds) - abs(vdsat) if abs(current) >= OFF_CURRENT else None)
            for label, (vds, vdsat, current) in values.items()}


# the devices of each output's stack, at the swing end where that output is held
ENDS = {
    "1.25 V end, PMOS source": ("high/ota_main/xm8", "low/ota_main/xm7"),
    "1.25 V end, PMOS cascode": ("high/ota_main/xm6", "low/ota_main/xm5"),
    "0.45 V end, NMOS cascode": ("high/ota_main/xm3", "low/ota_main/xm4"),
    "0.45 V end, NMOS sinks": ("high/ota_main/xm9", "high/ota_main/xm11", "low/ota_main/xm10", "low/ota_main/xm12"),
}


def swing_ends(margin):
    """Least margin of each stack position at the end of the swing where it is tightest."""
    ends = {}
    for position, labels in ENDS.items():
        found = [margin[label] for label in labels if margin.get(label) is not None]
        if len(found) != len(labels):
            raise MeasureError(f"no margin for every device of the {position}")
        ends[position] = min(found)
    return ends


def collect():
    text = "\n".join(open(os.path.join(ROOT, path)).read() for path in NETLISTS)
    listed = devices(text)
    failures, passes, unjudged = {}, set(), set()
    for corner in CORNERS:
        log = simulate(os.path.join(ROOT, "build", "checks", "oplist"), corner, deck(corner, text, listed))
        margin_of = margins(parse(log, listed))
        ends = swing_ends(margin_of)
        print(f"{corner}: " + ", ".join(f"{position} {value * 1e3:.0f} mV" for position, value in ends.items()))
        for label, margin in margin_of.items():
            item = f"{corner}/{label}"
            if margin is None:
                unjudged.add(item)
            elif margin < MARGIN:
                failures[item] = f"V_DS - V_DSsat {margin * 1e3:.0f} mV"
            else:
                passes.add(item)
    return failures, passes, unjudged


def main(argv):
    return run_check("oplist", collect)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
