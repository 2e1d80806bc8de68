import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY / "measure"))
sys.path.insert(0, str(REPOSITORY / "model"))

import nitfir2_model as model  # noqa: E402
import noise  # noqa: E402
import parameters as parameter_set  # noqa: E402
import records  # noqa: E402
import settling  # noqa: E402
import spectra  # noqa: E402
import stimulus  # noqa: E402
from parameters import ParameterError  # noqa: E402

BUDGET = CASES / "model_parameters_budget.json"
MULTITONE = np.array(stimulus.multitone(stimulus.SEED)["x"])
GAIN_ONLY = replace(model.IDEAL, gain=True)
RESIDUE_ONLY = replace(model.IDEAL, residue=True)


def budget(**changes):
    values = json.loads(BUDGET.read_text())
    values.update(changes)
    return parameter_set.load(values)


# Charge transfer and timing

def test_ideal_paths_give_the_design_output():
    random = np.random.default_rng(7).uniform(-0.4, 0.4, spectra.INPUT_POINTS)
    for x in (MULTITONE, random):
        y = model.model_output(x, budget(), effects=model.IDEAL)
        assert np.max(np.abs(y - spectra.design_output(x, model.H))) < 1e-12


def test_an_impulse_reads_path_a_on_even_and_path_b_on_odd_outputs():
    x = np.zeros(spectra.INPUT_POINTS)
    x[0] = 1.0
    y = model.model_output(x, budget(), effects=model.IDEAL)
    assert y[:8] == pytest.approx(np.array([-1, -1, 7, 19, 19, 7, -1, -1]) / 24, abs=1e-15)
    assert np.all(y[8:] == 0)


def test_unequal_sides_deliver_their_series_capacitance():
    # 2 fF and 3 fF in series are 1.2 fF, and 0.5 V across them moves 0.6 fC
    assert model.delivered_charge(0.5, 2e-15, 3e-15) == pytest.approx(0.6e-15, rel=1e-12)
    assert model.tap_output(0.5, 2e-15, 3e-15, 1e-15, 2e-15, -1) == pytest.approx(-0.9, rel=1e-12)


# Finite gain

def test_finite_gain_alone_gives_the_closed_form_gain_error():
    # beta = 24 / (24 + 28 + 11) with an 11-unit summing node, so 1 / (1 + 63 / 24000)
    parameters = budget(ota_dc_gain=1000.0, summing_node_capacitance_f=11 * 24.6e-15)
    assert model.feedback_factor(parameters) == pytest.approx(24 / 63, rel=1e-12)
    y = model.model_output(MULTITONE, parameters, effects=GAIN_ONLY)
    design = spectra.design_output(MULTITONE, model.H)
    assert y == pytest.approx(design * 24000 / 24063, rel=1e-12, abs=1e-15)


def test_offset_tone_is_half_the_difference_of_the_path_offsets_times_the_noise_gain():
    parameters = budget(capacitor_sigma=0.0)
    y = model.model_output(MULTITONE, parameters, seed=11, effects=model.IDEAL)
    offsets = model.draw_mismatch(parameters, 11).offsets / model.feedback_factor(parameters)
    expected = 20 * math.log10(abs(offsets[0] - offsets[1]) / 2 / spectra.FULL_SCALE)
    assert spectra.offset_tone_db(y) == pytest.approx(expected, abs=1e-9)


# Settling

def test_loop_has_the_crossover_and_phase_margin_it_was_given():
    parameters = budget()
    network = settling.output_network(parameters)
    omega = 2 * math.pi * parameters["loop_crossover_hz"]
    impedance = settling.output_impedance(omega, network.output_capacitance, network.load_capacitance,
                                          network.mux_resistance)
    loop = network.transconductance * impedance / (1 + 1j * omega / network.internal_pole)
    assert abs(loop) == pytest.approx(1, rel=1e-9)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(parameters["phase_margin_deg"], abs=1e-6)


def test_first_order_loop_settles_with_the_crossover_time_constant():
    # A margin above 90 deg leaves no internal pole, and 1 ohm makes the multiplexer's pole negligible,
    # so the error after 14.9 ns is exp(-5) with w_c T = 5, within the 0.3% that the pole far above
    # the crossover moves it
    crossover = 5 / (2 * math.pi * 14.9e-9)
    network = settling.output_network(budget(loop_crossover_hz=crossover, phase_margin_deg=95.0,
                                             mux_resistance_ohm=1.0))
    load, _ = settling.settle(network, 0.1, 0.0, 0.0)
    assert 1 - load / 0.1 == pytest.approx(math.exp(-5), rel=5e-3)


def test_slewing_starts_above_the_linear_step_and_not_below():
    network = settling.output_network(budget())
    limit = settling.linear_step_v(network)
    linear = settling.linear_settling_coefficients(network)["load"][0]

    below, _ = settling.settle(network, 0.95 * limit, 0.0, 0.0)
    assert below == pytest.approx(linear * 0.95 * limit, rel=1e-12)

    for step in (1.5 * limit, -1.5 * limit):
        above, _ = settling.settle(network, step, 0.0, 0.0)
        assert abs(above / step - 1) > abs(linear - 1) * 1.05


def test_slew_rate_holds_the_output_while_it_slews():
    # Early in a large step the load ramps at no more than the slew rate
    parameters = budget()
    network = settling.output_network(parameters)
    times, states = settling.settle(network, 20 * settling.linear_step_v(network), 0.0, 0.0, trajectory=True)
    slope = np.diff(states[:, 2]) / np.diff(times)
    assert slope.max() < 1.01 * parameters["slew_rate_v_per_s"]
    assert slope.max() > 0.9 * parameters["slew_rate_v_per_s"]


def test_load_remembers_the_other_path():
    network = settling.output_network(budget())
    coefficients = settling.linear_settling_coefficients(network)
    load, _ = settling.settle(network, 0.0, 0.0, 0.3)
    assert load == pytest.approx(coefficients["load"][2] * 0.3, rel=1e-12)
    assert load != 0


# Reset residue

@pytest.mark.parametrize("residue", [0.01, -0.01])
def test_reset_residue_adds_its_share_of_the_last_output_with_its_sign(residue):
    y = model.model_output(MULTITONE, budget(reset_residue=residue), effects=RESIDUE_ONLY)
    design = spectra.design_output(MULTITONE, model.H)
    for path in (0, 1):
        own = y[path::2]
        assert own - design[path::2] == pytest.approx(residue * np.roll(own, 1), abs=1e-12)


# Mismatch

def test_a_mismatch_draw_repeats_with_its_seed_and_differs_with_another():
    parameters = budget()
    first, again, other = (model.draw_mismatch(parameters, seed) for seed in (5, 5, 6))
    for field in ("taps_p", "taps_n", "feedback_p", "feedback_n", "offsets"):
        assert np.array_equal(getattr(first, field), getattr(again, field))
        assert not np.array_equal(getattr(first, field), getattr(other, field))
    assert np.array_equal(model.model_output(MULTITONE, parameters, seed=5),
                          model.model_output(MULTITONE, parameters, seed=5))


def test_every_unit_draws_its_own_error():
    # 24 units with 0.25% each give CF a sigma of 0.25% / sqrt(24), not 0.25%
    parameters = budget()
    feedback = np.array([model.draw_mismatch(parameters, seed).feedback_p[0] for seed in range(400)])
    relative = feedback.std(ddof=1) / (24 * parameters["unit_capacitance_f"])
    assert relative == pytest.approx(0.0025 / math.sqrt(24), rel=0.15)


def test_unit_sigma_from_the_kit_coefficient():
    assert parameter_set.unit_capacitor_sigma() == pytest.approx(0.0025, rel=1e-12)


@pytest.mark.parametrize("mismatched, error", [(1, 0.1), (1, -0.1), (0, 0.1), (0, -0.1)])
def test_path_gain_mismatch_sets_the_image_rejection(mismatched, error):
    # A gain error e on one path puts e / 2 of each tone on its image and raises the tone by e / 2:
    # 20 log10((2 + e) / |e|), about 20 log10(2 / e), 26.4 dB for +10% and 25.6 dB for -10%, with
    # the design's own image 30 dB below that
    parameters = budget()
    draw = model.nominal(parameters)
    draw.feedback_p[mismatched] /= 1 + error
    draw.feedback_n[mismatched] /= 1 + error
    y, _, _ = model.simulate(MULTITONE, parameters, [draw], model.IDEAL)
    assert spectra.image_rejection_db(y[:, 0]) == pytest.approx(20 * math.log10((2 + error) / abs(error)), abs=0.1)


# Response

def test_ideal_response_is_the_design_response():
    frequencies = np.linspace(0, 26e6, 27)
    signal, _ = model.model_response(frequencies, budget(), model.IDEAL)
    expected = [spectra.design_response(frequency, model.H) for frequency in frequencies]
    assert np.abs(signal) == pytest.approx(expected, abs=1e-12)


def test_response_agrees_with_the_model_in_time():
    parameters = budget()
    _, figures = model.predict_multitone(MULTITONE, parameters)
    for index in spectra.PASSBAND_BINS:
        frequency = spectra.bin_frequency(index)
        signal, image = model.model_response(frequency, parameters)
        deviation = 20 * math.log10(abs(signal[0]) / spectra.design_response(frequency, model.H))
        assert figures[f"passband_dev_{spectra.frequency_label(index)}_db"] == pytest.approx(deviation, abs=1e-9)
    signal, image = model.model_response(spectra.bin_frequency(spectra.IMAGE_TONE_BIN), parameters)
    assert figures["image_rejection_db"] == pytest.approx(20 * math.log10(abs(signal[0] / image[0])), abs=1e-6)


def test_predictions_return_the_bench_figures():
    y, figures = model.predict_multitone(MULTITONE, budget())
    assert y.shape == (spectra.OUTPUT_POINTS,)
    assert set(figures) == set(spectra.multitone_figures(MULTITONE, y, model.H))
    thd = np.array(stimulus.thd(stimulus.SEED)["x"])
    _, figures = model.predict_thd(thd, budget())
    assert set(figures) == {"thd_db"}


# The multiplexer's step

def test_waveform_holds_the_sample_then_steps_then_settles_to_the_next():
    parameters = budget()
    y = model.model_output(MULTITONE, parameters)
    transfer = parameters["settling_time_s"]
    gap = model.HALF_PERIOD - transfer
    times = np.array([-1e-15, 0.5 * gap, gap + transfer])
    waveform = model.switching_waveform(MULTITONE, parameters, 10, times)
    assert waveform[0] == pytest.approx(y[10], abs=1e-9)
    assert waveform[1] == pytest.approx(y[10] + parameters["mux_step_v"], abs=1e-15)
    assert waveform[2] == pytest.approx(y[11], abs=1e-12)


def test_waveform_outside_its_window_fails():
    with pytest.raises(ValueError):
        model.switching_waveform(MULTITONE, budget(), 10, [-20e-9])


# Noise

def test_noise_total_is_the_root_sum_square_of_its_parts():
    figures = noise.noise_estimate(budget(), model.TAP_UNITS, model.FEEDBACK_UNITS)
    parts = [value for name, value in figures.items() if name not in ("total", "ktc_feedback_reference")]
    assert len(parts) == 3
    assert figures["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-12)


def test_ktc_scales_as_temperature_over_capacitance():
    def ktc(**changes):
        parts = noise.noise_parts_v2(budget(**changes), model.TAP_UNITS, model.FEEDBACK_UNITS)
        return sum(power for name, power in parts.items() if name.startswith("ktc_"))

    assert ktc(unit_capacitance_f=49.2e-15) == pytest.approx(ktc() / 2, rel=1e-12)
    assert ktc(temperature_k=2 * 398.15) == pytest.approx(2 * ktc(), rel=1e-12)


def test_ktc_of_sampling_and_cf_is_the_budget_figure():
    # 2 kT / 24.6 fF x 28 / 576 x 5.5 / 27 at 125 C is (66.5 uV)^2, and with CF's 2 kT / CF it is
    # (90.7 uV)^2, the budget's 90 uV
    figures = noise.noise_estimate(budget(), model.TAP_UNITS, model.FEEDBACK_UNITS)
    assert figures["ktc_tap_sampling"] == pytest.approx(66.5, abs=0.05)
    assert math.hypot(figures["ktc_tap_sampling"], figures["ktc_feedback_reference"]) == pytest.approx(90.66, abs=0.05)
    assert noise.IN_BAND_SHARE == pytest.approx(5.5 / 27)


def test_ota_noise_enters_with_the_in_band_share():
    # (95 uV)^2 in band needs 9.025e-9 / (5.5 / 27) of sampled white noise
    figures = noise.noise_estimate(budget(transfer_noise_v2=9.025e-9 * 27 / 5.5), model.TAP_UNITS,
                                   model.FEEDBACK_UNITS)
    assert figures["transfer"] == pytest.approx(95.0, rel=1e-9)


# Parameter sets

def test_budget_set_loads_with_its_source():
    parameters = parameter_set.load(BUDGET)
    assert parameters["corner"] == "ss_hot"
    assert "not block runs" in parameters["source"]


@pytest.mark.parametrize("case, message", [
    ("model_parameters_missing_key.json", "missing settling_time_s"),
    ("model_parameters_nan.json", "ota_dc_gain = nan is not finite"),
    ("model_parameters_negative_capacitance.json", "load_capacitance_f = -1e-12 must be positive"),
    ("model_parameters_text.txt", "not a JSON parameter set"),
    ("model_parameters_absent.json", "parameter file missing"),
])
def test_garbled_parameter_files_fail(case, message):
    with pytest.raises(ParameterError, match=message):
        parameter_set.load(CASES / case)


@pytest.mark.parametrize("changes, message", [
    ({"ota_dc_gain": "1000"}, "is not a number"),
    ({"ota_dc_gain": True}, "is not a number"),
    ({"corner": ""}, "'corner' must name the corner"),
    ({"settling_time_s": 20e-9}, "longer than the half period"),
    ({"reset_residue": 1.0}, "within -1 and 1"),
    ({"capacitor_sigma": -0.001}, "must not be negative"),
    ({"ota_gain": 1000.0}, "unknown ota_gain"),
])
def test_garbled_parameter_values_fail(changes, message):
    with pytest.raises(ParameterError, match=message):
        budget(**changes)


def test_a_json_list_fails(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2]\n")
    with pytest.raises(ParameterError, match="not a JSON object"):
        parameter_set.load(path)


# Records

def test_a_record_replaces_only_its_own_section(tmp_path):
    document = tmp_path / "records.md"
    records.write_section(document, "spectrum", "<!-- begin spectrum -->\nfirst\n<!-- end spectrum -->")
    records.write_section(document, "mismatch", "<!-- begin mismatch -->\nother\n<!-- end mismatch -->")
    records.write_section(document, "spectrum", "<!-- begin spectrum -->\nsecond\n<!-- end spectrum -->")
    text = document.read_text()
    assert text.startswith(records.DOCUMENT_HEAD)
    assert "second" in text and "first" not in text and "other" in text
    assert text.count("<!-- begin spectrum -->") == 1
