import cmath
import math
import os

import pytest

from maisa import loopgain
from maisa.waveform import MeasureError
from tests.benchrun import run_deck, figures, ROOT


def analytic_margin(low_gain, pole_one, pole_two):
    def gain(frequency):
        s = 1j * frequency
        return low_gain / ((1 + s / pole_one) * (1 + s / pole_two))
    low, high = pole_one, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(gain(low)))


def loop_deck(tmp_path):
    with open(os.path.join(ROOT, "benches/loop.sp")) as handle:
        text = handle.read().replace(".include benches/amplify_network.inc", ".include tests/cases/loop_known.inc")
    (tmp_path / "loop_known.sp").write_text(text)
    return str(tmp_path / "loop_known.sp")


def test_loop_bench_reads_known_loops(tmp_path):
    deck = loop_deck(tmp_path)
    log, folder = run_deck(os.path.relpath(deck, ROOT), [])
    pole = 1 / (2 * math.pi * 1e6 * 1.5915e-12)
    expected_dm = analytic_margin(500, pole, 1 / (2 * math.pi * 1e3 * 1.5915e-12))
    expected_cm = analytic_margin(100, pole, 1 / (2 * math.pi * 1e3 * 7.9577e-12))
    dm, crossing = loopgain.margin_from_files(os.path.join(folder, "loop_dm_v.dat"), os.path.join(folder, "loop_dm_i.dat"))
    cm, _ = loopgain.margin_from_files(os.path.join(folder, "loop_cm_v.dat"), os.path.join(folder, "loop_cm_i.dat"))
    assert dm == pytest.approx(expected_dm, abs=0.5)
    assert cm == pytest.approx(expected_cm, abs=0.5)
    assert 20e6 < crossing < 80e6


def test_phase_margin_of_synthetic_loops():
    frequency = [10 ** (3 + k / 40) for k in range(280)]
    for poles in ((1e5, 1e8), (1e5, 3e7)):
        gains = [500 / ((1 + 1j * f / poles[0]) * (1 + 1j * f / poles[1])) for f in frequency]
        margin, _ = loopgain.phase_margin(frequency, gains)
        assert margin == pytest.approx(analytic_margin(500, *poles), abs=0.2)


def test_positive_feedback_is_refused():
    frequency = [10 ** (3 + k / 40) for k in range(280)]
    gains = [-500 / (1 + 1j * f / 1e5) for f in frequency]
    with pytest.raises(MeasureError, match="not negative feedback"):
        loopgain.phase_margin(frequency, gains)


def test_loop_without_crossing_is_refused():
    frequency = [10 ** (3 + k / 40) for k in range(40)]
    gains = [500 / (1 + 1j * f / 1e5) for f in frequency]
    with pytest.raises(MeasureError, match="never falls"):
        loopgain.phase_margin(frequency, gains)


def test_missing_files_fail(tmp_path, capsys):
    assert loopgain.main(["pm_dm_deg=loop_dm", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_lead_from_other_loops_is_read_as_lag_modulo_a_turn():
    frequency = [10 ** (3 + k / 40) for k in range(320)]
    gains = [300 / (1 + f / 1e5) * cmath.exp(1j * math.radians(250 * (1 - math.exp(-f / 1e6)))) for f in frequency]
    margin, crossing = loopgain.phase_margin(frequency, gains)
    assert crossing == pytest.approx(2.99e7, rel=0.02)
    assert margin == pytest.approx(70, abs=0.5)


def test_unstable_loop_gives_negative_margin():
    frequency = [10 ** (3 + k / 40) for k in range(320)]
    gains = [1e4 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e6) * (1 + 1j * f / 2e6)) for f in frequency]
    margin, _ = loopgain.phase_margin(frequency, gains)
    assert margin < 0
