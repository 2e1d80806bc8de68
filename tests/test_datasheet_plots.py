import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY / "tools"))

import datasheet_plots  # noqa: E402
import spectra  # noqa: E402
import stimulus  # noqa: E402
from spectra import MeasurementError  # noqa: E402

H = np.array([-1, -1, 7, 19, 19, 7, -1, -1]) / 24


def test_response_of_the_design_output_is_the_design_response_at_tones_and_images():
    x = stimulus.multitone(1)["x"]
    y = spectra.design_output(x, H)
    points = datasheet_plots.response_points(np.array(x), y)
    assert len(points) == 2 * len(spectra.PASSBAND_BINS)
    for frequency, gain in points:
        assert gain == pytest.approx(spectra.design_response(frequency, H), rel=1e-9)


def test_response_of_half_the_output_is_6_db_down():
    x = np.array(stimulus.multitone(1)["x"])
    full = dict(datasheet_plots.response_points(x, spectra.design_output(x, H)))
    half = dict(datasheet_plots.response_points(x, spectra.design_output(x, H) / 2))
    for frequency in full:
        assert half[frequency] == pytest.approx(full[frequency] / 2, rel=1e-9)


def test_tap_reads_are_in_tap_order_whatever_the_row_order():
    assert datasheet_plots.tap_reads(CASES / "values_taps.csv") == [0.04, 0.03, 0.16, 0.39, 0.45, 0.13, 0.01, 0.02]


@pytest.mark.parametrize("case", ["values_taps_missing.csv", "output_text.txt"])
def test_tap_reads_of_a_missing_tap_or_a_garbled_file_fail(case):
    with pytest.raises((MeasurementError, KeyError)):
        datasheet_plots.tap_reads(CASES / case)
