"""Shortest bench of each block at the crossings that the specification's ranges allow
and the five corners of the table leave out.

The configuration is written into build/crossing from signoff/maisa.toml and the rows of
signoff/maisa.limits.toml, unchanged, with the crossing corners in place of the table's.
It is a design run outside CI: its figures are recorded in doc/design_notes.rst.

python3 -m maisa.crossing [-j CORES]
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

from maisa.kit import ROOT
from maisa.waveform import MeasureError, exit_status

BENCHES = ["gain", "loop", "boost", "settle", "startup"]

# name: process, supply, temperature, passives
CROSSINGS = {
    "ss_cold_1v9": ("ss", 1.9, -40, "high"),
    "ss_cold_low_passives": ("ss", 1.7, -40, "low"),
    "ff_hot_high_passives": ("ff", 1.7, 125, "high"),
}


def configuration(stage_text, limits_text):
    """The stage's configuration with the crossing corners and the table's rows of BENCHES."""
    limits = tomllib.loads(limits_text)
    lines = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "",
             "[models]", 'no_liberty = "a design run at the crossings, outside the table"', ""]
    for name, (process, supply, temperature, passives) in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
                  f"temp = {temperature}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    rows = [row for row in limits.get("spec", []) if row["figure"].split(".")[0] in BENCHES
            and not row.get("stretch") and "corners" not in row]
    if {row["figure"].split(".")[0] for row in rows} != set(BENCHES):
        raise MeasureError("the limits file lacks a row for one of the crossing benches")
    for row in rows:
        lines += ["[[spec]]", f'name = "{row["name"]}"', f'figure = "{row["figure"]}"']
        lines += [f"{bound} = {row[bound]}" for bound in ("min", "max") if bound in row]
        lines.append("")
    body = stage_text.split("\n", 1)
    if not body[0].startswith("include ="):
        raise MeasureError("signoff/maisa.toml does not start with its include line")
    body = re.split(r"^\[\[fault\]\]", body[1], maxsplit=1, flags=re.M)[0]
    return "\n".join(lines) + body


def run(cores):
    with open(os.path.join(ROOT, "signoff", "maisa.toml")) as handle:
        stage = handle.read()
    with open(os.path.join(ROOT, "signoff", "maisa.limits.toml"), "rb") as handle:
        limits = handle.read().decode()
    folder = os.path.join(ROOT, "build", "crossing")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "crossing.toml")
    with open(path, "w") as handle:
        handle.write(configuration(stage, limits))
    done = subprocess.run(["signoff", "sim", path, *BENCHES, "-j", str(cores), "--out", os.path.join(folder, "out")],
                          cwd=ROOT)
    if done.returncode not in (0, 1):
        raise MeasureError(f"signoff sim ended with {done.returncode}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m maisa.crossing")
    parser.add_argument("-j", dest="cores", type=int, default=2)
    arguments = parser.parse_args(argv)
    return exit_status(run, arguments.cores)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
