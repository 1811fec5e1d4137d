import math
import os

import numpy as np
import pytest

from maisa import modelbench
from maisa.waveform import MeasureError
from model import maisa_model

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def model_parameters(**changes):
    values = dict(gain_levels_v=[-0.8, 0.8], gain_db=[84.0, 84.0], beta=0.4, ratio=1.0,
                  tau_s=2.5e-9, slew_v_per_s=0.125e9, doublet_share=0.0,
                  doublet_s=10e-9, array_share=1.0, output_share=0.7, supply_times_s=[0.0, 60e-9],
                  supply_shift_v=[0.0, 0.0])
    values.update(changes)
    return maisa_model.check(values)


def settling_record(p, step, start=100e-9, before=-0.8, dt=0.1e-9, end=400e-9):
    time = np.arange(0.0, end, dt)
    final = before + step
    values = [before if instant <= start else final - maisa_model.remaining_error(step, instant - start, p)
              for instant in time]
    return time, np.asarray(values), final


def test_slew_rate_of_a_known_ramp_both_signs():
    p = model_parameters()
    for step in (1.6, -1.6):
        time, values, final = settling_record(p, step, before=-step / 2)
        rate, measured_step = modelbench.slew_rate(time, values, 100e-9, final)
        assert rate == pytest.approx(0.125e9, rel=0.01)
        assert measured_step == pytest.approx(step, rel=1e-3)


def test_slew_rate_refuses_a_missing_step():
    time = np.arange(0.0, 200e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        modelbench.slew_rate(time, np.zeros_like(time), 100e-9, 0.0)


def test_slow_settling_recovers_a_known_doublet():
    truth = model_parameters(doublet_share=6e-4, doublet_s=15e-9)
    tails = []
    for step in (1.6, -1.6):
        time, values, final = settling_record(truth, step, before=-step / 2)
        after = time > 100e-9
        tails.append((list(time[after] - 100e-9), list(final - values[after]), step))
    share, tau = modelbench.slow_settling(tails, model_parameters())
    assert share == pytest.approx(6e-4, rel=0.05)
    assert tau == pytest.approx(15e-9, rel=0.05)


def test_exponential_fit_keeps_the_sign():
    times = np.linspace(0, 40e-9, 81)
    amplitude, tau = modelbench.exponential_fit(times, -2e-4 * np.exp(-times / 8e-9), 1e-9, 100e-9)
    assert amplitude == pytest.approx(-2e-4, rel=0.02) and tau == pytest.approx(8e-9, rel=0.02)
    with pytest.raises(MeasureError):
        modelbench.exponential_fit(times[:3], times[:3], 1e-9, 100e-9)


def test_static_gain_from_the_settled_level():
    loop = 10 ** (84 / 20) * 0.4
    for level in (0.8, -0.4):
        settled = level / (1 + 1 / loop)
        assert 20 * math.log10(modelbench.static_gain(level, settled, 0.4)) == pytest.approx(84.0, abs=0.01)
    with pytest.raises(MeasureError):
        modelbench.static_gain(0.8, 0.8001, 0.4)
    with pytest.raises(MeasureError):
        modelbench.static_gain(-0.8, -0.8001, 0.4)


def test_supply_response_is_read_from_the_edge():
    time = np.arange(0.0, 200e-9, 0.1e-9)
    values = np.where(time < 100e-9, 0.8, 0.8 + 1e-3 * (1 - np.exp(-(time - 100e-9) / 5e-9)))
    times, shifts = modelbench.supply_response(time, values, 100e-9, 60e-9)
    assert times[0] == 0.0 and times[-1] == pytest.approx(60e-9)
    assert shifts[0] == pytest.approx(0.0, abs=1e-9)
    assert shifts[10] == pytest.approx(1e-3 * (1 - math.exp(-1)), rel=1e-3)
    with pytest.raises(MeasureError):
        modelbench.supply_response(time, values, 180e-9, 60e-9)


def test_worst_deviation_in_both_orders():
    small, large = (1.1e-3, 1.0e-3), (2.0e-3, 1.0e-3)
    assert modelbench.worst([small, large]) == pytest.approx(100.0)
    assert modelbench.worst([large, small]) == pytest.approx(100.0)
    assert modelbench.deviation(-1e-3, 1e-3) == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        modelbench.worst([])
    with pytest.raises(MeasureError):
        modelbench.deviation(1e-3, 0.0)


def test_rms_deviation():
    assert modelbench.rms_deviation([2.0, 2.0], [1.0, 1.0]) == pytest.approx(100.0)
    assert modelbench.rms_deviation([1.0, 3.0], [1.0, 1.0]) == pytest.approx(100 * math.sqrt(2))
    with pytest.raises(MeasureError):
        modelbench.rms_deviation([1.0], [0.0])


def test_printed_figures_are_read_and_missing_ones_fail():
    assert modelbench.feedback_factor("x\n* feedback factor 0.4162 at 1 MHz\n") == pytest.approx(0.4162)
    with pytest.raises(MeasureError):
        modelbench.feedback_factor("nothing here")
    with pytest.raises(MeasureError):
        modelbench.feedback_factor("* feedback factor 1.4 at 1 MHz")
    log = "* output capacitance 2.4E-13 F at OUTP, 2.6E-13 F at OUTN"
    assert modelbench.output_capacitance(log) == pytest.approx(2.5e-13)
    with pytest.raises(MeasureError):
        modelbench.output_capacitance("* output capacitance nan F at OUTP, 1 F at OUTN")


def test_cmfb_capacitors_from_a_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cmfb VDD VSS OUTP OUTN VCMO VBN VCMFB P1 P2\n"
                    "XC3 a b sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1\n"
                    "XC1 VCMFB OUTP sky130_fd_pr__cap_mim_m3_1 W=5\n+ L=20 MF=1 m=1\n.ends\n")
    assert modelbench.cmfb_capacitance(str(path)) == pytest.approx(2e-15 * 100)
    path.write_text(".subckt cmfb A B\nXC3 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n.ends\n")
    with pytest.raises(MeasureError):
        modelbench.cmfb_capacitance(str(path))
    path.write_text(".subckt cmfb A B\nXC1 A B sky130_fd_pr__cap_mim_m3_1 W=ten L=10\n.ends\n")
    with pytest.raises(MeasureError):
        modelbench.cmfb_capacitance(str(path))


def test_network_shares_from_the_committed_netlists(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cmfb A B\nXC1 A B c W=8.5 L=8.5\nXC3 A B c W=12 L=12\n.ends\n")
    ratio, array, other = modelbench.network_shares(str(path), 0.0)
    assert ratio == pytest.approx(1.0) and array == pytest.approx(1.0)
    assert other == pytest.approx((30e-15 + 2e-15 * 8.5 ** 2) / (2e-15 * 22.2 ** 2))


def test_linear_time_constant_of_a_known_step():
    truth = model_parameters(tau_s=3.1e-9)
    tails = []
    for step in (1.6, -1.6):
        time, values, final = settling_record(truth, step, before=-step / 2)
        after = time > 100e-9
        tails.append((list(time[after] - 100e-9), list(final - values[after]), step))
    assert modelbench.linear_time_constant(tails) == pytest.approx(3.1e-9, rel=0.01)
    short = [(time[:5], errors[:5], step) for time, errors, step in tails]
    with pytest.raises(MeasureError):
        modelbench.linear_time_constant(short)
    with pytest.raises(MeasureError):
        modelbench.linear_time_constant([([0.0, 1e-9], [1e-4, 1e-5], 1.6)])


def test_element_lines_are_found_and_read():
    lines = ["xcsa SUMN BSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=10 MF=1", "cwotp OTP VSS 30f", "cbad A B 1p"]
    assert modelbench.area(modelbench.instance(lines, "XCSA", "net"), "net") == pytest.approx(222.0)
    assert modelbench.wire_capacitance(modelbench.instance(lines, "cwotp", "net"), "net") == pytest.approx(30e-15)
    with pytest.raises(MeasureError, match="not given in fF"):
        modelbench.wire_capacitance(modelbench.instance(lines, "cbad", "net"), "net")
    with pytest.raises(MeasureError, match="no instance"):
        modelbench.instance(lines, "xcfa", "net")
    with pytest.raises(MeasureError, match="no numeric"):
        modelbench.area(["xc", "a", "b", "cap", "W=1"], "net")
