import os
import re
import subprocess

from maisa import boostbench
from tests.benchrun import ROOT

EXTRACTED = os.path.join(ROOT, "build", "extracted", "ota_core.spice")


def extracted_core():
    """The netlist that signoff extract writes from the built layout; make layout comes first."""
    layout = os.path.join(ROOT, "build", "layout", "ota_core.gds")
    assert os.path.exists(layout), "no built layout: run make layout first"
    done = subprocess.run(["signoff", "extract", "signoff/ota_core.toml", "ota_core", "-D", "simulated="], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    with open(EXTRACTED) as handle:
        return handle.read()


def moved_devices(text):
    """(drain, gate, source) of every transistor whose gate was moved to a _B net."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[2].endswith("_B"):
            found.append((fields[1].lower(), fields[2].lower(), fields[3].lower()))
    return found


def test_every_booster_loop_breaks_in_the_extracted_core():
    text = extracted_core()
    ports, body = boostbench.flatten(text)
    assert len(body) > 100 and not any(line.split()[-1] in ("ota_main", "boost_n", "boost_p") for line in body)
    for figure, (nets, keep, mode) in boostbench.BREAKS.items():
        broken = boostbench.break_gates(text, nets, keep, boostbench.probe_lines(nets, mode, "voltage"))
        devices = moved_devices(broken)
        gates = {gate for _, gate, _ in devices}
        assert gates == {f"{net.lower()}_b" for net in nets}, figure
        booster = "xboostn_" if figure.startswith("pm_n") else "xboostp_"
        for drain, gate, source in devices:
            assert drain.startswith(booster) or source.startswith(booster), (figure, drain, gate, source)
            assert not {drain, source} & {"outp", "outn"}, (figure, drain, source)
        assert re.search(rf"^vprobea {nets[0]}_B {nets[0]} ", broken, re.M | re.I)
