"""Model bench: the block runs at one corner, the read-path model fed from them, and the transistors' calibration."""

import math
import os
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from yarrow import model
from yarrow.access import crossings
from yarrow.idd import window_average
from yarrow.margin import level_at
from yarrow.wrdata import MeasurementError, load

DECKS = Path("benches/model")
# each deck's time-out on one core, in seconds
DECK_SECONDS = {"operating": 180, "latch": 420, "read": 420, "cal": 600}
# The latch deck holds eight latches, each its own mismatch draw, so one run of one seed gives eight offset
# samples: enough for a sigma to about 25% (chi-square, 7 degrees of freedom), at one deck's cost. Their mean
# stands for the systematic offset, to about sigma / sqrt(8).
MISMATCH_SEED = 7
LATCHES = 8
OFFSET_CODES = (6, 18, 30)
# the code at which the latch's sampling delay is found, and the ramp's rate there (V/s, falling): near the codes
# where calibration's f1 lands, since the delay depends on the level through the switches' conductance
DELAY_CODE = 18
RAMP_RATE = 0.05e9
# the latch deck's search: -128 to +128 mV in eight halvings, 1 mV wide at the end
OFFSET_RANGE = 0.128
OFFSET_WIDTH = 0.256 / 2 ** 8
CAPACITANCE_LEVELS = 9

# the block run's columns (benches/model/read.sp), each after its own time column
READ_SIGNALS = ("vdd", "sae", "rwl", "rwl_rep", "rbl_replica", "rbl_column",
                "i_replica_cell", "i_replica_idle", "i_column_cell", "i_column_idle")
# its reads, in order: (bitline, stored bit); the first read of 0xFFFF follows a write and is not used
READS = (("replica", 1), ("replica", 0), ("column", None), ("column", 1), ("column", 0))
WORDLINES = {"replica": "rwl_rep", "column": "rwl"}
# the calibration run's columns (benches/model/cal.sp)
CAL_SIGNALS = ("vdd", "clk", "acc", "rep", "rd", "wr", "sae", "qr", "c0", "c1", "c2", "c3", "c4", "rwl_rep",
               "rbl", "vref")
# the logic's lines are read this long after acc rises, and qr this long before the edge that samples it
LINES_SETTLED = 5e-9
BEFORE_EDGE = 2e-9

# lines of an ngspice log that make its results worthless
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|no such vector|Undefined parameter|Unable to open|"
                           r"Can't evaluate|is not a valid .* line|failed!", re.M)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def spice_number(text):
    """A SPICE number with its scale suffix (13f, 2.1meg)."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def wire_capacitance(path):
    """The read bitline's wire estimate in a column's SPICE level (its cwire_rbl)."""
    found = re.findall(r"(?im)^cwire_rbl\s+rbl\s+\S+\s+(\S+)", Path(path).read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path}: expected one cwire_rbl, found {len(found)}")
    return spice_number(found[0])


# --- block run: four reads ---

def read_block_run(path):
    time, values = load(path, len(READ_SIGNALS))
    return time, {name: values[:, n] for n, name in enumerate(READ_SIGNALS)}


def mean_between(time, signal, start, stop):
    return window_average(time, signal, start, stop)


def block_reads(time, waves):
    """{(bitline, bit): (model.Read, level at the sense instant)} of the block run's reads."""
    half = float(np.median(waves["vdd"])) / 2
    senses = crossings(time, waves["sae"], half, rising=True)
    if senses.size != len(READS):
        raise MeasurementError(f"expected {len(READS)} sense instants in the block run, found {senses.size}")
    found = {}
    for instant, (line, bit) in zip(senses, READS):
        wordline = waves[WORDLINES[line]]
        other = waves[WORDLINES["column" if line == "replica" else "replica"]]
        if np.interp(instant, time, wordline) < half or np.interp(instant, time, other) > half:
            raise MeasurementError(f"the read at {instant * 1e9:.1f} ns is not a read of the {line} alone")
        rises = crossings(time, wordline, half, rising=True)
        rises = rises[rises < instant]
        if rises.size == 0:
            raise MeasurementError(f"no wordline rise before the sense instant {instant * 1e9:.1f} ns")
        start = float(rises[-1])
        cell = mean_between(time, waves[f"i_{line}_cell"], start, instant)
        # the idle cell's read port feeds the line, so its drain current is negative
        leak = -mean_between(time, waves[f"i_{line}_idle"], start, instant)
        if bit is None:
            continue
        if bit == 1 and cell <= 0:
            raise MeasurementError(f"the {line}'s read current is {cell:.3g} A in a read of 1")
        found[(line, bit)] = (model.Read(cell, leak, start, float(instant),
                                         float(np.interp(start, time, waves[f"rbl_{line}"]))),
                              level_at(time, waves[f"rbl_{line}"], instant))
    return found


# --- block run: capacitance of the bitline's parts ---

def capacitance_table(text):
    """[(level, selected, idle, precharge, latch)] from the cbl deck's log."""
    rows = [tuple(float(word) for word in line.split()[1:])
            for line in text.splitlines() if line.startswith("capacitance ")]
    if len(rows) != CAPACITANCE_LEVELS or any(len(row) != 5 for row in rows):
        raise MeasurementError(f"expected {CAPACITANCE_LEVELS} capacitance rows of 5 numbers, found {rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0) or np.any(table[:, 1:] > 1e-12):
        raise MeasurementError(f"a part's capacitance is not between 0 and 1 pF: {table}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError("the capacitance levels do not rise")
    return table


def bitline_capacitance(table, wire):
    """C(v) = C_selected + 15 C_idle + C_precharge + C_latch + C_wire."""
    levels, selected, idle, precharge, latch = table.T
    return model.Capacitance(levels, selected + model.IDLE_CELLS * idle + precharge + latch + wire)


# --- block run: taps, latch offset and noise ---

def taps_from(text):
    found = {int(k): float(v) for k, v in re.findall(r"(?m)^tap (\d+) (\S+)\s*$", text)}
    if sorted(found) != list(range(model.CODES)):
        raise MeasurementError(f"expected taps 0 to {model.CODE_TOP}, found {sorted(found)}")
    return np.array([found[k] for k in range(model.CODES)])


def offsets_from(text):
    """{(falling, code): (reference level, [offset of each latch], [line's rate at the sense instant])} from the
    latch deck's log: offsets at OFFSET_CODES with the lines still, and at DELAY_CODE with the lines falling."""
    rows = re.findall(r"(?m)^offset ([01]) (\d+) (\S+) (\d+) (\S+) (\S+) (\S+)\s*$", text)
    found = {}
    for falling, code, reference, latch, value, width, rate in rows:
        value, width = float(value), float(width)
        if not math.isfinite(value) or not width <= 1.01 * OFFSET_WIDTH:
            raise MeasurementError(f"latch {latch} at code {code}: the search ended {width * 1e3:.2f} mV wide")
        if abs(value) > OFFSET_RANGE - OFFSET_WIDTH:
            raise MeasurementError(f"latch {latch} at code {code}: offset {value * 1e3:.1f} mV at the search's end")
        entry = found.setdefault((int(falling), int(code)), (float(reference), [], []))
        entry[1].append(value)
        entry[2].append(float(rate))
    wanted = [(0, code) for code in OFFSET_CODES] + [(1, DELAY_CODE)]
    if sorted(found) != sorted(wanted) or any(len(values) != LATCHES for _, values, _ in found.values()):
        raise MeasurementError(f"expected {LATCHES} offsets at each of {wanted} (falling, code), found {sorted(found)}")
    for (falling, code), (_, _, rates) in found.items():
        expected = -RAMP_RATE if falling else 0.0
        if max(abs(rate - expected) for rate in rates) > 0.3 * RAMP_RATE:
            raise MeasurementError(f"code {code}: the lines moved at {min(rates):.3g} to {max(rates):.3g} V/s at the "
                                   f"sense instant, not {expected:.3g}")
    return found


def noise_from(text):
    found = re.findall(r"(?m)^noise (\S+)\s*$", text)
    if len(found) != 1 or not math.isfinite(float(found[0])) or float(found[0]) <= 0:
        raise MeasurementError(f"expected one positive noise total, found {found}")
    return float(found[0])


def latch_from(offsets, noise):
    """The model's latch: at each code the mean offset of the samples against the reference level, the spread of
    the samples about it (pooled over the codes), the noise from .noise, and the sampling delay: each latch's
    offset with the line falling less its offset with the line still, over the line's rate."""
    codes = sorted(OFFSET_CODES, key=lambda code: offsets[(0, code)][0])
    levels = np.array([offsets[(0, code)][0] for code in codes])
    means = np.array([float(np.mean(offsets[(0, code)][1])) for code in codes])
    variance = np.mean([np.var(offsets[(0, code)][1], ddof=1) for code in codes])
    still, falling = np.array(offsets[(0, DELAY_CODE)][1]), np.array(offsets[(1, DELAY_CODE)][1])
    delay = float(np.mean((falling - still) / -np.array(offsets[(1, DELAY_CODE)][2])))
    return model.Latch(levels, means, float(np.sqrt(variance)), noise, delay)


# --- transistors' calibration ---

def read_calibration_run(path):
    time, values = load(path, len(CAL_SIGNALS))
    return time, {name: values[:, n] for n, name in enumerate(CAL_SIGNALS)}


def code_at(time, waves, instant, half):
    return sum((np.interp(instant, time, waves[f"c{bit}"]) > half) << bit for bit in range(model.CODE_BITS))


def found_by_search(reads):
    """f as the logic keeps it: 1 + the highest code read back 0, or 0 when none was."""
    zeros = [code for code, one in reads if not one]
    return max(zeros) + 1 if zeros else 0


def transistor_calibration(time, waves):
    """The calibration's reads, f1, f0 and code as the logic found them on the transistors."""
    half = float(np.median(waves["vdd"])) / 2
    edges = crossings(time, waves["clk"], half, rising=True)
    writes = [start for start in crossings(time, waves["acc"], half, rising=True)
              if all(np.interp(start + LINES_SETTLED, time, waves[line]) > half for line in ("wr", "rep"))]
    if len(writes) != 2:
        raise MeasurementError(f"expected two replica writes (1, then 0), found {len(writes)}")
    searches = ([], [])
    for instant in crossings(time, waves["sae"], half, rising=True):
        if np.interp(instant, time, waves["rwl_rep"]) < half:
            continue
        later = edges[edges > instant]
        if later.size == 0:
            raise MeasurementError(f"the run ends before the read at {instant * 1e9:.1f} ns is sampled")
        one = bool(np.interp(later[0] - BEFORE_EDGE, time, waves["qr"]) > half)
        read = (code_at(time, waves, instant, half), one, level_at(time, waves["rbl"], instant),
                level_at(time, waves["vref"], instant))
        if writes[0] < instant < writes[1]:
            searches[0].append(read)
        elif instant > writes[1]:
            searches[1].append(read)
    for number, reads in enumerate(searches):
        if len(reads) not in (model.CODE_BITS, model.CODE_BITS + 1):
            raise MeasurementError(f"search {number + 1} made {len(reads)} reads, not 5 or 6")
    f1, f0 = (found_by_search([(code, one) for code, one, _, _ in reads]) for reads in searches)
    code = code_at(time, waves, time[-1] - LINES_SETTLED, half)
    if code != model.calibrated_code(f1, f0):
        raise MeasurementError(f"the code lines hold {code} after calibration, but f1 {f1} and f0 {f0} give "
                               f"{model.calibrated_code(f1, f0)}")
    return {"f1": f1, "f0": f0, "code": code, "searches": searches}


# --- running the decks ---

def check_log(log):
    text = log.read_text(errors="replace")
    errors = NGSPICE_ERROR.findall(text)
    if errors:
        lines = [line for line in text.splitlines() if NGSPICE_ERROR.search(line)]
        raise MeasurementError(f"{log}: {lines[:3]}")
    return text


def run_deck(name, folder, root):
    """Run benches/model/NAME.sp in folder (where header.spice and cells.spice lie); returns its log text."""
    deck = folder / f"{name}.sp"
    shutil.copyfile(root / DECKS / f"{name.split('_')[0]}.sp", deck)
    log = folder / f"{name}.log"
    started = clock.monotonic()
    say(f"{name}: ngspice in {folder}")
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=DECK_SECONDS[name.split("_")[0]])
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{name}: ngspice ran past {DECK_SECONDS[name.split('_')[0]]} s") from None
    text = check_log(log)
    if done.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    say(f"{name}: {clock.monotonic() - started:.0f} s")
    return text


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    if text.count(".param MC_MM_SWITCH=0") != 1 or len(re.findall(r"(?m)^\.option seed=\S+", text)) != 1:
        raise MeasurementError("the header has no single MC_MM_SWITCH=0 and seed option: the model bench runs "
                               "without mismatch samples")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"(?m)^\.option seed=\S+", f".option seed={seed}", text)


def prepare(folder, root):
    """The run folder's includes: the corner's header and cells (signoff writes both there), the margin bench's
    logic with its library's path made whole, and a subfolder whose header switches the kit's mismatch on."""
    header_file, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    header = header_file.read_text()
    for name, source in (("header.spice", header_file), ("cells.spice", netlist)):
        if not (folder / name).exists() or (folder / name).resolve() != source.resolve():
            shutil.copyfile(source, folder / name)
    library = root / "build/margin_cosim/margin_cosim.so"
    if not library.exists():
        raise MeasurementError(f"{library} is missing: run make all")
    logic = (root / "benches/margin_logic.sp").read_text().replace("$ROOT", str(root))
    (folder / "model_logic.sp").write_text(logic)
    mismatch = folder / "mismatch"
    mismatch.mkdir(exist_ok=True)
    (mismatch / "header.spice").write_text(mismatch_header(header, MISMATCH_SEED))
    shutil.copyfile(folder / "cells.spice", mismatch / "cells.spice")
    return mismatch


def main(argv=None):
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        mismatch_folder = prepare(folder, root)

        # taps and bitline capacitance, latch offset and noise, the four reads, then the transistors' calibration
        operating = run_deck("operating", folder, root)
        taps = taps_from(operating)
        table = capacitance_table(operating)
        wire = wire_capacitance(root / "spice/column.sp")
        if wire != wire_capacitance(root / "spice/replica_column.sp"):
            raise MeasurementError("the replica's and column 0's bitline wires differ; the model takes one C_bl")
        capacitance = bitline_capacitance(table, wire)
        latch_log = run_deck("latch", mismatch_folder, root)
        latch = latch_from(offsets_from(latch_log), noise_from(latch_log))
        run_deck("read", folder, root)
        reads = block_reads(*read_block_run(folder / "model_read.dat"))
        run_deck("cal", folder, root)
        transistors = transistor_calibration(*read_calibration_run(folder / "model_cal.dat"))

        predicted = model.predict(vdd, taps, reads[("replica", 1)][0], reads[("replica", 0)][0],
                                  reads[("column", 1)][0], reads[("column", 0)][0], capacitance, latch)
    except (MeasurementError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    replica_one = reads[("replica", 1)][0]
    transistor_low = [level for _, _, level, _ in transistors["searches"][0]]
    transistor_high = [level for _, _, level, _ in transistors["searches"][1]]
    figures = {
        "code_error_lsb": abs(predicted["code"] - transistors["code"]),
        "ber": predicted["ber"],
        "ber_log10": predicted["ber_log10"],
        "model_code": predicted["code"], "transistor_code": transistors["code"],
        "model_f1": predicted["f1"], "transistor_f1": transistors["f1"],
        "model_f0": predicted["f0"], "transistor_f0": transistors["f0"],
        "model_replica_v_lo_mv": predicted["replica_v_lo"] * 1e3,
        "model_replica_taken_mv": predicted["replica_taken"] * 1e3,
        "block_replica_v_lo_mv": reads[("replica", 1)][1] * 1e3,
        "transistor_replica_v_lo_mv": float(np.mean(transistor_low)) * 1e3,
        "model_replica_v_hi_mv": predicted["replica_v_hi"] * 1e3,
        "transistor_replica_v_hi_mv": float(np.mean(transistor_high)) * 1e3,
        "model_column_v_lo_mv": predicted["column_v_lo"] * 1e3,
        "block_column_v_lo_mv": reads[("column", 1)][1] * 1e3,
        "model_column_v_hi_mv": predicted["column_v_hi"] * 1e3,
        "block_column_v_hi_mv": reads[("column", 0)][1] * 1e3,
        "i_read_ua": replica_one.i_cell * 1e6, "i_leak_na": replica_one.i_leak * 1e9,
        "column_i_read_ua": reads[("column", 1)][0].i_cell * 1e6,
        "c_bl_ff": predicted["c_bl_replica"] * 1e15,
        "sense_window_ns": (replica_one.t_sae - replica_one.t_wl) * 1e9,
        "inl_lsb": predicted["inl_lsb"],
        "latch_offset_mv": latch.offset(predicted["v_ref"]) * 1e3,
        "latch_offset_sigma_mv": latch.offset_sigma * 1e3,
        "latch_noise_estimate_mv": latch.noise_sigma * 1e3,
        "latch_sampling_delay_ns": latch.sampling_delay * 1e9,
        "bitline_start_mv": replica_one.v_start * 1e3,
        "model_margin_mv": predicted["margin"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
