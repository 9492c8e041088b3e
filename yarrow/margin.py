"""Read margin after calibration and the input offset of column 0's latch, from the margin bench."""

import os
import sys

import numpy as np

from yarrow.access import crossings
from yarrow.wrdata import MeasurementError, load

# the columns of margin.dat, each after its own time column
SIGNALS = ("vdd", "sae", "rbl", "vref", "q", "gate_n", "gate_p", "rwl", "cell0", "cells1to14", "cell15", "rbl_rep",
           "rwl_rep", "replica", "clk")
# the stored nodes of the read row's cells: column 0's, the group of columns 1 to 14, column 15's
CELLS = ("cell0", "cells1to14", "cell15")
# the replica's read cell, which calibration reads under the replica row's wordline and read foot
REPLICA_CELLS = ("replica",)
# the read bitlines whose lowest level is printed: column 0's and the replica's
BITLINES = ("rbl", "rbl_rep")
# the range of the kit's 1.8 V device models (SkyWater PDK documentation, device details, "1.8V NMOS FET"):
# a read that drives a stored node past it fails the run
STORED_MAX = 1.95
# a cell's state is compared this long before the read wordline rises and this long after it falls
BEFORE_READ = 1e-9
AFTER_READ = 20e-9
# column 0's bit in the two words that the sequencer writes and reads, in order: 0xFFFF, then 0x8000
WORD_BITS = (1, 0)
# reads of the one-hot word with the bench's gate on column 0's RBL: the sequencer's binary search
OFFSET_READS = 7
# the bench's offset source steps by VDD / OFFSET_STEPS (benches/margin.sp), the search's finest step
OFFSET_STEPS = 1024
# the sequencer samples the latch's output at the clock's first falling edge after the sense instant, and the
# decision is read there too; the edge must come within a clock period
CLOCK_PERIOD = 100e-9
# the gate's pulse and its sense instant lie within one access
GATE_TO_SENSE = 40e-9
# the last sample before a sense instant must lie this close to it
SAMPLE_GAP = 0.5e-9


def read_waveforms(path):
    """The wrdata file of the margin bench: time and a dictionary of the SIGNALS."""
    time, values = load(path, len(SIGNALS))
    return time, {name: values[:, n] for n, name in enumerate(SIGNALS)}


def half_supply(waves):
    return float(np.median(waves["vdd"])) / 2


def level_at(time, signal, instant):
    """The signal at the instant, extrapolated from the two samples before it. The latch's kickback starts at
    the sense instant and moves RBL and vref by hundreds of mV within a simulator step, so a sample after the
    instant would mix it in."""
    last = int(np.searchsorted(time, instant, side="right")) - 1
    if last < 1 or instant - time[last] > SAMPLE_GAP:
        raise MeasurementError(f"no sample within {SAMPLE_GAP * 1e9:.1f} ns before the sense instant {instant * 1e9:.2f} ns")
    before = last - 1
    while before > 0 and time[before] == time[last]:
        before -= 1
    slope = (signal[last] - signal[before]) / (time[last] - time[before])
    return signal[last] + slope * (instant - time[last])


def sense_reads(time, waves):
    """(array reads, offset reads): [(sense instant, rbl, vref)] of the row's reads without the gate, and
    [(sense instant, rbl - vref, latch says 1)] of those with it, each in time order."""
    half = half_supply(waves)
    supply = 2 * half
    gate_rises = crossings(time, waves["gate_n"], half, rising=True)
    clock_falls = crossings(time, waves["clk"], half, rising=False)
    plain, gated, used = [], [], []
    for instant in crossings(time, waves["sae"], half, rising=True):
        if np.interp(instant, time, waves["rwl"]) < half:
            continue
        rbl = level_at(time, waves["rbl"], instant)
        vref = level_at(time, waves["vref"], instant)
        rises = gate_rises[(gate_rises < instant) & (gate_rises > instant - GATE_TO_SENSE)]
        if rises.size == 0:
            plain.append((instant, rbl, vref))
            continue
        if (np.interp(instant, time, waves["gate_n"]) > 0.1 * supply
                or np.interp(instant, time, waves["gate_p"]) < 0.9 * supply):
            raise MeasurementError(f"the offset gate is still on at the sense instant {instant * 1e9:.1f} ns")
        later = clock_falls[clock_falls > instant]
        if later.size == 0:
            raise MeasurementError(f"the run ends before the decision of the read at {instant * 1e9:.1f} ns")
        if later[0] - instant > CLOCK_PERIOD:
            raise MeasurementError(f"no falling clock edge within {CLOCK_PERIOD * 1e9:.0f} ns of the sense instant "
                                   f"{instant * 1e9:.1f} ns")
        used.extend(rises)
        gated.append((instant, rbl - vref, np.interp(later[0], time, waves["q"]) > half))
    if len(used) != gate_rises.size:
        raise MeasurementError(f"{gate_rises.size} gate pulses, but {len(used)} lead to a read of the row")
    return plain, gated


def read_levels(reads):
    """V_lo, V_hi and the worse side: (v_lo, v_hi, side, vref at the read that sets the side)."""
    if len(reads) != len(WORD_BITS):
        raise MeasurementError(f"expected {len(WORD_BITS)} reads of the row without the gate, found {len(reads)}")
    (_, v_lo, vref_one), (_, v_hi, vref_zero) = [reads[WORD_BITS.index(bit)] for bit in (1, 0)]
    side, vref = min((vref_one - v_lo, vref_one), (v_hi - vref_zero, vref_zero))
    return v_lo, v_hi, side, vref


def latch_offset(trials, band):
    """The input (rbl - vref) where the latch's decision turns from 1 (rbl below its threshold) to 0: the
    midpoint of the highest input decided 1 and the lowest decided 0, with their distance.

    Near its threshold the latch's decision is not repeatable to better than its input noise and the charge left
    by the previous read, so the highest 1 may lie above the lowest 0 by up to band (one unit of the bench's
    offset source, the search's finest step); the threshold then lies between them and their distance is the
    measurement's uncertainty. A wider inversion means a search that did not converge, and fails."""
    if len(trials) != OFFSET_READS:
        raise MeasurementError(f"expected {OFFSET_READS} offset reads, found {len(trials)}")
    ones = [difference for _, difference, one in trials if one]
    zeros = [difference for _, difference, one in trials if not one]
    if not ones or not zeros:
        found = [difference for _, difference, _ in trials]
        raise MeasurementError(f"every offset read was decided {int(bool(ones))} ({min(found) * 1e3:.1f} to "
                               f"{max(found) * 1e3:.1f} mV): widen the search")
    highest_one, lowest_zero = max(ones), min(zeros)
    if highest_one - lowest_zero > band:
        raise MeasurementError(f"an input decided 1 ({highest_one * 1e3:.2f} mV) lies above one decided 0 "
                               f"({lowest_zero * 1e3:.2f} mV) by more than {band * 1e3:.2f} mV")
    return (highest_one + lowest_zero) / 2, abs(lowest_zero - highest_one)


def read_disturb(time, waves, wordline="rwl", cells=CELLS, row="the read row"):
    """(reads, lowest stored 1, highest stored 0, highest stored 1) over every read under the wordline: each cell's
    stored node just before the read wordline rises and after it has fallen must lie on the same side of VDD/2; a
    flip raises. The highest stored 1 is the highest level a read leaves on a cell holding 1, from just before the
    wordline rises until AFTER_READ after it falls, so the read foot's and the wordline's last edges are in it."""
    half = half_supply(waves)
    rises = crossings(time, waves[wordline], half, rising=True)
    falls = crossings(time, waves[wordline], half, rising=False)
    if rises.size == 0:
        raise MeasurementError(f"{row}'s wordline never rises")
    lowest_one, highest_zero, highest_one, flips = [], [], [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0 or later[0] + AFTER_READ > time[-1]:
            raise MeasurementError(f"the read at {rise * 1e9:.1f} ns does not end within the run")
        start, end = rise - BEFORE_READ, later[0] + AFTER_READ
        inside = (time >= start) & (time <= end)
        for name in cells:
            before = np.interp(start, time, waves[name])
            after = np.interp(end, time, waves[name])
            if (before > half) != (after > half):
                flips.append(f"{name} from {before:.3f} V to {after:.3f} V in the read at {rise * 1e9:.1f} ns")
            if before > half:
                lowest_one.append(float(waves[name][inside].min()))
                highest_one.append(float(waves[name][inside].max()))
            else:
                highest_zero.append(float(waves[name][inside].max()))
    if flips:
        raise MeasurementError("a read flipped the cell it read: " + "; ".join(flips))
    if not lowest_one or not highest_zero:
        raise MeasurementError(f"the reads of {row} saw no stored " + ("1" if not lowest_one else "0"))
    if max(highest_one) > STORED_MAX:
        raise MeasurementError(f"a read of {row} drove a stored 1 to {max(highest_one):.3f} V, past the {STORED_MAX} V "
                               "to which the kit's 1.8 V device models hold")
    return rises.size, min(lowest_one), max(highest_zero), max(highest_one)


def bitline_low(waves):
    """The lowest level of the read bitlines over the run."""
    return min(float(waves[name].min()) for name in BITLINES)


def measure(time, waves):
    plain, gated = sense_reads(time, waves)
    v_lo, v_hi, side, vref = read_levels(plain)
    offset, resolution = latch_offset(gated, band=float(np.median(waves["vdd"])) / OFFSET_STEPS)
    # the threshold lies anywhere between the two inputs that bound it: the margin takes the end farther from 0
    worst_offset = abs(offset) + resolution / 2
    reads, stored_one, stored_zero, stored_one_max = read_disturb(time, waves)
    replica_reads, replica_one, replica_zero, replica_one_max = read_disturb(time, waves, "rwl_rep", REPLICA_CELLS,
                                                                            "the replica row")
    return {"margin_mv": (side - worst_offset) * 1e3, "latch_offset_mv": offset * 1e3, "v_lo_mv": v_lo * 1e3,
            "v_hi_mv": v_hi * 1e3, "vref_mv": vref * 1e3, "offset_resolution_mv": resolution * 1e3,
            "row_reads": reads, "stored_one_min_mv": stored_one * 1e3, "stored_zero_max_mv": stored_zero * 1e3,
            "stored_one_max_mv": stored_one_max * 1e3, "bitline_min_mv": bitline_low(waves) * 1e3,
            "replica_reads": replica_reads, "replica_one_min_mv": replica_one * 1e3,
            "replica_zero_max_mv": replica_zero * 1e3, "replica_one_max_mv": replica_one_max * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    print(f"margin: reading {os.path.join(folder, 'margin.dat')}", file=sys.stderr)
    figures = measure(*read_waveforms(os.path.join(folder, "margin.dat")))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
