"""Read access measurement: known edges, both orders, either output edge, bad input."""

import numpy as np
import pytest

from yarrow import access
from yarrow.wrdata import MeasurementError

SUPPLY = 1.4
STEP = 0.05e-9


def edge(time, at, rising=True, width=0.5e-9):
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return SUPPLY * (ramp if rising else 1 - ramp)


def waveforms(reads, span=400e-9):
    """reads: [(row, wordline rise, column, output edge time, output rises)]."""
    time = np.arange(0, span, STEP)
    wordlines = np.zeros((time.size, access.ROWS))
    outputs = np.zeros((time.size, access.COLUMNS))
    for row, rise, column, output_at, output_rises in reads:
        wordlines[:, row] = np.maximum(wordlines[:, row], edge(time, rise) - edge(time, rise + 40e-9))
        outputs[:, column] = edge(time, output_at, output_rises) if output_rises else SUPPLY - edge(time, output_at)
    return time, np.full(time.size, SUPPLY), wordlines, outputs


def test_known_access():
    found = access.access_times(*waveforms([(3, 10e-9, 5, 22e-9, True)]))
    assert len(found) == 1
    assert found[0][1] == pytest.approx(12e-9, abs=0.1e-9)


@pytest.mark.parametrize("first, second", [(12e-9, 15e-9), (15e-9, 12e-9)])
def test_worst_read_in_either_order(first, second):
    reads = [(0, 10e-9, 1, 10e-9 + first, True), (1, 110e-9, 2, 110e-9 + second, True)]
    found = access.access_times(*waveforms(reads))
    assert max(access_time for _, access_time in found) == pytest.approx(15e-9, abs=0.1e-9)


def test_falling_output_counts():
    reads = [(0, 10e-9, 4, 30e-9, False)]
    found = access.access_times(*waveforms(reads))
    assert found[0][1] == pytest.approx(20e-9, abs=0.1e-9)


def test_output_before_wordline_is_not_taken():
    # an output that moved before the wordline rose belongs to the read before
    reads = [(0, 100e-9, 4, 90e-9, True)]
    assert access.access_times(*waveforms(reads)) == []


def test_file_round_trip(tmp_path, capsys):
    time, supply, wordlines, outputs = waveforms([(2, 10e-9, 7, 25e-9, True)])
    columns = [supply] + [wordlines[:, n] for n in range(access.ROWS)] + [outputs[:, n] for n in range(access.COLUMNS)]
    np.savetxt(tmp_path / "access.dat", np.column_stack([part for column in columns for part in (time, column)]))
    assert access.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["access_ns"]) == pytest.approx(15, abs=0.1)


def test_no_read_fails(tmp_path):
    time, supply, wordlines, outputs = waveforms([])
    columns = [supply] + [wordlines[:, n] for n in range(access.ROWS)] + [outputs[:, n] for n in range(access.COLUMNS)]
    np.savetxt(tmp_path / "access.dat", np.column_stack([part for column in columns for part in (time, column)]))
    with pytest.raises(MeasurementError):
        access.main([str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "access.dat").write_text("0 1.4\n1e-9 garbage\n")
    with pytest.raises(MeasurementError):
        access.read_waveforms(tmp_path / "access.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        access.read_waveforms(tmp_path / "access.dat")
