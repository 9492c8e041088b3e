"""Tables that ngspice's wrdata writes: a time column before every vector."""

import numpy as np


class MeasurementError(Exception):
    pass


def load(path, vectors, least_rows=10, same_time=True):
    """The time column and an array of the vectors, one column each; any gap or garble raises."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * vectors or table.shape[0] < least_rows:
        raise MeasurementError(f"{path}: expected {2 * vectors} columns and {least_rows} rows, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    if same_time and np.any(table[:, 0::2] != time[:, None]):
        raise MeasurementError(f"{path}: the time columns differ")
    return time, table[:, 1::2]
