#!/usr/bin/env python3
"""Curves of the datasheet, drawn from a run folder of signoff/maisa.toml.

Runs made before benches/noise.sp wrote noise_density.dat have no noise curve, so
--noise-run can take it from another run folder, such as build/signoff/maisa.sim.noise.
"""

import argparse
import json
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

# run as a script from any folder, so the project's own package is found from here
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from maisa.loopgain import tian, phase_margin
from maisa.measure import FULL_SCALE_SAMPLE, GAIN
from maisa.noise import read_totals
from maisa.waveform import MeasureError, column, exit_status, load
from model import maisa_model

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TEMPERATURES = (27, 125)
SIZE = (6.4, 4.0)
DPI = 100
PRINTED_ERROR_TOLERANCE = 0.0002
DENSITY_TOLERANCE = 0.02
SAMPLE_RATE = 10e6

QUIET_LINE = re.compile(r"\* quiet vin ([+-]?\d+\.\d+) V: held ([+-]?\d+\.\d+) V, error (\d+\.\d+) %")
FIGURE_LINE = re.compile(r"out_uvrms = (\S+)")


def existing(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    return path


def columns(path, names):
    """The named columns of a wrdata file, refusing a file that lacks one."""
    data = load(existing(path))
    try:
        return data, [column(data, name) for name in names]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")


def bench_folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


# held-sample error

def held_errors(path):
    """(inputs, signed errors) in V of the quiet cases of a function bench's post.log, in
    input order. The error is held - 2 vin - offset, with the zero-input sample as offset."""
    cases = []
    with open(existing(path)) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.startswith("* quiet vin"):
                continue
            match = QUIET_LINE.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
            cases.append(tuple(float(field) for field in match.groups()))
    if not cases:
        raise MeasureError(f"{path} has no quiet case")
    zeros = [held for vin, held, _ in cases if abs(vin) < 1e-3]
    if not zeros:
        raise MeasureError(f"{path} has no zero-input quiet case")
    offset = zeros[-1]

    inputs, errors = [], []
    for vin, held, printed in sorted(cases):
        error = held - GAIN * vin - offset
        # the post step prints the error unsigned and in % of the full-scale sample
        if abs(100 * abs(error) / FULL_SCALE_SAMPLE - printed) > PRINTED_ERROR_TOLERANCE:
            raise MeasureError(f"{path}: vin {vin:+.3f} V gives {100 * abs(error) / FULL_SCALE_SAMPLE:.4f} %, "
                               f"the log prints {printed:.4f} %")
        inputs.append(vin)
        errors.append(error)
    return inputs, errors


def plot_held_error(curves, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, (inputs, errors) in curves.items():
        axes.plot(inputs, [error * 1e3 for error in errors], marker="o", markersize=3, label=corner)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("held sample - 2 vin - offset (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


# main differential loop gain

def loop_gain(folder):
    """(frequencies, gains, phase margin in degrees, unity-gain frequency) of the main differential loop."""
    runs = [columns(os.path.join(folder, name), ("frequency", "vx", "vx#imag", "ix", "ix#imag"))[0]
            for name in ("loop_dm_v.dat", "loop_dm_i.dat")]
    frequency, gains = tian(*runs)
    margin, crossing = phase_margin(frequency, gains)
    return frequency, gains, margin, crossing


def plot_loop_gain(curves, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for corner, (frequency, gains, margin, _) in curves.items():
        gains = numpy.array(gains)
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(gains)), label=f"{corner}, PM {margin:.1f} deg")
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gains))))
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    phase.axhline(-180, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="major", alpha=0.3)
    magnitude.legend(fontsize=7, ncol=2)
    save(figure, path)


# output noise density

def noise_density(folder):
    """(frequencies, density in V/sqrt(Hz), amplify-phase total in V, total with kT/C in V)."""
    _, (frequency, density) = columns(os.path.join(folder, "noise_density.dat"), ("frequency", "onoise_spectrum"))
    amplify = read_totals(os.path.join(folder, "noise_totals.txt"))["onoise_total"]

    # a density from another run than its totals would not integrate to them
    integrated = math.sqrt(numpy.trapezoid(numpy.square(density), frequency))
    if abs(integrated / amplify - 1) > DENSITY_TOLERANCE:
        raise MeasureError(f"{folder}: the density integrates to {integrated * 1e6:.1f} uV, "
                           f"noise_totals.txt gives {amplify * 1e6:.1f} uV")

    totals = []
    with open(existing(os.path.join(folder, "post.log"))) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                totals.append(float(match[1]) * 1e-6)
    if len(totals) != 1:
        raise MeasureError(f"{folder}/post.log: {len(totals)} lines 'out_uvrms = ...', one needed")
    return frequency, density, amplify, totals[0]


def plot_noise_density(curves, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for temperature, (frequency, density, amplify, total) in curves.items():
        axes.loglog(frequency, density, label=f"tt, {temperature} C: {amplify * 1e6:.1f} uV amplify phase, "
                                              f"{total * 1e6:.1f} uV with kT/C")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (V/sqrt(Hz))")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


# model against the transistors

def model_record(folder):
    """(comparison, parameters) that the model bench left in its corner folder."""
    try:
        with open(existing(os.path.join(folder, "comparison.json"))) as handle:
            comparison = json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{folder}/comparison.json is not JSON: {error}")
    try:
        parameters = maisa_model.load(existing(os.path.join(folder, "parameters.json")))
        step = comparison["steps"]["+FS"]
        supply = comparison["supply"]
        curves = [numpy.array(step[key], dtype=float) for key in ("ns", "transistors_v", "model_v")]
        edges = [numpy.array(supply[key], dtype=float) for key in ("position_ns", "transistors_v", "model_v")]
    except (KeyError, TypeError, ValueError, maisa_model.ModelError) as error:
        raise MeasureError(f"{folder}: the model bench's record is incomplete ({error})")
    if len({curve.size for curve in curves}) != 1 or len({edge.size for edge in edges}) != 1:
        raise MeasureError(f"{folder}: the model bench's curves differ in length")
    return curves, edges, parameters


def plot_settling(records, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, ((times, transistors, model), _, _) in records.items():
        line, = axes.semilogy(times, numpy.abs(transistors) * 1e3, label=f"{corner}, transistors")
        axes.semilogy(times, numpy.abs(model) * 1e3, "--", color=line.get_color(), label=f"{corner}, model")
    axes.axhline(1e-3 * FULL_SCALE_SAMPLE * 1e3, color="0.5", linewidth=0.8)
    axes.set_xlabel("time after P2 rises (ns)")
    axes.set_ylabel("error left, -FS to +FS step (mV)")
    axes.set_ylim(1e-3, 3e3)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)


def plot_supply_position(records, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    positions = numpy.linspace(0.0, maisa_model.AMPLIFY_S, 181)
    for corner, (_, (measured, transistors, _), parameters) in records.items():
        model = [maisa_model.supply_shift(position, parameters) for position in positions]
        line, = axes.plot(positions * 1e9, numpy.array(model) * 1e3, label=f"{corner}, model")
        axes.plot(measured, transistors * 1e3, "o", color=line.get_color(), markersize=4, label=f"{corner}, transistors")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("100 mV rising supply edge, time after P2 rises (ns)")
    axes.set_ylabel("shift of the held +FS sample (mV)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)


def plot_model_spectrum(parameters, corner, path):
    inputs = maisa_model.sine_inputs()
    held = numpy.array(maisa_model.sequence(inputs + inputs, parameters)[len(inputs):])
    power = numpy.abs(numpy.fft.rfft(held - held.mean())) ** 2
    power[0] = 0.0
    relative = 10 * numpy.log10(numpy.maximum(power / power.max(), 1e-20))
    frequency = numpy.arange(power.size) / len(inputs) * SAMPLE_RATE
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(frequency / 1e6, relative, linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power relative to the fundamental (dB)")
    axes.set_ylim(-200, 5)
    axes.set_title(f"model at {corner}, SFDR {maisa_model.sfdr(held):.1f} dB", fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    save(figure, path)


def save(figure, path):
    figure.patch.set_facecolor("white")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, facecolor="white")
    plt.close(figure)


def write_all(run, out, noise_run=None):
    if not os.path.isdir(run):
        raise MeasureError(f"missing run folder {run}")
    noise_run = noise_run or run

    # every input is read before the first file is written
    held = {corner: held_errors(os.path.join(bench_folder(run, "function", corner), "post.log")) for corner in CORNERS}
    loops = {corner: loop_gain(bench_folder(run, "loop", corner)) for corner in CORNERS}
    noise = {temperature: noise_density(bench_folder(noise_run, "noise", f"tt_temp_{temperature}"))
             for temperature in TEMPERATURES}
    models = {corner: model_record(bench_folder(run, "model", corner)) for corner in CORNERS}

    os.makedirs(out, exist_ok=True)
    plot_held_error(held, os.path.join(out, "held_error.png"))
    plot_loop_gain(loops, os.path.join(out, "loop_gain.png"))
    plot_noise_density(noise, os.path.join(out, "noise_density.png"))
    plot_settling(models, os.path.join(out, "settling.png"))
    plot_supply_position(models, os.path.join(out, "supply_position.png"))
    plot_model_spectrum(models["tt"][2], "tt", os.path.join(out, "model_spectrum.png"))


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("run", help="run folder of signoff/maisa.toml")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--noise-run", help="run folder of the noise curve, the run folder by default")
    arguments = parser.parse_args(argv)
    return exit_status(write_all, arguments.run, arguments.out, arguments.noise_run)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
