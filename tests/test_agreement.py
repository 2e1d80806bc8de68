import math
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY / "measure"))
sys.path.insert(0, str(REPOSITORY / "model"))

import bench  # noqa: E402
import post  # noqa: E402
from spectra import MeasurementError  # noqa: E402


# Model agreement

@pytest.mark.parametrize("model, transistors", [(56.1, 53.6), (53.6, 56.1)])
def test_agreement_is_the_size_of_the_difference_in_either_order(model, transistors):
    assert post.agreement_db(model, transistors) == pytest.approx(2.5, abs=1e-12)


@pytest.mark.parametrize("model, transistors", [(math.inf, 55.0), (55.0, math.nan)])
def test_agreement_without_a_finite_image_rejection_fails(model, transistors):
    with pytest.raises(MeasurementError):
        post.agreement_db(model, transistors)


def test_header_of_a_run_is_its_head_up_to_the_cells(tmp_path):
    header = post.header_of_run(CASES / "run_deck_head.sp", tmp_path / "header.spice")
    lines = header.read_text().splitlines()
    assert lines[0] == "* run at tt, 1.2 V, 27 C"
    assert ".temp 27" in lines and ".param vddd=1.2" in lines
    assert lines[-1] == '.include "/project/bench/dac_timing.spice"'
    assert not any("cells.spice" in line or line.startswith("Xota") for line in lines)


@pytest.mark.parametrize("case", ["run_deck_no_cells.sp", "missing_run_deck.sp", "output_text.txt"])
def test_header_of_a_garbled_or_missing_run_fails(tmp_path, case):
    with pytest.raises(MeasurementError):
        post.header_of_run(CASES / case, tmp_path / "header.spice")


def test_model_runs_without_a_corner_fail(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER not set"):
        post.model_image_rejection_db([0.0] * 64, tmp_path)


# Model bench

def deviations(values):
    return {f"passband_dev_{label}_db": value for label, value in zip(["0p42", "2p11", "4p22", "5p48"], values)}


@pytest.mark.parametrize("values", [[-0.05, 0.02, 0.31, -0.1], [0.31, -0.1, 0.02, -0.05], [0.01, -0.31, 0.2, 0.0]])
def test_worst_deviation_is_the_largest_size_wherever_it_lies(values):
    assert bench.worst_deviation(deviations(values)) == pytest.approx(0.31)


def test_worst_deviation_needs_all_four_tones():
    figures = deviations([0.1, 0.2, 0.3, 0.4])
    del figures["passband_dev_2p11_db"]
    with pytest.raises(MeasurementError):
        bench.worst_deviation(figures)
