"""Offset shares: the offset row's mismatch run with the mismatch of one device group at a time.

The kit draws every device's threshold (and every MIM capacitor's area) mismatch as
AGAUSS(0, 1, 1) / sqrt(l w mult), where mult enters nothing else. A copy of the project is
made for each group, in which every device outside the group gets mult = 1e12, so its draw
is still made, in the same order, but moves nothing. Each copy then runs the offset row with
the row's own seeds, so the shares add up, in power, to the whole run. Every run uses the
schematic of ota_core (--schematic), whose devices carry the instance names of the groups.

python3 -m maisa.offset_split [--seed N] [--corner tt] [--groups a,b] [-j CORES] [--samples N]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

from maisa.kit import logical_lines, ROOT
from maisa.waveform import MeasureError, exit_status

QUIET_MULT = "1e12"
FILES = ["build/cells/ota_core.spice", "build/cells_lvs/ota_core.spice", "build/cells/bias.spice", "build/cells/cmfb.spice",
         "build/cells/switch_sample.spice", "build/cells/switch_loop.spice",
         "spice/sc_network.spice", "benches/converter.inc"]
TREE = ["signoff", "benches", "spice", "maisa", "build/cells", "build/cells_lvs", "build/layout", "build/extracted"]
OTA_MAIN = {"xm1": "pair", "xm2": "pair", "xmt": "tail", "xm7": "sources", "xm8": "sources",
            "xm3": "cascodes", "xm4": "cascodes", "xm5": "cascodes", "xm6": "cascodes",
            "xm9": "sinks", "xm10": "sinks", "xm11": "cmfb_sinks", "xm12": "cmfb_sinks"}
BLOCKS = {"boost_n": "boost_n", "boost_p": "boost_p", "cmfb": "cmfb", "bias": "bias",
          "switch_sample": "switches", "switch_loop": "switches", "sc_network": "network", None: "network"}
GROUPS = ["pair", "tail", "sources", "cascodes", "sinks", "cmfb_sinks", "ota_main_other",
          "boost_n", "boost_p", "cmfb", "bias", "switches", "network"]


def group_of(subckt, instance):
    if subckt == "ota_main":
        return OTA_MAIN.get(instance.lower(), "ota_main_other")
    if subckt in BLOCKS:
        return BLOCKS[subckt]
    raise MeasureError(f"device {instance} lies in subcircuit {subckt}, which belongs to no group")


def quieten(text, keep):
    """text with mult = 1e12 on every kit device whose group is not keep; also the count of
    devices kept and quietened."""
    subckt, out, kept, quiet = None, [], 0, 0
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            subckt = fields[1].lower()
        elif head == ".ends":
            subckt = None
        elif head.startswith("x") and re.search(r"\bsky130_fd_pr__(\w*fet\w*|cap_mim\w*)", line):
            if group_of(subckt, fields[0]) == keep:
                kept += 1
            else:
                quiet += 1
                if re.search(r"\bmult\s*=\s*\S+", line, re.I):
                    line = re.sub(r"\bmult\s*=\s*\S+", f"mult={QUIET_MULT}", line, flags=re.I)
                else:
                    line += f" mult={QUIET_MULT}"
        out.append(line)
    return "\n".join(out) + "\n", kept, quiet


def sample_values(folder):
    """vos_mv of every sample in a signoff sim output folder."""
    values = []
    bench = os.path.join(folder, "spec", "offset")
    if not os.path.isdir(bench):
        raise MeasureError(f"no offset runs in {folder}")
    for run in sorted(os.listdir(bench)):
        path = os.path.join(bench, run, "post.log")
        if not os.path.exists(path):
            raise MeasureError(f"missing {path}")
        with open(path) as handle:
            found = re.findall(r"^vos_mv\s*=\s*(\S+)", handle.read(), re.M)
        if len(found) != 1:
            raise MeasureError(f"{path}: no single vos_mv")
        values.append(float(found[0]))
    if len(values) < 2:
        raise MeasureError(f"{folder}: fewer than two samples")
    return values


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def run_group(group, corner, seed, cores, out, samples):
    tree = os.path.join(out, group)
    shutil.rmtree(tree, ignore_errors=True)
    for part in TREE:
        shutil.copytree(os.path.join(ROOT, part), os.path.join(tree, part), ignore=shutil.ignore_patterns("__pycache__"))
    kept = 0
    for path in FILES:
        target = os.path.join(tree, path)
        with open(target) as handle:
            text, count, _ = quieten(handle.read(), group)
        kept += count
        with open(target, "w") as handle:
            handle.write(text)
    if kept == 0:
        return 0, None
    command = ["signoff", "sim", "signoff/maisa.toml", "offset", "--corner", corner, "--schematic",
               "-j", str(cores), "--out", "split"]
    command += extra_options(seed, samples)
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    finished(done, group)
    return kept, sample_values(os.path.join(tree, "split"))


def split(corner, seed, groups, cores, out, samples=None):
    total = None
    rows = []
    for group in ["all"] + groups:
        if group == "all":
            kept, values = "all", run_all(corner, seed, cores, out, samples)
        else:
            kept, values = run_group(group, corner, seed, cores, out, samples)
        if values is None:
            print(f"* {group}: no device in this design, not run", flush=True)
            continue
        share = sigma(values)
        if group == "all":
            total = share
        rows.append((group, kept, len(values), share))
        print(f"* {group}: {kept} device lines, sigma {share:.3f} mV over {len(values)} samples", flush=True)
    print(f"\noffset shares at {corner}, seed {'of the row' if seed is None else seed}\n")
    print("| group | device lines | sigma (mV) | share of the variance |")
    print("|---|---|---|---|")
    power = 0.0
    for group, kept, count, share in rows:
        if group != "all":
            power += share ** 2
        print(f"| {group} | {kept} | {share:.3f} | {100 * share ** 2 / total ** 2:.1f} % |")
    print(f"\nroot sum of squares of the groups {math.sqrt(power):.3f} mV against {total:.3f} mV for all")


def finished(done, group):
    """signoff sim exits 1 when the row misses, which is expected here; anything else, or a
    run that judged no offset row, is a failure."""
    if done.returncode not in (0, 1) or not re.search(r"^row offset\b", done.stdout, re.M):
        raise MeasureError(f"group {group}: signoff sim failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def extra_options(seed, samples):
    options = [] if seed is None else ["--seed", str(seed)]
    return options + ([] if samples is None else ["--samples", str(samples)])


def run_all(corner, seed, cores, out, samples):
    tree = os.path.join(out, "all")
    command = ["signoff", "sim", "signoff/maisa.toml", "offset", "--corner", corner, "--schematic",
               "-j", str(cores), "--out", tree]
    command += extra_options(seed, samples)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    finished(done, "all")
    return sample_values(tree)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m maisa.offset_split")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("-j", dest="cores", type=int, default=2)
    parser.add_argument("--samples", type=int, help="fewer samples than the row's, for a quick look")
    arguments = parser.parse_args(argv)
    groups = [group for group in arguments.groups.split(",") if group]
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        print(f"error: unknown groups {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = os.path.join(ROOT, "build", "offset_split" if arguments.seed is None else f"offset_split_seed{arguments.seed}")
    os.makedirs(out, exist_ok=True)
    return exit_status(split, arguments.corner, arguments.seed, groups, arguments.cores, out, arguments.samples)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
