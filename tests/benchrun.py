"""Runs a bench deck in plain ngspice around stand-in cells, for tests with known answers."""

import os
import tempfile

from maisa.kit import run_ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case_text(name):
    """The text of a test input in tests/cases."""
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return handle.read()


def run_deck(deck, standins, folder=None, vdd=1.8, extra=""):
    """Returns (log text, folder). The deck's title line is kept; stand-ins replace the signoff cells."""
    folder = folder or tempfile.mkdtemp(prefix="bench_")
    with open(os.path.join(ROOT, deck)) as handle:
        title, _, body = handle.read().partition("\n")
    lines = [title, f".param vdd={vdd}"]
    lines += [f'.include "{os.path.join(ROOT, path)}"' for path in standins]
    lines.append(extra)
    _, log = run_ngspice(folder, "run", "\n".join(lines) + "\n" + body)
    return log, folder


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
