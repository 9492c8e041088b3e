"""Read margin and latch offset: known levels and offset, worse side in either order, sign, bad input."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yarrow import margin
from yarrow.wrdata import MeasurementError

SUPPLY = 1.8
STEP = 0.1e-9
PERIOD = 100e-9
SENSE_DELAY = 7.05e-9
UNIT = SUPPLY / 1024


def edge(time, at, width=0.5e-9):
    return np.clip((time - at) / width + 0.5, 0, 1)


def pulse(time, start, stop):
    return SUPPLY * (edge(time, start) - edge(time, stop))


def kick(time, waves, start):
    """The latch's kickback just after the sense instant, between two samples: RBL and vref fall by 300 and 100 mV."""
    after = time > start + SENSE_DELAY + 0.01e-9
    waves["rbl"][after & (time < start + 60e-9)] -= 0.3
    waves["vref"][after & (time < start + 40e-9)] -= 0.1


def search(offset, shift):
    """The sequencer's binary search: inputs (rbl - vref) and decisions of its reads, where the source lands
    shift away from its code and the latch decides 1 under the offset."""
    trial, step, found = 0, 32, []
    for _ in range(margin.OFFSET_READS):
        value = trial * UNIT + shift
        one = value < offset
        found.append((value, one))
        trial += step if one else -step
        step //= 2
    return found


OVERSHOOT = {"cell0": 0.06, "cells1to14": 0.05, "cell15": 0.09}


def waveforms(levels=(1.20, 1.74), offset=7e-3, vref=1.45, trials=None, gate_off=6e-9, replica_reads=3,
              overshoot=None, rbl_floor=0.30, replica_floor=0.25, replica_lift=(0.08, 0.08), late=None):
    """Replica reads (row low), then the reads of the two words, one a cycle from cycle 1 with the given RBL at
    the sense instant, then the offset reads, one a cycle. RBL falls at 0.1 V/ns in a read of 1, so the level
    at the sense instant is the given one, until it stops at rbl_floor (the wordline has closed); the replica's
    RBL falls the same way in its reads and stops at replica_floor. Each read lifts a stored 1 by its cell's
    overshoot 1 to 3 ns after the wordline has fallen, as the read port's last edges do. The replica's read cell
    holds 1 in the first half of the replica reads and 0 after (calibration writes 1, then 0); each read dips its
    1 by 350 mV and then lifts it by replica_lift (the first read's, then the others'), and lifts its 0 by 100 mV.
    The clock rises at each cycle's start and falls 50 ns later; the latch decides 1 ns after its sense instant,
    or, for the offset read late = (index, delay), delay after it, holding the previous decision until then."""
    overshoot = OVERSHOOT if overshoot is None else overshoot
    trials = search(offset, -16e-3) if trials is None else trials
    cycles = 1 + replica_reads + len(levels) + len(trials) + 2
    time = np.arange(0, cycles * PERIOD, STEP)
    waves = {name: np.zeros(time.size) for name in margin.SIGNALS}
    waves["vdd"][:] = SUPPLY
    waves["vref"][:] = vref
    waves["rbl"][:] = SUPPLY
    waves["rbl_rep"][:] = SUPPLY
    waves["gate_p"][:] = SUPPLY
    waves["clk"] = np.where(time % PERIOD < PERIOD / 2, SUPPLY, 0.0)
    decision = np.zeros(time.size)
    ones = (replica_reads + 1) // 2
    waves["replica"] = np.where(time < (1 + ones) * PERIOD - 20e-9, SUPPLY, 0.0)
    for number in range(replica_reads):
        start = (1 + number) * PERIOD
        waves["rwl_rep"] += pulse(time, start + 2e-9, start + 50e-9)
        cycle = (time > start) & (time < start + PERIOD - 20e-9)
        if number < ones:
            waves["replica"][cycle & (time > start + 3e-9) & (time < start + 5e-9)] -= 0.35
            waves["replica"][cycle & (time > start + 51e-9) & (time < start + 53e-9)] += replica_lift[min(number, 1)]
        else:
            waves["replica"][cycle & (time > start + 3e-9) & (time < start + 5e-9)] += 0.10
        waves["sae"] += pulse(time, start + SENSE_DELAY, start + 50e-9)
        kick(time, waves, start)
        inside = (time > start + 2e-9) & (time < start + 60e-9)
        waves["rbl_rep"][inside] = np.maximum(SUPPLY - 0.1e9 * (time[inside] - start - 2e-9), replica_floor)
    first = 1 + replica_reads
    for number, level in enumerate(levels):
        start = (first + number) * PERIOD
        waves["rwl"] += pulse(time, start + 2e-9, start + 50e-9)
        waves["sae"] += pulse(time, start + SENSE_DELAY, start + 50e-9)
        inside = (time > start + 2e-9) & (time < start + 60e-9)
        slope = 0.1e9 if level < vref else 0
        waves["rbl"][inside] = level - slope * (time[inside] - start - SENSE_DELAY)
        kick(time, waves, start)
        decision[time > start + SENSE_DELAY + 1e-9] = SUPPLY if level < vref else 0
    first += len(levels)
    for number, (value, one) in enumerate(trials):
        start = (first + number) * PERIOD
        waves["rwl"] += pulse(time, start + 2e-9, start + 50e-9)
        waves["gate_n"] += pulse(time, start + 1.5e-9, start + gate_off)
        waves["gate_p"] -= pulse(time, start + 1.5e-9, start + gate_off)
        waves["sae"] += pulse(time, start + SENSE_DELAY, start + 50e-9)
        inside = (time > start + 1.5e-9) & (time < start + 60e-9)
        waves["rbl"][inside] = vref + value
        kick(time, waves, start)
        delay = late[1] if late is not None and late[0] == number else 1e-9
        decision[time > start + SENSE_DELAY + delay] = SUPPLY if one else 0
    waves["q"] = decision
    waves["rbl"] = np.maximum(waves["rbl"], rbl_floor)
    # the read row's cells: column 0 holds its bit of each word, columns 1 to 14 the same, column 15 a 1 in
    # both; each word is written 20 ns before its cycle; every read dips a stored 1 and lifts a stored 0
    word_two = (first - len(levels) + 1) * PERIOD - 20e-9
    stored = np.where(time < word_two, SUPPLY, 0.0)
    waves["cell0"], waves["cells1to14"], waves["cell15"] = stored.copy(), stored.copy(), np.full(time.size, SUPPLY)
    for name, dip in (("cell0", 0.30), ("cells1to14", 0.25), ("cell15", 0.20)):
        reading = (waves["rwl"] > SUPPLY / 2) & (time % PERIOD > 3e-9) & (time % PERIOD < 5e-9)
        waves[name][reading] += np.where(waves[name][reading] > SUPPLY / 2, -dip, dip / 2)
        after = (time % PERIOD > 51e-9) & (time % PERIOD < 53e-9) & (time >= (first - len(levels)) * PERIOD) \
            & (waves[name] > SUPPLY / 2)
        waves[name][after] += overshoot[name]
    return time, waves


def test_known_margin_and_offset():
    print("margin: V_lo 1.20 V, V_hi 1.74 V, vref 1.45 V, offset +7 mV")
    figures = margin.measure(*waveforms(offset=7e-3))
    # worse side: vref 1.45 - V_lo 1.20 = 250 mV, against V_hi 1.74 - 1.45 = 290 mV
    assert figures["latch_offset_mv"] == pytest.approx(7.0, abs=UNIT * 1e3)
    assert figures["offset_resolution_mv"] == pytest.approx(UNIT * 1e3, abs=0.01)
    assert figures["v_lo_mv"] == pytest.approx(1200, abs=0.5)
    assert figures["v_hi_mv"] == pytest.approx(1740, abs=0.5)
    assert figures["vref_mv"] == pytest.approx(1450, abs=0.5)
    # the margin takes the bounding input farther from 0: offset plus half the resolution
    half = figures["offset_resolution_mv"] / 2
    assert figures["margin_mv"] == pytest.approx(250 - figures["latch_offset_mv"] - half, abs=0.01)
    assert figures["margin_mv"] == pytest.approx(243, abs=UNIT * 1e3)


def test_read_disturb_known_levels():
    print("margin: reads dip a stored 1 by 300, 250, 200 mV and lift a stored 0 by 150 and 125 mV")
    figures = margin.measure(*waveforms())
    assert figures["row_reads"] == 2 + margin.OFFSET_READS
    assert figures["stored_one_min_mv"] == pytest.approx((SUPPLY - 0.30) * 1e3, abs=0.5)
    assert figures["stored_zero_max_mv"] == pytest.approx(150, abs=0.5)


def test_stored_one_max_and_bitline_known_levels():
    print("margin: reads lift a stored 1 by 60, 50 and 90 mV after the wordline; RBL stops at 300, the replica's at 250 mV")
    figures = margin.measure(*waveforms())
    assert figures["stored_one_max_mv"] == pytest.approx((SUPPLY + 0.09) * 1e3, abs=0.5)
    assert figures["bitline_min_mv"] == pytest.approx(250, abs=0.5)


@pytest.mark.parametrize("highest", ["cell0", "cells1to14"])
def test_stored_one_max_worst_cell_either_way(highest):
    lifts = dict(OVERSHOOT, **{highest: 0.13})
    print(f"margin: {highest} lifted 130 mV, the others at most 90 mV")
    assert margin.measure(*waveforms(overshoot=lifts))["stored_one_max_mv"] == pytest.approx(1930, abs=0.5)


@pytest.mark.parametrize("rbl_floor, replica_floor, lowest", [(-0.04, 0.25, -40), (0.30, 0.12, 120)])
def test_bitline_min_either_bitline(rbl_floor, replica_floor, lowest):
    figures = margin.measure(*waveforms(rbl_floor=rbl_floor, replica_floor=replica_floor))
    assert figures["bitline_min_mv"] == pytest.approx(lowest, abs=0.5)


def test_stored_one_past_the_models_range_fails():
    print("margin: a read lifts the cells of columns 1 to 14 to 1.96 V")
    with pytest.raises(MeasurementError, match="past the 1.95 V"):
        margin.measure(*waveforms(overshoot=dict(OVERSHOOT, cells1to14=0.16)))


def test_replica_cell_known_levels():
    print("margin: the replica's 1 dips 350 mV and rises 80 mV over VDD after its reads, its 0 rises 100 mV")
    figures = margin.measure(*waveforms())
    assert figures["replica_reads"] == 3
    assert figures["replica_one_min_mv"] == pytest.approx((SUPPLY - 0.35) * 1e3, abs=0.5)
    assert figures["replica_zero_max_mv"] == pytest.approx(100, abs=0.5)
    assert figures["replica_one_max_mv"] == pytest.approx((SUPPLY + 0.08) * 1e3, abs=0.5)
    # the array's figures do not take the replica's
    assert figures["stored_one_max_mv"] == pytest.approx((SUPPLY + 0.09) * 1e3, abs=0.5)


@pytest.mark.parametrize("lifts", [(0.12, 0.04), (0.04, 0.12)])
def test_replica_highest_one_from_either_read(lifts):
    figures = margin.measure(*waveforms(replica_reads=4, replica_lift=lifts))
    assert figures["replica_one_max_mv"] == pytest.approx((SUPPLY + 0.12) * 1e3, abs=0.5)


def test_replica_read_that_flips_its_cell_fails():
    time, waves = waveforms()
    first_read = margin.crossings(time, waves["rwl_rep"], SUPPLY / 2, rising=True)[0]
    waves["replica"][time > first_read + 4e-9] = 0.0
    print("margin: the replica's cell flips to 0 V during its first read")
    with pytest.raises(MeasurementError, match="flipped the cell it read: replica"):
        margin.measure(time, waves)


def test_replica_past_the_models_range_fails():
    with pytest.raises(MeasurementError, match="of the replica row drove a stored 1 to 1.960 V"):
        margin.measure(*waveforms(replica_lift=(0.16, 0.08)))


def test_replica_never_read_fails():
    time, waves = waveforms()
    waves["rwl_rep"][:] = 0.0
    with pytest.raises(MeasurementError, match="the replica row's wordline never rises"):
        margin.measure(time, waves)


@pytest.mark.parametrize("deeper", ["cell0", "cell15"])
def test_read_disturb_worst_cell_either_way(deeper):
    time, waves = waveforms()
    reading = (waves["rwl"] > SUPPLY / 2) & (time % PERIOD > 3e-9) & (time % PERIOD < 5e-9) & (waves[deeper] > 1)
    waves[deeper][reading] -= 0.4
    print(f"margin: {deeper} dips 400 mV deeper than the others")
    base = {"cell0": 0.30, "cell15": 0.20}[deeper]
    assert margin.measure(time, waves)["stored_one_min_mv"] == pytest.approx((SUPPLY - base - 0.4) * 1e3, abs=0.5)


@pytest.mark.parametrize("name, to", [("cell15", 0.0), ("cells1to14", SUPPLY)])
def test_read_that_flips_its_cell_fails(name, to):
    time, waves = waveforms()
    last_read = margin.crossings(time, waves["rwl"], SUPPLY / 2, rising=True)[-1]
    waves[name][time > last_read + 4e-9] = to
    print(f"margin: {name} flips to {to} V during the last read")
    with pytest.raises(MeasurementError, match="flipped"):
        margin.measure(time, waves)


def test_read_that_never_ends_fails():
    time, waves = waveforms()
    last_read = margin.crossings(time, waves["rwl"], SUPPLY / 2, rising=True)[-1]
    waves["rwl"][time > last_read] = SUPPLY
    with pytest.raises(MeasurementError, match="does not end"):
        margin.measure(time, waves)


def test_negative_offset_has_its_sign():
    figures = margin.measure(*waveforms(offset=-13e-3))
    assert figures["latch_offset_mv"] == pytest.approx(-13.0, abs=UNIT * 1e3)
    half = figures["offset_resolution_mv"] / 2
    assert figures["margin_mv"] == pytest.approx(250 + figures["latch_offset_mv"] - half, abs=0.01)


@pytest.mark.parametrize("levels, side", [((1.20, 1.66), 210), ((1.26, 1.74), 190)])
def test_worse_side_either_way(levels, side):
    # the zero side (V_hi 1.66 V) sets the margin in one case, the one side (V_lo 1.26 V) in the other
    figures = margin.measure(*waveforms(levels=levels, offset=2e-3))
    half = figures["offset_resolution_mv"] / 2
    assert figures["margin_mv"] == pytest.approx(side - figures["latch_offset_mv"] - half, abs=0.01)


def test_words_in_their_order():
    # the first read is of 0xFFFF (column 0 holds 1): a low first level is V_lo, whatever its value
    figures = margin.measure(*waveforms(levels=(1.10, 1.70), offset=0))
    assert (figures["v_lo_mv"], figures["v_hi_mv"]) == pytest.approx((1100, 1700), abs=0.5)


def test_replica_reads_are_left_out():
    figures = margin.measure(*waveforms(replica_reads=8))
    assert figures["v_lo_mv"] == pytest.approx(1200, abs=0.5)


def test_offset_outside_the_search_fails():
    with pytest.raises(MeasurementError, match="widen"):
        margin.measure(*waveforms(offset=120e-3))
    with pytest.raises(MeasurementError, match="widen"):
        margin.measure(*waveforms(offset=-140e-3))


def test_decisions_that_overlap_fail():
    trials = search(5e-3, 0)
    trials[-1] = (trials[-1][0] + 10e-3, True)
    with pytest.raises(MeasurementError, match="lies above"):
        margin.measure(*waveforms(trials=trials))


def test_overlap_within_one_unit_gives_the_midpoint():
    # a 1 at 23.39 mV above a 0 at 22.45 mV (seen in a tt sample): the threshold lies between them
    trials = [(0.0, 10e-3, True), (0.0, 23.39e-3, True), (0.0, 22.45e-3, False), (0.0, 40e-3, False)] + \
        [(0.0, 60e-3, False)] * (margin.OFFSET_READS - 4)
    offset, spread = margin.latch_offset(trials, band=1.8 / 1024)
    assert offset == pytest.approx(22.92e-3, abs=1e-6)
    assert spread == pytest.approx(0.94e-3, abs=1e-6)
    # the same inputs in the other order give the same answer
    offset_reversed, _ = margin.latch_offset(list(reversed(trials)), band=1.8 / 1024)
    assert offset_reversed == pytest.approx(offset)


def test_overlap_wider_than_one_unit_fails():
    trials = [(0.0, 10e-3, True), (0.0, 25e-3, True), (0.0, 22e-3, False), (0.0, 40e-3, False)] + \
        [(0.0, 60e-3, False)] * (margin.OFFSET_READS - 4)
    with pytest.raises(MeasurementError, match="by more than 1.76 mV"):
        margin.latch_offset(trials, band=1.8 / 1024)


@pytest.mark.parametrize("offset, index", [(20e-3, 0), (20e-3, 1), (-20e-3, 1)])
def test_late_decision_read_where_the_sequencer_samples(offset, index):
    # an offset read decided 36 ns after its sense instant, 7 ns before the clock falls (seen at ss_cold): 30 ns
    # after the instant the latch still holds the previous read's decision, the other one here (a late 1 after a
    # 0, a late 0 after a 1), which disagrees with the search
    trials = search(offset, -16e-3)
    print(f"margin: offset {offset * 1e3:+.0f} mV, trial {index} decided {int(trials[index][1])} 36 ns late")
    figures = margin.measure(*waveforms(offset=offset, trials=trials, late=(index, 36e-9)))
    assert figures["latch_offset_mv"] == pytest.approx(offset * 1e3, abs=UNIT * 1e3)


def test_clock_stopped_fails():
    time, waves = waveforms()
    waves["clk"][:] = SUPPLY
    with pytest.raises(MeasurementError, match="run ends before the decision"):
        margin.measure(time, waves)


def test_clock_edge_too_late_fails():
    time, waves = waveforms()
    first_trial = margin.crossings(time, waves["gate_n"], SUPPLY / 2, rising=True)[0]
    waves["clk"][(time > first_trial) & (time < first_trial + 2.5 * PERIOD)] = SUPPLY
    with pytest.raises(MeasurementError, match="no falling clock edge within 100 ns"):
        margin.measure(time, waves)


def test_gate_on_at_the_sense_instant_fails():
    with pytest.raises(MeasurementError, match="still on"):
        margin.measure(*waveforms(gate_off=8e-9))


def test_missing_offset_read_fails():
    with pytest.raises(MeasurementError, match="offset reads"):
        margin.measure(*waveforms(trials=search(0, 0)[:-1]))


def test_missing_word_read_fails():
    with pytest.raises(MeasurementError, match="without the gate"):
        margin.measure(*waveforms(levels=(1.20,)))


def save(path, time, waves):
    np.savetxt(path / "margin.dat", np.column_stack([part for name in margin.SIGNALS for part in (time, waves[name])]))


def test_file_round_trip(tmp_path, capsys):
    save(tmp_path, *waveforms(offset=-5e-3))
    assert margin.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["latch_offset_mv"]) == pytest.approx(-5.0, abs=UNIT * 1e3)
    assert float(printed["margin_mv"]) == pytest.approx(250 - 5, abs=UNIT * 1e3)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "margin.dat").write_text("0 1.8\n1e-9 garbage\n")
    with pytest.raises(MeasurementError):
        margin.read_waveforms(tmp_path / "margin.dat")


def test_wrong_column_count_fails(tmp_path):
    time, waves = waveforms()
    np.savetxt(tmp_path / "margin.dat", np.column_stack([time, waves["vdd"], time, waves["sae"]]))
    with pytest.raises(MeasurementError, match="columns"):
        margin.read_waveforms(tmp_path / "margin.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        margin.main([str(tmp_path)])


@pytest.mark.parametrize("content", [None, "0 1.8\n1e-9 nan\n"])
def test_post_script_exits_nonzero_on_bad_input(tmp_path, content):
    print("margin: the post script on a missing and on a garbled margin.dat")
    if content is not None:
        (tmp_path / "margin.dat").write_text(content)
    result = subprocess.run([sys.executable, "-m", "yarrow.margin", str(tmp_path)], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


ROOT = Path(__file__).parent.parent
LEAF_OF = {
    "margin_column_group": {
        **{name: ("bitcell10t", name) for name in ("MPL", "MPR", "MNL", "MNR", "MAL", "MAR", "MR1", "MR2", "MR3", "MR4")},
        "MP": ("rbl_precharge", "MP"),
        **{name: ("write_driver", name) for name in ("MPD", "MND", "MPLA", "MPLB", "MNLA", "MNLB", "MPRA", "MPRB",
                                                     "MNRA", "MNRB")},
        **{name: ("sense_latch", name) for name in ("MSPP", "MSNP", "MSPN", "MSNN", "CP", "CN", "CCP", "CCN", "MIP",
                                                    "MIN", "MT")},
        "MR3_IN": ("sense_latch", "MR3"), "MR4_IN": ("sense_latch", "MR4"), "MR12": ("sense_latch", "MR1"),
    },
}


def leaf_devices(cell):
    """{name: (model, W, L)} of a leaf's kit devices, from its schematic."""
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    found = {}
    for model, attributes in re.findall(r"C \{sky130_fd_pr/(\w+)\.sym\}[^{]*\{([^}]*)\}", text):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        found[fields["name"]] = (model, float(fields["W"]), float(fields["L"]))
    return found


def bench_copies():
    """{subcircuit: {name: (model, W, L)}} of the devices in the bench's column group."""
    text = (ROOT / "benches" / "margin_columns.sp").read_text().replace("\n+", " ")
    copies = {}
    for cell, body in re.findall(r"(?ms)^\.subckt (\S+).*?\n(.*?)^\.ends", text):
        copies[cell] = {}
        for name, model, rest in re.findall(r"(?m)^x(\w+) .*?sky130_fd_pr__(\w+) (.*)$", body):
            fields = dict(re.findall(r"(\w+)=(\S+)", rest))
            copies[cell][name.upper()] = (model, float(fields["W"]), float(fields["L"]))
    return copies


def test_bench_copies_match_their_leaves():
    print("margin: comparing the bench's device copies with the leaf schematics")
    copies = bench_copies()
    assert set(copies) == set(LEAF_OF)
    for cell, devices in copies.items():
        assert set(devices) == set(LEAF_OF[cell]), cell
        for name, copy in devices.items():
            leaf, original = LEAF_OF[cell][name]
            assert copy == leaf_devices(leaf)[original], f"{cell} {name} differs from {leaf} {original}"
