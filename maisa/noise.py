"""Output noise of the stage: the amplify phase from .noise, plus kT/C of the charge sampled in P1.

The sampled charge on Cs + Cf + Cp (C_total = Cf / beta) leaves sqrt(2 k T / C_total) of
differential noise, multiplied by C_total / Cf at the output, which is sqrt(2 k T / (beta Cf)).
"""

import math
import os
import re
import sys

from maisa.waveform import MeasureError, exit_status

BOLTZMANN = 1.380649e-23
FEEDBACK_CAPACITANCE = 0.999e-12


def read_totals(path):
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    totals = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                totals[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if "onoise_total" not in totals:
        raise MeasureError(f"{path} has no onoise_total")
    return totals


def read_beta(path):
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    fields = open(path).read().split()
    if len(fields) != 2 or fields[0] != "beta":
        raise MeasureError(f"{path}: cannot read the feedback factor")
    beta = float(fields[1])
    if not 0.05 < beta < 1:
        raise MeasureError(f"{path}: feedback factor {beta} is not plausible")
    return beta


def contributions(totals):
    """Integrated output noise of each device (V rms), largest first.

    ngspice names a device's total onoise_total.DEVICE (or onoise_total_DEVICE) and each of
    its sources DEVICE.SOURCE or DEVICE_SOURCE after it; a name whose shorter form is also
    listed is such a source and is left out."""
    devices = {}
    for name, value in totals.items():
        if not re.match(r"onoise_total[._]", name):
            continue
        device = name[len("onoise_total") + 1:]
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > len("onoise_total")]
        if any(name[:cut] in totals for cut in cuts):
            continue
        devices[device] = value
    return sorted(devices.items(), key=lambda item: -item[1])


def output_noise(folder, temperature):
    totals = read_totals(os.path.join(folder, "noise_totals.txt"))
    beta = read_beta(os.path.join(folder, "noise_beta.txt"))
    kelvin = temperature + 273.15
    sampled = math.sqrt(2 * BOLTZMANN * kelvin / (beta * FEEDBACK_CAPACITANCE))
    amplify = totals["onoise_total"]
    total = math.sqrt(amplify ** 2 + sampled ** 2)
    print(f"* feedback factor {beta:.4f}, kT/C of the sampled charge {sampled * 1e6:.1f} uV, "
          f"amplify phase {amplify * 1e6:.1f} uV")
    for device, value in contributions(totals)[:12]:
        print(f"* {value * 1e6:8.2f} uV  {device}")
    print(f"out_uvrms = {total * 1e6:.3f}")
    return total * 1e6


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        print("error: needs a folder (or SIGNOFF_DIR) and SIGNOFF_TEMP", file=sys.stderr)
        return 2
    return exit_status(lambda: output_noise(folder, float(temperature)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
