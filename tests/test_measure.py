import os

import pytest

from maisa import drive, measure
from maisa.waveform import MeasureError, Sample, load, samples, falling_edges, rising_edges, value_at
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


def settle_record(path, step_error=0.0, common=None):
    cycles = [(-0.4 if number % 2 else 0.4, 0.0, 45e-9) for number in range(8)]
    cycles = [(vin, 2 * vin, amplify) for vin, _, amplify in cycles]
    cycles += [(0.4, 0.8 - step_error, 45e-9), (0.4, 0.8, 1000e-9)]
    marks = [False] * 8 + [True, False]
    write(path, cycles, common=common, cases=marks)


def test_settle_known_error(tmp_path):
    settle_record(tmp_path / "settle.dat", step_error=0.8e-3)
    assert measure.settle(str(tmp_path)) == pytest.approx(0.1, rel=1e-3)


def test_settle_refuses_a_step_while_the_common_mode_moves(tmp_path):
    levels = [0.85] * 8 + [0.8506, 0.8506]
    settle_record(tmp_path / "settle.dat", common=levels)
    with pytest.raises(MeasureError, match="still moves"):
        measure.settle(str(tmp_path))
    levels = [0.85] * 8 + [0.8504, 0.8504]
    settle_record(tmp_path / "settle.dat", common=levels)
    assert measure.settle(str(tmp_path)) == pytest.approx(0.0, abs=1e-6)


def test_settle_needs_long_final_sample(tmp_path):
    write(tmp_path / "settle.dat", [(-0.4, -0.8, 45e-9), (-0.4, -0.8, 45e-9), (0.4, 0.7992, 45e-9), (0.4, 0.8, 45e-9)],
          cases=[False, False, True, False])
    with pytest.raises(MeasureError, match="too short"):
        measure.settle(str(tmp_path))


def test_settle_needs_a_marked_step(tmp_path):
    write(tmp_path / "settle.dat", [(-0.4, -0.8, 45e-9), (-0.4, -0.8, 45e-9), (0.4, 0.7992, 45e-9), (0.4, 0.8, 1000e-9)],
          cases=[False] * 4)
    with pytest.raises(MeasureError, match="0 marked steps"):
        measure.settle(str(tmp_path))
    write(tmp_path / "settle.dat", [(0.4, 0.8, 45e-9), (0.4, 0.8, 45e-9), (0.4, 0.7992, 45e-9), (0.4, 0.8, 1000e-9)],
          cases=[False, False, True, False])
    with pytest.raises(MeasureError, match="not a step"):
        measure.settle(str(tmp_path))


def test_function_share_is_of_the_full_scale_sample():
    sample = Sample(0.0, 0.0, 0.4, 0.8008, 0.0, 45.0, 0.0)
    assert measure.stage_error(sample, 0.0) == pytest.approx(0.100, abs=1e-9)
    assert measure.stage_error(sample, 0.0008) == pytest.approx(0.0, abs=1e-9)


def square_supply(cycles, low, start):
    points = drive.square_wave(cycles, low, start)

    def level(time):
        nanoseconds = time * 1e9
        for (before, first), (after, second) in zip(points, points[1:]):
            if before <= nanoseconds <= after:
                return 1.8 + first + (second - first) * (nanoseconds - before) / (after - before)
        return 1.8 + points[-1][1]
    return level


def twin_records(folder, bench, errors=None, common=None, flip_mark=None, inputs=None, lead_moved=None):
    """The bench's own sequence from maisa.drive, written as its edged and quiet records with
    held = 2 vin + 2 mV, plus errors[number] in the edged one; common gives the quiet run's
    common mode for each cycle."""
    cycles, low, start = drive.function_cycles() if bench == "function" else drive.supply_cycles()
    if flip_mark is not None:
        cycles[flip_mark].case = not cycles[flip_mark].case
    if lead_moved is not None:
        instant, lead, way = cycles[lead_moved].edge
        cycles[lead_moved].edge = (instant, lead + 2, way)
    for number, vin in (inputs or {}).items():
        cycles[number].vin = vin
    marks = [cycle.case for cycle in cycles]
    quiet = [(cycle.vin, 2 * cycle.vin + 2e-3, 45e-9) for cycle in cycles]
    edged = [(vin, held + (errors or {}).get(number, 0.0), amplify) for number, (vin, held, amplify) in enumerate(quiet)]
    write(folder / f"{bench}_quiet.dat", quiet, cases=marks, common=common, step=0.25e-9)
    write(folder / f"{bench}_edged.dat", edged, cases=marks, vdd=square_supply(cycles, low, start), step=0.25e-9)
    return cycles


def edged_numbers(cycles, sign):
    return [number for number, cycle in enumerate(cycles) if cycle.edge and cycle.vin * sign > 0]


# bench, its cycles, the two edge cases picked, the two errors in volts, the figure expected
WORST_CASES = {
    "function": (drive.function_cycles, (3, 5), (0.8e-3, 0.4e-3), 0.100),
    "supply": (drive.supply_cycles, (2, 7), (0.5e-3, 0.3e-3), 0.5),
}


@pytest.mark.parametrize("bench", sorted(WORST_CASES))
def test_known_answer_and_worst_in_either_order(tmp_path, bench):
    sequence, (rising, falling), (large, small), expected = WORST_CASES[bench]
    cycles, _, _ = sequence()
    first, second = edged_numbers(cycles, 1)[rising], edged_numbers(cycles, -1)[falling]
    for name, errors in (("a", {first: large, second: -small}), ("b", {first: small, second: -large})):
        folder = tmp_path / name
        folder.mkdir()
        twin_records(folder, bench, errors=errors)
        assert getattr(measure, bench)(str(folder)) == pytest.approx(expected, rel=1e-3)


def test_function_removes_the_offset_and_catches_a_gain_of_one(tmp_path):
    cycles = twin_records(tmp_path, "function")
    quiet = [number for number, cycle in enumerate(cycles) if cycle.case and not cycle.edge and cycle.vin == 0.4]
    data = [(cycle.vin, (1.0 if number == quiet[0] else 2.0) * cycle.vin + 2e-3, 45e-9) for number, cycle in enumerate(cycles)]
    write(tmp_path / "function_quiet.dat", data, cases=[cycle.case for cycle in cycles], step=0.25e-9)
    assert measure.function(str(tmp_path)) == pytest.approx(50.0, rel=1e-3)


def test_function_refuses_a_case_while_the_common_mode_moves(tmp_path):
    cycles, _, _ = drive.function_cycles()
    number = edged_numbers(cycles, 1)[6]
    levels = [0.85] * number + [0.8506] * (len(cycles) - number)
    twin_records(tmp_path, "function", common=levels)
    with pytest.raises(MeasureError, match="still moves"):
        measure.function(str(tmp_path))
    levels = [0.85] * number + [0.8504] * (len(cycles) - number)
    twin_records(tmp_path, "function", common=levels)
    assert measure.function(str(tmp_path)) == pytest.approx(0.0, abs=1e-4)


def test_function_needs_every_edge_case(tmp_path):
    cycles, _, _ = drive.function_cycles()
    twin_records(tmp_path, "function", flip_mark=edged_numbers(cycles, -1)[2])
    with pytest.raises(MeasureError, match="cases missing"):
        measure.function(str(tmp_path))


def test_function_full_scale_must_follow_the_opposite_one(tmp_path):
    cycles, _, _ = drive.function_cycles()
    number = edged_numbers(cycles, 1)[4]
    twin_records(tmp_path, "function", inputs={number - 1: 0.4})
    with pytest.raises(MeasureError, match="does not follow the opposite"):
        measure.function(str(tmp_path))


def test_function_needs_both_records(tmp_path):
    twin_records(tmp_path, "function")
    os.remove(tmp_path / "function_quiet.dat")
    with pytest.raises(MeasureError, match="missing"):
        measure.function(str(tmp_path))


def test_supply_refuses_a_case_while_the_common_mode_moves(tmp_path):
    cycles, _, _ = drive.supply_cycles()
    levels = [0.85] * drive.WARM_CYCLES + [0.8494] * (len(cycles) - drive.WARM_CYCLES)
    twin_records(tmp_path, "supply", common=levels)
    with pytest.raises(MeasureError, match="still moves"):
        measure.supply(str(tmp_path))


def test_supply_compares_the_same_inputs(tmp_path):
    cycles = twin_records(tmp_path, "supply")
    data = [(cycle.vin, 2 * cycle.vin, 45e-9) for cycle in cycles]
    number = edged_numbers(cycles, 1)[3]
    data[number] = (0.2, 0.4, 45e-9)
    write(tmp_path / "supply_quiet.dat", data, cases=[cycle.case for cycle in cycles], step=0.25e-9)
    with pytest.raises(MeasureError, match="another input"):
        measure.supply(str(tmp_path))


def test_supply_needs_a_quiet_run_and_every_edge(tmp_path):
    cycles = twin_records(tmp_path, "supply")
    os.rename(tmp_path / "supply_edged.dat", tmp_path / "edged.dat")
    os.rename(tmp_path / "supply_quiet.dat", tmp_path / "supply_edged.dat")
    os.rename(tmp_path / "edged.dat", tmp_path / "supply_quiet.dat")
    with pytest.raises(MeasureError, match="not quiet"):
        measure.supply(str(tmp_path))
    spare = [number for number, cycle in enumerate(cycles) if number > 8 and not cycle.case]
    twin_records(tmp_path, "supply", flip_mark=spare[0])
    with pytest.raises(MeasureError, match="no supply edge"):
        measure.supply(str(tmp_path))
    twin_records(tmp_path, "supply", flip_mark=edged_numbers(cycles, 1)[0])
    with pytest.raises(MeasureError, match="cases missing"):
        measure.supply(str(tmp_path))


def test_supply_edges_must_be_where_named(tmp_path):
    cycles, _, _ = drive.supply_cycles()
    twin_records(tmp_path, "supply", lead_moved=edged_numbers(cycles, -1)[1])
    with pytest.raises(MeasureError, match="not 0, 5 ns before"):
        measure.supply(str(tmp_path))


def test_offset_is_half_the_held_zero(tmp_path):
    write(tmp_path / "offset.dat", [(0.0, 0.004, 45e-9), (0.0, -0.006, 45e-9)], cases=[False, True])
    assert measure.offset(str(tmp_path)) == pytest.approx(-3.0, rel=1e-6)


def test_offset_refuses_a_moving_common_mode_and_needs_its_mark(tmp_path):
    write(tmp_path / "offset.dat", [(0.0, 0.004, 45e-9), (0.0, -0.006, 45e-9)], cases=[False, True], common=[0.85, 0.8506])
    with pytest.raises(MeasureError, match="still moves"):
        measure.offset(str(tmp_path))
    write(tmp_path / "offset.dat", [(0.0, 0.004, 45e-9), (0.0, -0.006, 45e-9)], cases=[True, False])
    with pytest.raises(MeasureError, match="no cycle before"):
        measure.offset(str(tmp_path))
    write(tmp_path / "offset.dat", [(0.0, 0.004, 45e-9), (0.0, -0.006, 45e-9)], cases=[False, False])
    with pytest.raises(MeasureError, match="no marked"):
        measure.offset(str(tmp_path))
    write(tmp_path / "offset.dat", [(0.0, 0.004, 45e-9), (0.0, -0.006, 45e-9)])
    with pytest.raises(MeasureError, match="no v\\(xdut.otp\\)"):
        measure.offset(str(tmp_path))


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


def test_twin_records_fail_when_garbled_or_unmatched(tmp_path):
    twin_records(tmp_path, "supply")
    lines = (tmp_path / "supply_edged.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "supply_edged.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.supply(str(tmp_path))
    cycles = twin_records(tmp_path, "function")
    marks = [cycle.case for cycle in cycles]
    marks[20] = not marks[20]
    write(tmp_path / "function_quiet.dat", [(cycle.vin, 2 * cycle.vin, 45e-9) for cycle in cycles], cases=marks, step=0.25e-9)
    with pytest.raises(MeasureError, match="do not mark the same cases"):
        measure.function(str(tmp_path))


def test_supply_prints_the_output_common_mode_of_the_quiet_cases(tmp_path, capsys):
    cycles, _, _ = drive.supply_cycles()
    levels = [0.8600 + 0.0003 * (number % 2) for number in range(len(cycles))]
    twin_records(tmp_path, "supply", common=levels)
    measure.supply(str(tmp_path))
    printed = capsys.readouterr().out
    marked = [level for level, cycle in zip(levels, cycles) if cycle.case]
    expected = sum(marked) / len(marked) * 1e3
    assert f"common_mode_mv = {expected:.3f}" in printed
    assert "860.000 mV to 860.300 mV" in printed


def test_load_keeps_the_later_row_of_a_repeated_time_and_refuses_a_step_back(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    data = load(str(path))
    assert data["time"] == [0, 1e-9, 2e-9]
    assert data["v(a)"] == [1, 3, 4]
    path.write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n3e-9 4\n")
    with pytest.raises(MeasureError, match="does not increase"):
        load(str(path))
