"""wrdata tables: shape, garble, time order."""

import numpy as np
import pytest

from yarrow.wrdata import MeasurementError, load


def write(path, rows):
    np.savetxt(path, np.array(rows, dtype=float))


def test_two_vectors(tmp_path):
    write(tmp_path / "t.dat", [[t, 2 * t, t, 3 * t] for t in range(10)])
    time, values = load(tmp_path / "t.dat", 2)
    assert values[:, 1] == pytest.approx(3 * time)


def test_wrong_column_count_fails(tmp_path):
    write(tmp_path / "t.dat", [[t, 2 * t, t, 3 * t] for t in range(10)])
    with pytest.raises(MeasurementError):
        load(tmp_path / "t.dat", 3)


def test_time_backwards_fails(tmp_path):
    write(tmp_path / "t.dat", [[9 - t, t] for t in range(10)])
    with pytest.raises(MeasurementError):
        load(tmp_path / "t.dat", 1)


def test_time_columns_differ_fails(tmp_path):
    write(tmp_path / "t.dat", [[t, 1, t + 1, 1] for t in range(10)])
    with pytest.raises(MeasurementError):
        load(tmp_path / "t.dat", 2)


def test_too_few_rows_fails(tmp_path):
    write(tmp_path / "t.dat", [[t, 1] for t in range(3)])
    with pytest.raises(MeasurementError):
        load(tmp_path / "t.dat", 1)
