"""Margin with a code found elsewhere: known answer, the nearer side either way, bad logs fail."""

import pytest

from yarrow import cross_margin
from yarrow.wrdata import MeasurementError

READ = {"vref_mv": 1450.0, "v_lo_mv": 1200.0, "v_hi_mv": 1740.0, "latch_offset_mv": -7.0,
        "offset_resolution_mv": 2.0}


def test_known_margin_code_above():
    print("cross_margin: code 22 found, 20 own, 1.8 V: vref 1.50625 V, V_hi side 233.75 mV less 8 mV")
    assert cross_margin.cross_margin(READ, 22, 20, 1.8) == pytest.approx(0.22575, abs=1e-6)


def test_known_margin_code_below():
    print("cross_margin: code 17 found, 20 own, 1.8 V: vref 1.365625 V, V_lo side 165.625 mV less 8 mV")
    assert cross_margin.cross_margin(READ, 17, 20, 1.8) == pytest.approx(0.157625, abs=1e-6)


def test_same_code_is_the_own_margin():
    assert cross_margin.cross_margin(READ, 20, 20, 1.8) == pytest.approx(0.250 - 0.008, abs=1e-6)


def test_code_from_log(tmp_path):
    (tmp_path / "run.log").write_text("ready_clocks = 24\ncal_code = 21\nbits_ok = 512\n")
    assert cross_margin.calibrated_code(tmp_path / "run.log") == 21


@pytest.mark.parametrize("content", ["ready_clocks = 24\n", "cal_code = 21\ncal_code = 22\n",
                                     "cal_code = twenty\n", "cal_code = 40\n"])
def test_bad_log_fails(tmp_path, content):
    (tmp_path / "run.log").write_text(content)
    with pytest.raises(MeasurementError):
        cross_margin.calibrated_code(tmp_path / "run.log")


def test_missing_folder_fails(tmp_path, capsys):
    assert cross_margin.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 1
