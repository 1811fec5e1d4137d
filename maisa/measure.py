"""Figures of the stage benches, computed from the waveforms that each deck writes.

Run as a bench's post step: python3 -m maisa.measure BENCH [FOLDER]. FOLDER defaults
to $SIGNOFF_DIR. Each figure is printed as 'name = value'; other lines start with '*'.
"""

import glob
import os
import sys

from maisa.waveform import MeasureError, exit_status, load, samples, column, rising_edges, falling_edges

FULL_SCALE = 0.8
GAIN = 2.0
SETTLE_FINAL_NS = 500.0


def one_file(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    return load(path)


def settle(folder):
    cycles = samples(one_file(folder, "settle.dat"))
    steps = [index for index in range(1, len(cycles))
             if cycles[index - 1].vin < -0.9 * FULL_SCALE / 2 and cycles[index].vin > 0.9 * FULL_SCALE / 2]
    if not steps:
        raise MeasureError("no step from -FS to +FS in the record")
    step = cycles[steps[0]].steady()
    final = cycles[-1].steady()
    if final.amplify_ns < SETTLE_FINAL_NS:
        raise MeasureError(f"the last amplify phase lasts {final.amplify_ns:.0f} ns, too short for a final value")
    if abs(final.vin - step.vin) > 1e-3:
        raise MeasureError("the long sample does not repeat the step's input")
    error = 100 * abs(step.held - final.held) / abs(final.held)
    print(f"* step held {step.held:.6f} V, final {final.held:.6f} V after {final.amplify_ns:.0f} ns")
    print(f"error_pct = {error:.5f}")
    return error


def supply_edge(data, case):
    """Checks that a record carries the 100 mV supply edge its case names: SIGN_INSTANT_LEAD_WAY,
    an edge centred LEAD ns before INSTANT ns, rising for WAY 1 and falling for WAY -1."""
    fields = case.split("_")
    if len(fields) != 4:
        raise MeasureError(f"case {case}: cannot read its name")
    try:
        instant, lead, way = float(fields[1]), float(fields[2]), int(fields[3])
    except ValueError:
        raise MeasureError(f"case {case}: cannot read its name")
    time, supply = column(data, "time"), column(data, "v(vdd)")
    step = supply[-1] - supply[0]
    if abs(abs(step) - 0.1) > 0.005 or (step > 0) != (way > 0):
        raise MeasureError(f"case {case}: the supply moves {step * 1e3:+.1f} mV, not the 100 mV edge named")
    middle = (supply[0] + supply[-1]) / 2
    crossings = (rising_edges if step > 0 else falling_edges)(time, supply, middle)
    if len(crossings) != 1 or abs(crossings[0] - (instant - lead) * 1e-9) > 0.2e-9:
        raise MeasureError(f"case {case}: the supply edge is not at {instant - lead:g} ns")


def quiet_supply(data, name):
    supply = column(data, "v(vdd)")
    if max(supply) - min(supply) > 1e-3:
        raise MeasureError(f"{name}: the supply is not quiet")


def stage_error(sample, offset):
    return 100 * abs(sample.held - GAIN * sample.vin - offset) / (GAIN * FULL_SCALE)


def function(folder):
    quiet_data = one_file(folder, "function_quiet.dat")
    quiet_supply(quiet_data, "function_quiet.dat")
    quiet = samples(quiet_data)
    quiet = [sample.steady() for sample in quiet[1:]]
    zeros = [sample for sample in quiet if abs(sample.vin) < 1e-3]
    if not zeros:
        raise MeasureError("no zero-input sample on the quiet supply")
    offset = zeros[-1].held
    levels = sorted({round(sample.vin, 3) for sample in quiet})
    if len(levels) < 9:
        raise MeasureError(f"only {len(levels)} input levels on the quiet supply")
    print(f"* quiet zero-input offset {offset * 1e3:.3f} mV at the output")
    worst = 0.0
    for sample in quiet:
        error = stage_error(sample, offset)
        worst = max(worst, error)
        print(f"* quiet vin {sample.vin:+.3f} V: held {sample.held:+.6f} V, error {error:.4f} %, "
              f"held minus output at P2E {1e3 * (sample.held - sample.edge_output):+.3f} mV")
    paths = sorted(glob.glob(os.path.join(folder, "function_edge_*.dat")))
    if not paths:
        raise MeasureError("no supply-edge case in the record")
    for path in paths:
        case = os.path.basename(path)[len("function_edge_"):-len(".dat")]
        data = load(path)
        supply_edge(data, case)
        sample = samples(data)[-1].steady()
        if abs(abs(sample.vin) - FULL_SCALE / 2) > 1e-3:
            raise MeasureError(f"{os.path.basename(path)}: the edge case is not a full-scale sample")
        error = stage_error(sample, offset)
        worst = max(worst, error)
        print(f"* edge {case}: vin {sample.vin:+.3f} V, error {error:.4f} %")
    print(f"error_pct = {worst:.5f}")
    return worst


def supply(folder):
    paths = sorted(glob.glob(os.path.join(folder, "supply_*.dat")))
    quiet = {}
    moved = []
    for path in paths:
        name = os.path.basename(path)[len("supply_"):-len(".dat")]
        level, _, case = name.partition("_")
        if not case:
            raise MeasureError(f"{os.path.basename(path)}: no case in the name")
        data = load(path)
        if case == "quiet":
            quiet_supply(data, os.path.basename(path))
        else:
            supply_edge(data, f"{level}_{case}")
        sample = samples(data)[-1].steady()
        if case == "quiet":
            quiet[level] = sample
        else:
            moved.append((level, case, sample))
    if not moved:
        raise MeasureError("no supply-edge case in the record")
    worst = 0.0
    for level, case, sample in moved:
        if level not in quiet:
            raise MeasureError(f"no quiet run for input {level}")
        if abs(sample.vin - quiet[level].vin) > 1e-4:
            raise MeasureError(f"input {level}: the quiet run has another input")
        shift = abs(sample.held - quiet[level].held) * 1e3
        worst = max(worst, shift)
        print(f"* input {level}, edge {case}: shift {shift:.4f} mV")
    print(f"shift_mv = {worst:.5f}")
    return worst


def startup(folder, tolerance=1e-3):
    data = one_file(folder, "startup.dat")
    supply = column(data, "v(vdd)")
    time = column(data, "time")
    settled_supply = supply[-1]
    ramp_end = next((instant for instant, value in zip(time, supply) if value >= 0.999 * settled_supply), None)
    if settled_supply < 1.0 or ramp_end is None:
        raise MeasureError("the supply never comes up")
    cycles = samples(data)
    full = [sample for sample in cycles if abs(abs(sample.vin) - FULL_SCALE / 2) < 1e-3]
    if len(full) < 4:
        raise MeasureError("fewer than four full-scale samples")
    finals = {}
    for sample in full:
        finals[sample.vin > 0] = sample.held
    if len(finals) != 2:
        raise MeasureError("full-scale samples of one sign only")
    good_from = None
    for sample in full[-2:]:
        sample.steady()
    for sample in full:
        if abs(sample.moved) > 0.2e-3 or abs(sample.held - finals[sample.vin > 0]) > tolerance * abs(finals[sample.vin > 0]):
            good_from = None
        elif good_from is None:
            good_from = sample.held_at
    tail = [sample for sample in full if sample.held_at >= (good_from or float("inf"))]
    if good_from is None or len(tail) < 4:
        raise MeasureError("the held samples do not settle within the record")
    figure = max(0.0, good_from - ramp_end) * 1e6
    print(f"* supply ramp ends at {ramp_end * 1e6:.3f} us, samples good from {good_from * 1e6:.3f} us")
    print(f"time_us = {figure:.4f}")
    return figure


def offset(folder):
    cycles = samples(one_file(folder, "offset.dat"))
    last = cycles[-1].steady()
    if abs(last.vin) > 1e-4:
        raise MeasureError("the offset sample has a non-zero input")
    figure = last.held / GAIN * 1e3
    print(f"vos_mv = {figure:.5f}")
    return figure


def power(folder, cycles=20):
    data = one_file(folder, "power.dat")
    time = column(data, "time")
    clock = column(data, "v(p2_drv)")
    supply = column(data, "v(vdd)")
    current = column(data, "supply_current")
    starts = rising_edges(time, clock, max(clock) / 2)
    if len(starts) < cycles + 2:
        raise MeasureError(f"{len(starts)} amplify phases in the record, {cycles + 2} needed")
    begin, end = starts[1], starts[1 + cycles]
    energy = 0.0
    for index in range(1, len(time)):
        if time[index] <= begin or time[index - 1] >= end:
            continue
        low, high = max(time[index - 1], begin), min(time[index], end)
        middle = (low + high) / 2
        share = (middle - time[index - 1]) / (time[index] - time[index - 1])
        watts = (supply[index - 1] + share * (supply[index] - supply[index - 1])) * \
                (current[index - 1] + share * (current[index] - current[index - 1]))
        energy += watts * (high - low)
    figure = energy / (end - begin) * 1e3
    print(f"* averaged over {cycles} cycles from {begin * 1e9:.1f} ns to {end * 1e9:.1f} ns")
    print(f"total_mw = {figure:.5f}")
    return figure


BENCHES = {"settle": settle, "function": function, "supply": supply, "startup": startup, "offset": offset, "power": power}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m maisa.measure {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    return exit_status(BENCHES[argv[0]], folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
