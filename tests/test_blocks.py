import os
import stat
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPOSITORY / "model"))

import blocks  # noqa: E402
from blocks import BlockError  # noqa: E402

LOOP = blocks.FIGURES["transfer_loop"]
HEADER = """* ss_cold
.lib /nokit/models/cornerMOSlv.lib mos_ss
.option seed=1 reltol=1e-3
.temp -40
.param vdd=1.08
.param vddd=1.08
"""


def case(name):
    return (CASES / name).read_text()


def good_checks(kelvin):
    return {"rppd_noise_ratio": 1.0, "four_kt_j": 4 * blocks.BOLTZMANN * kelvin, "noise_integral_ratio": 0.997,
            "op_summing_error_v": 1e-7, "op_cmc_error_v": -2e-8}


# parsing of a deck's log

def test_known_log():
    figures = blocks.parse_figures(case("blocks_transfer_loop.log"), LOOP)
    assert figures == {"ota_dc_gain": 2130.31, "loop_crossover_hz": 9.28189e7, "phase_margin_deg": 88.6073,
                       "op_summing_error_v": 1.40998e-7, "op_cmc_error_v": 1.84602e-8}


def test_measure_lines_are_not_figures():
    # ngspice prints 'crossover = ...' for the measure itself, which is not loop_crossover_hz
    figures = blocks.parse_figures(case("blocks_transfer_loop.log"), {"loop_crossover_hz": True})
    assert figures["loop_crossover_hz"] == pytest.approx(9.28189e7, rel=1e-9)


def test_missing_figure_fails():
    with pytest.raises(BlockError, match="no figure phase_margin_deg"):
        blocks.parse_figures(case("blocks_missing_figure.log"), LOOP)


def test_garbled_figure_fails():
    with pytest.raises(BlockError, match="unreadable figure: phase_margin_deg = 88.6o73"):
        blocks.parse_figures(case("blocks_garbled_figure.log"), LOOP)


def test_error_in_log_fails():
    with pytest.raises(BlockError, match="ngspice reported an error"):
        blocks.parse_figures(case("blocks_failed_measure.log"), LOOP)


def test_failed_measure_fails_without_an_error_line():
    text = "\n".join(line for line in case("blocks_failed_measure.log").splitlines() if "Error" not in line)
    with pytest.raises(BlockError, match="a measure failed"):
        blocks.parse_figures(text, LOOP)


def test_figure_printed_twice_fails():
    text = case("blocks_transfer_loop.log") + "ota_dc_gain = 2000\n"
    with pytest.raises(BlockError, match="printed 2 times"):
        blocks.parse_figures(text, LOOP)


@pytest.mark.parametrize("value", ["0", "-3.1e+07", "nan", "inf"])
def test_figure_that_must_be_positive(value):
    text = case("blocks_transfer_loop.log").replace("loop_crossover_hz = 9.28189E+07", f"loop_crossover_hz = {value}")
    with pytest.raises(BlockError):
        blocks.parse_figures(text, LOOP)


def test_signed_figure_keeps_its_sign():
    figures = blocks.parse_figures("reset_residue = -1.39556E-05\n", {"reset_residue": False})
    assert figures["reset_residue"] == -1.39556e-5


def test_empty_log_fails():
    with pytest.raises(BlockError, match="no figure"):
        blocks.parse_figures("", LOOP)


# header and constants

def test_temperature_from_header():
    assert blocks.temperature_k(HEADER) == pytest.approx(233.15)
    assert blocks.temperature_k(HEADER.replace(".temp -40", ".temp 125")) == pytest.approx(398.15)


@pytest.mark.parametrize("text", [HEADER.replace(".temp -40\n", ""), HEADER + ".temp 27\n", HEADER.replace("-40", "cold")])
def test_temperature_missing_or_garbled_fails(text):
    with pytest.raises(BlockError, match=".temp"):
        blocks.temperature_k(text)


def test_capacitor_sigma_of_one_unit():
    # agauss sigma 0.01 over the square root of 16 um2
    assert blocks.CAPACITOR_SIGMA == pytest.approx(0.0025, rel=1e-12)


def test_parameters_have_exactly_the_keys():
    figures = {key: 1.5 for key in blocks.KEYS} | {"reset_residue": -2e-5, "settling_error": 3e-4}
    found = blocks.parameters(figures, "ss_hot", 398.15)
    assert list(found) == blocks.KEYS
    assert found["corner"] == "ss_hot" and found["temperature_k"] == 398.15
    assert found["load_capacitance_f"] == 1e-12 and found["ota_offset_sigma_v"] == 1.18e-3
    assert found["reset_residue"] == -2e-5 and "settling_error" not in found


def test_parameters_without_a_figure_fail():
    figures = {key: 1.5 for key in blocks.KEYS if key != "transfer_noise_v2"}
    with pytest.raises(KeyError):
        blocks.parameters(figures, "tt", 300.15)


# known answers of every run

def test_checks_pass_at_the_known_answers():
    blocks.checks(good_checks(233.15), 233.15)


@pytest.mark.parametrize("ratio", [0.85, 1.12, 0.0, 0.5, 2.0])
def test_poly_resistor_without_its_noise_fails(ratio):
    with pytest.raises(BlockError, match="rppd"):
        blocks.checks(good_checks(300.15) | {"rppd_noise_ratio": ratio}, 300.15)


@pytest.mark.parametrize("ratio", [0.91, 1.09])
def test_poly_resistor_within_ten_percent_passes(ratio):
    blocks.checks(good_checks(300.15) | {"rppd_noise_ratio": ratio}, 300.15)


def test_noise_at_another_temperature_fails():
    with pytest.raises(BlockError, match="ran at 27.0 C, not at the header's -40.0 C"):
        blocks.checks(good_checks(300.15), 233.15)


def test_noise_integral_off_fails():
    with pytest.raises(BlockError, match="kT/C"):
        blocks.checks(good_checks(300.15) | {"noise_integral_ratio": 0.5}, 300.15)


def test_operating_point_off_fails():
    with pytest.raises(BlockError, match="DC solution"):
        blocks.checks(good_checks(300.15) | {"op_cmc_error_v": 0.02}, 300.15)


# running a deck, with a stand-in for ngspice that prints a known log

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(log, status=0):
        bin_folder = tmp_path / "bin"
        bin_folder.mkdir(exist_ok=True)
        (tmp_path / "known.log").write_text(log)
        script = bin_folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{tmp_path / 'known.log'}'\nexit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return install


def test_run_deck_writes_the_deck_and_reads_its_figures(tmp_path, fake_ngspice):
    fake_ngspice(case("blocks_transfer_loop.log"))
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text("* cells\n")
    figures = blocks.run_deck("transfer_loop", tmp_path, header, netlist)
    assert figures["phase_margin_deg"] == 88.6073
    deck = (tmp_path / "transfer_loop.sp").read_text().splitlines()
    assert deck[0].startswith("model block:")
    assert deck[1:3] == [f'.include "{header}"', f'.include "{netlist}"']
    assert f".include {blocks.DECKS / 'path.spice'}" in deck


def test_run_deck_fails_on_exit_status(tmp_path, fake_ngspice):
    fake_ngspice(case("blocks_transfer_loop.log"), status=1)
    with pytest.raises(BlockError, match="exited with 1"):
        blocks.run_deck("transfer_loop", tmp_path, tmp_path / "h", tmp_path / "n")


def test_run_deck_refuses_a_deck_with_its_own_supply(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice(case("blocks_transfer_loop.log"))
    (tmp_path / "transfer_loop.sp").write_text("title\n.param vdd=1.2\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", tmp_path)
    with pytest.raises(BlockError, match="supply"):
        blocks.run_deck("transfer_loop", tmp_path / "run", tmp_path / "h", tmp_path / "n")


def test_decks_set_no_supply_temperature_or_models():
    for name in blocks.FIGURES:
        body = (blocks.DECKS / f"{name}.sp").read_text().lower()
        assert ".param vdd" not in body and ".temp" not in body and ".lib" not in body, name
        assert "set num_threads=1" in body, name
        if "noise " in body:
            assert "option sparse" in body and "klu" not in body.replace("klu gives", ""), name


def test_one_or_two_cores_only(tmp_path):
    with pytest.raises(BlockError, match="one or two cores"):
        blocks.run_blocks(tmp_path, tmp_path / "h", tmp_path / "n", "tt", jobs=4)
