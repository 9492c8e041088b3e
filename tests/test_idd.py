"""Standby current: known averages, the worst case in either order, clock states, bad input."""

import numpy as np
import pytest

from yarrow import idd
from yarrow.wrdata import MeasurementError

SUPPLY = 1.8
STEP = 2e-9
PERIOD = 100e-9


def bench(currents, span=5.2e-6, strobe_at=None, ladder_on=False, clock_stop_high=3.6e-6):
    """Waveforms as the standby bench makes them; currents = {case: A}, constant in each case's part."""
    time = np.arange(0, span, STEP)
    running = ((time - 50e-9) % PERIOD < PERIOD / 2) & (time >= 50e-9) & (time < 2.0e-6)
    clock = np.where(running | (time >= clock_stop_high), SUPPLY, 0.0)
    strobe = np.zeros_like(time)
    if strobe_at is not None:
        strobe[np.abs(time - strobe_at) < 5e-9] = SUPPLY
    ladder = np.full_like(time, SUPPLY if ladder_on else 0.0)
    current = np.select([time < 2.0e-6, time < 3.6e-6], [currents["running"], currents["stopped_low"]],
                        currents["stopped_high"])
    return time, np.full_like(time, SUPPLY), clock, strobe, ladder, current


def test_known_currents():
    found = idd.standby_currents(*bench({"running": 13e-6, "stopped_low": 12e-6, "stopped_high": 11e-6}))
    assert found["running"] == pytest.approx(13e-6, rel=1e-3)
    assert found["stopped_low"] == pytest.approx(12e-6, rel=1e-3)
    assert found["stopped_high"] == pytest.approx(11e-6, rel=1e-3)


def test_average_of_a_ramp():
    # a current rising from 0 to 2 uA across a window averages 1 uA, not its end value or its peak
    time = np.linspace(0, 1e-6, 7)
    assert idd.window_average(time, 2e-6 * time / 1e-6, 0, 1e-6) == pytest.approx(1e-6, rel=1e-9)
    assert idd.window_average(time, 2e-6 * time / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["running", "stopped_low", "stopped_high"])
@pytest.mark.parametrize("higher, lower", [(14e-6, 7e-6), (7e-6, 14e-6)])
def test_worst_in_either_order(case, higher, lower):
    currents = {name: lower for name in ("running", "stopped_low", "stopped_high")}
    currents[case] = higher
    found = idd.standby_currents(*bench(currents))
    name, worst = idd.worst(found)
    assert worst == pytest.approx(max(higher, lower), rel=1e-3)
    if higher > lower:
        assert name == case


def test_sign_of_the_source_current(tmp_path, capsys):
    # the core's draw appears as a negative i(vcore); a reversed sign must not pass as a small current
    time, supply, clock, strobe, ladder, current = bench({"running": 3e-6, "stopped_low": 2e-6, "stopped_high": 1e-6})
    columns = [supply, clock, strobe, ladder, -current]
    np.savetxt(tmp_path / "standby.dat", np.column_stack([part for column in columns for part in (time, column)]))
    assert idd.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)
    assert float(printed["idd_ua"]) == pytest.approx(3.0, rel=1e-3)
    assert float(printed["stopped_high_ua"]) == pytest.approx(1.0, rel=1e-3)

    columns[-1] = current
    np.savetxt(tmp_path / "standby.dat", np.column_stack([part for column in columns for part in (time, column)]))
    with pytest.raises(MeasurementError):
        idd.main([str(tmp_path)])


def test_access_in_a_window_fails():
    with pytest.raises(MeasurementError, match="strobe"):
        idd.standby_currents(*bench({"running": 1e-6, "stopped_low": 1e-6, "stopped_high": 1e-6}, strobe_at=3e-6))


def test_ladder_on_fails():
    with pytest.raises(MeasurementError, match="ladder"):
        idd.standby_currents(*bench({"running": 1e-6, "stopped_low": 1e-6, "stopped_high": 1e-6}, ladder_on=True))


def test_clock_that_never_stops_high_fails():
    with pytest.raises(MeasurementError, match="stopped_high"):
        idd.standby_currents(*bench({"running": 1e-6, "stopped_low": 1e-6, "stopped_high": 1e-6},
                                    clock_stop_high=10e-6))


def test_short_run_fails():
    with pytest.raises(MeasurementError, match="cover"):
        idd.standby_currents(*bench({"running": 1e-6, "stopped_low": 1e-6, "stopped_high": 1e-6}, span=4.5e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        idd.main([str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "standby.dat").write_text("0 1.8 0 0 0 0 0 0 0 -1e-6\n1e-9 1.8 0 x 0 0 0 0 0 -1e-6\n")
    with pytest.raises(MeasurementError):
        idd.main([str(tmp_path)])


def test_no_case_fails():
    with pytest.raises(MeasurementError):
        idd.worst({})
