import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "tools" / "offset"))

import estimate  # noqa: E402


def test_known_tone():
    # 12 units of gate: noise gain (24 + 28 + 12) / 24, tone 3 x sqrt(2) x 1 mV x 8/3 / 2
    noise_gain, tone_mv, tone_db = estimate.offset_tone(1.0, 12 * 24.6e-15)
    assert noise_gain == pytest.approx(64 / 24)
    assert tone_mv == pytest.approx(5.6569, abs=1e-4)
    assert tone_db == pytest.approx(-36.99, abs=0.01)


def test_tone_doubles_with_sigma():
    assert estimate.offset_tone(2.0, 3e-13)[2] - estimate.offset_tone(1.0, 3e-13)[2] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("sigma, gate", [(0.0, 3e-13), (1.0, 0.0), (float("nan"), 3e-13)])
def test_bad_inputs_fail(sigma, gate):
    with pytest.raises(ValueError):
        estimate.offset_tone(sigma, gate)


def test_only_the_named_devices_keep_their_mismatch(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt c a b\nXinp a b a a sg13_lv_pmos w=1u l=1u\nXsinkp a b 0 0 sg13_lv_nmos w=1u l=1u\n"
                    "XC1 a b cap_cmim w=4u l=4u\n.ends c\n")
    text = estimate.netlist(cell, {"Xinp"})
    assert "Xinp a b a a sg13_lv_pmos w=1u l=1u\n" in text
    assert "Xsinkp a b 0 0 sg13_lv_nmos w=1u l=1u mm_ok=0\n" in text
    assert "XC1 a b cap_cmim w=4u l=4u\n" in text
    assert "mm_ok" not in estimate.netlist(cell, None)
    assert estimate.netlist(cell, set()).count("mm_ok=0") == 2
