"""Model decks for the project's own checks, which run outside signoff."""

import os
import re
import subprocess
import sys

from maisa.waveform import MeasureError, exit_status

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name: process, supply, temperature, passives
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.7, -40, "high"),
    "ss_hot": ("ss", 1.7, 125, "high"),
    "ff_cold": ("ff", 1.9, -40, "low"),
    "ff_hot": ("ff", 1.7, 125, "low"),
}

# the lowest supply that the 100 mV square wave reaches, on each corner of the rows
CORNERS.update({f"{name}_1v65": (process, 1.65, temperature, passives)
                for name, (process, supply, temperature, passives) in list(CORNERS.items())})


def header(corner):
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    process, supply, temperature, passives = CORNERS[corner]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    if not os.path.isdir(models):
        raise MeasureError(f"no kit models at {models}")
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    parts = [f"parameters_fet_{process}", f"parameters_res_{passives}", f"parameters_cap_{passives}", "models_global",
             "models_fet", "models_diodes", "models_resistors", "models_capacitors"]
    lines += [f".include {models}/continuous/{part}.spice" for part in parts]
    lines += [f".include {models}/corners/{process}.spice", f".temp {temperature}", f".param vdd={supply}"]
    return "\n".join(lines) + "\n"


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def run_ngspice(folder, name, body):
    """Writes body to FOLDER/NAME.sp and runs it in batch with one ngspice thread; returns the
    exit code and the log. Relative .include paths resolve from the project's root, as they
    do in signoff's decks."""
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(folder, "init")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                     f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(body)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=init))
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    return done.returncode, log


def command_bench(run):
    """Exit status of a signoff command bench: run(folder, header, netlist) from the
    environment that signoff sets, 2 when it is missing."""
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    return exit_status(run, folder, header, netlist)


def simulate(folder, name, body):
    """run_ngspice that fails on any ngspice error; returns the log."""
    code, log = run_ngspice(folder, name, body)
    failure = re.search(r"^(Error|ERROR)\b.*|.*(simulation\(s\) aborted|Timestep too small|no such vector).*", log, re.M)
    if code or failure:
        raise MeasureError(f"{name}: ngspice failed: {failure[0] if failure else 'exit ' + str(code)}")
    return log


def listed_misses(check, path=os.path.join(ROOT, "signoff", "pending")):
    """Keys check:CHECK:ITEM in the pending list, with their reasons."""
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    misses = {}
    prefix = f"check:{check}:"
    with open(path) as handle:
        for line in handle:
            if line.startswith(prefix):
                key, _, reason = line.strip().partition(" ")
                misses[key[len(prefix):]] = reason.strip()
    return misses


def judge(check, failures, passes, path=os.path.join(ROOT, "signoff", "pending"), unjudged=()):
    """0 when every failure is listed and every listed item still fails; prints the verdict.
    unjudged holds the items that were run but have nothing to judge (a transistor that is off)."""
    listed = listed_misses(check, path)
    unjudged = set(unjudged)
    unlisted = sorted(item for item in failures if item not in listed)
    stale = sorted(item for item in listed if item in passes or item in unjudged)
    unknown = sorted(item for item in listed if item not in passes and item not in failures and item not in unjudged)
    for item in sorted(unjudged):
        print(f"off, not judged: {item}")
    for item in sorted(failures):
        print(f"{'listed miss' if item in listed else 'MISS'}: {item}: {failures[item]}")
    for item in stale:
        print(f"STALE: {item} is listed in signoff/pending but does not miss")
    for item in unknown:
        print(f"UNKNOWN: {item} is listed in signoff/pending but was not checked")
    status = 1 if unlisted or stale or unknown else 0
    print(f"{check}: {len(passes)} within limits, {len(unjudged)} not judged, {len(failures)} misses, "
          f"{len(failures) - len(unlisted)} of them listed")
    return status


def run_check(check, collect):
    """A project check's main: collect() returns (failures, passes, unjudged) for judge; 1 when
    collect or judge cannot run."""
    outcome = []

    def work():
        failures, passes, unjudged = collect()
        outcome.append(judge(check, failures, passes, unjudged=unjudged))
    return exit_status(work) or outcome[0]
