import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY / "flow"))

import run  # noqa: E402
from run import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# detailed routing

def test_clean_route():
    assert run.route_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_route_with_violations():
    assert run.route_violations(case("flow_drc_two.rpt"), case("flow_route_two.log")) == 2


def test_report_and_log_disagree():
    with pytest.raises(FlowError, match="lists 0 violations"):
        run.route_violations(case("flow_drc_clean.rpt"), case("flow_route_two.log"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="did not finish"):
        run.route_violations(case("flow_drc_clean.rpt"), case("flow_route_unfinished.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="line 3"):
        run.route_violations(case("flow_drc_garbled.rpt"), case("flow_route_two.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="can't be read"):
        run.read(tmp_path / "5_route_drc.rpt")


# timing

def test_worst_slacks():
    assert run.worst_slacks(case("flow_worst_fast.rpt")) == {"max": -0.0814, "min": 0.1257}


@pytest.mark.parametrize("name, message", [("flow_worst_missing.rpt", "no worst min"),
                                           ("flow_worst_garbled.rpt", "no worst min"),
                                           ("flow_worst_unconstrained.rpt", "nothing is constrained")])
def test_bad_worst_slack_fails(name, message):
    with pytest.raises(FlowError, match=message):
        run.worst_slacks(case(name))


def test_corner_summary():
    """Each kind's worst slack, converted from seconds to ns, with its sign."""
    summary = run.corner_summary(run.worst_slacks(case("flow_worst_fast.rpt")), run.timing_checks(case("flow_checks_fast.json")))
    assert summary["setup"] == -0.0814 and summary["hold"] == 0.1257
    assert summary["gap"] == pytest.approx(-0.08144)
    assert summary["se_b"] == pytest.approx(1.476)
    assert summary["register_setup"] == pytest.approx(5.055)
    assert summary["register_hold"] == pytest.approx(0.1257)


def test_paths_that_miss_the_worst_slack_fail():
    with pytest.raises(FlowError, match="misses the worst slack"):
        run.corner_summary(run.worst_slacks(case("flow_worst_fast.rpt")), run.timing_checks(case("flow_checks_incomplete.json")))


def test_garbled_paths_fail():
    with pytest.raises(FlowError, match="can't be read"):
        run.timing_checks(case("flow_checks_garbled.json"))


@pytest.mark.parametrize("slow, fast, worst", [
    ({"setup": -0.30, "hold": 0.50}, {"setup": 0.20, "hold": 0.10}, (-0.30, 0.10)),
    ({"setup": 0.20, "hold": 0.10}, {"setup": -0.30, "hold": 0.50}, (-0.30, 0.10)),
    ({"setup": 0.1889, "hold": 0.2980}, {"setup": -0.0814, "hold": 0.1257}, (-0.0814, 0.1257)),
])
def test_worst_over_corners(slow, fast, worst):
    assert run.worst_of({"slow": slow, "fast": fast}) == worst
    assert run.worst_of({"fast": fast, "slow": slow}) == worst


def test_no_corner_fails():
    with pytest.raises(FlowError):
        run.worst_of({})


# kit cells of the RTL in the routed netlist

def test_kit_cells_of_the_rtl():
    assert run.rtl_cells(case("flow_rtl.json")) == {"u_delay2": "sg13g2_dlygate4sd3_1", "u_divider": "sg13g2_dfrbp_1",
                                                   "u_path_b.bank[2].selected.u_se": "sg13g2_nor2_2"}


def test_kept_cells_pass():
    expected = run.rtl_cells(case("flow_rtl.json"))
    assert run.changed_cells(expected, run.routed_cells(case("flow_cells_kept.txt"))) == []


def test_resized_cell_is_found():
    expected = run.rtl_cells(case("flow_rtl.json"))
    assert run.changed_cells(expected, run.routed_cells(case("flow_cells_resized.txt"))) == [
        "u_path_b.bank[2].selected.u_se is sg13g2_nor2_4, not sg13g2_nor2_2"]


def test_missing_cell_is_found():
    expected = run.rtl_cells(case("flow_rtl.json"))
    assert run.changed_cells(expected, run.routed_cells(case("flow_cells_missing.txt"))) == [
        "u_delay2 (sg13g2_dlygate4sd3_1) is missing"]


def test_garbled_cell_list_fails():
    with pytest.raises(FlowError, match="line 2"):
        run.routed_cells(case("flow_cells_garbled.txt"))


def test_garbled_rtl_fails():
    with pytest.raises(FlowError, match="can't be read"):
        run.rtl_cells(case("flow_checks_fast.json"))
