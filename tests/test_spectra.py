import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY / "measure"))

import post  # noqa: E402
import spectra  # noqa: E402
import stimulus  # noqa: E402
from spectra import MeasurementError  # noqa: E402

H = np.array([-1, -1, 7, 19, 19, 7, -1, -1]) / 24

# |H(f)|/2 of H in dB at output bins 1, 5, 10 and 13, typed in from the closed form
DESIGN_RESPONSE_DB = {1: -0.00089, 5: -0.02998, 10: -0.20986, 13: -0.47932}
DESIGN_IMAGE_REJECTION_DB = 56.1113

LIMIT_PASSBAND_DB = 0.3
LIMIT_IMAGE_DB = 40
LIMIT_FUNCTION_DB = -30


def tone_record(points, bins, amplitudes, phases):
    n = np.arange(points)
    return sum(a * np.cos(2 * np.pi * b * n / points + p) for b, a, p in zip(bins, amplitudes, phases))


def multitone_input():
    return tone_record(64, (1, 5, 10, 13), [0.09] * 4, [0.3, 2.1, 4.0, 5.5])


# Coefficients and design reference

def test_committed_coefficients_are_read():
    assert spectra.read_coefficients() == (24, [-1, -1, 7, 19, 19, 7, -1, -1])
    assert np.allclose(spectra.design_taps(), H)


@pytest.mark.parametrize("name", ["coefficients_seven_units.txt", "coefficients_unbalanced.txt",
                                  "coefficients_asymmetric.txt", "coefficients_no_header.txt",
                                  "coefficients_text.txt", "coefficients_missing.txt"])
def test_bad_coefficient_file_fails(name):
    with pytest.raises(MeasurementError):
        spectra.read_coefficients(CASES / name)


def test_impulse_gives_the_taps_in_order():
    impulse = np.zeros(64)
    impulse[0] = 1
    y = spectra.design_output(impulse, H)
    assert np.allclose(y[:8], H)
    assert np.allclose(y[8:], 0)


def test_dc_gain_is_one():
    assert np.allclose(spectra.design_output(np.full(64, 0.2), H), 0.2)
    assert spectra.design_response(0.0, H) == pytest.approx(1.0)


def test_design_response_is_half_of_h():
    for index, expected in DESIGN_RESPONSE_DB.items():
        measured = 20 * np.log10(spectra.design_response(spectra.bin_frequency(index), H))
        assert measured == pytest.approx(expected, abs=1e-4)


# Known records

def test_known_gains_and_image():
    deviations = {1: 0.20, 5: -0.25, 10: 0.10, 13: -0.15}
    image_below_tone_db = 45.0
    x = multitone_input()
    gains = [10 ** ((DESIGN_RESPONSE_DB[b] + deviations[b]) / 20) for b in deviations]
    y = tone_record(128, deviations, [0.09 * g for g in gains], [1.0, 2.0, 3.0, 4.0])
    y += tone_record(128, [54], [0.09 * gains[2] * 10 ** (-image_below_tone_db / 20)], [0.7])

    figures = spectra.multitone_figures(x, y, H)
    for index, expected in deviations.items():
        name = f"passband_dev_{spectra.frequency_label(index)}_db"
        assert figures[name] == pytest.approx(expected, abs=0.01), name
    assert figures["image_rejection_db"] == pytest.approx(image_below_tone_db, abs=0.01)


def test_known_function_error():
    x = multitone_input()
    design = spectra.design_output(x, H)
    assert spectra.function_error_db(1.01 * design, design) == pytest.approx(-40.0, abs=0.01)
    assert spectra.function_error_db(design, design) == -np.inf


def test_known_harmonics():
    harmonics_db = {2: -60.0, 3: -54.0, 12: -66.0}
    y = tone_record(128, [5], [0.4], [0.2])
    for order, level in harmonics_db.items():
        y += tone_record(128, [5 * order], [0.4 * 10 ** (level / 20)], [order * 0.5])

    # A spur off the harmonics and the 13th harmonic (folded to bin 63) must not count
    y += tone_record(128, [7, 65], [0.4 * 10 ** (-30 / 20), 0.4 * 10 ** (-30 / 20)], [0.0, 0.0])

    expected = 10 * np.log10(sum(10 ** (level / 10) for level in harmonics_db.values()))
    assert spectra.thd_db(y) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-52.81, abs=0.01)


# Faults that the figures must show

def design_record():
    x = multitone_input()
    return x, spectra.design_output(x, H)


def test_design_record_meets_every_limit():
    x, y = design_record()
    figures = spectra.multitone_figures(x, y, H)
    for index in spectra.PASSBAND_BINS:
        assert abs(figures[f"passband_dev_{spectra.frequency_label(index)}_db"]) < 1e-6
    assert figures["image_rejection_db"] == pytest.approx(DESIGN_IMAGE_REJECTION_DB, abs=0.01)
    assert figures["function_error_db"] < -200


@pytest.mark.parametrize("scale, expected", [(2.0, 6.02), (0.5, -6.02)])
def test_factor_of_two_shows_in_passband(scale, expected):
    x, y = design_record()
    figures = spectra.multitone_figures(x, scale * y, H)
    for index in spectra.PASSBAND_BINS:
        deviation = figures[f"passband_dev_{spectra.frequency_label(index)}_db"]
        assert deviation == pytest.approx(expected, abs=0.01)
        assert abs(deviation) > 10 * LIMIT_PASSBAND_DB


def test_swapped_sign_shows_in_function_error():
    x, y = design_record()
    assert spectra.function_error_db(-y, y) == pytest.approx(6.02, abs=0.01)
    assert spectra.multitone_figures(x, -y, H)["function_error_db"] > LIMIT_FUNCTION_DB + 30


def test_image_larger_than_tone_is_negative():
    y = tone_record(128, [10, 54], [0.01, 0.1], [0.0, 0.0])
    assert spectra.image_rejection_db(y) == pytest.approx(-20.0, abs=0.01)


def test_swapped_paths_show():
    x, y = design_record()
    swapped = np.empty(128)
    swapped[0::2] = y[1::2]
    swapped[1::2] = y[0::2]
    figures = spectra.multitone_figures(x, swapped, H)
    assert figures["image_rejection_db"] < LIMIT_IMAGE_DB - 20
    assert figures["function_error_db"] > LIMIT_FUNCTION_DB + 10


@pytest.mark.parametrize("shift", [1, -1])
def test_record_shifted_by_one_sample_shows(shift):
    x, y = design_record()
    figures = spectra.multitone_figures(x, np.roll(y, shift), H)
    assert figures["function_error_db"] > LIMIT_FUNCTION_DB + 10


# Offset tone

def offset_record(even, odd):
    x, y = design_record()
    y[0::2] += even
    y[1::2] += odd
    return x, y


@pytest.mark.parametrize("offset, expected", [(4e-3, -40.0), (2e-3, -46.02)])
def test_known_offset_tone_of_either_sign(offset, expected):
    assert expected == pytest.approx(20 * np.log10(offset / 0.4), abs=0.01)
    for even, odd in [(offset, -offset), (-offset, offset)]:
        x, y = offset_record(even, odd)
        assert spectra.multitone_figures(x, y, H)["offset_tone_db"] == pytest.approx(expected, abs=0.01)


def test_common_offset_or_none_makes_no_offset_tone():
    for offset in (0.0, 4e-3):
        x, y = offset_record(offset, offset)
        assert spectra.multitone_figures(x, y, H)["offset_tone_db"] < -80


@pytest.mark.parametrize("y", [np.zeros(127), np.full(128, np.nan), np.zeros((2, 64))])
def test_offset_tone_of_bad_record_fails(y):
    with pytest.raises(MeasurementError):
        spectra.offset_tone_db(y)


@pytest.mark.parametrize("x, y", [(np.zeros(63), np.zeros(128)), (np.zeros(64), np.zeros(127)),
                                  (np.zeros(64), np.full(128, np.nan))])
def test_record_of_wrong_shape_or_value_fails(x, y):
    with pytest.raises(MeasurementError):
        spectra.multitone_figures(x, y, H)


def test_record_without_tone_fails():
    with pytest.raises(MeasurementError):
        spectra.passband_deviation_db(np.zeros(64), np.zeros(128), 5, H)
    with pytest.raises(MeasurementError):
        spectra.thd_db(np.zeros(128))


# Settling

def settling_wave(first_change, second_change):
    # Instants at 10 ns and 20 ns; each change ends at its instant, a larger one lies outside
    time = np.array([0, 5, 8.5, 9.0, 9.5, 10, 12, 15, 19.0, 19.4, 20, 21]) * 1e-9
    value = np.array([0, 0.3, 0.3, 0.3 + first_change, 0.3, 0.3, 0.3, 0.1,
                      0.1, 0.1 - second_change, 0.1, 0.1])
    return time, value


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.8e-3), (0.8e-3, 0.3e-3)])
def test_settling_takes_the_worst_in_both_orders(first, second):
    time, value = settling_wave(first, second)
    for instants in ([10e-9, 20e-9], [20e-9, 10e-9]):
        assert spectra.settling_mv(time, value, instants) == pytest.approx(0.8, abs=1e-6)


def test_settling_interpolates_at_the_window_start():
    time = np.array([0, 8e-9, 10e-9, 11e-9])
    value = np.array([0, 0, 1e-3, 1e-3])
    assert spectra.settling_mv(time, value, [10e-9]) == pytest.approx(0.5, abs=1e-6)


def test_settling_outside_the_simulation_fails():
    time, value = settling_wave(0, 0)
    with pytest.raises(MeasurementError):
        spectra.settling_mv(time, value, [25e-9])


# Stimulus

def test_multitone_stimulus():
    record, initial, values, _ = stimulus.build("multitone", 41.3e-9, 75)
    x = np.array(record["x"])
    assert record["bins"] == [1, 5, 10, 13]
    assert len(set(record["amplitudes_v"])) == 1
    assert np.abs(x).max() <= 0.36
    assert np.abs(x).max() > 0.3
    assert initial == x[63]
    assert values[:64] == list(x) and values[64] == x[0]
    for index in record["bins"]:
        assert spectra.amplitude(x, index) == pytest.approx(record["amplitudes_v"][0], abs=1e-5)
    assert stimulus.build("multitone", 41.3e-9, 75)[0]["x"] == record["x"]


def test_thd_stimulus_gives_0p8_vpp_out():
    record, _, _, _ = stimulus.build("thd", 41.3e-9, 75)
    y = spectra.design_output(np.array(record["x"]), H)
    assert spectra.amplitude(y, 5) == pytest.approx(0.4, abs=2e-6)


def test_pwl_source_holds_and_steps(tmp_path):
    x = [0.1, -0.2]
    path = tmp_path / "sources.spice"
    stimulus.write_sources(path, "multitone", 10e-9, x[-1], x, "test")
    text = path.read_text().replace("\n+", " ")
    words = text.split("PWL(")[1].split(")")[0].split()
    times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    # each sample is loaded in the middle of the P2 before its period
    load = 10e-9 - 37.037e-9 / 4
    assert load > 0
    assert np.interp(load - 0.1e-9, times, levels) == pytest.approx(0.55 - 0.1)
    assert np.interp(load + 0.2e-9, times, levels) == pytest.approx(0.55 + 0.05)
    assert np.interp(load + 37.037e-9 + 0.2e-9, times, levels) == pytest.approx(0.55 - 0.1)
    assert np.interp(10e-9 + 3e-9, times, levels) == pytest.approx(0.55 + 0.05)
    assert "Vnextn dac_next_n 0 PWL(" in text


def test_taps_stimulus_steps_halfway():
    record, initial, values, _ = stimulus.build("taps", 41.3e-9, 20)
    assert initial == 0.2 and values[9] == 0.2 and values[10] == -0.2
    assert record["step_loaded_s"] == pytest.approx(41.3e-9 + 9.75 * 2 / 54e6)


# post.py

FIRST_P1 = 41.3e-9


def write_stimulus(folder, kind, periods=75):
    record = stimulus.build(kind, FIRST_P1, periods)[0]
    path = folder / f"{kind}.json"
    path.write_text(json.dumps(record))
    return record, path


def write_output(path, record, y, changes, sample_shift=0, header=True, stop_half=None, drift=0.0, path_b_cm=0.0):
    """Held output that reaches y[n] at its instant, with a known change over the last ns.
    The common mode rises by drift volts from the first to the last sample of the record, and
    path B's samples sit path_b_cm volts above path A's."""
    half = record["half_period_s"]
    first_period = post.first_record_period(record["first_p1_s"], half)
    last_half = 2 * (first_period + 64) + 1
    first_instant = record["first_p1_s"] + 2 * (first_period + 1) * half
    points = [(0.0, 0.0, 0.0)]
    for q in range(stop_half or last_half):
        start = record["first_p1_s"] + q * half
        index = (q - 1 - 2 * first_period + sample_shift) % 128
        level, offset = y[index], path_b_cm * (index % 2)
        change = changes.get(q, 0.2e-3)
        points += [(start + 2.5e-9, level + change, offset), (start + half - 1e-9, level + change, offset),
                   (start + half + 1e-9, level - change, offset)]

    lines = [" time            v(outp)         time            v(outn)        "] if header else []
    for time, level, offset in points:
        common_mode = 0.55 + offset + drift * (time - first_instant) / (127 * half)
        lines.append(f" {time:.8e}  {common_mode + level / 2:.8e}  {time:.8e}  {common_mode - level / 2:.8e} ")
    path.write_text("\n".join(lines) + "\n")
    write_paths(path.with_name("paths.txt"), record, {}, {})
    return first_period


def write_paths(path, record, residue_a, residue_b, header=True):
    """Each path's output: 0.3 V while it transfers, and in the last 2 ns of its reset the
    residue given for that half (q counts halves from the first P1), 0.01 mV elsewhere."""
    half = record["half_period_s"]
    first_period = post.first_record_period(record["first_p1_s"], half)
    points = [(0.0, 0.0, 0.0)]
    for q in range(2 * (first_period + 66)):
        start = record["first_p1_s"] + q * half
        a = residue_a.get(q, 1e-5) if q % 2 == 0 else 0.3
        b = residue_b.get(q, 1e-5) if q % 2 == 1 else 0.3
        points += [(start + 1e-9, 0.3 if q % 2 == 0 else a, 0.3 if q % 2 == 1 else b),
                   (start + half - 2e-9, a, b), (start + half + 0.5e-9, a, b)]
    lines = [" time v(xdut.aoutp) time v(xdut.aoutn) time v(xdut.boutp) time v(xdut.boutn)"] if header else []
    for time, a, b in points:
        lines.append(" ".join(f"{value:.8e}" for value in (time, 0.55 + a / 2, time, 0.55 - a / 2,
                                                            time, 0.55 + b / 2, time, 0.55 - b / 2)))
    path.write_text("\n".join(lines) + "\n")


def run_post(bench, stimulus_path, environment):
    return subprocess.run([sys.executable, "measure/post.py", bench, "--stimulus", str(stimulus_path)],
                          cwd=REPOSITORY, env=environment, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def multitone_run(tmp_path, offset=0.0, **options):
    record, stimulus_path = write_stimulus(tmp_path, "multitone")
    first_period = post.first_record_period(FIRST_P1, record["half_period_s"])
    x_record = np.roll(record["x"], -first_period)
    y = 1.001 * spectra.design_output(x_record, H)
    y[0::2] += offset
    y[1::2] -= offset

    # The worst change lies in the record, a larger one in the half before it
    changes = {2 * first_period + 40: 0.7e-3, 2 * first_period: 0.9e-3}
    write_output(tmp_path / "output.txt", record, y, changes, **options)
    return run_post("multitone", stimulus_path, sample_environment(tmp_path))


def sample_environment(folder):
    # A mismatch sample's seed, under which the post makes no block runs for the model's agreement
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_SEED="1")


@pytest.mark.parametrize("header", [True, False])
def test_post_multitone_known_answer(tmp_path, header):
    figures = figures_of(multitone_run(tmp_path, header=header))
    assert post.first_record_period(FIRST_P1, 1 / 54e6) == 5
    assert list(figures) == ["passband_dev_0p42_db", "passband_dev_2p11_db", "passband_dev_4p22_db",
                             "passband_dev_5p48_db", "image_rejection_db", "function_error_db",
                             "offset_tone_db", "settling_mv", "record_cm_start_mv", "record_cm_drift_mv",
                             "reset_residue_pct"]
    for name in list(figures)[:4]:
        assert figures[name] == pytest.approx(20 * np.log10(1.001), abs=2e-4)
    assert figures["image_rejection_db"] == pytest.approx(DESIGN_IMAGE_REJECTION_DB, abs=0.01)
    assert figures["function_error_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["offset_tone_db"] < -80
    assert figures["settling_mv"] == pytest.approx(0.7, abs=1e-3)
    assert figures["record_cm_start_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["record_cm_drift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["reset_residue_pct"] == pytest.approx(0.0025, abs=1e-4)


def test_post_multitone_at_a_corner_needs_the_model_block_runs(tmp_path):
    multitone_run(tmp_path)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run_post("multitone", tmp_path / "multitone.json", dict(environment, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "model's block runs have no corner" in result.stderr


@pytest.mark.parametrize("drift", [3e-3, -6e-3])
def test_post_common_mode_drift_of_either_sign(tmp_path, drift):
    # each path's first and last samples lie 126 of the record's 127 half periods apart
    figures = figures_of(multitone_run(tmp_path, drift=drift))
    assert figures["record_cm_drift_mv"] == pytest.approx(abs(drift) * 1e3 * 126 / 127, abs=0.01)
    assert figures["record_cm_start_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["function_error_db"] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("path_b_cm", [4e-3, -4e-3])
def test_post_common_mode_of_the_paths_is_no_drift(tmp_path, path_b_cm):
    figures = figures_of(multitone_run(tmp_path, path_b_cm=path_b_cm, drift=1e-3))
    assert figures["record_cm_drift_mv"] == pytest.approx(1e3 * 126 / 127 * 1e-3, abs=0.01)
    assert figures["record_cm_start_mv"] == pytest.approx(0.0, abs=0.01)


# worst residue of path A or of path B, in both orders, with a larger one before the record
@pytest.mark.parametrize("worst_path", ["a", "b"])
def test_post_reset_residue_takes_the_worst_path(tmp_path, worst_path):
    record, stimulus_path = write_stimulus(tmp_path, "multitone")
    first_period = post.first_record_period(FIRST_P1, record["half_period_s"])
    start = 2 * (first_period + 1)
    x_record = np.roll(record["x"], -first_period)
    write_output(tmp_path / "output.txt", record, spectra.design_output(x_record, H), {})
    residue_a = {start + 20: 0.2e-3, start - 10: 4e-3}
    residue_b = {start + 31: -0.1e-3, start - 3: 4e-3}
    if worst_path == "b":
        residue_a[start + 20], residue_b[start + 31] = -0.1e-3, 0.2e-3
    write_paths(tmp_path / "paths.txt", record, residue_a, residue_b)
    figures = figures_of(run_post("multitone", stimulus_path, sample_environment(tmp_path)))
    assert figures["reset_residue_pct"] == pytest.approx(0.05, abs=1e-4)


def test_post_reset_residue_at_the_end_of_the_reset(tmp_path):
    """A residue read at the end of the transfer, half a period off, would be 75%."""
    record, stimulus_path = write_stimulus(tmp_path, "multitone")
    first_period = post.first_record_period(FIRST_P1, record["half_period_s"])
    write_output(tmp_path / "output.txt", record, np.zeros(128), {})
    write_paths(tmp_path / "paths.txt", record, {2 * (first_period + 1) + 40: -0.4e-3}, {})
    figures = figures_of(run_post("multitone", stimulus_path, sample_environment(tmp_path)))
    assert figures["reset_residue_pct"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("case", ["missing", "garbled", "short"])
def test_post_fails_without_the_path_outputs(tmp_path, case):
    record, stimulus_path = write_stimulus(tmp_path, "multitone")
    write_output(tmp_path / "output.txt", record, np.zeros(128), {})
    paths = tmp_path / "paths.txt"
    if case == "missing":
        paths.unlink()
    elif case == "garbled":
        paths.write_text((CASES / "output_columns.txt").read_text())
    else:
        paths.write_text("\n".join(paths.read_text().splitlines()[:300]) + "\n")
    assert_fails(run_post("multitone", stimulus_path, sample_environment(tmp_path)))


def test_post_offset_tone_known_answer(tmp_path):
    figures = figures_of(multitone_run(tmp_path, offset=2e-3))
    assert figures["offset_tone_db"] == pytest.approx(-46.02, abs=0.01)


@pytest.mark.parametrize("shift", [1, -1])
def test_post_output_off_by_half_a_period_shows(tmp_path, shift):
    figures = figures_of(multitone_run(tmp_path, sample_shift=shift))
    assert figures["function_error_db"] > LIMIT_FUNCTION_DB + 10


def test_post_thd_known_answer(tmp_path):
    record, stimulus_path = write_stimulus(tmp_path, "thd")
    first_period = post.first_record_period(FIRST_P1, record["half_period_s"])
    y = spectra.design_output(np.roll(record["x"], -first_period), H)
    y += tone_record(128, [15], [0.4 * 10 ** (-55 / 20)], [0.3])
    write_output(tmp_path / "output.txt", record, y, {})
    result = run_post("thd", stimulus_path, dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    figures = figures_of(result)
    assert list(figures) == ["thd_db"]
    assert figures["thd_db"] == pytest.approx(-55.0, abs=0.01)


def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr


def test_post_fails_on_missing_output(tmp_path):
    _, stimulus_path = write_stimulus(tmp_path, "multitone")
    assert_fails(run_post("multitone", stimulus_path,
                          dict(os.environ, SIGNOFF_DIR=str(tmp_path))))


def test_post_fails_without_run_folder(tmp_path):
    _, stimulus_path = write_stimulus(tmp_path, "multitone")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert_fails(run_post("multitone", stimulus_path, environment))


def test_post_fails_on_garbled_output(tmp_path):
    _, stimulus_path = write_stimulus(tmp_path, "multitone")
    (tmp_path / "output.txt").write_text((CASES / "output_text.txt").read_text())
    assert_fails(run_post("multitone", stimulus_path, sample_environment(tmp_path)))


def test_short_output_fails(tmp_path):
    record, stimulus_path = write_stimulus(tmp_path, "multitone")
    y = spectra.design_output(np.array(record["x"]), H)
    first_period = write_output(tmp_path / "output.txt", record, y, {}, stop_half=120)
    assert 2 * (first_period + 64) > 120
    with pytest.raises(MeasurementError, match="the record needs"):
        post.measure("multitone", tmp_path / "output.txt", stimulus_path)


def test_short_stimulus_fails(tmp_path):
    record, stimulus_path = write_stimulus(tmp_path, "multitone", periods=60)
    write_output(tmp_path / "output.txt", record, np.zeros(128), {})
    with pytest.raises(MeasurementError, match="DAC periods"):
        post.measure("multitone", tmp_path / "output.txt", stimulus_path)


def test_stimulus_of_another_bench_fails(tmp_path):
    record, stimulus_path = write_stimulus(tmp_path, "thd")
    write_output(tmp_path / "output.txt", record, np.zeros(128), {})
    with pytest.raises(MeasurementError, match="not multitone"):
        post.measure("multitone", tmp_path / "output.txt", stimulus_path)


@pytest.mark.parametrize("text", ["", "{", '{"kind": "multitone"}', '{"kind": "multitone", '
                                  '"first_p1_s": 0, "half_period_s": 1e-8, "periods": 80, "x": [0, 1]}'])
def test_garbled_stimulus_fails(tmp_path, text):
    (tmp_path / "multitone.json").write_text(text)
    with pytest.raises(MeasurementError):
        post.read_stimulus(tmp_path / "multitone.json", "multitone")


@pytest.mark.parametrize("name", ["output_text.txt", "output_columns.txt", "output_header.txt",
                                  "output_time.txt", "output_nan.txt", "output_times_differ.txt",
                                  "output_blank_line.txt", "output_empty.txt", "output_missing.txt",
                                  "output_one_time.txt"])
def test_garbled_output_fails(name):
    with pytest.raises(MeasurementError):
        post.read_wrdata(CASES / name)


def test_repeated_time_keeps_the_last_solution():
    """Where XSPICE events iterate, ngspice writes several lines at one time; the last holds."""
    time, differential = post.read_wrdata(CASES / "output_repeated_time.txt")
    assert time.tolist() == [0, 1e-10, 2e-10]
    assert differential == pytest.approx([0, 0.08, 0.1])
