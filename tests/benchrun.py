"""Runs a bench deck in plain ngspice around stand-in cells, for tests with known answers."""

import os
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_deck(deck, standins, folder=None, vdd=1.8, extra=""):
    """Returns (log text, folder). The deck's title line is kept; stand-ins replace the signoff cells."""
    folder = folder or tempfile.mkdtemp(prefix="bench_")
    with open(os.path.join(ROOT, deck)) as handle:
        title, _, body = handle.read().partition("\n")
    lines = [title, f".param vdd={vdd}"]
    lines += [f'.include "{os.path.join(ROOT, path)}"' for path in standins]
    lines.append(extra)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    init = os.path.join(folder, "init")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, SPICE_USERINIT_DIR=init))
    return result.stdout + result.stderr, folder


def figures(log):
    values = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return values
