#!/usr/bin/env python3
"""Plots of the datasheet, from the run folders of one sign-off run and its model bench."""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "measure"))
sys.path.insert(0, str(REPOSITORY / "model"))

import post
import spectra
from spectra import MeasurementError

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
SIZE = (6.4, 3.6)
DPI = 100


def sampled_output(run, bench, corner, stimulus):
    """Output samples of one whole-circuit run, taken at the benches' own instants."""
    folder = run / "spec" / bench / corner
    first_p1, half_period, _, x = post.read_stimulus(stimulus, bench)
    time, vectors = post.read_vectors(folder / "output.txt", post.OUTPUTS)
    first_period = post.first_record_period(first_p1, half_period)
    instants = post.sampling_instants(first_p1, half_period, first_period)
    y = np.interp(instants, time, vectors["v(outp)"] - vectors["v(outn)"])
    return np.roll(x, -first_period), y


def spectrum_db(y):
    return np.array([spectra.decibels(max(spectra.amplitude(y, index), 1e-12) / spectra.FULL_SCALE)
                     for index in range(spectra.NYQUIST_BIN + 1)])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# Frequency response

def response_points(x, y):
    """Gain at each tone and at its image, against the tone's input amplitude."""
    points = []
    for index in spectra.PASSBAND_BINS:
        level = spectra.amplitude(x, index)
        points.append((spectra.bin_frequency(index), spectra.amplitude(y, index) / level))
        image = spectra.INPUT_POINTS - index
        points.append((spectra.bin_frequency(image), spectra.amplitude(y, image) / level))
    return sorted(points)


def plot_response(run, stimulus, model_parameters, path):
    import nitfir2_model

    h = spectra.design_taps()
    frequency = np.linspace(1e4, spectra.OUTPUT_RATE / 2, 600)
    design = np.array([spectra.design_response(f, h) for f in frequency])
    passband = np.linspace(1e4, 5.5e6, 200)
    passband_design = np.array([spectra.design_response(f, h) for f in passband])

    figure, (whole, detail) = plt.subplots(2, 1, figsize=(SIZE[0], 5.6), height_ratios=[3, 2])
    whole.plot(frequency / 1e6, 20 * np.log10(design), color="black", linewidth=1, label="H(f)/2, quantised design")
    detail.axhline(0, color="black", linewidth=1)
    for corner in CORNERS:
        x, y = sampled_output(run, "multitone", corner, stimulus)
        points = np.array(response_points(x, y))
        whole.plot(points[:, 0] / 1e6, 20 * np.log10(points[:, 1]), "o", markersize=4,
                   color=COLOURS[corner], label=f"transistors, {corner}")
        in_band = points[points[:, 0] < 6e6]
        reference = np.array([spectra.design_response(f, h) for f in in_band[:, 0]])
        detail.plot(in_band[:, 0] / 1e6, 20 * np.log10(in_band[:, 1] / reference), "o", markersize=4,
                    color=COLOURS[corner])

        parameters = nitfir2_model.parameter_set.load(model_parameters / corner / "blocks" / "parameters.json")
        model, _ = nitfir2_model.model_response(frequency, parameters)
        whole.plot(frequency / 1e6, 20 * np.log10(np.abs(model)), "--", linewidth=0.8, color=COLOURS[corner],
                   label=f"model, {corner}")
        model, _ = nitfir2_model.model_response(passband, parameters)
        detail.plot(passband / 1e6, 20 * np.log10(np.abs(model) / passband_design), "--", linewidth=0.8,
                    color=COLOURS[corner])

    whole.axvspan(0, 5.5, color="0.92")
    whole.axvspan(21.5, 27, color="0.92")
    whole.set_xlim(0, 27)
    whole.set_ylim(-80, 5)
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain (dB)")
    whole.legend(fontsize=6, ncol=2, loc="lower left")
    whole.grid(alpha=0.3)
    detail.set_xlim(0, 5.6)
    detail.set_ylim(-0.1, 0.02)
    detail.set_xlabel("frequency (MHz)")
    detail.set_ylabel("against H(f)/2 (dB)")
    detail.grid(alpha=0.3)
    save(figure, path)


# Spectra

def plot_spectrum(y, title, marks, path):
    levels = spectrum_db(y)
    bins = np.arange(len(levels))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(spectra.bin_frequency(bins) / 1e6, -140, levels, linewidth=1)
    for index, label in marks:
        axis.annotate(f"{label}\n{levels[index]:.1f} dB", (spectra.bin_frequency(index) / 1e6, levels[index]),
                      textcoords="offset points", xytext=(0, 8), ha="center", fontsize=7, color="tab:red")
        axis.plot(spectra.bin_frequency(index) / 1e6, levels[index], "o", color="tab:red", markersize=3)
    axis.set_xlim(0, 27.2)
    axis.set_ylim(-130, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB against 0.4 V full scale")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, path)


# Taps

def tap_reads(values):
    reads = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "tap_read":
                tap = int(row["where"].split("tap=")[1])
                reads[tap] = float(row["value"])
    if sorted(reads) != list(range(8)):
        raise MeasurementError(f"{values}: tap_read rows for taps {sorted(reads)}, not 0 to 7")
    return [reads[tap] for tap in range(8)]


def plot_taps(values, path):
    reads = tap_reads(values)
    figure, axis = plt.subplots(figsize=(SIZE[0], 2.8))
    axis.bar(range(8), reads, color="tab:blue")
    axis.axhline(1.5, color="tab:red", linewidth=1, label="limit, 1.5%")
    for tap, read in enumerate(reads):
        axis.annotate(f"{read:.2f}", (tap, read), textcoords="offset points", xytext=(0, 3), ha="center", fontsize=7)
    axis.set_xticks(range(8))
    axis.set_xlabel("tap (SEL)")
    axis.set_ylabel("error, % of largest tap")
    axis.set_ylim(0, 1.7)
    axis.legend(fontsize=7)
    save(figure, path)


# Multiplexer switching

def plot_switching(run, corner, stimulus, path):
    folder = run / "spec" / "multitone" / corner
    first_p1, half_period, _, _ = post.read_stimulus(stimulus, "multitone")
    time, vectors = post.read_vectors(folder / "output.txt", post.OUTPUTS)
    _, paths = post.read_vectors(folder / "paths.txt", post.PATH_OUTPUTS)
    first_period = post.first_record_period(first_p1, half_period)
    instants = post.sampling_instants(first_p1, half_period, first_period)

    # Path A's sampling instant in the middle of the record, and the next half
    instant = instants[64]
    window = (time > instant - 4e-9) & (time < instant + half_period + 2e-9)
    t = (time[window] - instant) * 1e9
    differential = vectors["v(outp)"] - vectors["v(outn)"]
    common_mode = (vectors["v(outp)"] + vectors["v(outn)"]) / 2

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    upper.plot(t, 1e3 * differential[window], label="OUTP - OUTN")
    upper.plot(t, 1e3 * (paths["v(xdut.aoutp)"] - paths["v(xdut.aoutn)"])[window], "--", linewidth=0.8,
               label="path A output")
    upper.plot(t, 1e3 * (paths["v(xdut.boutp)"] - paths["v(xdut.boutn)"])[window], ":", linewidth=0.8,
               label="path B output")
    upper.set_ylabel("differential (mV)")
    upper.legend(fontsize=7)
    lower.plot(t, 1e3 * common_mode[window], color="tab:green")
    lower.set_ylabel("common mode (mV)")
    lower.set_xlabel(f"time from a sampling instant of path A (ns), {corner}")
    for axis in (upper, lower):
        axis.axvline(0, color="0.5", linewidth=0.8)
        axis.axvline(half_period * 1e9, color="0.5", linewidth=0.8)
        axis.grid(alpha=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=REPOSITORY / "build" / "signoff" / "nitfir2",
                        help="sign-off output folder of nitfir2")
    parser.add_argument("--stimulus", type=Path, default=REPOSITORY / "build" / "stimulus")
    parser.add_argument("--out", type=Path, default=REPOSITORY / "doc" / "datasheet")
    arguments = parser.parse_args()

    run = arguments.run
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_response(run, arguments.stimulus / "multitone.json", run / "spec" / "model",
                      arguments.out / "response.png")
        _, y = sampled_output(run, "multitone", "tt", arguments.stimulus / "multitone.json")
        marks = [(index, f"{spectra.bin_frequency(index) / 1e6:.2f} MHz") for index in (10,)]
        marks.append((spectra.INPUT_POINTS - spectra.IMAGE_TONE_BIN, "image"))
        plot_spectrum(y, "multitone output at tt, 128 samples", marks, arguments.out / "spectrum_tt.png")
        _, y = sampled_output(run, "thd", "ss_cold", arguments.stimulus / "thd.json")
        marks = [(spectra.THD_BIN * order, f"H{order}") for order in (1, 2, 3)]
        marks.append((spectra.INPUT_POINTS - spectra.THD_BIN, "image"))
        plot_spectrum(y, "THD output at ss_cold, 2.11 MHz at 0.8 Vpp differential", marks,
                      arguments.out / "thd_ss_cold.png")
        plot_taps(run / "spec" / "values.csv", arguments.out / "taps.png")
        plot_switching(run, "ss_cold", arguments.stimulus / "multitone.json", arguments.out / "switching_ss_cold.png")
    except (MeasurementError, OSError, KeyError) as error:
        print(f"datasheet_plots.py: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
