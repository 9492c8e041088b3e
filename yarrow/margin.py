"""Read margin after calibration and the input offset of column 0's latch, from the margin bench."""

import os
import sys

import numpy as np

from yarrow.access import crossings
from yarrow.wrdata import MeasurementError, load

# the columns of margin.dat, each after its own time column
SIGNALS = ("vdd", "sae", "rbl", "vref", "q", "gate_n", "gate_p", "rwl3", "rwl5", "rwl10", "rwl12")
# column 0's bit in the word that the sequencer writes to each row: 0xFFFF, 0x0001, 0x0000, 0xFFFE
ROW_BITS = {"rwl3": 1, "rwl5": 1, "rwl10": 0, "rwl12": 0}
# replica reads with the ramp on column 0's RBL, one a step
OFFSET_READS = 51
# the latch's output is read this long after its sense instant (it holds until the next one)
DECISION_DELAY = 30e-9
# the gate's pulse and its sense instant lie within one access
GATE_TO_SENSE = 40e-9
# the last sample before a sense instant must lie this close to it
SAMPLE_GAP = 0.5e-9


def read_waveforms(path):
    """The wrdata file of the margin bench: time and a dictionary of the SIGNALS."""
    time, values = load(path, len(SIGNALS))
    return time, {name: values[:, n] for n, name in enumerate(SIGNALS)}


def sense_instants(time, waves):
    """Times where sae rises through half the supply."""
    return crossings(time, waves["sae"], half_supply(waves), rising=True)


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


def array_reads(time, waves):
    """[(sense instant, column 0's bit, rbl, vref)] for every read of a row in ROW_BITS."""
    half = half_supply(waves)
    reads = []
    for instant in sense_instants(time, waves):
        rows = [row for row in ROW_BITS if np.interp(instant, time, waves[row]) > half]
        if len(rows) > 1:
            raise MeasurementError(f"rows {rows} are read together at {instant * 1e9:.1f} ns")
        if rows:
            reads.append((instant, ROW_BITS[rows[0]], level_at(time, waves["rbl"], instant),
                          level_at(time, waves["vref"], instant)))
    found = {row: 0 for row in ROW_BITS}
    for instant in sense_instants(time, waves):
        for row in ROW_BITS:
            found[row] += np.interp(instant, time, waves[row]) > half
    if any(count != 1 for count in found.values()):
        raise MeasurementError(f"each row must be read once; reads found: {found}")
    return reads


def read_levels(reads):
    """V_lo, V_hi and the worse side: (vlo, vhi, side, vref at the read that sets the side)."""
    ones = [(vref - rbl, rbl, vref) for _, bit, rbl, vref in reads if bit == 1]
    zeros = [(rbl - vref, rbl, vref) for _, bit, rbl, vref in reads if bit == 0]
    if not ones or not zeros:
        raise MeasurementError("the reads hold no 1 or no 0 of column 0")
    vlo = max(rbl for _, rbl, _ in ones)
    vhi = min(rbl for _, rbl, _ in zeros)
    side, _, vref = min(min(ones), min(zeros))
    return vlo, vhi, side, vref


def offset_reads(time, waves):
    """[(rbl - vref at the sense instant, latch says 1)] for every pulse of the ramp's gate, in time order."""
    half = half_supply(waves)
    supply = 2 * half
    instants = sense_instants(time, waves)
    found = []
    for rise in crossings(time, waves["gate_n"], half, rising=True):
        after = instants[(instants > rise) & (instants < rise + GATE_TO_SENSE)]
        if after.size != 1:
            raise MeasurementError(f"the gate pulse at {rise * 1e9:.1f} ns has {after.size} sense instants after it")
        instant = after[0]
        if (np.interp(instant, time, waves["gate_n"]) > 0.1 * supply
                or np.interp(instant, time, waves["gate_p"]) < 0.9 * supply):
            raise MeasurementError(f"the ramp's gate is still on at the sense instant {instant * 1e9:.1f} ns")
        if instant + DECISION_DELAY > time[-1]:
            raise MeasurementError(f"the run ends before the decision at {instant * 1e9:.1f} ns")
        difference = level_at(time, waves["rbl"], instant) - level_at(time, waves["vref"], instant)
        found.append((difference, np.interp(instant + DECISION_DELAY, time, waves["q"]) > half))
    return found


def latch_offset(steps):
    """The input (rbl - vref) where the latch's decision turns from 1 (rbl below vref) to 0: the midpoint
    of the last step decided 1 and the first decided 0, in time order. The ramp must rise, turn the decision
    once, and the two inputs around the turn must rise too (vref's disturbance moves single steps)."""
    if len(steps) != OFFSET_READS:
        raise MeasurementError(f"expected {OFFSET_READS} offset reads, found {len(steps)}")
    inputs = np.array([difference for difference, _ in steps])
    decisions = np.array([one for _, one in steps])
    if inputs[-1] <= inputs[0]:
        raise MeasurementError("the input at the sense instants does not rise along the ramp")
    turns = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if turns.size == 0:
        raise MeasurementError(f"the decision does not turn within the ramp ({inputs[0] * 1e3:.1f} to "
                               f"{inputs[-1] * 1e3:.1f} mV): widen it")
    if turns.size != 1 or not decisions[0]:
        raise MeasurementError(f"the decision turns {turns.size} times in the ramp, not once from 1 to 0")
    last_one = turns[0]
    if inputs[last_one + 1] <= inputs[last_one]:
        raise MeasurementError("the input at the sense instants does not rise across the turn")
    return (inputs[last_one] + inputs[last_one + 1]) / 2, inputs[last_one + 1] - inputs[last_one]


def measure(time, waves):
    vlo, vhi, side, vref = read_levels(array_reads(time, waves))
    offset, step = latch_offset(offset_reads(time, waves))
    return {"margin_mv": (side - abs(offset)) * 1e3, "latch_offset_mv": offset * 1e3, "vlo_mv": vlo * 1e3,
            "vhi_mv": vhi * 1e3, "vref_mv": vref * 1e3, "offset_step_mv": step * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(*read_waveforms(os.path.join(folder, "margin.dat")))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
