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
