"""Writes the input, supply, clock and case-marker sources of the function, supply and settle benches.

Run as python3 -m maisa.drive; it rewrites benches/function_drive.inc,
benches/supply_drive.inc and benches/settle_drive.inc, which are committed with it.
"""

import os
import sys

PERIOD_NS = 100.0
SAMPLING_NS = 49.4
CONVERTING_NS = 96.9
INPUT_MOVES_NS = 70.0
EDGE_NS = 1.0
STEP_V = 0.1
FULL_SCALE = 0.4
WARM_CYCLES = 12
SETTLE_HOLD_NS = 999.0
QUIET_LEVELS = (-0.4, 0.4, -0.3, 0.3, -0.2, 0.2, -0.1, 0.1, 0.0)
INSTANTS = {"p1e": SAMPLING_NS, "p2e": CONVERTING_NS}
AMPLIFY_NS = 45.0
EDGE_POSITIONS_NS = (0.0, 5.0, 10.0, 20.0, 30.0, 40.0, 44.0)


class Cycle:
    def __init__(self, vin, case=False, edge=None, step=None):
        self.vin = vin
        self.case = case
        self.edge = edge
        self.step = step


def warm_up(last):
    """Alternating full-scale samples, the last one of sign last."""
    return [Cycle(last * FULL_SCALE * (-1) ** (WARM_CYCLES - 1 - number)) for number in range(WARM_CYCLES)]


def function_cycles():
    leads = [(instant, lead) for instant in ("p1e", "p2e") for lead in (0, 1, 3, 10)]
    cycles = warm_up(1)
    cycles += [Cycle(level, case=True) for level in QUIET_LEVELS]

    # the square wave starts half a step low, inside a sample that is not judged
    cycles.append(Cycle(FULL_SCALE, step=5.0))

    # two passes with the sign locked to the edge's direction, the lock flipped by one spare sample
    for first in (-1, 1):
        for instant, lead in leads:
            cycles.append(Cycle(first * FULL_SCALE, case=True, edge=(instant, lead, 1)))
            cycles.append(Cycle(-first * FULL_SCALE, case=True, edge=(instant, lead, -1)))
        if first < 0:
            cycles.append(Cycle(-FULL_SCALE))
    return cycles, -0.5 * STEP_V, 0.0


def supply_cycles():
    cycles = warm_up(-1)
    for instant in ("p1e", "p2e"):
        for lead in (0, 5):
            for first in (1, -1):
                cycles.append(Cycle(FULL_SCALE, case=True, edge=(instant, lead, first)))
                cycles.append(Cycle(-FULL_SCALE, case=True, edge=(instant, lead, -first)))
                cycles.append(Cycle(0.0, case=True, edge=(instant, lead, first)))
                cycles.append(Cycle(-FULL_SCALE))
    return cycles, -0.5 * STEP_V, -0.5 * STEP_V


def settle_cycles():
    cycles = warm_up(-1)
    cycles.append(Cycle(FULL_SCALE, case=True))
    cycles.append(Cycle(FULL_SCALE))
    return cycles


def model_step_cycles():
    """Full-scale steps of both signs, a zero input for the offset, and each full scale once
    more with a long amplify phase for its final value; (cycles, amplify phase lengths)."""
    cycles = warm_up(-1)
    cycles += [Cycle(FULL_SCALE, case=True), Cycle(-FULL_SCALE, case=True), Cycle(0.0, case=True),
               Cycle(-FULL_SCALE), Cycle(FULL_SCALE), Cycle(-FULL_SCALE)]
    lengths = [45.0] * (len(cycles) - 2) + [SETTLE_HOLD_NS] * 2
    return cycles, lengths


def model_supply_cycles():
    """+FS samples with a rising supply edge at each position in the amplify phase, each after
    a -FS sample whose sampling phase takes the supply back down."""
    cycles = warm_up(-1)
    for position in EDGE_POSITIONS_NS:
        if cycles[-1].vin > 0:
            cycles.append(Cycle(-FULL_SCALE))
        if len(cycles) > WARM_CYCLES:
            cycles[-1].edge = ("p1e", SAMPLING_NS - 20.0, -1)
        cycles.append(Cycle(FULL_SCALE, case=True, edge=("p2e", AMPLIFY_NS - position, 1)))
    cycles.append(Cycle(-FULL_SCALE))
    return cycles, -0.5 * STEP_V, -0.5 * STEP_V


def clock_waves(lengths):
    """P1, P1E, P2 and P2E for cycles whose amplify phases (P2 rising to P2E falling) last
    lengths ns; a cycle lasts 100 ns or as long as its amplify phase needs."""
    high, low = "{vdd}", 0
    waves = {"p1": [(0.0, high)], "p1e": [(0.0, high)], "p2": [(0.0, low)], "p2e": [(0.0, low)]}
    begin = 0.0
    for number, length in enumerate(lengths):
        last = number == len(lengths) - 1
        end = begin + max(PERIOD_NS, 55.0 + length)
        waves["p1"] += [(begin + 49.8, high), (begin + 50.0, low)]
        waves["p1e"] += [(begin + 49.3, high), (begin + 49.5, low)]
        waves["p2"] += [(begin + 51.8, low), (begin + 52.0, high), (begin + 51.8 + length + 0.5, high),
                        (begin + 52.0 + length + 0.5, low)]
        waves["p2e"] += [(begin + 51.8, low), (begin + 52.0, high), (begin + 51.8 + length, high),
                         (begin + 52.0 + length, low)]
        if not last:
            waves["p1"] += [(end - 0.2, low), (end, high)]
            waves["p1e"] += [(end - 0.2, low), (end, high)]
        begin = end
    return waves, begin


def settle_drive():
    cycles = settle_cycles()
    lengths = [45.0] * (len(cycles) - 1) + [SETTLE_HOLD_NS]
    waves, stop = clock_waves(lengths)
    parts = [
        "* settle bench drive, written by python3 -m maisa.drive",
        f"* {len(cycles)} cycles, the last with a {SETTLE_HOLD_NS:g} ns amplify phase; the step is marked by v(cases)",
        f".csparam stop_time={stop:g}e-9",
    ]
    parts += [pwl(f"v{name}", f"{name}_drv 0", points) for name, points in waves.items()]
    parts += [pwl("vinp", "vinp 0", input_wave(cycles, 1)), pwl("vinn", "vinn 0", input_wave(cycles, -1)),
              pwl("vcases", "cases 0", marker_wave(cycles))]
    return "\n".join(parts) + "\n"


def cycle_begins(lengths):
    begins, begin = [], 0.0
    for length in lengths:
        begins.append(begin)
        begin += max(PERIOD_NS, 55.0 + length)
    return begins


def model_step_drive():
    cycles, lengths = model_step_cycles()
    waves, stop = clock_waves(lengths)
    begins = cycle_begins(lengths)
    parts = [
        "* model bench drive of the transistor stage's steps, written by python3 -m maisa.drive",
        f"* {len(cycles)} cycles, the last two with {SETTLE_HOLD_NS:g} ns amplify phases; cases are marked by v(cases)",
        f".csparam stop_time={stop:g}e-9",
    ]
    parts += [pwl(f"v{name}", f"{name}_drv 0", points) for name, points in waves.items()]
    parts += [pwl("vinp", "vinp 0", input_wave(cycles, 1, begins)), pwl("vinn", "vinn 0", input_wave(cycles, -1, begins)),
              pwl("vcases", "cases 0", marker_wave(cycles, begins))]
    return "\n".join(parts) + "\n"


def square_wave(cycles, low, start):
    points = [(0.0, start)]
    level = start
    for number, cycle in enumerate(cycles):
        begin = number * PERIOD_NS
        if cycle.step is not None:
            points += [(begin + cycle.step, level), (begin + cycle.step + EDGE_NS, low)]
            level = low
        if cycle.edge:
            instant, lead, way = cycle.edge
            centre = begin + INSTANTS[instant] - lead
            target = level + way * STEP_V
            if abs(target - low) > 1e-9 and abs(target - low - STEP_V) > 1e-9:
                raise ValueError(f"cycle {number}: the square wave leaves its two levels")
            points += [(centre - EDGE_NS / 2, level), (centre + EDGE_NS / 2, target)]
            level = target
    return points


def input_wave(cycles, sign, begins=None):
    begins = begins or [number * PERIOD_NS for number in range(len(cycles))]
    points = [(0.0, 0.85 + sign * cycles[0].vin / 2)]
    for number in range(1, len(cycles)):
        moves = begins[number - 1] + INPUT_MOVES_NS
        points += [(moves, 0.85 + sign * cycles[number - 1].vin / 2), (moves + 1, 0.85 + sign * cycles[number].vin / 2)]
    return points


def marker_wave(cycles, begins=None):
    begins = begins or [number * PERIOD_NS for number in range(len(cycles))]
    points = [(0.0, 0.0)]
    for begin, cycle in zip(begins, cycles):
        if cycle.case:
            points += [(begin + 5, 0.0), (begin + 6, 1.0), (begin + 60, 1.0), (begin + 61, 0.0)]
    return points


def pwl(name, nodes, points):
    pairs = [f"{time:g}n {value}" if isinstance(value, str) else f"{time:g}n {value:.4f}" for time, value in points]
    lines = [f"{name} {nodes} pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def drive(title, cycles, low, start):
    stop = len(cycles) * PERIOD_NS
    parts = [
        f"* {title}, written by python3 -m maisa.drive",
        f"* {len(cycles)} cycles; cases are marked by v(cases)",
        f".csparam stop_time={stop:g}e-9",
        pwl("vsquare", "square 0", square_wave(cycles, low, start)),
        pwl("vinp", "vinp 0", input_wave(cycles, 1)),
        pwl("vinn", "vinn 0", input_wave(cycles, -1)),
        pwl("vcases", "cases 0", marker_wave(cycles)),
    ]
    return "\n".join(parts) + "\n"


def texts():
    return {
        "benches/function_drive.inc": drive("function bench drive", *function_cycles()),
        "benches/supply_drive.inc": drive("supply bench drive", *supply_cycles()),
        "benches/settle_drive.inc": settle_drive(),
        "benches/model_step_drive.inc": model_step_drive(),
        "benches/model_supply_drive.inc": drive("model bench drive of the supply-edge positions", *model_supply_cycles()),
    }


def main(argv):
    root = argv[0] if argv else "."
    for path, text in texts().items():
        with open(os.path.join(root, path), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
