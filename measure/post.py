#!/usr/bin/env python3
"""Figures of a multitone, thd or taps run, from the deck's output.txt and the bench's stimulus."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import spectra
from spectra import MeasurementError

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.append(str(REPOSITORY / "model"))
START_UP = 0.25e-6
OUTPUTS = ["v(outp)", "v(outn)"]
PATH_OUTPUTS = ["v(xdut.aoutp)", "v(xdut.aoutn)", "v(xdut.boutp)", "v(xdut.boutn)"]
SETTLED_INPUTS = 4
COMMON_MODE = 0.55


def read_vectors(path, names):
    """time and each vector of `wrdata FILE NAMES`, which writes a time column before each."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing, the deck wrote no output")

    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    header = [word for name in names for word in ("time", name)]
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if number == 1 and fields and not is_number(fields[0]):
            if [field.lower() for field in fields] != header:
                raise MeasurementError(f"{path}:1: header '{line.strip()}' is not {' '.join(header)}")
            continue
        if len(fields) != len(header) or not all(is_number(field) for field in fields):
            raise MeasurementError(f"{path}:{number}: expected {len(header)} numbers, got '{line.strip()}'")
        rows.append([float(field) for field in fields])

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if not np.allclose(data[:, 0::2], time[:, None], rtol=1e-9, atol=1e-15):
        raise MeasurementError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time goes backwards")

    # ngspice writes several solutions at one time where XSPICE events iterate, and the last
    # of them is the one that holds
    last = np.append(np.diff(time) > 0, True)
    if not np.any(last[:-1]):
        raise MeasurementError(f"{path}: fewer than two time points")
    return time[last], dict(zip(names, data[last][:, 1::2].T))


def read_wrdata(path):
    """time and v(outp) - v(outn) from `wrdata output.txt v(outp) v(outn)`."""
    time, vectors = read_vectors(path, OUTPUTS)
    return time, vectors["v(outp)"] - vectors["v(outn)"]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_stimulus(path, bench, fields):
    """The record's timing, and its other fields converted by the functions in fields."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: stimulus record missing")
    try:
        record = json.loads(path.read_text())
        kind = record["kind"]
        first_p1 = float(record["first_p1_s"])
        half_period = float(record["half_period_s"])
        periods = int(record["periods"])
        values = [convert(record[name]) for name, convert in fields.items()]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: garbled stimulus record ({error})")

    if kind != bench:
        raise MeasurementError(f"{path}: stimulus is for {kind}, not {bench}")
    if not (math.isfinite(first_p1) and math.isfinite(half_period) and half_period > 0):
        raise MeasurementError(f"{path}: first_p1_s and half_period_s must be finite times")
    return first_p1, half_period, periods, *values


def read_stimulus(path, bench):
    first_p1, half_period, periods, x = load_stimulus(path, bench, {"x": float_array})
    return first_p1, half_period, periods, spectra.checked_record(x, spectra.INPUT_POINTS, "input")


def float_array(values):
    return np.array(values, dtype=float)


def first_record_period(first_p1, half_period):
    # Period m delivers its first output sample at the end of its P2
    period = 2 * half_period
    return max(0, math.ceil((START_UP - first_p1) / period - 1 - 1e-9))


def sampling_instants(first_p1, half_period, first_period):
    period = 2 * half_period
    ends_of_p2 = first_p1 + (first_period + 1 + np.arange(spectra.INPUT_POINTS)) * period
    instants = np.empty(spectra.OUTPUT_POINTS)
    instants[0::2] = ends_of_p2
    instants[1::2] = ends_of_p2 + half_period
    return instants


def measure(bench, output, stimulus):
    first_p1, half_period, periods, x = read_stimulus(stimulus, bench)
    time, vectors = read_vectors(output, OUTPUTS)
    differential = vectors["v(outp)"] - vectors["v(outn)"]

    first_period = first_record_period(first_p1, half_period)
    if periods < first_period + spectra.INPUT_POINTS:
        raise MeasurementError(f"the stimulus drives {periods} DAC periods, the record needs "
                               f"{first_period + spectra.INPUT_POINTS}")
    instants = sampling_instants(first_p1, half_period, first_period)
    if instants[-1] > time[-1]:
        raise MeasurementError(f"{output}: ends at {time[-1] * 1e9:.3f} ns, the record needs "
                               f"{instants[-1] * 1e9:.3f} ns")

    y = np.interp(instants, time, differential)
    x_record = np.roll(x, -first_period)

    if bench == "thd":
        figures = spectra.thd_figures(y)
    else:
        figures = spectra.multitone_figures(x_record, y, spectra.design_taps())
        figures["settling_mv"] = spectra.settling_mv(time, differential, instants)
        # The two paths may sit at slightly different common modes, so the drift compares each
        # path's first and last samples (path A gives the even ones, path B the odd ones)
        common_mode = np.interp(instants, time, (vectors["v(outp)"] + vectors["v(outn)"]) / 2)
        figures["record_cm_start_mv"] = 1e3 * (common_mode[0] - COMMON_MODE)
        figures["record_cm_drift_mv"] = 1e3 * max(abs(common_mode[-2] - common_mode[0]),
                                                  abs(common_mode[-1] - common_mode[1]))
        figures["reset_residue_pct"] = reset_residue_pct(Path(output).with_name("paths.txt"), instants)
        if not os.environ.get("SIGNOFF_SEED"):
            model = model_image_rejection_db(x_record, Path(output).with_name("model_blocks"))
            figures["model_image_rejection_db"] = model
            figures["model_ir_delta_db"] = agreement_db(model, figures["image_rejection_db"])

    return checked_figures(figures)


def reset_residue_pct(path, instants):
    """Largest differential output of either path as its reset ends, in percent of full scale.

    Path B resets in P2, which ends at path A's sampling instants (the even ones), and
    path A resets in P1, which ends at path B's."""
    time, vectors = read_vectors(path, PATH_OUTPUTS)
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasurementError(f"{path}: covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                               f"not the record")
    path_a = vectors["v(xdut.aoutp)"] - vectors["v(xdut.aoutn)"]
    path_b = vectors["v(xdut.boutp)"] - vectors["v(xdut.boutn)"]
    residue_a = np.interp(instants[1::2], time, path_a)
    residue_b = np.interp(instants[0::2], time, path_b)
    return 100 * max(np.abs(residue_a).max(), np.abs(residue_b).max()) / spectra.FULL_SCALE


# Model agreement

def model_image_rejection_db(x, folder):
    """The model's image rejection for the same DAC samples, with its parameters from block runs
    made now at this run's corner.

    A mismatch sample is left out, because the model's agreement is judged at the corners and
    the block runs would draw their own mismatch."""
    import blocks
    import nitfir2_model

    needed = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    if missing := [name for name, value in needed.items() if not value]:
        raise MeasurementError(f"{', '.join(missing)} not set, so the model's block runs have no corner")
    header = Path(needed["SIGNOFF_HEADER"])
    if not header.is_file():
        header = header_of_run(Path(needed["SIGNOFF_NETLIST"]).with_name("run.sp"), folder / "header.spice")
    try:
        parameters, _ = blocks.run_blocks(folder, header, needed["SIGNOFF_NETLIST"], needed["SIGNOFF_CORNER"])
        parameters = nitfir2_model.parameter_set.load(dict(parameters, source="block runs at this corner"))
    except (blocks.BlockError, nitfir2_model.parameter_set.ParameterError, OSError) as error:
        raise MeasurementError(f"model block runs: {error}")
    _, predicted = nitfir2_model.predict_multitone(x, parameters)
    return predicted["image_rejection_db"]


def header_of_run(deck, header):
    """The models, corner and parameters of a run, copied from the head of its own deck.

    signoff names header.spice in a post's SIGNOFF_HEADER but writes that file only for command
    benches, so for a deck's post we take the lines that signoff put ahead of the cells."""
    if not deck.is_file():
        raise MeasurementError(f"{deck}: missing, so the run's corner is unknown")
    lines = deck.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise MeasurementError(f"{deck}: no '.include cells.spice', so its header can't be told apart")
    head = lines[1:lines.index(".include cells.spice")]
    if not any(line.startswith(".temp ") for line in head) or not any(line.startswith(".lib ") for line in head):
        raise MeasurementError(f"{deck}: its head holds no .temp or no .lib, so it is not a run's header")
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(lines[:1] + head) + "\n")
    return header


def agreement_db(model, transistors):
    """Size of the model's image rejection minus the transistors'."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasurementError(f"image rejection of {model} dB (model) against {transistors} dB (transistors)")
    return abs(model - transistors)


def checked_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}, which no real record gives")
    return figures


# Tap self-test

def read_tap_select():
    text = os.environ.get("SIGNOFF_TAP")
    if text is None:
        raise MeasurementError("SIGNOFF_TAP is not set, so the tap under test is unknown")
    # signoff sim --at hands the tap over as a decimal, 3.0 for 3
    if not re.fullmatch(r"\s*[0-7](\.0*)?\s*", text):
        raise MeasurementError(f"SIGNOFF_TAP is '{text}', not a tap from 0 to 7")
    return int(float(text))


def read_step_stimulus(path):
    """DAC input of each period of the taps bench, from its step record."""
    fields = {"levels_v": float_array, "step_period": int}
    first_p1, half_period, periods, levels, step_period = load_stimulus(path, "taps", fields)
    if levels.shape != (2,) or not np.all(np.isfinite(levels)) or levels[0] == levels[1]:
        raise MeasurementError(f"{path}: levels_v must be two unequal finite levels")
    if not 0 < step_period < periods:
        raise MeasurementError(f"{path}: step_period {step_period} lies outside the "
                               f"{periods} DAC periods")
    x = np.where(np.arange(periods) < step_period, levels[0], levels[1])
    return first_p1, half_period, x, step_period


def settled_period(x, level, last):
    """Last DAC period up to last whose latest inputs all sit at level."""
    for m in range(last, SETTLED_INPUTS - 2, -1):
        if np.all(x[m - SETTLED_INPUTS + 1:m + 1] == level):
            return m
    return None


def measure_taps(output, stimulus, tap, h=None):
    h = spectra.design_taps() if h is None else h
    first_p1, half_period, x, step_period = read_step_stimulus(stimulus)
    time, differential = read_wrdata(output)

    # Even taps are path A's, read at the end of P2, odd taps path B's, half a period later
    period = 2 * half_period
    offset = first_p1 + (tap % 2) * half_period
    last_in_record = math.floor((time[-1] - offset) / period + 1e-9) - 1

    plus = settled_period(x, x[0], step_period - 1)
    if plus is None:
        raise MeasurementError(f"{stimulus}: the step at DAC period {step_period} leaves no period with "
                               f"{SETTLED_INPUTS} inputs at {x[0]:+.3f} V before it")
    if settled_period(x, x[-1], len(x) - 1) is None:
        raise MeasurementError(f"{stimulus}: no period after the step has {SETTLED_INPUTS} inputs "
                               f"at {x[-1]:+.3f} V")
    minus = settled_period(x, x[-1], min(len(x) - 1, last_in_record))
    if minus is None:
        raise MeasurementError(f"{output}: ends at {time[-1] * 1e9:.3f} ns, before any period with "
                               f"{SETTLED_INPUTS} inputs at {x[-1]:+.3f} V")

    instants = offset + (np.array([plus, minus]) + 1) * period
    if instants[0] < time[0]:
        raise MeasurementError(f"{output}: starts at {time[0] * 1e9:.3f} ns, after the reading "
                               f"at {instants[0] * 1e9:.3f} ns")
    y_plus, y_minus = np.interp(instants, time, differential)
    return checked_figures(spectra.tap_figures(y_plus - y_minus, x[0] - x[-1], h, tap))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["multitone", "thd", "taps"])
    parser.add_argument("--stimulus", type=Path,
                        help="stimulus record (default build/stimulus/BENCH.json)")
    arguments = parser.parse_args()

    stimulus = arguments.stimulus or REPOSITORY / "build" / "stimulus" / f"{arguments.bench}.json"
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasurementError("SIGNOFF_DIR is not set, so there is no run folder to read")
        output = Path(os.environ["SIGNOFF_DIR"]) / "output.txt"
        if arguments.bench == "taps":
            figures = measure_taps(output, stimulus, read_tap_select())
        else:
            figures = measure(arguments.bench, output, stimulus)
    except MeasurementError as error:
        print(f"post.py {arguments.bench}: error: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
