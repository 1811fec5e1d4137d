import json
import math

import pytest

from model import maisa_model


def parameters(**changes):
    values = {
        "gain_levels_v": [-0.8, 0.8],
        "gain_db": [80.0, 80.0],
        "beta": 0.4,
        "ratio": 1.0,
        "tau_s": 2e-9,
        "slew_v_per_s": 0.1e9,
        "doublet_share": 0.0,
        "doublet_s": 10e-9,
        "array_share": 1.0,
        "output_share": 0.5,
        "supply_times_s": [0.0, 10e-9, 60e-9],
        "supply_shift_v": [0.0, 1e-3, 0.0],
    }
    values.update(changes)
    return maisa_model.check(values)


def test_single_pole_step_follows_its_closed_form():
    # a step below SR tau (0.2 V) never slews
    p = parameters()
    for time in (0.0, 2e-9, 10e-9, 30e-9):
        assert maisa_model.remaining_error(0.15, time, p) == pytest.approx(0.15 * math.exp(-time / 2e-9), rel=1e-12)
    assert maisa_model.remaining_error(0.15, 4e-9, p) < 0.15 * math.exp(-1) < maisa_model.remaining_error(0.15, 1e-9, p)


def test_pure_slewing_takes_dv_over_sr():
    p = parameters()
    slewing_time, left = maisa_model.slewing(1.2, p)
    assert slewing_time == pytest.approx((1.2 - 0.2) / 0.1e9)
    assert left == pytest.approx(0.2)
    assert maisa_model.remaining_error(1.2, 5e-9, p) == pytest.approx(1.2 - 0.5)
    falling_time, falling_left = maisa_model.slewing(-1.2, p)
    assert falling_time == pytest.approx(slewing_time) and falling_left == pytest.approx(-0.2)
    assert maisa_model.remaining_error(-1.2, 5e-9, p) == pytest.approx(-0.7)


def test_doublet_term_is_its_exponential():
    p = parameters(doublet_share=1e-3, doublet_s=20e-9)
    for time in (0.0, 20e-9, 45e-9):
        assert maisa_model.doublet(1.6, time, p) == pytest.approx(1.6e-3 * math.exp(-time / 20e-9))
    tail = maisa_model.remaining_error(0.1, 45e-9, p)
    assert tail == pytest.approx(0.1 * math.exp(-22.5) + 1e-4 * math.exp(-45 / 20))


def test_static_error_is_one_over_loop_gain():
    p = parameters()
    loop = 10 ** 4 * 0.4
    assert maisa_model.static_error(0.4, p) == pytest.approx(-0.8 / (1 + loop))
    assert maisa_model.static_error(-0.4, p) == pytest.approx(0.8 / (1 + loop))
    lower = parameters(gain_db=[60.0, 80.0])
    assert abs(maisa_model.static_error(-0.4, lower)) > 5 * abs(maisa_model.static_error(0.4, lower))


def test_initial_output_shares_charge():
    p = parameters(output_share=0.0)
    assert maisa_model.initial_output(0.0, 0.8, p) == pytest.approx(0.8 / 1.6)
    assert maisa_model.initial_output(0.4, 0.0, p) == pytest.approx(0.4 * 0.2 / 1.6)


def test_supply_shift_reads_the_response_before_the_sample():
    p = parameters()
    assert maisa_model.supply_shift(35e-9, p) == pytest.approx(1e-3)
    assert maisa_model.supply_shift(44e-9, p) == pytest.approx(1e-4)
    assert maisa_model.supply_shift(35e-9, p, edge=-0.1) == pytest.approx(-1e-3)
    with pytest.raises(maisa_model.ModelError):
        maisa_model.supply_shift(50e-9, p)


def test_held_sample_is_the_sum_of_its_terms():
    p = parameters(doublet_share=1e-3)
    parts = maisa_model.terms(0.4, -0.8, p, edge_at=35e-9)
    held = maisa_model.held_sample(0.4, -0.8, p, edge_at=35e-9)
    assert held == pytest.approx(0.8 + parts["static"] + parts["settling"] + parts["doublet"] + parts["supply"])
    assert parts["supply"] == pytest.approx(1e-3)
    assert maisa_model.output(0.4, -0.8, 45e-9, p, edge_at=35e-9) == pytest.approx(held)


def test_sfdr_of_a_sine_with_one_known_harmonic():
    count, cycles = 1024, 31
    fundamental = [math.sin(2 * math.pi * cycles * n / count) for n in range(count)]
    third = [10 ** (-70 / 20) * math.sin(2 * math.pi * 3 * cycles * n / count) for n in range(count)]
    assert maisa_model.sfdr([a + b for a, b in zip(fundamental, third)]) == pytest.approx(70.0, abs=0.01)
    second = [10 ** (-55 / 20) * math.cos(2 * math.pi * 2 * cycles * n / count) for n in range(count)]
    assert maisa_model.sfdr([a + b + c for a, b, c in zip(fundamental, third, second)]) == pytest.approx(55.0, abs=0.01)


def test_sfdr_refuses_short_or_broken_records():
    with pytest.raises(maisa_model.ModelError):
        maisa_model.sfdr([0.0] * 8)
    with pytest.raises(maisa_model.ModelError):
        maisa_model.sfdr([float("nan")] * 64)


def test_linear_model_has_a_high_sfdr():
    assert maisa_model.sine_sfdr(parameters()) > 90


def test_missing_or_garbled_parameters_fail(tmp_path):
    good = parameters()
    for name in ("beta", "slew_v_per_s", "supply_shift_v"):
        broken = dict(good)
        del broken[name]
        with pytest.raises(maisa_model.ModelError, match=name):
            maisa_model.check(broken)
    for name, value in (("beta", "half"), ("beta", 1.5), ("tau_s", -1.0), ("gain_db", [80.0]),
                        ("supply_times_s", [0.0, 0.0, 1e-9]), ("slew_v_per_s", float("nan"))):
        with pytest.raises(maisa_model.ModelError):
            maisa_model.check(dict(good, **{name: value}))
    path = tmp_path / "parameters.json"
    path.write_text("{ not json")
    with pytest.raises(maisa_model.ModelError):
        maisa_model.load(str(path))
    with pytest.raises(maisa_model.ModelError):
        maisa_model.load(str(tmp_path / "missing.json"))
    path.write_text(json.dumps(good))
    assert maisa_model.load(str(path))["beta"] == 0.4
