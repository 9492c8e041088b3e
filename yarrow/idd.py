"""Standby current of the core in three clock states, and the worst of them."""

import os
import sys

import numpy as np

from yarrow.wrdata import MeasurementError, load

# windows of the standby bench, in seconds: ten whole clock periods while the clock runs (from the middle of
# the sixth pulse), then a microsecond with the clock stopped low and one with it stopped high
CASES = (
    ("running", 0.575e-6, 1.575e-6),
    ("stopped_low", 2.5e-6, 3.5e-6),
    ("stopped_high", 4.1e-6, 5.1e-6),
)
RUNNING_EDGES = 10
LOW_FRACTION = 0.1


def read_standby(path):
    """The standby bench's wrdata file: vdd, clk, acc, lad_en and the core source's current i(vcore)."""
    time, values = load(path, 5)
    supply, clock, strobe, ladder, source = values.T
    # a source's current flows into its positive node, so the core draws the negative of i(vcore)
    return time, supply, clock, strobe, ladder, -source


def window_average(time, signal, start, stop):
    """Mean of the signal over [start, stop], trapezoidal between the simulator's own time points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the run from {time[0]:.3g} s to {time[-1]:.3g} s does not cover {start:.3g} to {stop:.3g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def rising_edges(time, signal, level):
    above = signal > level
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def check_case(name, time, supply, clock, strobe, ladder, start, stop):
    """Raise unless the clock is in the case's state and the core sees no access and no ladder."""
    inside = (time >= start) & (time <= stop)
    full = float(np.median(supply[inside]))
    level = LOW_FRACTION * full
    if np.max(strobe[inside]) > level:
        raise MeasurementError(f"{name}: the access strobe rose to {np.max(strobe[inside]):.3f} V")
    if np.max(ladder[inside]) > level:
        raise MeasurementError(f"{name}: the ladder enable rose to {np.max(ladder[inside]):.3f} V")
    edges = rising_edges(time[inside], clock[inside], full / 2)
    if name == "running" and edges != RUNNING_EDGES:
        raise MeasurementError(f"running: {edges} clock edges in the window, not {RUNNING_EDGES}")
    if name == "stopped_low" and np.max(clock[inside]) > level:
        raise MeasurementError("stopped_low: the clock is not low")
    if name == "stopped_high" and np.min(clock[inside]) < full - level:
        raise MeasurementError("stopped_high: the clock is not high")


def standby_currents(time, supply, clock, strobe, ladder, current):
    """{case: mean core current in A} for the three clock states, each checked."""
    found = {}
    for name, start, stop in CASES:
        check_case(name, time, supply, clock, strobe, ladder, start, stop)
        found[name] = window_average(time, current, start, stop)
        if not found[name] > 0:
            raise MeasurementError(f"{name}: the core returns {-found[name]:.3g} A to its supply")
    return found


def worst(currents):
    """The case that draws most, and its current."""
    if not currents:
        raise MeasurementError("no case was measured")
    name = max(currents, key=currents.get)
    return name, currents[name]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    currents = standby_currents(*read_standby(os.path.join(folder, "standby.dat")))
    for name, current in currents.items():
        print(f"{name}_ua = {current * 1e6:.4f}")
    name, current = worst(currents)
    print(f"worst case: {name}")
    print(f"idd_ua = {current * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
