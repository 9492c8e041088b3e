"""Read margin and latch offset: known levels and offset, worst in either order, sign, bad input."""

import numpy as np
import pytest

from yarrow import margin
from yarrow.wrdata import MeasurementError

SUPPLY = 1.8
STEP = 0.1e-9
PERIOD = 100e-9
SENSE_DELAY = 7.05e-9
ROWS = ("rwl3", "rwl5", "rwl10", "rwl12")


def edge(time, at, width=0.5e-9):
    return np.clip((time - at) / width + 0.5, 0, 1)


def pulse(time, start, stop):
    return SUPPLY * (edge(time, start) - edge(time, stop))


def kick(time, waves, start):
    """The latch's kickback just after the sense instant, between two samples: RBL and vref fall by 300 and 100 mV."""
    after = time > start + SENSE_DELAY + 0.01e-9
    waves["rbl"][after & (time < start + 60e-9)] -= 0.3
    waves["vref"][after & (time < start + 40e-9)] -= 0.1


def waveforms(reads, offset, vref=1.45, steps=None, gate_off=6e-9, ones=None):
    """reads: [(row, rbl at the sense instant)], one a cycle from cycle 1; then the offset reads of the ramp
    steps (rbl - vref), one a cycle. The latch decides 1 where rbl - vref < offset. RBL falls at 0.1 V/ns
    in a read of 1, so the level at the sense instant is the given one. ones: the decisions, where given."""
    steps = np.arange(-50e-3, 50.1e-3, 2e-3) if steps is None else np.asarray(steps)
    cycles = 1 + len(reads) + 2 + len(steps) + 2
    time = np.arange(0, cycles * PERIOD, STEP)
    waves = {name: np.zeros(time.size) for name in margin.SIGNALS}
    waves["vdd"][:] = SUPPLY
    waves["vref"][:] = vref
    waves["rbl"][:] = SUPPLY
    waves["gate_p"][:] = SUPPLY
    decision = np.zeros(time.size)
    for number, (row, level) in enumerate(reads):
        start = (1 + number) * PERIOD
        waves[row] += pulse(time, start + 2e-9, start + 50e-9)
        waves["sae"] += pulse(time, start + SENSE_DELAY, start + 50e-9)
        inside = (time > start + 2e-9) & (time < start + 60e-9)
        slope = 0.1e9 if level < vref else 0
        waves["rbl"][inside] = level - slope * (time[inside] - start - SENSE_DELAY)
        kick(time, waves, start)
    first = 1 + len(reads) + 2
    for number, value in enumerate(steps):
        start = (first + number) * PERIOD
        waves["gate_n"] += pulse(time, start + 3e-9, start + gate_off)
        waves["gate_p"] -= pulse(time, start + 3e-9, start + gate_off)
        waves["sae"] += pulse(time, start + SENSE_DELAY, start + 50e-9)
        inside = (time > start + 3e-9) & (time < start + 60e-9)
        waves["rbl"][inside] = vref + value
        kick(time, waves, start)
        later = time > start + SENSE_DELAY + 1e-9
        one = value < offset if ones is None else ones[number]
        decision[later] = SUPPLY if one else 0
    waves["q"] = decision
    return time, waves


TYPICAL = [("rwl3", 1.20), ("rwl5", 1.15), ("rwl10", 1.78), ("rwl12", 1.74)]


def test_known_margin_and_offset():
    figures = margin.measure(*waveforms(TYPICAL, offset=7e-3))
    # offset between the steps 6 and 8 mV; worse side: vref 1.45 - V_lo 1.20 = 250 mV
    assert figures["latch_offset_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["vlo_mv"] == pytest.approx(1200, abs=0.5)
    assert figures["vhi_mv"] == pytest.approx(1740, abs=0.5)
    assert figures["vref_mv"] == pytest.approx(1450, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(250 - 7, abs=0.1)


def test_negative_offset_has_its_sign():
    figures = margin.measure(*waveforms(TYPICAL, offset=-13e-3))
    assert figures["latch_offset_mv"] == pytest.approx(-13.0, abs=0.05)
    assert figures["margin_mv"] == pytest.approx(250 - 13, abs=0.1)


@pytest.mark.parametrize("first, second", [(1.20, 1.26), (1.26, 1.20)])
def test_worst_read_of_one_in_either_order(first, second):
    reads = [("rwl3", first), ("rwl5", second), ("rwl10", 1.78), ("rwl12", 1.74)]
    figures = margin.measure(*waveforms(reads, offset=1e-3))
    assert figures["vlo_mv"] == pytest.approx(1260, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(190 - 1, abs=0.1)


@pytest.mark.parametrize("first, second", [(1.62, 1.66), (1.66, 1.62)])
def test_worst_read_of_zero_in_either_order(first, second):
    # vref - V_lo = 250 mV, V_hi - vref = 170 mV: the zero side sets the margin
    reads = [("rwl3", 1.20), ("rwl5", 1.15), ("rwl10", first), ("rwl12", second)]
    figures = margin.measure(*waveforms(reads, offset=-3e-3))
    assert figures["vhi_mv"] == pytest.approx(1620, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(170 - 3, abs=0.1)


def test_flip_outside_the_ramp_fails():
    with pytest.raises(MeasurementError, match="widen"):
        margin.measure(*waveforms(TYPICAL, offset=60e-3))
    with pytest.raises(MeasurementError, match="widen"):
        margin.measure(*waveforms(TYPICAL, offset=-60e-3))


def test_decision_turning_back_fails():
    steps = np.arange(-50e-3, 50.1e-3, 2e-3)
    ones = (steps < 0) | ((steps > 20e-3) & (steps < 30e-3))
    with pytest.raises(MeasurementError, match="3 times"):
        margin.measure(*waveforms(TYPICAL, offset=0, steps=steps, ones=ones))


def test_gate_on_at_the_sense_instant_fails():
    with pytest.raises(MeasurementError, match="still on"):
        margin.measure(*waveforms(TYPICAL, offset=0, gate_off=8e-9))


def test_missing_offset_read_fails():
    with pytest.raises(MeasurementError, match="offset reads"):
        margin.measure(*waveforms(TYPICAL, offset=0, steps=np.arange(-50e-3, 48.1e-3, 2e-3)))


def test_falling_ramp_fails():
    with pytest.raises(MeasurementError):
        margin.measure(*waveforms(TYPICAL, offset=0, steps=np.arange(50e-3, -50.1e-3, -2e-3)))


def test_wiggle_away_from_the_turn_is_kept():
    steps = np.arange(-50e-3, 50.1e-3, 2e-3)
    steps[5] -= 5e-3
    figures = margin.measure(*waveforms(TYPICAL, offset=11e-3, steps=steps))
    assert figures["latch_offset_mv"] == pytest.approx(11.0, abs=0.05)


def test_falling_input_across_the_turn_fails():
    steps = np.arange(-50e-3, 50.1e-3, 2e-3)
    steps[31] = steps[30] - 1e-3   # the first step decided 0 lies under the last decided 1
    ones = np.arange(steps.size) <= 30
    with pytest.raises(MeasurementError, match="across the turn"):
        margin.measure(*waveforms(TYPICAL, offset=0, steps=steps, ones=ones))


def test_row_not_read_fails():
    with pytest.raises(MeasurementError, match="read once"):
        margin.measure(*waveforms(TYPICAL[:3], offset=0))


def save(path, time, waves):
    np.savetxt(path / "margin.dat", np.column_stack([part for name in margin.SIGNALS for part in (time, waves[name])]))


def test_file_round_trip(tmp_path, capsys):
    save(tmp_path, *waveforms(TYPICAL, offset=-5e-3))
    assert margin.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["latch_offset_mv"]) == pytest.approx(-5.0, abs=0.05)
    assert float(printed["margin_mv"]) == pytest.approx(245, abs=0.1)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "margin.dat").write_text("0 1.8\n1e-9 garbage\n")
    with pytest.raises(MeasurementError):
        margin.read_waveforms(tmp_path / "margin.dat")


def test_wrong_column_count_fails(tmp_path):
    time, waves = waveforms(TYPICAL, offset=0)
    np.savetxt(tmp_path / "margin.dat", np.column_stack([time, waves["vdd"], time, waves["sae"]]))
    with pytest.raises(MeasurementError, match="columns"):
        margin.read_waveforms(tmp_path / "margin.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        margin.main([str(tmp_path)])
