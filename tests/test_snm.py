"""Hold SNM measurement: known butterflies, both lobe orders, bad input."""

import numpy as np
import pytest

from yarrow import snm


def inverter(x, threshold, supply=1.0, steepness=400.0):
    return supply / 2 * (1 - np.tanh(steepness * (x - threshold)))


def butterfly(first, second, supply=1.0):
    sweep = np.linspace(0, supply, 2001)
    return sweep, inverter(sweep, first, supply), inverter(sweep, second, supply)


def test_symmetric_cell_gives_half_supply():
    assert snm.hold_snm(*butterfly(0.5, 0.5)) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.4, 0.5), (0.5, 0.6)])
def test_smaller_lobe_is_taken_in_either_order(first, second):
    # one lobe is 0.4 V, the other 0.5 V, whichever inverter is skewed
    assert snm.hold_snm(*butterfly(first, second)) == pytest.approx(0.4, abs=0.01)


def test_scales_with_supply():
    assert snm.hold_snm(*butterfly(0.7, 0.7, supply=1.4)) == pytest.approx(0.7, abs=0.015)


def test_monostable_cell_has_no_margin():
    # both inverters switch far to one side: one lobe closes
    sweep = np.linspace(0, 1, 2001)
    qb = inverter(sweep, 0.9)
    q = np.clip(0.2 - sweep, 0, 1)
    assert snm.hold_snm(sweep, qb, q) == pytest.approx(0.0, abs=0.01)


def test_bench_file_round_trip(tmp_path):
    sweep, first, second = butterfly(0.45, 0.5)
    np.savetxt(tmp_path / "snm.dat", np.column_stack([sweep, first, sweep, second]))
    assert snm.hold_snm(*snm.read_butterfly(tmp_path / "snm.dat")) == pytest.approx(0.45, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(snm.MeasurementError):
        snm.read_butterfly(tmp_path / "snm.dat")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "snm.dat").write_text("0 1.4 0\n0.1 nonsense 0.1 1.3\n")
    with pytest.raises(snm.MeasurementError):
        snm.read_butterfly(tmp_path / "snm.dat")


def test_main_prints_figure(tmp_path, capsys):
    sweep, first, second = butterfly(0.5, 0.5)
    np.savetxt(tmp_path / "snm.dat", np.column_stack([sweep, first, sweep, second]))
    assert snm.main([str(tmp_path)]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(500, abs=10)
