#!/usr/bin/env python3
"""Model of nitfir2's two paths at one corner.

It carries the charge transfer of each bank with its own capacitors, the OTA's finite gain, the
settling of each transfer (two-pole loop, slewing, the multiplexer into the load), the reset
residue, capacitor and offset mismatch, and the multiplexer's step when a path lets go of the
output. Its noise is an estimate from kT/C and the OTA's .noise runs, not a noise simulation, and
every noise figure it prints says so in its name.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise  # noqa: E402
import parameters as parameter_set  # noqa: E402
import settling  # noqa: E402
import spectra  # noqa: E402

FEEDBACK_UNITS, UNITS = spectra.read_coefficients()
H = np.array(UNITS, dtype=float) / FEEDBACK_UNITS
PATH_UNITS = (UNITS[0::2], UNITS[1::2])
TAP_UNITS = sum(abs(units) for units in PATH_UNITS[0])
BANKS = 4
HALF_PERIOD = parameter_set.HALF_PERIOD

# One pass over the periodic record before the one that is kept brings the residue and the load's
# memory to their steady state
WARM_UP_PASSES = 1


@dataclass(frozen=True)
class Effects:
    """The non-idealities a run carries. Mismatch is drawn only when a run is given a seed."""
    gain: bool = True
    settling: bool = True
    residue: bool = True
    mux_step: bool = True


ALL = Effects()
IDEAL = Effects(gain=False, settling=False, residue=False, mux_step=False)


# Capacitors and mismatch

@dataclass
class Mismatch:
    """Capacitances in farads, taps as [path, bank, tap], feedback as [path]; offsets in volts at
    each OTA's input."""
    taps_p: np.ndarray
    taps_n: np.ndarray
    feedback_p: np.ndarray
    feedback_n: np.ndarray
    offsets: np.ndarray


def unit_counts():
    """Units of every tap, as [path, bank, tap]."""
    return np.array([[np.abs(units)] * BANKS for units in PATH_UNITS], dtype=float)


def nominal(parameters):
    unit = parameters["unit_capacitance_f"]
    taps = unit * unit_counts()
    feedback = np.full(2, unit * FEEDBACK_UNITS)
    return Mismatch(taps, taps.copy(), feedback, feedback.copy(), np.zeros(2))


def drawn_capacitance(generator, units, unit, sigma):
    """Sum of units that each draw their own relative error."""
    return unit * np.sum(1 + sigma * generator.standard_normal(int(units)))


def draw_mismatch(parameters, seed):
    """Every unit of every tap and of CF, on both sides of each bank of each path, draws its own
    error, and each OTA its own offset, all from one seeded generator."""
    generator = np.random.default_rng(seed)
    unit = parameters["unit_capacitance_f"]
    sigma = parameters["capacitor_sigma"]
    counts = unit_counts()

    def capacitances(shape_counts):
        flat = [drawn_capacitance(generator, units, unit, sigma) for units in shape_counts.ravel()]
        return np.array(flat).reshape(shape_counts.shape)

    taps_p = capacitances(counts)
    taps_n = capacitances(counts)
    feedback_p = capacitances(np.full(2, FEEDBACK_UNITS))
    feedback_n = capacitances(np.full(2, FEEDBACK_UNITS))
    offsets = generator.normal(0, parameters["ota_offset_sigma_v"], 2)
    return Mismatch(taps_p, taps_n, feedback_p, feedback_n, offsets)


# Charge transfer

def delivered_charge(x, c_p, c_n):
    """Q = C_P C_N / (C_P + C_N) (xp - xn) on each side, C (xp - xn) / 2 for equal sides.

    The sides sample xp and xn on their bottom plates with their top plates at VCMI, and in transfer
    the bottom plates are shorted, so the charge the two sides give up is equal and opposite and
    VCMI and the input common mode cancel."""
    return c_p * c_n / (c_p + c_n) * x


def tap_output(x, c_p, c_n, feedback_p, feedback_n, sign):
    """Differential output step of one tap: sign Q (1 / CF_P + 1 / CF_N). A negative tap crosses
    its top plates to the opposite summing nodes."""
    return sign * delivered_charge(x, c_p, c_n) * (1 / feedback_p + 1 / feedback_n)


def charge_transfer_outputs(x, capacitors, path):
    """Output of each period with an ideal OTA. Bank j samples x[m] when m mod 4 = j and delivers
    its tap k k periods later, so period i sums tap k of bank (i - k) mod 4 on x[i - k]."""
    x = np.asarray(x, dtype=float)
    periods = np.arange(len(x))
    total = np.zeros(len(x))
    for tap, units in enumerate(PATH_UNITS[path]):
        bank = (periods - tap) % BANKS
        total += tap_output(np.roll(x, tap), capacitors.taps_p[path, bank, tap],
                            capacitors.taps_n[path, bank, tap], capacitors.feedback_p[path],
                            capacitors.feedback_n[path], np.sign(units))
    return total


# Finite gain and offset

def feedback_factor(parameters):
    """beta = CF / (CF + C_T + C_S) on one side: CF, the taps delivered in one transfer and the
    summing node's parasitic."""
    unit = parameters["unit_capacitance_f"]
    feedback = FEEDBACK_UNITS * unit
    return feedback / (feedback + TAP_UNITS * unit + parameters["summing_node_capacitance_f"])


def closed_loop_gain(parameters):
    """1 / (1 + 1 / (A beta)), the output against that of an OTA of infinite gain."""
    return 1 / (1 + 1 / (parameters["ota_dc_gain"] * feedback_factor(parameters)))


def output_offset(input_offset, parameters):
    """The summing nodes settle to the OTA's offset in transfer, so the output carries it times the
    noise gain 1 / beta."""
    return input_offset / feedback_factor(parameters)


# The two paths in time

def simulate(x, parameters, mismatches=None, effects=ALL):
    """Output samples of a periodic record, and the target and load start of each transfer.

    Output n = 2i comes from path A's transfer in P2 of period i, output n = 2i + 1 from path B's in
    P1 of period i + 1. Each transfer settles towards
        v_t = gain (charge transfer + r v_o,last) + offset / beta
    with r v_o,last the residue that the path's last output left on CF. The OTA output starts at
    zero, since the output short held it there, and the load at the held previous output of the
    other path plus the multiplexer's step. The sample is the load just before the switch opens.
    mismatches is None for nominal capacitors, or a list of draws run side by side."""
    draws = [nominal(parameters)] if mismatches is None else list(mismatches)
    x = np.asarray(x, dtype=float)
    if len(x) % BANKS:
        raise ValueError(f"a record of {len(x)} input samples does not hold whole bank rotations")

    charge = np.array([[charge_transfer_outputs(x, draw, path) for draw in draws] for path in (0, 1)])
    offsets = np.array([[output_offset(draw.offsets[path], parameters) for draw in draws] for path in (0, 1)])
    gain = closed_loop_gain(parameters) if effects.gain else 1.0
    residue = parameters["reset_residue"] if effects.residue else 0.0
    step = parameters["mux_step_v"] if effects.mux_step else 0.0
    network = settling.output_network(parameters) if effects.settling else None

    points = 2 * len(x)
    y = np.zeros((points, len(draws)))
    targets = np.zeros_like(y)
    load_starts = np.zeros_like(y)
    last_output = np.zeros((2, len(draws)))
    held = np.zeros(len(draws))
    for _ in range(WARM_UP_PASSES + 1):
        for n in range(points):
            path, period = n % 2, n // 2
            target = gain * (charge[path, :, period] + residue * last_output[path]) + offsets[path]
            load_start = held + step
            if network is None:
                load, output = target, target
            else:
                load, output = settling.settle(network, target, 0.0, load_start)
            targets[n], load_starts[n], y[n] = target, load_start, load
            last_output[path] = output
            held = load

    if mismatches is None:
        return y[:, 0], targets[:, 0], load_starts[:, 0]
    return y, targets, load_starts


def model_output(x, parameters, seed=None, effects=ALL):
    """128 output samples of a 64-sample record (or twice as many as any whole record)."""
    mismatches = None if seed is None else [draw_mismatch(parameters, seed)]
    y, _, _ = simulate(x, parameters, mismatches, effects)
    return y if seed is None else y[:, 0]


# Predictions

def predict_multitone(x, parameters, seed=None, effects=ALL):
    x = spectra.checked_record(x, spectra.INPUT_POINTS, "input")
    y = model_output(x, parameters, seed, effects)
    return y, spectra.multitone_figures(x, y, H)


def predict_thd(x, parameters, seed=None, effects=ALL):
    x = spectra.checked_record(x, spectra.INPUT_POINTS, "input")
    y = model_output(x, parameters, seed, effects)
    return y, spectra.thd_figures(y)


def model_response(frequencies, parameters, effects=ALL):
    """H_model(f) and the image response of the nominal paths, from the model's own equations.

    For a tone z^i = exp(j theta i), theta = 2 pi f / 27 MHz, each path's samples are Y z^i and its
    OTA outputs V z^i. In the linear regime a transfer ends at v_L = a_t v_t + a_L v_L(0) and
    v_o = b_t v_t + b_L v_L(0), so
        Y_A = a_t g (E0 + r V_A / z) + a_L Y_B / z      V_A = b_t g (E0 + r V_A / z) + b_L Y_B / z
        Y_B = a_t g (E1 + r V_B / z) + a_L Y_A          V_B = b_t g (E1 + r V_B / z) + b_L Y_A
    The output at f is (Y_A + Y_B exp(-j theta / 2)) / 2, and at its image (Y_A - Y_B exp(-j theta / 2)) / 2.
    H_model(f) equals H(f) / 2 with every effect off."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    gain = closed_loop_gain(parameters) if effects.gain else 1.0
    residue = parameters["reset_residue"] if effects.residue else 0.0
    if effects.settling:
        coefficients = settling.linear_settling_coefficients(settling.output_network(parameters))
        a_t, a_l = coefficients["load"][0], coefficients["load"][2]
        b_t, b_l = coefficients["output"][0], coefficients["output"][2]
    else:
        a_t, a_l, b_t, b_l = 1.0, 0.0, 1.0, 0.0

    signal = np.empty(len(frequencies), dtype=complex)
    image = np.empty(len(frequencies), dtype=complex)
    for index, frequency in enumerate(frequencies):
        theta = 2 * math.pi * frequency * HALF_PERIOD * 2
        delay = np.exp(-1j * theta)
        e0, e1 = (np.sum(np.array(units) / FEEDBACK_UNITS * delay ** np.arange(len(units)))
                  for units in PATH_UNITS)
        # unknowns Y_A, V_A, Y_B, V_B
        system = np.array([
            [1, -a_t * gain * residue * delay, -a_l * delay, 0],
            [0, 1 - b_t * gain * residue * delay, -b_l * delay, 0],
            [-a_l, 0, 1, -a_t * gain * residue * delay],
            [-b_l, 0, 0, 1 - b_t * gain * residue * delay],
        ])
        y_a, _, y_b, _ = np.linalg.solve(system, [a_t * gain * e0, b_t * gain * e0,
                                                  a_t * gain * e1, b_t * gain * e1])
        half = np.exp(-1j * theta / 2)
        signal[index] = (y_a + y_b * half) / 2
        image[index] = (y_a - y_b * half) / 2
    return signal, image


# The multiplexer's step

def switching_waveform(x, parameters, index, times, seed=None, effects=ALL):
    """Differential output around the instant at which the multiplexer lets go of output sample
    index, on times from -settling_time_s to the end of the next sample's transfer.

    Before the instant the output settles within sample index's transfer. At the instant the switch
    opens and the output steps by mux_step_v, which it holds until the other path connects
    (half period - settling_time_s later) and settles to the next sample. The sampled figures read
    the value just before the instant, as the benches do."""
    mismatches = None if seed is None else [draw_mismatch(parameters, seed)]
    y, targets, load_starts = simulate(x, parameters, mismatches, effects)
    if seed is not None:
        y, targets, load_starts = y[:, 0], targets[:, 0], load_starts[:, 0]

    transfer = parameters["settling_time_s"]
    gap = HALF_PERIOD - transfer
    times = np.asarray(times, dtype=float)
    if times.min() < -transfer or times.max() > gap + transfer:
        raise ValueError(f"times must lie within {-transfer:.4g} s and {gap + transfer:.4g} s")
    following = (index + 1) % len(y)
    step = parameters["mux_step_v"] if effects.mux_step else 0.0

    def settling_of(n, elapsed):
        if not effects.settling:
            return np.full(len(elapsed), y[n])
        network = settling.output_network(parameters)
        grid, states = settling.settle(network, targets[n], 0.0, load_starts[n], trajectory=True)
        return np.interp(elapsed, grid, states[:, 2])

    waveform = np.full(len(times), y[index] + step)
    before = times < 0
    after = times >= gap
    waveform[before] = settling_of(index, times[before] + transfer)
    waveform[after] = settling_of(following, times[after] - gap)
    return waveform


# Report

def figures(parameters, multitone_x, thd_x=None, seed=None):
    report = {}
    _, multitone = predict_multitone(multitone_x, parameters, seed)
    report.update({f"model_{name}": value for name, value in multitone.items()})
    if thd_x is not None:
        _, thd = predict_thd(thd_x, parameters, seed)
        report.update({f"model_{name}": value for name, value in thd.items()})
    estimate = noise.noise_estimate(parameters, TAP_UNITS, FEEDBACK_UNITS)
    report.update({f"noise_estimate_{name}_uv": value for name, value in estimate.items()})
    return report


def read_record(path):
    path = Path(path)
    try:
        return np.array(json.loads(path.read_text())["x"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: no stimulus record with an 'x' ({error})")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", type=Path, help="parameter set of one corner (JSON)")
    parser.add_argument("--multitone", type=Path, default=REPOSITORY / "build" / "stimulus" / "multitone.json")
    parser.add_argument("--thd", type=Path, default=REPOSITORY / "build" / "stimulus" / "thd.json")
    parser.add_argument("--seed", type=int, help="mismatch draw; nominal capacitors without it")
    arguments = parser.parse_args()

    try:
        parameters = parameter_set.load(arguments.parameters)
    except parameter_set.ParameterError as error:
        raise SystemExit(str(error))

    print(f"corner = {parameters['corner']}")
    print(f"parameters = {arguments.parameters} ({parameters['source']})")
    print(f"seed = {'none' if arguments.seed is None else arguments.seed}")
    report = figures(parameters, read_record(arguments.multitone), read_record(arguments.thd), arguments.seed)
    for name, value in report.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
