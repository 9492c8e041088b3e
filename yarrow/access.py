"""Read access time, from a wordline's rise to the last latch output that settles, worst read of a run."""

import os
import sys

import numpy as np

from yarrow.wrdata import MeasurementError, load

ROWS = 16
COLUMNS = 16


def read_waveforms(path):
    """The wrdata file of the macro bench: vdd, rwl0..rwl15, q0..q15, each after its own time column."""
    time, values = load(path, 1 + ROWS + COLUMNS)
    return time, values[:, 0], values[:, 1:1 + ROWS], values[:, 1 + ROWS:]


def crossings(time, signal, level, rising=None):
    """Times where the signal crosses the level (interpolated); rising=True or False keeps one direction."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def access_times(time, supply, wordlines, outputs):
    """[(wordline rise, access)] for every read whose latch outputs moved; access in seconds."""
    half = float(np.median(supply)) / 2
    rises = sorted(t for row in range(wordlines.shape[1]) for t in crossings(time, wordlines[:, row], half, True))
    found = []
    for number, start in enumerate(rises):
        stop = rises[number + 1] if number + 1 < len(rises) else time[-1]
        last = [t for column in range(outputs.shape[1]) for t in crossings(time, outputs[:, column], half)
                if start < t <= stop]
        if last:
            found.append((start, max(last) - start))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    reads = access_times(*read_waveforms(os.path.join(folder, "access.dat")))
    if not reads:
        raise MeasurementError("no read moved a latch output, so no access time was measured")
    start, worst = max(reads, key=lambda read: read[1])
    print(f"reads_timed = {len(reads)}")
    print(f"access_ns = {worst * 1e9:.3f}")
    print(f"access_worst_at_ns = {start * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
