import os

from maisa import drive

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_drives_are_current():
    for path, text in drive.texts().items():
        with open(os.path.join(ROOT, path)) as handle:
            assert handle.read() == text, f"{path} is stale: run python3 -m maisa.drive"


def edge_cases(cycles):
    return [cycle for cycle in cycles if cycle.edge]


def test_function_sequence_covers_every_case_once():
    cycles, _, _ = drive.function_cycles()
    names = [(cycle.vin > 0, cycle.edge) for cycle in edge_cases(cycles)]
    assert len(names) == 32 and len(set(names)) == 32
    quiet = [cycle.vin for cycle in cycles if cycle.case and not cycle.edge]
    assert sorted(quiet) == sorted(drive.QUIET_LEVELS)


def test_supply_sequence_covers_every_case_once():
    cycles, _, _ = drive.supply_cycles()
    names = [(round(cycle.vin, 3), cycle.edge) for cycle in edge_cases(cycles)]
    assert len(names) == 24 and len(set(names)) == 24
    assert all(cycle.edge for cycle in cycles if cycle.case)


def test_full_scale_cases_follow_the_opposite_sample():
    for cycles, _, _ in (drive.function_cycles(), drive.supply_cycles()):
        for number, cycle in enumerate(cycles):
            if cycle.case and cycle.edge and abs(cycle.vin) > 0.3:
                assert cycles[number - 1].vin == -cycle.vin


def test_square_wave_alternates_between_two_levels():
    for cycles, low, start in (drive.function_cycles(), drive.supply_cycles()):
        levels = {round(level, 4) for _, level in drive.square_wave(cycles, low, start)}
        assert levels <= {round(low, 4), round(low + drive.STEP_V, 4), round(start, 4)}
        edges = [cycle.edge[2] for cycle in edge_cases(cycles)]
        assert all(first != second for first, second in zip(edges, edges[1:]))


def test_cases_start_after_the_warm_up():
    for cycles, _, _ in (drive.function_cycles(), drive.supply_cycles()):
        assert not any(cycle.case for cycle in cycles[:drive.WARM_CYCLES])
        assert cycles[drive.WARM_CYCLES].case


def test_model_steps_follow_the_opposite_full_scale():
    cycles, lengths = drive.model_step_cycles()
    cases = [number for number, cycle in enumerate(cycles) if cycle.case]
    assert [cycles[number].vin for number in cases] == [drive.FULL_SCALE, -drive.FULL_SCALE, 0.0]
    assert cycles[cases[0] - 1].vin == -drive.FULL_SCALE and cycles[cases[1] - 1].vin == drive.FULL_SCALE
    assert lengths[-2:] == [drive.SETTLE_HOLD_NS] * 2 and set(lengths[:-2]) == {45.0}
    assert cycles[-2].vin == drive.FULL_SCALE and cycles[-1].vin == -drive.FULL_SCALE


def test_model_supply_edges_rise_once_at_each_position():
    cycles, low, start = drive.model_supply_cycles()
    cases = [cycle for cycle in cycles if cycle.case]
    assert all(cycle.vin == drive.FULL_SCALE and cycle.edge[2] == 1 for cycle in cases)
    positions = [drive.AMPLIFY_NS - cycle.edge[1] for cycle in cases]
    assert positions == list(drive.EDGE_POSITIONS_NS)
    for number, cycle in enumerate(cycles):
        if cycle.case:
            assert cycles[number - 1].vin == -drive.FULL_SCALE
    points = drive.square_wave(cycles, low, start)
    centres = [(begin + end) / 2 for (begin, _), (end, level) in zip(points, points[1:]) if end - begin == drive.EDGE_NS]
    rising = [centre for centre, cycle in zip(centres, [c for c in cycles if c.edge]) if cycle.edge[2] == 1]
    begins = [number * drive.PERIOD_NS for number, cycle in enumerate(cycles) if cycle.case]
    assert [round(centre - begin - 51.9, 6) for centre, begin in zip(rising, begins)] == list(drive.EDGE_POSITIONS_NS)
