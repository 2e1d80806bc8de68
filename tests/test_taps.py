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
import stimulus  # noqa: E402
from spectra import MeasurementError  # noqa: E402

H = np.array([-1, -1, 7, 19, 19, 7, -1, -1]) / 24
LIMIT_PCT = 1.5
FIRST_P1 = 97.6e-9
PERIODS = 10
OFFSETS = {"A": 0.013, "B": -0.021}


def write_stimulus(folder, periods=PERIODS, step_period=None):
    record, initial, values, _ = stimulus.build("taps", FIRST_P1, periods)
    if step_period is not None:
        record["step_period"] = step_period
        values = [0.2 if m < step_period else -0.2 for m in range(periods)]
    path = folder / "taps.json"
    path.write_text(json.dumps(record))
    return path, [initial] + values


def write_output(folder, inputs, tap, gain, half_shift=0, last_half=None, starting_periods=0):
    """Held output whose selected path steps by gain times its input, read at the end of each half."""
    half = 1 / 54e6
    path, k = "AB"[tap % 2], tap // 2

    # Half 2m + 1 (P2 of period m) holds path A's output and half 2m + 2 path B's, from inputs[m + 1] = x[m]
    def level(q):
        if q < 1:
            return 0.0
        m, here = ((q - 1) // 2, "A") if q % 2 else (q // 2 - 1, "B")
        if m < starting_periods:
            return 0.1
        held = min(max(m - k + 1, 0), len(inputs) - 1)
        selected = gain * inputs[held] if here == path else 0.0
        return OFFSETS[here] + selected

    points = [(0.0, 0.0)]
    for q in range(last_half or 2 * (len(inputs) - 1) + 1):
        start = FIRST_P1 + q * half
        points += [(start + 2.5e-9, level(q - half_shift)), (start + half + 0.5e-9, level(q - half_shift))]
    lines = [" time            v(outp)         time            v(outn)        "]
    for time, value in points:
        lines.append(f" {time:.8e}  {0.55 + value / 2:.8e}  {time:.8e}  {0.55 - value / 2:.8e} ")
    (folder / "output.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, stimulus_path, tap):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TAP", None)
    if tap is not None:
        environment["SIGNOFF_TAP"] = str(tap)
    return subprocess.run([sys.executable, "measure/post.py", "taps", "--stimulus", str(stimulus_path)],
                          cwd=REPOSITORY, env=environment, capture_output=True, text=True)


def printed_figures(result):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def measured(tmp_path, tap, gain, **options):
    stimulus_path, inputs = write_stimulus(tmp_path)
    write_output(tmp_path, inputs, tap, gain, **options)
    return post.measure_taps(tmp_path / "output.txt", stimulus_path, tap)


# Known answers

@pytest.mark.parametrize("tap", range(8))
def test_each_tap_reads_its_design_value(tmp_path, tap):
    stimulus_path, inputs = write_stimulus(tmp_path)
    write_output(tmp_path, inputs, tap, H[tap])
    result = run_post(tmp_path, stimulus_path, tap)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result)
    assert list(figures) == ["tap_error_pct", "tap_gain"]
    assert figures["tap_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["tap_gain"] == pytest.approx(H[tap], abs=1e-4)


def test_tap_given_as_a_decimal_reads_that_tap(tmp_path):
    stimulus_path, inputs = write_stimulus(tmp_path)
    write_output(tmp_path, inputs, 3, H[3])
    result = run_post(tmp_path, stimulus_path, "3.0")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result)
    assert figures["tap_gain"] == pytest.approx(H[3], abs=1e-4)


@pytest.mark.parametrize("tap", [0, 3])
def test_earliest_positive_reading_misses_the_start(tmp_path, tap):
    # Eight periods put the step at period 4, so the positive reading is period 3, after three bad ones
    stimulus_path, inputs = write_stimulus(tmp_path, 8)
    write_output(tmp_path, inputs, tap, H[tap], starting_periods=3)
    figures = post.measure_taps(tmp_path / "output.txt", stimulus_path, tap)
    assert figures["tap_error_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("tap, sign", [(0, 1), (3, -1), (6, -1), (7, 1)])
def test_gain_error_of_one_percent(tmp_path, tap, sign):
    figures = measured(tmp_path, tap, H[tap] + sign * 0.01 * H.max())
    assert figures["tap_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_readings_sit_where_the_inputs_have_settled():
    x = np.array([0.2] * 5 + [-0.2] * 5)
    assert post.settled_period(x, 0.2, 4) == 4
    assert post.settled_period(x, -0.2, 9) == 9
    assert post.settled_period(x, -0.2, 8) == 8
    assert post.settled_period(x, -0.2, 7) is None
    assert post.settled_period(x, 0.2, 2) is None


# Faults that the figure must show

@pytest.mark.parametrize("tap", range(8))
def test_swapped_sign_and_factor_of_two_show(tmp_path, tap):
    largest = np.abs(H).max()
    swapped = measured(tmp_path, tap, -H[tap])["tap_error_pct"]
    doubled = measured(tmp_path, tap, 2 * H[tap])["tap_error_pct"]
    assert swapped == pytest.approx(200 * abs(H[tap]) / largest, abs=0.01)
    assert doubled == pytest.approx(100 * abs(H[tap]) / largest, abs=0.01)
    assert min(swapped, doubled) > 3 * LIMIT_PCT


@pytest.mark.parametrize("tap", range(8))
@pytest.mark.parametrize("shift", [1, -1])
def test_reading_the_other_path_shows(tmp_path, tap, shift):
    figures = measured(tmp_path, tap, H[tap], half_shift=shift)
    assert figures["tap_gain"] == pytest.approx(0, abs=1e-6)
    assert figures["tap_error_pct"] > 3 * LIMIT_PCT


# Missing, garbled and short inputs

def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr


@pytest.mark.parametrize("tap", [None, "", "8", "-1", "3.5", "8.0", "x"])
def test_bad_tap_select_fails(tmp_path, tap):
    stimulus_path, inputs = write_stimulus(tmp_path)
    write_output(tmp_path, inputs, 2, H[2])
    assert_fails(run_post(tmp_path, stimulus_path, tap))


@pytest.mark.parametrize("case", ["missing", "output_text.txt", "output_nan.txt", "output_empty.txt"])
def test_missing_or_garbled_output_fails(tmp_path, case):
    stimulus_path, _ = write_stimulus(tmp_path)
    if case != "missing":
        (tmp_path / "output.txt").write_text((CASES / case).read_text())
    assert_fails(run_post(tmp_path, stimulus_path, 2))


@pytest.mark.parametrize("text", [None, "", "{", '{"kind": "taps"}',
                                  '{"kind": "multitone", "first_p1_s": 1e-7, "half_period_s": 1.85e-8, '
                                  '"periods": 10, "levels_v": [0.2, -0.2], "step_period": 5}',
                                  '{"kind": "taps", "first_p1_s": 1e-7, "half_period_s": 1.85e-8, '
                                  '"periods": 10, "levels_v": [0.2, 0.2], "step_period": 5}',
                                  '{"kind": "taps", "first_p1_s": 1e-7, "half_period_s": 1.85e-8, '
                                  '"periods": 10, "levels_v": [0.2, -0.2], "step_period": 10}'])
def test_missing_or_garbled_stimulus_fails(tmp_path, text):
    _, inputs = write_stimulus(tmp_path)
    write_output(tmp_path, inputs, 2, H[2])
    if text is not None:
        (tmp_path / "bad.json").write_text(text)
    assert_fails(run_post(tmp_path, tmp_path / "bad.json", 2))


@pytest.mark.parametrize("periods, step_period, match", [(7, None, "before it"), (10, 7, "after the step")])
def test_short_stimulus_fails(tmp_path, periods, step_period, match):
    stimulus_path, inputs = write_stimulus(tmp_path, periods, step_period)
    write_output(tmp_path, inputs, 3, H[3])
    with pytest.raises(MeasurementError, match=match):
        post.measure_taps(tmp_path / "output.txt", stimulus_path, 3)


@pytest.mark.parametrize("tap, last_half", [(2, 17), (3, 18)])
def test_output_ending_before_the_last_reading_fails(tmp_path, tap, last_half):
    # The earliest negative reading (period 8) ends half 17 for path A and half 18 for path B
    stimulus_path, inputs = write_stimulus(tmp_path)
    write_output(tmp_path, inputs, tap, H[tap], last_half=last_half)
    with pytest.raises(MeasurementError, match="ends at"):
        post.measure_taps(tmp_path / "output.txt", stimulus_path, tap)
    write_output(tmp_path, inputs, tap, H[tap], last_half=last_half + 1)
    assert post.measure_taps(tmp_path / "output.txt", stimulus_path, tap)["tap_error_pct"] < 0.01
