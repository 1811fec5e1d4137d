"""Behavioural model of the MAISA sample-and-amplify stage: the held sample of one amplify
phase is the ideal sample plus a static gain error, slewing, linear settling, the
gain-boost doublet and the shift from a supply edge."""

import argparse
import glob
import json
import os
import math
import sys

import numpy as np

AMPLIFY_S = 45e-9
FULL_SCALE_INPUT = 0.4
FULL_SCALE_OUTPUT = 1.6
SUPPLY_EDGE_V = 0.1

# name: what it is, and the block bench that measures it
PARAMETERS = {
    "gain_levels_v": "differential output levels of the amplify-phase DC gain (amplify_step)",
    "gain_db": "amplify-phase DC gain at those levels, from the settled closed loop (amplify_step)",
    "beta": "feedback factor Cf / (Cs + Cf + Cp) (loop)",
    "ratio": "Cs / Cf (sc_network)",
    "tau_s": "closed-loop time constant of the linear settling, 1 / (2 pi beta f_u) (amplify_step)",
    "slew_v_per_s": "slew rate of the differential output (amplify_step)",
    "doublet_share": "slow settling share of the step (amplify_step)",
    "doublet_s": "slow settling time constant (amplify_step)",
    "array_share": "converter array over Cf (converter)",
    "output_share": "other output-node capacitance over Cf (sc_network wire estimate)",
    "supply_times_s": "time after a rising 100 mV supply edge (amplify_step)",
    "supply_shift_v": "differential output shift at those times (amplify_step)",
}


class ModelError(Exception):
    pass


def check(parameters):
    """The parameters as floats and float lists, refusing a missing, garbled or impossible one."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    checked = {}
    for name in PARAMETERS:
        value = parameters[name]
        try:
            checked[name] = [float(item) for item in value] if isinstance(value, list) else float(value)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {value!r}")
        values = checked[name] if isinstance(checked[name], list) else [checked[name]]
        if not values or not all(math.isfinite(item) for item in values):
            raise ModelError(f"parameter {name} is empty or not finite")
    for name in ("ratio", "tau_s", "slew_v_per_s", "doublet_s", "array_share"):
        if checked[name] <= 0:
            raise ModelError(f"parameter {name} must be positive, not {checked[name]}")
    if not 0 < checked["beta"] < 1:
        raise ModelError(f"feedback factor {checked['beta']} lies outside (0, 1)")
    if checked["output_share"] < 0:
        raise ModelError("output_share is negative")
    for first, second in (("gain_levels_v", "gain_db"), ("supply_times_s", "supply_shift_v")):
        if not isinstance(checked[first], list) or not isinstance(checked[second], list) or len(checked[first]) != len(checked[second]):
            raise ModelError(f"{first} and {second} must be lists of one length")
        if any(later <= earlier for earlier, later in zip(checked[first], checked[first][1:])):
            raise ModelError(f"{first} must increase")
    return checked


def load(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}")
    if not isinstance(parameters, dict):
        raise ModelError(f"{path} holds no parameter table")
    return check(parameters)


def ideal_gain(p):
    """G = 1 + Cs / Cf, the flip-around gain."""
    return 1.0 + p["ratio"]


def time_constant(p):
    """tau = 1 / (2 pi beta f_u), the closed-loop time constant of a loop with one pole, read
    from the linear part of a full-scale step."""
    return p["tau_s"]


def dc_gain(output, p):
    """A(v), interpolated in dB between the levels at which it was measured and held at the
    end values beyond them."""
    return 10 ** (np.interp(output, p["gain_levels_v"], p["gain_db"]) / 20)


def static_error(vin, p):
    """e_static = -G vin / (1 + A beta): the settled output falls short of G vin by the loop
    gain A beta, with A read at the output G vin."""
    gain = ideal_gain(p)
    return float(-gain * vin / (1 + dc_gain(gain * vin, p) * p["beta"]))


def initial_output(vin, previous, p):
    """v_0 = (vin (1 - beta G) + c_a v_prev) / (1 - beta + c_a + c_o), in units of Cf.

    When P2 closes, the shorted OTA outputs, the sampled bottom plates of Cf and the array
    holding the previous sample v_prev share their charge, while the summing node keeps the
    charge -(Cs + Cf) vin of the sampling phase."""
    beta, array, other = p["beta"], p["array_share"], p["output_share"]
    return (vin * (1 - beta * ideal_gain(p)) + array * previous) / (1 - beta + array + other)


def slewing(error, p):
    """(t_s, e_s): the output slews at SR until the linear loop can follow, which is when
    |e| = SR tau; so t_s = (|e_0| - SR tau) / SR and e_s = sign(e_0) SR tau. A step smaller
    than SR tau does not slew."""
    limit = p["slew_v_per_s"] * time_constant(p)
    if abs(error) <= limit:
        return 0.0, error
    return (abs(error) - limit) / p["slew_v_per_s"], math.copysign(limit, error)


def linear_settling(error, time, p):
    """e(t) = e_s exp(-t / tau), t from the end of slewing."""
    return error * math.exp(-time / time_constant(p))


def doublet(step, time, p):
    """e_d(t) = k step exp(-t / tau_d): the share k of the step that follows the booster's
    pole-zero doublet."""
    return p["doublet_share"] * step * math.exp(-time / p["doublet_s"])


def supply_shift(position, p, amplify=AMPLIFY_S, edge=SUPPLY_EDGE_V):
    """s = h(T - t_e) edge / 100 mV: the output's response h to a 100 mV supply step, read
    T - t_e after an edge at t_e into the amplify phase of length T."""
    if not 0 <= position <= amplify:
        raise ModelError(f"supply edge at {position * 1e9:.1f} ns lies outside the amplify phase")
    since = amplify - position
    times, shifts = p["supply_times_s"], p["supply_shift_v"]
    if since > times[-1]:
        raise ModelError(f"the supply response ends {times[-1] * 1e9:.1f} ns after the edge, {since * 1e9:.1f} ns needed")
    return float(np.interp(since, times, shifts)) * edge / SUPPLY_EDGE_V


def remaining_error(step, time, p):
    """Error left at t into the amplify phase, final value minus output, for a step of
    size final value minus v_0: slewing, then linear settling, plus the doublet."""
    slewing_time, slewed = slewing(step, p)
    if time < slewing_time:
        main = step - math.copysign(p["slew_v_per_s"] * time, step)
    else:
        main = linear_settling(slewed, time - slewing_time, p)
    return main + doublet(step, time, p)


def output(vin, previous, time, p, edge_at=None, edge=SUPPLY_EDGE_V):
    """Differential output t into the amplify phase, with an optional supply edge at edge_at."""
    final = ideal_gain(p) * vin + static_error(vin, p)
    step = final - initial_output(vin, previous, p)
    value = final - remaining_error(step, time, p)
    if edge_at is not None and edge_at <= time:
        value += supply_shift(edge_at, p, amplify=time, edge=edge)
    return value


def terms(vin, previous, p, amplify=AMPLIFY_S, edge_at=None, edge=SUPPLY_EDGE_V):
    """The static, settling, doublet and supply terms of the held sample less G vin, in volts,
    with the step and the time spent slewing."""
    final = ideal_gain(p) * vin + static_error(vin, p)
    step = final - initial_output(vin, previous, p)
    slewing_time, slewed = slewing(step, p)
    if amplify < slewing_time:
        main = step - math.copysign(p["slew_v_per_s"] * amplify, step)
    else:
        main = linear_settling(slewed, amplify - slewing_time, p)
    return {
        "static": static_error(vin, p),
        "settling": -main,
        "doublet": -doublet(step, amplify, p),
        "supply": 0.0 if edge_at is None else supply_shift(edge_at, p, amplify, edge),
        "slewing_s": slewing_time,
        "step": step,
    }


def held_sample(vin, previous, p, amplify=AMPLIFY_S, edge_at=None, edge=SUPPLY_EDGE_V):
    """G vin plus the static, settling, doublet and supply terms at the end of the phase."""
    parts = terms(vin, previous, p, amplify, edge_at, edge)
    return ideal_gain(p) * vin + parts["static"] + parts["settling"] + parts["doublet"] + parts["supply"]


def sequence(inputs, p, previous=0.0, amplify=AMPLIFY_S):
    """Held samples of a sequence of differential inputs, each after the one before."""
    held = []
    for vin in inputs:
        previous = held_sample(vin, previous, p, amplify)
        held.append(previous)
    return held


def sfdr(samples):
    """Spurious-free dynamic range in dB of a coherently sampled sine: the fundamental's
    power over the largest other bin, DC left out."""
    values = np.asarray(samples, dtype=float)
    if values.size < 16 or not np.all(np.isfinite(values)):
        raise ModelError("SFDR needs at least 16 finite samples")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0.0
    fundamental = int(np.argmax(power))
    spurs = np.delete(power, [0, fundamental])
    if power[fundamental] <= 0:
        raise ModelError("the record holds no sine")
    largest = spurs.max()
    if largest <= 0:
        return float("inf")
    return float(10 * math.log10(power[fundamental] / largest))


def sine_inputs(count=1024, cycles=509, level_dbfs=-0.5):
    """Coherent sine near Nyquist: cycles (odd, prime to count) periods in count samples."""
    if math.gcd(count, cycles) != 1:
        raise ModelError("a coherent record needs cycles prime to count")
    amplitude = FULL_SCALE_INPUT * 10 ** (level_dbfs / 20)
    return [amplitude * math.sin(2 * math.pi * cycles * number / count) for number in range(count)]


def sine_sfdr(p, count=1024, cycles=509, level_dbfs=-0.5):
    """SFDR of the model's held samples of the near-Nyquist sine, taken on its second pass so
    that every sample follows the one before it in the periodic steady state."""
    inputs = sine_inputs(count, cycles, level_dbfs)
    held = sequence(inputs + inputs, p)
    return sfdr(held[count:])


def table(p):
    """Lines of the settled-error terms for the full-scale steps and the SFDR."""
    lines = [f"{'step':>12} {'static mV':>10} {'settling mV':>12} {'doublet mV':>11} {'total mV':>9} {'slewing ns':>11}"]
    for vin in (FULL_SCALE_INPUT, -FULL_SCALE_INPUT):
        previous = ideal_gain(p) * -vin
        parts = terms(vin, previous, p)
        total = parts["static"] + parts["settling"] + parts["doublet"]
        name = "-FS to +FS" if vin > 0 else "+FS to -FS"
        lines.append(f"{name:>12} {parts['static'] * 1e3:10.4f} {parts['settling'] * 1e3:12.5f} "
                     f"{parts['doublet'] * 1e3:11.5f} {total * 1e3:9.4f} {parts['slewing_s'] * 1e9:11.2f}")
    lines.append(f"tau {time_constant(p) * 1e9:.3f} ns, SR {p['slew_v_per_s'] * 1e-9:.4f} V/ns, "
                 f"doublet {p['doublet_share']:.3g} with {p['doublet_s'] * 1e9:.1f} ns, "
                 f"SFDR {sine_sfdr(p):.1f} dB")
    return lines


def run_tables(folder):
    corners = sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "parameters.json")))
    if not corners:
        raise ModelError(f"{folder} holds no model bench parameters (spec/model/CORNER/parameters.json)")
    for path in corners:
        print(f"{os.path.basename(os.path.dirname(path))}, from {path}")
        print("\n".join(table(load(path))))
        print()
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="held samples of the MAISA model")
    parser.add_argument("parameters", nargs="?", help="parameters.json written by the model bench")
    parser.add_argument("--run", help="a signoff run folder: the table at every corner of its model bench")
    parser.add_argument("--inputs", type=float, nargs="*", default=[], help="differential inputs in V")
    parser.add_argument("--previous", type=float, default=0.0, help="held sample before the first input, in V")
    arguments = parser.parse_args(argv)
    try:
        if arguments.run:
            return run_tables(arguments.run)
        if not arguments.parameters:
            raise ModelError("name a parameters.json or a run folder")
        p = load(arguments.parameters)
        if not arguments.inputs:
            print("\n".join(table(p)))
            return 0
        previous = arguments.previous
        for vin in arguments.inputs:
            held = held_sample(vin, previous, p)
            print(f"vin {vin:+.4f} V  held {held:+.6f} V  error {(held - ideal_gain(p) * vin) * 1e3:+.4f} mV")
            previous = held
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
