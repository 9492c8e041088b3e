"""Synthetic run folders for tests/test_datasheet.py; rerun to write tests/cases/datasheet_build and datasheet_taps.dat."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BUILD = HERE / "datasheet_build"
MARGIN = BUILD / "signoff" / "yarrow" / "spec" / "margin"
STANDBY = BUILD / "standby-temp" / "spec" / "standby"

# the margin bench's columns after their time columns (yarrow.margin.SIGNALS)
SIGNALS = ("vdd", "sae", "rbl", "vref", "q", "gate_n", "gate_p", "rwl", "cell0", "cells1to14", "cell15", "rbl_rep",
           "rwl_rep", "replica", "clk")
# reads of the row: 0xFFFF at 100 ns, 0x8000 at 300 ns; the wordline rises 2 ns into the cycle, sae 7 ns
READS = (100e-9, 300e-9)
SENSE = 7e-9
SLEW = 0.1e9

# corner: supply, V_lo, V_hi, vref; each sample's margin_mv in post.log; the worst sample holds margin.dat
MARGIN_CASES = {
    "tt": (1.8, 1.30, 1.76, 1.45, {1: 240.0, 2: 180.0}),
    "fs_cold": (1.4, 0.95, 1.39, 1.08, {1: 120.0, 2: 150.0}),
}
# temperature: mean core current in A while running, stopped low, stopped high
STANDBY_CASES = {-40.0: (0.20e-6, 0.15e-6, 0.10e-6), 85.0: (1.30e-6, 1.20e-6, 1.10e-6)}

CELLS = """* The cells of a synthetic run
* ref_string, extracted by Magic
.subckt ref_string en vdd vss
.ends
* sense_latch, extracted by Magic
.subckt sense_latch inp inn sae q vdd vss
.ends
* bitcell10t
.subckt bitcell10t wbl wblb wwl rbl rwl rwlb vdd vss
.ends
"""


def ramp(time, at, width=0.5e-9):
    return np.clip((time - at) / width + 0.5, 0, 1)


def margin_table(supply, v_lo, v_hi, vref):
    fine = np.concatenate([np.arange(start - 6e-9, start + 12e-9, 0.25e-9) for start in READS])
    time = np.unique(np.round(np.concatenate([np.arange(0, 400e-9, 5e-9), fine]), 15))
    waves = {name: np.zeros(time.size) for name in SIGNALS}
    waves["vdd"][:] = supply
    waves["vref"][:] = vref
    waves["gate_p"][:] = supply
    waves["rbl"][:] = supply
    waves["rbl_rep"][:] = supply
    for start, level in zip(READS, (v_lo, v_hi)):
        waves["rwl"] += supply * (ramp(time, start + 2e-9) - ramp(time, start + 50e-9))
        waves["sae"] += supply * (ramp(time, start + SENSE) - ramp(time, start + 50e-9))
        inside = (time >= start + 2e-9) & (time < start + 60e-9)
        # a read of 1 falls at SLEW through V_lo at the sense instant; a read of 0 sits at V_hi
        slope = SLEW if level < vref else 0.0
        waves["rbl"][inside] = np.minimum(supply, level - slope * (time[inside] - start - SENSE))
        waves["q"][time > start + SENSE + 1e-9] = supply if level < vref else 0.0
    stored = np.where(time < 280e-9, supply, 0.0)
    waves["cell0"], waves["cells1to14"], waves["cell15"] = stored, stored, np.full(time.size, supply)
    return np.column_stack([part for name in SIGNALS for part in (time, waves[name])])


def standby_table(currents, supply=1.8):
    time = np.unique(np.round(np.concatenate([np.arange(0, 2.0e-6, 25e-9), np.arange(2.0e-6, 5.2e-6, 100e-9),
                                              [3.59e-6, 3.61e-6]]), 15))
    running = ((time - 50e-9) % 100e-9 < 50e-9) & (time >= 50e-9) & (time < 2.0e-6)
    clock = np.where(running | (time >= 3.6e-6), supply, 0.0)
    current = np.select([time < 2.0e-6, time < 3.6e-6], currents[:2], currents[2])
    # the source's current flows into its positive node: the core's draw is negative
    columns = (np.full(time.size, supply), clock, np.zeros(time.size), np.zeros(time.size), -current)
    return np.column_stack([part for column in columns for part in (time, column)])


def write_margin():
    for corner, (supply, v_lo, v_hi, vref, samples) in MARGIN_CASES.items():
        worst = min(samples, key=samples.get)
        for sample, value in samples.items():
            folder = MARGIN / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(CELLS)
            (folder / "post.log").write_text(f"margin: reading margin.dat\nmargin_mv = {value:.3f}\n"
                                             f"latch_offset_mv = 1.000\n")
            if sample == worst:
                np.savetxt(folder / "margin.dat", margin_table(supply, v_lo, v_hi, vref), fmt="%.7g",
                           header=f"synthetic margin run: V_lo {v_lo} V, V_hi {v_hi} V, vref {vref} V")


def write_standby():
    for temp, currents in STANDBY_CASES.items():
        folder = STANDBY / f"ff_hot_temp_{temp}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(CELLS)
        np.savetxt(folder / "standby.dat", standby_table(currents), fmt="%.7g",
                   header=f"synthetic standby run at {temp} C: " + ", ".join(f"{c * 1e6:.2f} uA" for c in currents))


def write_taps():
    # the ideal taps VDD/2 + k VDD/64 at 1.8 V, code 16 half an LSB high and code 5 a quarter low
    lsb = 1.8 / 64
    volts = 0.9 + lsb * np.arange(32)
    volts[16] += 0.5 * lsb
    volts[5] -= 0.25 * lsb
    np.savetxt(HERE / "datasheet_taps.dat", np.column_stack([np.arange(32), volts]), fmt=("%d", "%.7f"),
               header="synthetic tap voltages: code, volts; INL +0.5 LSB at code 16, -0.25 LSB at code 5")


if __name__ == "__main__":
    write_margin()
    write_standby()
    write_taps()
    print(f"wrote {BUILD} and {HERE / 'datasheet_taps.dat'}")
