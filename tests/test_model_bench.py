"""Model bench measurements: known reads, the transistors' searches, the deck logs, bad input."""

from pathlib import Path

import numpy as np
import pytest

from yarrow import model, model_bench
from yarrow.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.4
STEP = 0.05e-9
PERIOD = 100e-9


def edge(time, at, width=0.5e-9):
    return np.clip((time - at) / width + 0.5, 0, 1)


def write_table(path, time, columns):
    table = np.empty((time.size, 2 * len(columns)))
    table[:, 0::2] = time[:, None]
    table[:, 1::2] = np.column_stack(columns)
    np.savetxt(path, table)


# --- block run ---

# reads as READS orders them: (start, read current, idle current onto the line, capacitance)
BLOCK_READS = ((50e-9, 5e-6, 60e-9, 48e-15), (250e-9, 0.0, 40e-9, 48e-15), (350e-9, 3e-6, 50e-9, 52e-15),
               (450e-9, 4e-6, 50e-9, 52e-15), (650e-9, 0.0, 45e-9, 52e-15))
WORDLINE_DELAY = 3e-9
SENSE_DELAY = 4.5e-9


def block_run(path):
    """A block run whose bitlines fall at (I - 15 I_leak) / C from the wordline's crossing to the sense instant and
    are held there; the idle cell's current is negative (it feeds the line)."""
    time = np.arange(0, 750e-9, STEP)
    waves = {name: np.zeros(time.size) for name in model_bench.READ_SIGNALS}
    waves["vdd"][:] = SUPPLY
    waves["rbl_replica"][:] = SUPPLY
    waves["rbl_column"][:] = SUPPLY
    for (line, _), (start, current, leak, capacitance) in zip(model_bench.READS, BLOCK_READS):
        rise, sense = start + WORDLINE_DELAY, start + WORDLINE_DELAY + SENSE_DELAY
        waves[model_bench.WORDLINES[line]] += SUPPLY * (edge(time, rise) - edge(time, start + 45e-9))
        waves["sae"] += SUPPLY * (edge(time, sense) - edge(time, start + 45e-9))
        inside = (time > rise) & (time < start + 60e-9)
        waves[f"i_{line}_cell"][inside] = current
        waves[f"i_{line}_idle"][inside] = -leak
        slope = (current - 15 * leak) / capacitance
        waves[f"rbl_{line}"][inside] = SUPPLY - slope * (np.minimum(time[inside], sense + 1e-9) - rise)
    write_table(path, time, [waves[name] for name in model_bench.READ_SIGNALS])


def test_block_run_known_reads(tmp_path):
    print("model bench: four reads with known currents, crossings and slopes")
    block_run(tmp_path / "model_read.dat")
    reads = model_bench.block_reads(*model_bench.read_block_run(tmp_path / "model_read.dat"))
    assert sorted(reads, key=str) == sorted([("replica", 1), ("replica", 0), ("column", 1), ("column", 0)], key=str)
    for (line, bit), (start, current, leak, capacitance) in zip(model_bench.READS, BLOCK_READS):
        if bit is None:
            continue
        found, level = reads[(line, bit)]
        assert found.t_wl == pytest.approx(start + WORDLINE_DELAY, abs=0.01e-9)
        assert found.t_sae == pytest.approx(start + WORDLINE_DELAY + SENSE_DELAY, abs=0.01e-9)
        assert found.i_cell == pytest.approx(current, rel=0.02, abs=1e-9)
        assert found.i_leak == pytest.approx(leak, rel=0.02)
        assert found.v_start == pytest.approx(SUPPLY, abs=1e-3)
        swing = (current - 15 * leak) * SENSE_DELAY / capacitance
        assert level == pytest.approx(SUPPLY - swing, abs=2e-3)
    # the replica's 1: 5 uA less 15 x 60 nA over 4.5 ns on 48 fF, a swing of 384 mV
    assert reads[("replica", 1)][1] == pytest.approx(SUPPLY - 0.384375, abs=2e-3)


def test_block_run_read_of_the_wrong_line_fails(tmp_path):
    block_run(tmp_path / "model_read.dat")
    time, waves = model_bench.read_block_run(tmp_path / "model_read.dat")
    # the first read raises the array's wordline instead of the replica's
    waves["rwl"], waves["rwl_rep"] = waves["rwl_rep"].copy(), waves["rwl"].copy()
    with pytest.raises(MeasurementError, match="not a read of the replica"):
        model_bench.block_reads(time, waves)


def test_block_run_garbled_and_missing_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.read_block_run(CASES / "model_read_garbled.dat")
    with pytest.raises(MeasurementError):
        model_bench.read_block_run(tmp_path / "absent.dat")


# --- transistors' calibration ---

def calibration_run(path, threshold_one, threshold_zero, final=None):
    """The logic's sequence on a replica whose read-back is 1 from threshold_one up (cell at 1) and from
    threshold_zero up (cell at 0): a write, the first search, a write, the second search, then the code."""
    accesses = []
    for threshold in (threshold_one, threshold_zero):
        asked = []
        model.search(lambda code: asked.append(code) or code >= threshold)
        accesses += [("write", 16)] + [("read", code) for code in asked]
    cycles = 4 + 2 * len(accesses) + 3
    time = np.arange(0, cycles * PERIOD, STEP)
    waves = {name: np.zeros(time.size) for name in model_bench.CAL_SIGNALS}
    waves["vdd"][:] = SUPPLY
    for cycle in range(cycles):
        waves["clk"] += SUPPLY * (edge(time, 50e-9 + cycle * PERIOD) - edge(time, 100e-9 + cycle * PERIOD))
    codes = np.zeros(time.size, dtype=int)
    search = 0
    for number, (kind, code) in enumerate(accesses):
        start = 50e-9 + (3 + 2 * number) * PERIOD
        acc = edge(time, start + 1e-9) - edge(time, start + 50e-9)
        waves["acc"] += SUPPLY * acc
        waves["rep"] += SUPPLY * (edge(time, start + 0.5e-9) - edge(time, start + PERIOD))
        codes[time > start - PERIOD] = code
        if kind == "write":
            waves["wr"] += SUPPLY * (edge(time, start + 0.5e-9) - edge(time, start + PERIOD))
            search += 1
            continue
        waves["rd"] += SUPPLY * (edge(time, start + 0.5e-9) - edge(time, start + PERIOD))
        waves["rwl_rep"] += SUPPLY * (edge(time, start + 8e-9) - edge(time, start + 45e-9))
        waves["sae"] += SUPPLY * (edge(time, start + 12e-9) - edge(time, start + 50e-9))
        one = code >= (threshold_one if search == 1 else threshold_zero)
        decided = time > start + 16e-9
        waves["qr"][decided] = SUPPLY if one else 0.0
    found = model.calibrated_code(threshold_one, threshold_zero) if final is None else final
    codes[time > 50e-9 + (3 + 2 * len(accesses)) * PERIOD] = found
    for bit in range(model.CODE_BITS):
        waves[f"c{bit}"] = SUPPLY * ((codes >> bit) & 1)
    waves["rbl"][:] = SUPPLY
    waves["vref"][:] = SUPPLY * 0.75
    write_table(path, time, [waves[name] for name in model_bench.CAL_SIGNALS])


@pytest.mark.parametrize("f1, f0", [(9, 32), (0, 32), (1, 29), (31, 32)])
def test_calibration_known_searches(tmp_path, f1, f0):
    print(f"model bench: the logic's two searches on a replica flipping at {f1} and {f0}")
    calibration_run(tmp_path / "model_cal.dat", f1, f0)
    found = model_bench.transistor_calibration(*model_bench.read_calibration_run(tmp_path / "model_cal.dat"))
    assert (found["f1"], found["f0"], found["code"]) == (f1, f0, model.calibrated_code(f1, f0))


def test_calibration_code_against_the_searches_fails(tmp_path):
    calibration_run(tmp_path / "model_cal.dat", 9, 32, final=21)
    with pytest.raises(MeasurementError, match="code lines hold 21"):
        model_bench.transistor_calibration(*model_bench.read_calibration_run(tmp_path / "model_cal.dat"))


def test_calibration_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.read_calibration_run(tmp_path / "absent.dat")


# --- deck logs ---

def latch_log(offsets=None, noise="7.5e-04", falling_rate=-4.3e7):
    """The latch deck's lines: offsets 5 to 9 mV by code with the lines still, and 0.3 ns x the rate more with
    them falling at code 18."""
    lines = []
    for falling, code, reference in ((0, 6, 0.83125), (0, 30, 1.35625), (0, 18, 1.09375), (1, 18, 1.09375)):
        for latch in range(1, 9):
            value = (offsets or {}).get((falling, code, latch), 0.004 + 0.001 * code / 6)
            if falling:
                value += 0.3e-9 * -falling_rate
            rate = falling_rate if falling else 2e6
            lines.append(f"offset {falling} {code} {reference} {latch} {value} 0.001 {rate}")
    lines.append(f"noise {noise}")
    return "\n".join(["Circuit: model bench", *lines, "Total elapsed time 3 s"]) + "\n"


def test_latch_log_known_values():
    print("model bench: offsets 5 to 9 mV by code, 0.3 ns of sampling delay, noise 0.75 mV")
    spread = {(falling, code, latch): 0.004 + 0.001 * code / 6 + 0.01 * (latch - 4.5)
              for falling, code in ((0, 6), (0, 18), (0, 30), (1, 18)) for latch in range(1, 9)}
    text = latch_log(spread)
    latch = model_bench.latch_from(model_bench.offsets_from(text), model_bench.noise_from(text))
    assert latch.offset(0.83125) == pytest.approx(0.005)
    assert latch.offset(1.35625) == pytest.approx(0.009)
    # offsets 10 mV apart over eight latches: sample sigma of 10 mV x sqrt(6)
    assert latch.offset_sigma == pytest.approx(0.01 * np.sqrt(6), rel=1e-9)
    assert latch.noise_sigma == pytest.approx(7.5e-4)
    assert latch.sampling_delay == pytest.approx(0.3e-9, rel=1e-6)


def test_taps_known_values():
    text = "\n".join(f"tap {k} {0.7 + k * 0.021875 + 0.002:.6f}" for k in range(32))
    assert model_bench.taps_from(text)[31] == pytest.approx(0.7 + 31 * 0.021875 + 0.002)
    with pytest.raises(MeasurementError):
        model_bench.taps_from(text.replace("tap 17 ", "tap seventeen "))


@pytest.mark.parametrize("offsets, match", [({(0, 18, 3): 0.1275}, "search's end"),
                                            ({(0, 30, 5): float("nan")}, "wide")])
def test_latch_log_unfinished_search_fails(offsets, match):
    with pytest.raises(MeasurementError, match=match):
        model_bench.offsets_from(latch_log(offsets))


def test_latch_log_still_line_that_moves_fails():
    with pytest.raises(MeasurementError, match="moved"):
        model_bench.offsets_from(latch_log(falling_rate=-1e7))


def test_latch_log_missing_lines_fail():
    text = latch_log()
    with pytest.raises(MeasurementError):
        model_bench.offsets_from(text.replace("offset 0 30 1.35625 8 ", "offset 0 30 1.35625 8x "))
    with pytest.raises(MeasurementError):
        model_bench.noise_from(text.replace("noise 7.5e-04", "noise -1"))


def test_capacitance_table_known_sum():
    print("model bench: parts of 5, 1, 3 and 12 fF with a 13 fF wire make a 48 fF bitline")
    rows = [f"capacitance {0.7 + k * 0.0875} 5e-15 1e-15 3e-15 12e-15" for k in range(9)]
    table = model_bench.capacitance_table("\n".join(rows))
    capacitance = model_bench.bitline_capacitance(table, 13e-15)
    assert capacitance.mean(0.9, 1.4) == pytest.approx(48e-15)
    with pytest.raises(MeasurementError):
        model_bench.capacitance_table("\n".join(rows[:8]))
    with pytest.raises(MeasurementError):
        model_bench.capacitance_table("\n".join(rows).replace("12e-15", "-12e-15"))


def test_wire_and_spice_numbers(tmp_path):
    assert model_bench.spice_number("13f") == pytest.approx(13e-15)
    assert model_bench.spice_number("2.1meg") == pytest.approx(2.1e6)
    column = tmp_path / "column.sp"
    column.write_text(".subckt column rbl vss\ncwire_rbl rbl vss 13f\n.ends\n")
    assert model_bench.wire_capacitance(column) == pytest.approx(13e-15)
    column.write_text(".subckt column rbl vss\n.ends\n")
    with pytest.raises(MeasurementError):
        model_bench.wire_capacitance(column)


def test_ngspice_log_errors_fail(tmp_path):
    log = tmp_path / "read.log"
    log.write_text("Circuit: model\nError: unknown subckt: xrows\nTotal elapsed time 1 s\n")
    with pytest.raises(MeasurementError, match="unknown subckt"):
        model_bench.check_log(log)
    log.write_text("Circuit: model\nTimestep too small; time = 1e-9\n")
    with pytest.raises(MeasurementError):
        model_bench.check_log(log)
    log.write_text("Circuit: model\ntap 0 0.7\n")
    assert "tap 0" in model_bench.check_log(log)


def test_mismatch_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    switched = model_bench.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in switched and ".option seed=7" in switched
    assert ".param MC_PR_SWITCH=0" in switched
    with pytest.raises(MeasurementError):
        model_bench.mismatch_header(switched, 7)
