"""Figures of the stage benches, computed from the waveforms that each deck writes.

Run as a bench's post step: python3 -m maisa.measure BENCH [FOLDER]. FOLDER defaults
to $SIGNOFF_DIR. Each figure is printed as 'name = value'; other lines start with '*'.
"""

import os
import sys

from maisa.waveform import MeasureError, exit_status, load, samples, column, rising_edges, falling_edges, value_at

FULL_SCALE = 0.8
FULL_SCALE_SAMPLE = 0.8
GAIN = 2.0
SETTLE_FINAL_NS = 500.0
STEP = 0.1
STEP_TOLERANCE = 0.005
QUIET_SWING = 1e-3
LEAD_TOLERANCE_NS = 0.2
LEADS = {"function": (0, 1, 3, 10), "supply": (0, 5)}


def one_file(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    return load(path)


def report(cycles, name):
    """Prints the output common mode at every sampling edge and its change over the last cycle."""
    for sample in cycles:
        if sample.common_mode is None:
            raise MeasureError("the record has no v(xdut.otp) and v(xdut.otn) to show the output common mode")
        moved = "" if sample.common_moved is None else f", {sample.common_moved * 1e3:+.3f} mV over the last cycle"
        case = ", case" if sample.case else ""
        print(f"* {name} {sample.sampled_at * 1e9:7.1f} ns: vin {sample.vin:+.3f} V, "
              f"output common mode {sample.common_mode * 1e3:.3f} mV{moved}{case}")


def judged(sample):
    return sample.steady().periodic()


def settle(folder):
    cycles = samples(one_file(folder, "settle.dat"))
    report(cycles, "settle")
    steps = [index for index in range(1, len(cycles)) if cycles[index].case]
    if len(steps) != 1:
        raise MeasureError(f"{len(steps)} marked steps in the record, one needed")
    index = steps[0]
    if not (cycles[index - 1].vin < -0.9 * FULL_SCALE / 2 and cycles[index].vin > 0.9 * FULL_SCALE / 2):
        raise MeasureError("the marked sample is not a step from -FS to +FS")
    step = judged(cycles[index])
    final = cycles[-1].steady()
    if final is step or final.amplify_ns < SETTLE_FINAL_NS:
        raise MeasureError(f"the last amplify phase lasts {final.amplify_ns:.0f} ns, too short for a final value")
    if abs(final.vin - step.vin) > 1e-3:
        raise MeasureError("the long sample does not repeat the step's input")
    error = 100 * abs(step.held - final.held) / abs(final.held)
    print(f"* step held {step.held:.6f} V, final {final.held:.6f} V after {final.amplify_ns:.0f} ns")
    print(f"error_pct = {error:.5f}")
    return error


def supply_edges(data):
    """Crossings of the square wave's centre, as (time, way), with way 1 for a rising edge."""
    time, supply = column(data, "time"), column(data, "v(vdd)")
    swing = max(supply) - min(supply)
    if swing < QUIET_SWING:
        return []
    if abs(swing - STEP) > STEP_TOLERANCE:
        raise MeasureError(f"the supply swings {swing * 1e3:.1f} mV peak to peak, not the {STEP * 1e3:.0f} mV square wave")
    centre = (max(supply) + min(supply)) / 2
    edges = [(instant, 1) for instant in rising_edges(time, supply, centre)]
    edges += [(instant, -1) for instant in falling_edges(time, supply, centre)]
    return sorted(edges)


def window(cycles, index):
    """From 1 ns after the previous converter's sampling edge to 1 ns after this one's."""
    begin = cycles[index - 1].converted_at + 1e-9 if index else float("-inf")
    return begin, cycles[index].converted_at + 1e-9


def quiet_within(data, begin, end, name):
    time, supply = column(data, "time"), column(data, "v(vdd)")
    inside = [value for instant, value in zip(time, supply) if begin < instant <= end]
    if inside and max(inside) - min(inside) > QUIET_SWING:
        raise MeasureError(f"{name}: the supply is not quiet")


def edge_case(data, cycles, index, edges, leads):
    """Instant ('p1e' or 'p2e'), lead in ns and way of the one supply edge in a sample's window,
    checked against the 100 mV step and the leads that the bench must cover."""
    begin, end = window(cycles, index)
    sample = cycles[index]
    inside = [(instant, way) for instant, way in edges if begin < instant <= end]
    if len(inside) != 1:
        raise MeasureError(f"case at {sample.converted_at * 1e9:.1f} ns: {len(inside)} supply edges in its cycle, one needed")
    instant, way = inside[0]
    time, supply = column(data, "time"), column(data, "v(vdd)")
    step = value_at(time, supply, instant + 1.5e-9) - value_at(time, supply, instant - 1.5e-9)
    if abs(step - way * STEP) > STEP_TOLERANCE:
        raise MeasureError(f"case at {sample.converted_at * 1e9:.1f} ns: the supply steps {step * 1e3:+.1f} mV, "
                           f"not a {STEP * 1e3:.0f} mV edge")
    for name, sampling in (("p1e", sample.sampled_at), ("p2e", sample.converted_at)):
        lead = (sampling - instant) * 1e9
        nearest = min(leads, key=lambda value: abs(value - lead))
        if abs(lead - nearest) <= LEAD_TOLERANCE_NS:
            return name, nearest, way
    raise MeasureError(f"case at {sample.converted_at * 1e9:.1f} ns: the supply edge at {instant * 1e9:.1f} ns is "
                       f"not {', '.join(f'{lead:g}' for lead in leads)} ns before either sampling edge")


def level_name(vin):
    if abs(vin) < 1e-3:
        return "0"
    if abs(abs(vin) - FULL_SCALE / 2) < 1e-3:
        return "+FS" if vin > 0 else "-FS"
    raise MeasureError(f"input {vin:+.4f} V is neither zero nor full scale")


def case_name(level, instant, lead, way):
    return f"{level} {instant}-{lead:g}ns {'rising' if way > 0 else 'falling'}"


def follows_opposite(cycles, index):
    sample = cycles[index]
    if abs(abs(sample.vin) - FULL_SCALE / 2) < 1e-3 and (index == 0 or abs(cycles[index - 1].vin + sample.vin) > 1e-3):
        raise MeasureError(f"case at {sample.converted_at * 1e9:.1f} ns: the full-scale sample does not follow the opposite one")


def covered(found, levels, leads):
    needed = {case_name(level, instant, lead, way)
              for level in levels for instant in ("p1e", "p2e") for lead in leads for way in (1, -1)}
    missing = sorted(needed - set(found))
    if missing:
        raise MeasureError(f"{len(missing)} supply-edge cases missing, first {missing[0]}")
    extra = sorted(set(found) - needed)
    if extra:
        raise MeasureError(f"supply-edge case {extra[0]} is not one of the bench's")


def stage_error(sample, offset):
    return 100 * abs(sample.held - GAIN * sample.vin - offset) / FULL_SCALE_SAMPLE


def twin_cases(folder, bench):
    """Cases of a bench that runs one input sequence twice, under the square wave and on a
    quiet supply. Every case is judged in the periodic steady state of the quiet run, because
    each edge moves the common mode by millivolts in the other. Returns (index, quiet sample,
    edged sample, (instant, lead, way) or None for a case without an edge)."""
    quiet_data = one_file(folder, f"{bench}_quiet.dat")
    edged_data = one_file(folder, f"{bench}_edged.dat")
    if supply_edges(quiet_data):
        raise MeasureError(f"{bench}_quiet.dat: the supply is not quiet")
    quiet_within(quiet_data, float("-inf"), float("inf"), f"{bench}_quiet.dat")
    quiet, edged = samples(quiet_data), samples(edged_data)
    report(quiet, "quiet")
    report(edged, "edged")
    if [sample.case for sample in quiet] != [sample.case for sample in edged]:
        raise MeasureError("the quiet and edged runs do not mark the same cases")
    edges = supply_edges(edged_data)
    cases = []
    for index, (still, moved) in enumerate(zip(quiet, edged)):
        if not still.case:
            continue
        if abs(still.vin - moved.vin) > 1e-4:
            raise MeasureError(f"case at {moved.converted_at * 1e9:.1f} ns: the quiet run has another input")
        judged(still)
        moved.steady()
        begin, end = window(edged, index)
        if [instant for instant, _ in edges if begin < instant <= end]:
            follows_opposite(edged, index)
            cases.append((index, still, moved, edge_case(edged_data, edged, index, edges, LEADS[bench])))
        else:
            quiet_within(edged_data, begin, end, f"case at {moved.converted_at * 1e9:.1f} ns")
            cases.append((index, still, moved, None))
    if not cases:
        raise MeasureError("no marked case in the record")
    return cases


def function(folder):
    quiet, edged = [], {}
    for _, still, moved, edge in twin_cases(folder, "function"):
        if edge is None:
            quiet.append(still)
            continue
        level = level_name(moved.vin)
        if level == "0":
            raise MeasureError(f"case at {moved.converted_at * 1e9:.1f} ns: the edge cases are full-scale samples")
        name = case_name(level, *edge)
        if name in edged:
            raise MeasureError(f"case {name} appears twice")
        edged[name] = moved
    zeros = [sample for sample in quiet if abs(sample.vin) < 1e-3]
    if not zeros:
        raise MeasureError("no zero-input sample on the quiet supply")
    offset = zeros[-1].held
    levels = sorted({round(sample.vin, 3) for sample in quiet})
    if len(levels) < 9 or levels[0] > -FULL_SCALE / 2 + 1e-3 or levels[-1] < FULL_SCALE / 2 - 1e-3:
        raise MeasureError(f"{len(levels)} input levels on the quiet supply, nine across full scale needed")
    if not edged:
        raise MeasureError("no supply-edge case in the record")
    covered(edged, ("+FS", "-FS"), LEADS["function"])
    print(f"* quiet zero-input offset {offset * 1e3:.3f} mV at the output")
    worst = 0.0
    for sample in quiet:
        error = stage_error(sample, offset)
        worst = max(worst, error)
        print(f"* quiet vin {sample.vin:+.3f} V: held {sample.held:+.6f} V, error {error:.4f} %, "
              f"held minus output at P2E {1e3 * (sample.held - sample.edge_output):+.3f} mV")
    for name in sorted(edged):
        error = stage_error(edged[name], offset)
        worst = max(worst, error)
        print(f"* edge {name}: held {edged[name].held:+.6f} V, error {error:.4f} %")
    print(f"error_pct = {worst:.5f}")
    return worst


def supply(folder):
    shifts, levels = {}, []
    for _, still, moved, edge in twin_cases(folder, "supply"):
        levels.append(still.common_mode)
        if edge is None:
            raise MeasureError(f"case at {moved.converted_at * 1e9:.1f} ns has no supply edge")
        name = case_name(level_name(moved.vin), *edge)
        if name in shifts:
            raise MeasureError(f"case {name} appears twice")
        shifts[name] = abs(moved.held - still.held) * 1e3
    covered(shifts, ("+FS", "0", "-FS"), LEADS["supply"])
    for name in sorted(shifts):
        print(f"* {name}: shift {shifts[name]:.4f} mV")
    worst = max(shifts.values())
    common_mode = sum(levels) / len(levels)
    print(f"* output common mode at the sampling edges of the {len(levels)} quiet cases: "
          f"{min(levels) * 1e3:.3f} mV to {max(levels) * 1e3:.3f} mV")
    print(f"shift_mv = {worst:.5f}")
    print(f"common_mode_mv = {common_mode * 1e3:.3f}")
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
    report(cycles, "offset")
    marked = [sample for sample in cycles if sample.case]
    if not marked:
        raise MeasureError("no marked zero-input sample in the record")
    last = judged(marked[-1])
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
