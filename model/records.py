#!/usr/bin/env python3
"""Long records of the model, too long for CI, written as generated sections of a document."""

import argparse
import re
import shlex
import sys
from pathlib import Path

import numpy as np

import nitfir2_model as model
import parameters as parameter_set
import settling
import spectra
import stimulus

REPOSITORY = model.REPOSITORY
STIMULUS = REPOSITORY / "build" / "stimulus"

LONG_OUTPUT_POINTS = 4096
LONG_INPUT_POINTS = LONG_OUTPUT_POINTS // 2
LONG_SCALE = LONG_OUTPUT_POINTS // spectra.OUTPUT_POINTS
SPECTRUM_SEED = 1
THD_LEVELS_VPP = (0.1, 0.3, 0.5, 0.7, 0.8, 0.9)
MISMATCH_DRAWS = 1000
FIRST_SEED = 1

DOCUMENT_HEAD = """# Model records

The sections below come from the Python model of the two paths (model/nitfir2_model.py), not from a
circuit simulation. model/records.py generates each of them, and each names the command and the
parameter set that made it. Do not edit them by hand.
"""


# Beyond this the model's figures are rounding, not a component it carries
FLOOR_DB = 150


def level(value, lower=False):
    if lower and value < -FLOOR_DB:
        return f"under -{FLOOR_DB} dB"
    if not lower and value > FLOOR_DB:
        return f"over {FLOOR_DB} dB"
    return f"{value:.1f} dB"


# Long spectrum

def long_multitone(seed=SPECTRUM_SEED):
    """The multitone's four tones on a record 32 times longer, at the same frequencies and peak."""
    bins = [LONG_SCALE * index for index in spectra.PASSBAND_BINS]
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins))
    unit = np.ones(len(bins))
    peak = np.abs(stimulus.tones(bins, unit, phases, points=LONG_INPUT_POINTS, oversampling=8)).max()
    amplitude = stimulus.MULTITONE_PEAK / peak
    return bins, stimulus.tones(bins, amplitude * unit, phases, points=LONG_INPUT_POINTS)


def long_spectrum(parameters, seed):
    """Gain against H(f)/2 and image rejection of each tone, and the largest other component."""
    bins, x = long_multitone()
    y = model.model_output(x, parameters, seed)
    image_bins = [LONG_INPUT_POINTS - index for index in bins]

    rows = []
    for index, image in zip(bins, image_bins):
        frequency = index * spectra.OUTPUT_RATE / LONG_OUTPUT_POINTS
        gain = spectra.amplitude(y, index) / spectra.amplitude(x, index)
        rows.append((frequency / 1e6,
                     spectra.decibels(gain) - spectra.decibels(spectra.design_response(frequency, model.H)),
                     spectra.decibels(spectra.amplitude(y, index) / spectra.amplitude(y, image))))

    # Spurs: every bin but DC, the offset tone at half the output rate, the tones and their images
    skipped = set(bins) | set(image_bins) | {0, LONG_OUTPUT_POINTS // 2}
    spectrum = 2 * np.abs(np.fft.rfft(y)) / len(y)
    spurs = [(spectrum[index], index) for index in range(len(spectrum)) if index not in skipped]
    spur, spur_bin = max(spurs)
    tone = max(spectra.amplitude(y, index) for index in bins)
    return {
        "rows": rows,
        "spur_free_db": spectra.decibels(tone / spur) if spur > 0 else np.inf,
        "spur_mhz": spur_bin * spectra.OUTPUT_RATE / LONG_OUTPUT_POINTS / 1e6,
        "offset_tone_db": spectra.decibels(spectra.amplitude(y, LONG_OUTPUT_POINTS // 2) / spectra.FULL_SCALE)
        if spectra.amplitude(y, LONG_OUTPUT_POINTS // 2) > 0 else -np.inf,
    }


def spur(figures):
    if figures["spur_free_db"] > FLOOR_DB:
        return level(figures["spur_free_db"])
    return f"{figures['spur_free_db']:.1f} dB at {figures['spur_mhz']:.2f} MHz"


def spectrum_section(parameters, seed):
    nominal = long_spectrum(parameters, None)
    drawn = long_spectrum(parameters, seed)
    lines = [f"{LONG_OUTPUT_POINTS} output samples of the multitone's four tones (bins scaled by {LONG_SCALE}), "
             f"with nominal capacitors and with mismatch draw {seed}.", "",
             "| Tone | Passband deviation, nominal | Image rejection, nominal | "
             f"Passband deviation, draw {seed} | Image rejection, draw {seed} |",
             "|---|---|---|---|---|"]
    for nominal_row, drawn_row in zip(nominal["rows"], drawn["rows"]):
        frequency, deviation, rejection = nominal_row
        _, drawn_deviation, drawn_rejection = drawn_row
        lines.append(f"| {frequency:.2f} MHz | {deviation:.3f} dB | {level(rejection)} | "
                     f"{drawn_deviation:.3f} dB | {level(drawn_rejection)} |")
    lines += ["",
              "| Figure | Nominal | Draw " + str(seed) + " |", "|---|---|---|",
              f"| Spur-free range, largest tone against the largest other component | "
              f"{spur(nominal)} | {spur(drawn)} |",
              f"| 27 MHz offset tone against 0.4 V | {level(nominal['offset_tone_db'], lower=True)} | "
              f"{level(drawn['offset_tone_db'], lower=True)} |",
              "", "The spur-free range leaves out DC, the 27 MHz offset tone and the tones' images, "
              "which have rows of their own."]
    return lines


# THD against level

def thd_section(parameters, record):
    x = record / (2 * stimulus.THD_OUTPUT_AMPLITUDE)
    network = settling.output_network(parameters)
    limit = settling.linear_step_v(network)
    lines = ["The thd record's tone (2.11 MHz) scaled to each differential output level, nominal capacitors.",
             "The model's only level-dependent terms are slewing and the settling that follows it, so "
             "where no transfer slews it reads the rounding of the record.", "",
             "| Output level | THD | Largest transfer step against the linear step |", "|---|---|---|"]
    for amplitude in THD_LEVELS_VPP:
        y, targets, _ = model.simulate(amplitude * x, parameters)
        thd = spectra.thd_figures(y)["thd_db"]
        step = np.max(np.abs(targets))
        lines.append(f"| {amplitude:.1f} Vpp | {level(thd, lower=True)} | {step / limit:.2f} |")
    return lines


# Mismatch statistics

def mismatch_statistics(parameters, record, draws=MISMATCH_DRAWS, first_seed=FIRST_SEED):
    seeds = range(first_seed, first_seed + draws)
    mismatches = [model.draw_mismatch(parameters, seed) for seed in seeds]
    y, _, _ = model.simulate(record, parameters, mismatches)
    y_design = spectra.design_output(record, model.H)

    alternating = (-1.0) ** np.arange(spectra.OUTPUT_POINTS)
    signed_tone = alternating @ y / spectra.OUTPUT_POINTS
    rejection = np.array([spectra.image_rejection_db(y[:, draw]) for draw in range(draws)])
    function = np.array([spectra.function_error_db(y[:, draw], y_design) for draw in range(draws)])
    tone_db = 20 * np.log10(np.abs(signed_tone) / spectra.FULL_SCALE)
    return {
        "tone_3sigma_db": 20 * np.log10(3 * signed_tone.std(ddof=1) / spectra.FULL_SCALE),
        "tone_median_db": np.median(tone_db),
        "tone_9973_db": np.percentile(tone_db, 99.73),
        "tone_worst_db": tone_db.max(),
        "rejection_median_db": np.median(rejection),
        "rejection_0027_db": np.percentile(rejection, 0.27),
        "rejection_worst_db": rejection.min(),
        "function_median_db": np.median(function),
        "function_worst_db": function.max(),
    }


def mismatch_section(parameters, record, draws=MISMATCH_DRAWS):
    figures = mismatch_statistics(parameters, record, draws)
    return [f"{draws} mismatch draws (seeds {FIRST_SEED} to {FIRST_SEED + draws - 1}) of the multitone record, "
            "each drawing every unit capacitor and each OTA's offset.", "",
            "| Figure | Median | 99.73% of draws | Worst | 3 sigma |", "|---|---|---|---|---|",
            f"| 27 MHz offset tone against 0.4 V | {figures['tone_median_db']:.1f} dB | "
            f"{figures['tone_9973_db']:.1f} dB or less | {figures['tone_worst_db']:.1f} dB | "
            f"{figures['tone_3sigma_db']:.1f} dB |",
            f"| Image rejection, 4.22 MHz | {figures['rejection_median_db']:.1f} dB | "
            f"{figures['rejection_0027_db']:.1f} dB or more | {figures['rejection_worst_db']:.1f} dB | |",
            f"| Function error | {figures['function_median_db']:.1f} dB | | {figures['function_worst_db']:.1f} dB | |",
            "", "The 3-sigma tone is three times the standard deviation of the signed 27 MHz component."]


# Document

def section(name, title, command, parameters, path, body):
    return "\n".join([f"<!-- begin {name} -->", f"## {title}", "",
                      f"Generated by `{command}` (model/records.py). Parameter set `{path}`, corner "
                      f"{parameters['corner']}: {parameters['source']}.", "", *body, f"<!-- end {name} -->"])


def write_section(document, name, text):
    document = Path(document)
    content = document.read_text() if document.is_file() else DOCUMENT_HEAD
    pattern = re.compile(rf"<!-- begin {name} -->.*?<!-- end {name} -->", re.DOTALL)
    if pattern.search(content):
        content = pattern.sub(lambda _: text, content)
    else:
        content = content.rstrip("\n") + "\n\n" + text
    document.write_text(content.rstrip("\n") + "\n")


def read_record(path):
    return spectra.checked_record(model.read_record(path), spectra.INPUT_POINTS, f"{path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["spectrum", "thd-levels", "mismatch"])
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--out", type=Path, default=REPOSITORY / "doc" / "model_records.md")
    parser.add_argument("--seed", type=int, default=SPECTRUM_SEED, help="mismatch draw of the long spectrum")
    parser.add_argument("--draws", type=int, default=MISMATCH_DRAWS)
    parser.add_argument("--command", help="the command to name in the section")
    arguments = parser.parse_args()

    try:
        parameters = parameter_set.load(arguments.parameters)
    except parameter_set.ParameterError as error:
        sys.exit(str(error))
    command = arguments.command or " ".join(shlex.quote(word) for word in ["python3", *sys.argv])

    if arguments.record == "spectrum":
        body = spectrum_section(parameters, arguments.seed)
        title = "Long spectrum"
    elif arguments.record == "thd-levels":
        body = thd_section(parameters, read_record(STIMULUS / "thd.json"))
        title = "THD against output level"
    else:
        body = mismatch_section(parameters, read_record(STIMULUS / "multitone.json"), arguments.draws)
        title = "Offset tone and image rejection over mismatch"

    text = section(arguments.record, title, command, parameters, arguments.parameters, body)
    write_section(arguments.out, arguments.record, text)
    print(text)


if __name__ == "__main__":
    main()
