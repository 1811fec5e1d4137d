"""Model bench: the behavioural model's parameters from block benches at this corner, and the
model held against the transistor stage run on the same netlists."""

import json
import math
import os
import re
import sys

import numpy as np

from maisa import boostbench, drive, loopgain
from maisa.kit import command_bench, logical_lines, simulate
from maisa.measure import GAIN
from maisa.waveform import MeasureError, column, load, rising_edges, samples
from model import maisa_model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MIM_FARAD_PER_UM2 = 2e-15

# the frozen network's drive: output steps and settled levels, ns (benches/amplify_step.sp)
STEPS = {"+FS": (950.0, 1240.0), "-FS": (650.0, 940.0)}
LEVELS = {-0.8: 940.0, 0.8: 1240.0, 0.4: 1440.0, -0.4: 1640.0}
SUPPLY_EDGE_NS = 1950.0
SUPPLY_SPAN_NS = 60.0

READINGS_NS = (10.0, 20.0, 30.0)
TAIL_NS = (32.0, 44.0)
LONG_READ_NS = 990.0


def deck(title, header, netlist, path):
    with open(os.path.join(ROOT, path)) as handle:
        body = handle.read().split("\n", 1)[1]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def instance(lines, name, where):
    """Fields of the element line named name."""
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            return fields
    raise MeasureError(f"{where}: no instance {name}")


def file_lines(path):
    with open(os.path.join(ROOT, path)) as handle:
        return logical_lines(handle.read())


def area(fields, where):
    """W L in um2 of a MIM capacitor's element line."""
    sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    try:
        return float(sizes["w"]) * float(sizes["l"])
    except (KeyError, ValueError):
        raise MeasureError(f"{where}: {fields[0]} has no numeric W and L")


def wire_capacitance(fields, where):
    match = re.fullmatch(r"([0-9.]+)f", fields[3].lower()) if len(fields) > 3 else None
    if not match:
        raise MeasureError(f"{where}: {fields[0]} is not given in fF")
    return float(match[1]) * 1e-15


def cmfb_capacitance(netlist):
    """The CMFB's sensing capacitor, which stays on its output in P2, from the netlist. The
    refresh capacitors join the outputs in P1 only."""
    with open(netlist) as handle:
        cells = boostbench.subcircuits(logical_lines(handle.read()))
    if "cmfb" not in cells:
        raise MeasureError(f"{netlist}: no subcircuit cmfb")
    return MIM_FARAD_PER_UM2 * area(instance(cells["cmfb"][1], "xc1", f"{netlist}, cmfb"), netlist)


def network_shares(netlist, core_output):
    """Cs / Cf, array / Cf and the rest of the output node over Cf: the core's own output
    capacitance, the CMFB's sensing capacitor and the wire estimate. Cf is taken at the
    kit's nominal MIM density."""
    network, converter = file_lines("spice/sc_network.spice"), file_lines("benches/converter.inc")
    sampling = area(instance(network, "xcsa", "sc_network"), "sc_network")
    feedback = area(instance(network, "xcfa", "sc_network"), "sc_network")
    array = area(instance(converter, "xarrp", "converter.inc"), "converter.inc")
    wire = wire_capacitance(instance(network, "cwotp", "sc_network"), "sc_network")
    other = wire + cmfb_capacitance(netlist) + core_output
    return sampling / feedback, array / feedback, other / (MIM_FARAD_PER_UM2 * feedback)


def output_capacitance(log):
    match = re.search(r"^\* output capacitance (\S+) F at OUTP, (\S+) F at OUTN", log, re.M)
    if not match:
        raise MeasureError("the output capacitance bench printed no figure")
    values = [float(match[1]), float(match[2])]
    if not all(0 < value < 5e-12 for value in values):
        raise MeasureError(f"output capacitance {values} is not plausible")
    return sum(values) / 2


def feedback_factor(log):
    match = re.search(r"^\* feedback factor (\S+) at 1 MHz", log, re.M)
    if not match:
        raise MeasureError("the bench printed no feedback factor")
    beta = float(match[1])
    if not 0 < beta < 1:
        raise MeasureError(f"feedback factor {beta} lies outside (0, 1)")
    return beta


def slew_rate(time, values, start, final, low=0.25, high=0.6):
    """Slope of the output while the error left, |final - v|, lies between low and high of the
    step: past the feedthrough at the start and before the linear loop takes over."""
    time, values = np.asarray(time), np.asarray(values)
    before = values[np.searchsorted(time, start) - 1]
    step = final - before
    if abs(step) < 0.1:
        raise MeasureError(f"step of {step * 1e3:.1f} mV at {start * 1e9:.1f} ns is too small to slew")
    after = time > start
    left = np.abs(final - values) / abs(step)
    window = after & (left >= low) & (left <= high) & (time < start + 100e-9)
    if window.sum() < 5:
        raise MeasureError(f"too few points while the step at {start * 1e9:.1f} ns slews")
    slope = np.polyfit(time[window], values[window], 1)[0]
    if slope * step <= 0:
        raise MeasureError(f"the output moves against the step at {start * 1e9:.1f} ns")
    return abs(slope), step


def exponential_fit(times, errors, shortest, longest):
    """(a, tau) of a exp(-t / tau) fitted to errors by least squares, tau searched on a
    logarithmic grid from shortest to longest."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.size < 5:
        raise MeasureError("too few points in the tail")
    best = None
    for tau in np.geomspace(shortest, longest, 400):
        shape = np.exp(-times / tau)
        amplitude = float(shape @ errors / (shape @ shape))
        residual = float(np.sum((errors - amplitude * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, amplitude, float(tau))
    return best[1], best[2]


def linear_time_constant(tails, high=20e-3, low=0.5e-3):
    """tau of the linear settling: ln e fitted over every step while the error left lies
    between low and high of a 1.6 V step, after it last exceeded high. A loop whose phase
    margin is not near 90 degrees settles at another rate than its crossover gives, so the
    rate is read here and not from 1 / (2 pi f_c)."""
    times, logs = [], []
    for time, errors, step in tails:
        scale = abs(step) / 1.6
        above = [index for index, error in enumerate(errors) if abs(error) > high * scale]
        if not above:
            raise MeasureError("the step never leaves more than its linear range")
        for instant, error in list(zip(time, errors))[above[-1] + 1:]:
            if error * step <= 0 or abs(error) < low * scale:
                break
            times.append(instant)
            logs.append(math.log(abs(error)))
    if len(times) < 10:
        raise MeasureError(f"{len(times)} points of linear settling, ten needed")
    slope = np.polyfit(times, logs, 1)[0]
    if slope >= 0:
        raise MeasureError("the error left does not fall in the linear range")
    return -1.0 / slope


def slow_settling(tails, p, span=40e-9):
    """(share, tau_d): the slow settling that the frozen network shows beyond the model's own
    slewing and linear settling. Each tail is (times from the step, errors left, step); the
    window opens eight time constants after slewing ends, and every step is fitted at once as
    share step exp(-t / tau_d), with tau_d at least twice tau."""
    tau = maisa_model.time_constant(p)
    times, residuals = [], []
    for time, errors, step in tails:
        slewing_time, slewed = maisa_model.slewing(step, p)
        begin = slewing_time + 8 * tau
        for instant, error in zip(time, errors):
            if begin <= instant <= begin + span:
                main = maisa_model.linear_settling(slewed, instant - slewing_time, p)
                times.append(instant)
                residuals.append((error - main) / step)
    share, tau_d = exponential_fit(times, residuals, 2 * tau, span * 5)
    return share, tau_d


def static_gain(level, settled, beta):
    """A from the settled closed loop: settled = level / (1 + 1 / (A beta))."""
    error = settled - level
    if error * level >= 0:
        raise MeasureError(f"the output settles at {settled * 1e3:.3f} mV, at or beyond {level * 1e3:.1f} mV")
    return (-level / error - 1) / beta


def supply_response(time, values, edge, span, step=0.5e-9):
    """(times, shifts): the output after a supply edge centred at edge, less its level 1 ns before."""
    time, values = np.asarray(time), np.asarray(values)
    if time[-1] < edge + span:
        raise MeasureError("the record ends before the supply response does")
    before = np.interp(edge - 1e-9, time, values)
    times = np.arange(0.0, span + step / 2, step)
    return times.tolist(), (np.interp(edge + times, time, values) - before).tolist()


def block_parameters(folder, header, netlist):
    parameters = {}
    log = simulate(folder, "output_capacitance", deck("output_capacitance", header, netlist, "benches/output_capacitance.sp"))
    core_output = output_capacitance(log)
    ratio, array, other = network_shares(netlist, core_output)
    parameters.update(ratio=ratio, array_share=array, output_share=other)
    print(f"* output node: core {core_output * 1e15:.0f} fF, all but Cf and the array {other:.3f} Cf")

    log = simulate(folder, "amplify_step", deck("amplify_step", header, netlist, "benches/amplify_step.sp"))
    parameters["beta"] = feedback_factor(log)
    margin, crossing = loopgain.margin_from_files(os.path.join(folder, "loop_fs_v.dat"), os.path.join(folder, "loop_fs_i.dat"))
    print(f"* loop at +FS: feedback factor {parameters['beta']:.4f}, crossover {crossing / 1e6:.2f} MHz "
          f"(1 / 2 pi f_c = {1e9 / (2 * math.pi * crossing):.3f} ns), margin {margin:.1f} deg")
    data = load(os.path.join(folder, "amplify_step.dat"))
    time = column(data, "time")
    out = [p - n for p, n in zip(column(data, "v(outp)"), column(data, "v(outn)"))]
    at = lambda ns: float(np.interp(ns * 1e-9, time, out))

    # half the span between opposite levels, since the operating point's own level is set
    # by the resistive paths and not by the capacitors
    magnitudes = sorted(level for level in LEVELS if level > 0)
    gains = [static_gain(level, (at(LEVELS[level]) - at(LEVELS[-level])) / 2, parameters["beta"]) for level in magnitudes]
    levels = [-level for level in reversed(magnitudes)] + magnitudes
    parameters["gain_levels_v"] = levels
    parameters["gain_db"] = [20 * math.log10(gain) for gain in list(reversed(gains)) + gains]
    print("* amplify-phase DC gain " + ", ".join(f"{gain:.1f} dB at {level:+.1f} V" for level, gain in zip(levels, parameters["gain_db"])))

    rates, tails = [], []
    for name, (start, settled) in STEPS.items():
        rate, step = slew_rate(time, out, start * 1e-9, at(settled))
        rates.append(rate)
        after = [(instant - start * 1e-9, at(settled) - value) for instant, value in zip(time, out)
                 if start * 1e-9 < instant <= settled * 1e-9]
        tails.append(([instant for instant, _ in after], [error for _, error in after], step))
        print(f"* step to {name}: slew rate {rate * 1e-9:.4f} V/ns")
    parameters["slew_v_per_s"] = sum(rates) / len(rates)
    parameters["tau_s"] = linear_time_constant(tails)
    print(f"* closed-loop time constant {parameters['tau_s'] * 1e9:.3f} ns, "
          f"unity-gain frequency {1e-6 / (2 * math.pi * parameters['beta'] * parameters['tau_s']):.1f} MHz")
    parameters["doublet_share"], parameters["doublet_s"] = slow_settling(tails, parameters)
    print(f"* slow settling: share {parameters['doublet_share']:.3g} of the step with {parameters['doublet_s'] * 1e9:.1f} ns")

    # the held sample is the array's charge, which follows the output through the converter's
    # switch, so the supply response is read across the array, not at the output
    array = [out_p - top_p - out_n + top_n for out_p, top_p, out_n, top_n in
             zip(column(data, "v(outp)"), column(data, "v(topp)"), column(data, "v(outn)"), column(data, "v(topn)"))]
    times, shifts = supply_response(time, array, SUPPLY_EDGE_NS * 1e-9, SUPPLY_SPAN_NS * 1e-9)
    parameters["supply_times_s"], parameters["supply_shift_v"] = times, shifts
    return maisa_model.check(parameters)


def case_starts(data, found):
    """P2's rising edge before each sample's conversion."""
    time, p2 = column(data, "time"), column(data, "v(p2_drv)")
    edges = rising_edges(time, p2, max(p2) / 2)
    starts = []
    for sample in found:
        before = [edge for edge in edges if edge < sample.converted_at]
        if not before:
            raise MeasureError(f"no P2 edge before the sample at {sample.converted_at * 1e9:.1f} ns")
        starts.append(before[-1])
    return starts


def expect_cycles(found, cycles, name):
    if len(found) != len(cycles):
        raise MeasureError(f"{name}: {len(found)} samples where the drive has {len(cycles)} cycles")
    for sample, cycle in zip(found, cycles):
        if sample.case != cycle.case or abs(sample.vin - cycle.vin) > 5e-3:
            raise MeasureError(f"{name}: sample at {sample.converted_at * 1e9:.1f} ns is not the drive's "
                               f"(vin {sample.vin:+.3f} V, expected {cycle.vin:+.3f} V)")


def deviation(model, transistors):
    """|model - transistors| / |transistors|, in percent."""
    if transistors == 0:
        raise MeasureError("a transistor error of exactly zero cannot be compared")
    return 100 * abs(model - transistors) / abs(transistors)


def worst(pairs):
    """Largest deviation over (model, transistors) pairs."""
    if not pairs:
        raise MeasureError("nothing to compare")
    return max(deviation(model, transistors) for model, transistors in pairs)


def rms_deviation(model, transistors):
    model, transistors = np.asarray(model), np.asarray(transistors)
    scale = math.sqrt(float(np.mean(transistors ** 2)))
    if scale == 0:
        raise MeasureError("a transistor tail of exactly zero cannot be compared")
    return 100 * math.sqrt(float(np.mean((model - transistors) ** 2))) / scale


def step_comparison(folder, p):
    """Readings of both full-scale steps against the model; returns the figures and a record
    of the settling curves."""
    cycles, _ = drive.model_step_cycles()
    data = load(os.path.join(folder, "model_step.dat"))
    found = samples(data)
    expect_cycles(found, cycles, "model_step.dat")
    starts = case_starts(data, found)
    time = column(data, "time")
    out = [a - b for a, b in zip(column(data, "v(outp)"), column(data, "v(outn)"))]
    at = lambda instant: float(np.interp(instant, time, out))

    model_held = maisa_model.sequence([cycle.vin * 1.0 for cycle in cycles], p)
    zero = [index for index, cycle in enumerate(cycles) if cycle.case and cycle.vin == 0]
    offset = found[zero[0]].held
    finals = {math.copysign(1, cycle.vin): at(starts[index] + LONG_READ_NS * 1e-9)
              for index, cycle in enumerate(cycles) if index >= len(cycles) - 2}

    steps = {}
    for index, cycle in enumerate(cycles):
        if not cycle.case or cycle.vin == 0:
            continue
        found[index].steady()
        found[index].periodic()
        steps[math.copysign(1, cycle.vin)] = index
    if sorted(steps) != [-1.0, 1.0]:
        raise MeasureError("model_step.dat lacks a full-scale step of each sign")

    # the model is odd in its input, so it meets the odd part of the transistors' error; the
    # even part, which the drawn core's asymmetry leaves, is printed
    raw = {sign: (lambda ns, sign=sign: finals[sign] - at(starts[steps[sign]] + ns * 1e-9)) for sign in steps}
    even = lambda ns: (raw[1.0](ns) + raw[-1.0](ns)) / 2
    print(f"* even part of the transistors' error: {even(READINGS_NS[-1]) * 1e3:+.4f} mV at {READINGS_NS[-1]:.0f} ns, "
          f"{even(TAIL_NS[1]) * 1e3:+.4f} mV at {TAIL_NS[1]:.0f} ns")

    readings, tails, settled, record = {ns: [] for ns in READINGS_NS}, [], [], {}
    tail_times = np.arange(TAIL_NS[0], TAIL_NS[1] + 0.25, 0.5)
    for sign, index in sorted(steps.items(), reverse=True):
        cycle = cycles[index]
        final_model = maisa_model.ideal_gain(p) * cycle.vin + maisa_model.static_error(cycle.vin, p)
        step = final_model - maisa_model.initial_output(cycle.vin, model_held[index - 1], p)
        transistor = lambda ns: raw[sign](ns) - even(ns)
        model = lambda ns: maisa_model.remaining_error(step, ns * 1e-9, p)
        name = "+FS" if sign > 0 else "-FS"
        for ns in READINGS_NS:
            readings[ns].append((model(ns), transistor(ns)))
            print(f"* step to {name} at {ns:.0f} ns: transistors {transistor(ns) * 1e3:+.4f} mV, model {model(ns) * 1e3:+.4f} mV")
        tails.append(([model(ns) for ns in tail_times], [transistor(ns) for ns in tail_times]))
        doublet_part = maisa_model.doublet(step, TAIL_NS[0] * 1e-9, p)
        print(f"* step to {name} tail at {TAIL_NS[0]:.0f} ns: transistors {transistor(TAIL_NS[0]) * 1e3:+.4f} mV, "
              f"model {model(TAIL_NS[0]) * 1e3:+.4f} mV of which the doublet term {doublet_part * 1e3:+.4f} mV")
        held_error = found[index].held - GAIN * cycle.vin - offset
        model_error = model_held[index] - GAIN * cycle.vin
        settled.append((model_error, held_error))
        print(f"* step to {name} settled error: transistors {held_error * 1e3:+.4f} mV, model {model_error * 1e3:+.4f} mV")
        curve = np.arange(0.5, 44.51, 0.5)
        record[name] = {"ns": curve.tolist(), "transistors_v": [transistor(ns) for ns in curve],
                        "model_v": [model(ns) for ns in curve], "even_v": [even(ns) for ns in curve]}

    figures = {f"step_{ns:.0f}ns_dev_pct": worst(readings[ns]) for ns in READINGS_NS}
    figures["tail_dev_pct"] = max(rms_deviation(model, transistor) for model, transistor in tails)
    figures["agreement_pct_fs"] = max(100 * abs(model - transistor) / maisa_model.FULL_SCALE_OUTPUT for model, transistor in settled)
    return figures, record


def supply_comparison(folder, p):
    cycles, _, _ = drive.model_supply_cycles()
    quiet = samples(load(os.path.join(folder, "model_supply_quiet.dat")))
    edged = samples(load(os.path.join(folder, "model_supply_edged.dat")))
    expect_cycles(quiet, cycles, "model_supply_quiet.dat")
    expect_cycles(edged, cycles, "model_supply_edged.dat")
    pairs, record = [], {"position_ns": [], "transistors_v": [], "model_v": []}
    positions = iter(drive.EDGE_POSITIONS_NS)
    for still, moved, cycle in zip(quiet, edged, cycles):
        if not cycle.case:
            continue
        still.periodic()
        position = next(positions)
        shift = moved.steady().held - still.steady().held
        model = maisa_model.supply_shift(position * 1e-9, p)
        pairs.append((model, shift))
        record["position_ns"].append(position)
        record["transistors_v"].append(shift)
        record["model_v"].append(model)
        print(f"* supply edge {position:.0f} ns into the amplify phase: transistors {shift * 1e3:+.4f} mV, model {model * 1e3:+.4f} mV")
    largest = max(abs(transistor) for _, transistor in pairs)
    if largest == 0:
        raise MeasureError("no supply edge moved the held sample")
    return 100 * max(abs(model - transistor) for model, transistor in pairs) / largest, record


def run(folder, header, netlist):
    try:
        return compare(folder, header, netlist)
    except maisa_model.ModelError as error:
        raise MeasureError(f"model: {error}")


def compare(folder, header, netlist):
    p = block_parameters(folder, header, netlist)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(p, handle, indent=1)
    print(f"* model time constant {maisa_model.time_constant(p) * 1e9:.3f} ns, slew rate {p['slew_v_per_s'] * 1e-9:.4f} V/ns")

    simulate(folder, "model_step", deck("model_step", header, netlist, "benches/model_step.sp"))
    simulate(folder, "model_supply", deck("model_supply", header, netlist, "benches/model_supply.sp"))
    figures, steps = step_comparison(folder, p)
    figures["supply_dev_pct"], supply = supply_comparison(folder, p)
    figures["sfdr_db"] = maisa_model.sine_sfdr(p)
    with open(os.path.join(folder, "comparison.json"), "w") as handle:
        json.dump({"steps": steps, "supply": supply, "figures": figures}, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return figures


def main(argv):
    return command_bench(run)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
