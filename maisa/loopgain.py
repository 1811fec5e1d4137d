"""Loop gain by Tian's method from two AC runs, and its phase margin.

Run 1 injects a unit voltage in series at the break, run 2 a unit current into
the break node. Each run writes the break-node voltage vx and the probe current ix.
"""

import cmath
import math
import os
import sys

from maisa.waveform import MeasureError, load, column


def complex_column(data, name):
    real = column(data, name)
    imaginary = column(data, name + "#imag")
    return [complex(a, b) for a, b in zip(real, imaginary)]


def tian(voltage_run, current_run):
    """Loop gain T from the two runs: (frequencies, [T])."""
    frequency = column(voltage_run, "frequency")
    if column(current_run, "frequency") != frequency:
        raise MeasureError("the two runs have different frequency points")
    v1, i1 = complex_column(voltage_run, "vx"), complex_column(voltage_run, "ix")
    v2, i2 = complex_column(current_run, "vx"), complex_column(current_run, "ix")
    gains = []
    for a, b, c, d in zip(v1, i1, v2, i2):
        denominator = 2 * (b * c - a * d) + a + d
        if denominator == 0 or denominator == 1:
            raise MeasureError("the probe runs give no loop")
        gains.append(-1 / (1 - 1 / denominator))
    return frequency, gains


def phase_margin(frequency, gains):
    """(phase margin in degrees, unity-gain frequency in Hz) of a negative-feedback loop gain."""
    if len(frequency) < 3:
        raise MeasureError("too few frequency points")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"loop gain {abs(gains[0]):.3g} at {frequency[0]:.3g} Hz, already below one")
    phase = [math.degrees(cmath.phase(gains[0]))]
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz: not negative feedback")
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            # a loop that leads through other loops below the crossing is read modulo a turn, as lag
            angle -= 360 * math.ceil(angle / 360)
            return 180 + angle, crossing
    raise MeasureError("the loop gain never falls below one in the sweep")


def margin_from_files(voltage_path, current_path):
    for path in (voltage_path, current_path):
        if not os.path.exists(path):
            raise MeasureError(f"missing {path}")
    return phase_margin(*tian(load(voltage_path), load(current_path)))


def main(argv):
    """python3 -m maisa.loopgain FIGURE=PREFIX ... [--folder FOLDER]; reads PREFIX_v.dat and PREFIX_i.dat."""
    folder = os.environ.get("SIGNOFF_DIR")
    pairs = []
    arguments = list(argv)
    while arguments:
        argument = arguments.pop(0)
        if argument == "--folder" and arguments:
            folder = arguments.pop(0)
        elif "=" in argument:
            pairs.append(argument.split("=", 1))
        else:
            print(f"error: cannot read argument {argument}", file=sys.stderr)
            return 2
    if not folder or not pairs:
        print("usage: python3 -m maisa.loopgain FIGURE=PREFIX ... [--folder FOLDER]", file=sys.stderr)
        return 2
    status = 0
    for figure, prefix in pairs:
        try:
            margin, crossing = margin_from_files(os.path.join(folder, prefix + "_v.dat"), os.path.join(folder, prefix + "_i.dat"))
        except MeasureError as error:
            print(f"error: {figure}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"* {figure}: unity loop gain at {crossing / 1e6:.2f} MHz")
        print(f"{figure} = {margin:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
