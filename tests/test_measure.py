import os

import pytest

from maisa import measure
from maisa.waveform import MeasureError, load, samples, falling_edges, rising_edges, value_at
from tests.synthetic import write


def test_edges_and_interpolation():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [1.0, 0.0, 0.0, 1.0]
    assert falling_edges(time, values, 0.5) == [0.5]
    assert rising_edges(time, values, 0.5) == [2.5]
    assert value_at(time, [0.0, 2.0, 4.0, 6.0], 1.25) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        value_at(time, values, 3.5)


def test_samples_take_input_at_sampling_edge_and_held_after_p2e(tmp_path):
    path = tmp_path / "x.dat"
    write(path, [(-0.4, -0.8, 45e-9), (0.2, 0.4, 45e-9), (0.3, 0.6, 45e-9)])
    cycles = samples(load(path))
    assert [round(c.vin, 3) for c in cycles] == [-0.4, 0.2, 0.3]
    assert [round(c.held, 3) for c in cycles] == [-0.8, 0.4, 0.6]
    assert cycles[0].amplify_ns == pytest.approx(45, abs=0.2)


def test_settle_known_error(tmp_path):
    write(tmp_path / "settle.dat", [(-0.4, -0.8, 45e-9), (-0.4, -0.8, 45e-9), (0.4, 0.7992, 45e-9), (0.4, 0.8, 1000e-9)])
    assert measure.settle(str(tmp_path)) == pytest.approx(0.1, rel=1e-3)


def test_settle_needs_long_final_sample(tmp_path):
    write(tmp_path / "settle.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.7992, 45e-9), (0.4, 0.8, 45e-9)])
    with pytest.raises(MeasureError, match="too short"):
        measure.settle(str(tmp_path))


def test_settle_needs_a_step(tmp_path):
    write(tmp_path / "settle.dat", [(0.4, 0.8, 45e-9), (0.4, 0.7992, 45e-9), (0.4, 0.8, 1000e-9)])
    with pytest.raises(MeasureError, match="no step"):
        measure.settle(str(tmp_path))


def edge(instant_ns, way, supply=1.8):
    start, end = supply - 0.05 * way, supply + 0.05 * way

    def level(time):
        share = min(1.0, max(0.0, (time - instant_ns * 1e-9) / 1e-9 + 0.5))
        return start + share * (end - start)
    return level


def function_cases(folder, edge_errors):
    levels = [-0.4, 0.4, -0.3, 0.3, -0.2, 0.2, -0.1, 0.1, 0.0]
    offset = 0.002
    write(folder / "function_quiet.dat", [(0.0, offset, 45e-9)] + [(v, 2 * v + offset, 45e-9) for v in levels])
    for name, (vin, error) in edge_errors.items():
        write(folder / f"function_edge_{name}.dat", [(-vin, -2 * vin + offset, 45e-9), (vin, 2 * vin + offset + error, 45e-9)],
              vdd=edge(149.4 - float(name.split("_")[2]), int(name.split("_")[3])))


def test_function_worst_is_taken_in_either_order(tmp_path):
    function_cases(tmp_path, {"1_149.4_0_1": (0.4, 0.8e-3), "-1_149.4_3_-1": (-0.4, -1.6e-3)})
    assert measure.function(str(tmp_path)) == pytest.approx(0.1, rel=1e-3)
    other = tmp_path / "other"
    other.mkdir()
    function_cases(other, {"1_149.4_0_1": (0.4, 1.6e-3), "-1_149.4_3_-1": (-0.4, -0.8e-3)})
    assert measure.function(str(other)) == pytest.approx(0.1, rel=1e-3)


def test_function_removes_offset_and_catches_gain_of_one(tmp_path):
    levels = [-0.4, 0.4, -0.3, 0.3, -0.2, 0.2, -0.1, 0.1, 0.0]
    write(tmp_path / "function_quiet.dat", [(0.0, 0.0, 45e-9)] + [(v, v, 45e-9) for v in levels])
    write(tmp_path / "function_edge_1_149.4_0_1.dat", [(-0.4, -0.4, 45e-9), (0.4, 0.4, 45e-9)], vdd=edge(149.4, 1))
    assert measure.function(str(tmp_path)) == pytest.approx(25.0, rel=1e-3)


def test_function_needs_edge_cases(tmp_path):
    function_cases(tmp_path, {})
    with pytest.raises(MeasureError, match="no supply-edge"):
        measure.function(str(tmp_path))


def test_supply_shift_worst_in_either_order(tmp_path):
    for first, second in ((0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3)):
        folder = tmp_path / f"{first}"
        folder.mkdir()
        write(folder / "supply_1_quiet.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)])
        write(folder / "supply_1_149.4_0_1.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8 + first, 45e-9)], vdd=edge(149.4, 1))
        write(folder / "supply_1_149.4_5_-1.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8 - second, 45e-9)], vdd=edge(144.4, -1))
        assert measure.supply(str(folder)) == pytest.approx(0.5, rel=1e-3)


def test_supply_needs_its_quiet_run(tmp_path):
    write(tmp_path / "supply_1_149.4_0_1.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)], vdd=edge(149.4, 1))
    with pytest.raises(MeasureError, match="no quiet run"):
        measure.supply(str(tmp_path))


def test_offset_is_half_the_held_zero(tmp_path):
    write(tmp_path / "offset.dat", [(0.0, 0.004, 45e-9), (0.0, -0.006, 45e-9)])
    assert measure.offset(str(tmp_path)) == pytest.approx(-3.0, rel=1e-6)


def test_startup_time_from_end_of_ramp(tmp_path):
    ramp = lambda t: 1.8 * min(1.0, t / 1e-6)
    cycles = []
    for number in range(30):
        vin = 0.4 if number % 2 else -0.4
        error = 0.01 if number < 20 else 0.0
        cycles.append((vin, 2 * vin * (1 - error), 45e-9))
    write(tmp_path / "startup.dat", cycles, vdd=ramp)
    assert measure.startup(str(tmp_path)) == pytest.approx(2.0989 - 0.999, abs=2e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.settle(str(tmp_path))
    (tmp_path / "offset.dat").write_text(" time v(p1e_drv) v(p2_drv)\n0 1 0\n1 1 x\n2 1 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.offset(str(tmp_path))
    (tmp_path / "offset.dat").write_text(" time p1e p2\n0 1\n1 1 0\n2 1 0\n")
    with pytest.raises(MeasureError, match="fields"):
        measure.offset(str(tmp_path))


def test_cli_reports_errors(tmp_path, capsys):
    assert measure.main(["settle", str(tmp_path)]) == 1
    assert measure.main(["nosuchbench"]) == 2


def write_power(path, cycles, current):
    with open(path, "w") as handle:
        handle.write(" time v(p2_drv) v(vdd) supply_current\n")
        step = 0.5e-9
        for index in range(int(cycles * 100e-9 / step)):
            time = index * step
            phase = (time % 100e-9) * 1e9
            clock = 1.8 if 52 <= phase < 97.5 else 0.0
            handle.write(f"{time:.6e} {clock} 1.8 {current(time):.6e}\n")


def test_power_averages_twenty_cycles(tmp_path):
    write_power(tmp_path / "power.dat", 23, lambda t: 1e-3 if (t % 100e-9) < 50e-9 else 2e-3)
    assert measure.power(str(tmp_path)) == pytest.approx(1.8 * 1.5, rel=2e-3)


def test_power_ignores_the_first_cycle_and_needs_enough_cycles(tmp_path):
    write_power(tmp_path / "power.dat", 23, lambda t: 50e-3 if t < 100e-9 else 1e-3)
    assert measure.power(str(tmp_path)) == pytest.approx(1.8, rel=2e-3)
    write_power(tmp_path / "power.dat", 10, lambda t: 1e-3)
    with pytest.raises(MeasureError, match="needed"):
        measure.power(str(tmp_path))


def test_edge_cases_must_carry_the_named_edge(tmp_path):
    write(tmp_path / "supply_1_quiet.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)])
    write(tmp_path / "supply_1_149.4_0_1.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)])
    with pytest.raises(MeasureError, match="not the 100 mV edge"):
        measure.supply(str(tmp_path))
    write(tmp_path / "supply_1_149.4_0_1.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)], vdd=edge(149.4, -1))
    with pytest.raises(MeasureError, match="not the 100 mV edge"):
        measure.supply(str(tmp_path))
    write(tmp_path / "supply_1_149.4_0_1.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)], vdd=edge(144.4, 1))
    with pytest.raises(MeasureError, match="not at 149.4 ns"):
        measure.supply(str(tmp_path))
    write(tmp_path / "supply_1_149.4_0_1.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)], vdd=edge(149.4, 1))
    write(tmp_path / "supply_1_quiet.dat", [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)], vdd=edge(149.4, 1))
    with pytest.raises(MeasureError, match="not quiet"):
        measure.supply(str(tmp_path))


def test_a_held_value_still_moving_is_refused(tmp_path):
    path = tmp_path / "x.dat"
    write(path, [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)], hold_lag=-0.3e-9)
    with pytest.raises(MeasureError, match="still moves"):
        samples(load(path))[1].steady()


def test_top_plate_parasitic_is_fitted_from_the_kick(tmp_path):
    path = tmp_path / "x.dat"
    write(path, [(-0.4, -0.8, 45e-9), (0.4, 0.8, 45e-9)])
    from maisa.waveform import top_plate_share
    assert top_plate_share([([0.5, 0.85, 1.2, 0.85], [0.8, 0.85 + 0.3 / 1.04, 0.9, 0.85 - 0.3 / 1.04])]) == pytest.approx(0.04)
    cycles = samples(load(path))
    assert cycles[1].held == pytest.approx(0.8, abs=1e-6)
    late = samples(load(path), hold_delay=2.0e-9, window=0.5e-9)
    assert late[1].held == pytest.approx(0.8, abs=1e-6)


def test_no_kick_means_no_parasitic():
    from maisa.waveform import top_plate_share
    with pytest.raises(MeasureError, match="do not move"):
        top_plate_share([([0.5, 0.85, 1.2, 0.85], [0.5, 0.85, 1.2, 0.85])])
