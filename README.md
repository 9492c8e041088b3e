# yarrow-retain

yarrow-retain is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130 (sky130A). It is the always-on fault
log and configuration store of a power-management chip, and must write and read without error from 1.4 to
1.8 V and from -40 to 85 C on one 10 MHz clock. Each bit is a 10-transistor cell with a decoupled read port
whose leakage onto the read bitline does not depend on the stored data. A read is sensed single-ended by a
StrongARM latch per column against a shared reference from a 5-bit resistor-string DAC; one sense timer opens
every latch's sampling switches on the same edges. The macro sets that
reference itself after every reset: its logic writes a replica column with 1 and then 0, finds by successive
approximation the DAC code at which each read-back flips, and sets the code midway between them.

## Block diagram

```
                 clk rst_n sleep addr we re din          dout ready cal_code
                          |                                  ^
                 +--------v----------------------------------+--------+
                 | yarrow_ctrl (SystemVerilog)                          |
                 | access control, clock gate (acc), calibration engine |
                 +--+------+------+----------+---------+--------^------+
                    |acc   |a,rep |rd,wr     |d,drep   |code    |q,qr
  +-----------------v------v------v----------v---------v--------+------+
  | yarrow_core (transistors)                                           |
  |  rw_timer --> pchb, wlen_r, wlen_w, sae, wen                        |
  |  sense_timer (sae) --> son, sonb, tl, tlc to all 17 latches         |
  |  row_decoder --> rwl/rwlb/wwl x16, replica row, dummy row           |
  |  16 x column: 16 bitcell10t, rbl_precharge, write_driver, sense_latch|
  |  replica_column: 16 bitcell10t (15 crossed), write_driver_x16, latch|
  |  ref_string (64 x res_high_po) --> ref_tree (5-bit) --> vref        |
  +----------------------------------------------------------------------+
```

## Results

The last whole CI run, on a clean clone of commit 45e1325 (2026-12-25 from 08:50 UTC, 5,681 s), ended
SIGNOFF PASS for both configurations, with every figure below repeated to the last digit and the model,
logic and flow rows met. Figures from the schematic netlists, with the logic co-simulated, from the whole CI run on a clean clone of
2026-12-25 (`.ci/run`, 8 jobs, started 02:25 UTC, green); the run before it, from 00:20 UTC, gave the same
figures for every row it measured.
`signoff/pending` gives the reason for every row and part that is not met or not built yet, and
`doc/design_review.rst` the design review's findings with the runs that show them. Crossings of corners that
no row names, and the margin with the code found at the other end of supply and temperature, are in
`doc/crossings.rst`.

| row | limit | figure | corner | status | run |
|---|---|---|---|---|---|
| pattern_typical | 512 bits | 512 bits | tt | met | CI run |
| pattern | 512 bits | 512 bits | all five | met | CI run |
| ready | at most 40 clocks | 25 clocks | all five | met | CI run |
| read_access | at most 40 ns | 6.107 ns (sf_cold 5.325, fs_cold 4.867) | ss_cold (ss_cold, sf_cold, fs_cold) | met | CI run |
| read_margin | at least 40 mV | 126.1 mV, worst of 80 samples (tt 217.8, ss_cold 205.5, ff_hot 194.6, sf_cold 275.0) | fs_cold | met; no read flipped a cell (lowest stored 1 during a read 982 mV) | CI run |
| hold_snm | at least 200 mV | 411.0 mV, worst of 250 samples | sf_cold, 1.4 V, 85 C | met | CI run |
| standby_current | at most 3 uA | 1.337 uA (clock running; 1.154 uA stopped high, 1.195 uA stopped low) | ff_hot | met | CI run |
| supply_current | at most 100 uA | 61.16 uA | tt | met | CI run (the bench now starts from initial conditions; in the run before, its operating point made it time out) |
| pattern_1v2 (stretch) | 512 bits | 512 bits | tt, 1.2 V, 0 and 70 C | met | CI run |
| latch_offset (stretch) | at most 20 mV, 3 sigma | 3 sigma of 21.0 (sf_cold) to 80.1 mV (ff_hot) over 16 samples a corner | all five | missed | CI run |
| sense_core (drawn core, extracted) | 0 wrong decisions | 0 of 480, 16 samples a corner | all five | met; SIGNOFF PASS for `signoff/sense_core.toml` | CI run |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 failures in 18,529 checks, 0 unknown outputs | none (Icarus) | met | `signoff sim signoff/yarrow.toml logic` |
| flow_violations, setup and hold slack | 0; at least 0 ns | 0 violations; setup 0.420 and hold 0.160 ns slow, setup 3.750 and hold 0.124 ns fast | the flow's slow and fast Liberty corners | met | `signoff sim signoff/yarrow.toml flow` |
| model_code | within 1 LSB | 0 LSB at every corner (model codes 20, 20, 19, 19, 21 at tt, ss_cold, ff_hot, sf_cold, fs_cold) | all five | met | `signoff sim signoff/yarrow.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_cold`, 2026-12-25 08:44 UTC, model from schematic block runs |
| model_ber (stretch) | at most 1e-12 | 2.1e-80 at worst (fs_cold), an estimate: latch noise from .noise | all five | met | the same run |

Calibration measures the read swing: in the CI run's five macro runs the replica's 1 flips at codes 7 to 10
(cal_f1) and the code lands at 19 to 21 (`notes/sense_instant_tracking.md`). The decoder bench raised exactly
the addressed row at all five corners (wrong_rows 0). The CI run took 5,552 s (92.5 minutes): each macro run 45 to 47
minutes at the corners and 34 to 36 at 1.2 V against the 35-minute budget, margin at most 3.3 minutes a
sample, active 8.7 and standby 3.8 minutes. A macro run holds 3.8 GB and at most five fit at once, so the
whole run stays over its 75-minute budget (`ci_time`, `macro_memory`, `notes/ci_schedule.md`).

The drawn sense core signs off alone, but the benches still simulate its schematic. A whole CI run with the
extracted core in every bench (clean clone of commit 81a8f4f, 05:57 UTC) met pattern, ready, read access
(13.9 ns), read margin (84.4 mV in 79 of 80 samples) and standby, but missed supply_current with 112.9 uA,
since the drawn latch's 282 fF of wiring switches at every read (`notes/sense_core_extracted_in_margin.md`,
`sense_core_in_benches`).

The datasheet, `doc/datasheet.md`, gives the pins, timing and modes, the results with their sources and runs,
and the curves.

## Running it

You need the sign-off command `signoff` (the project's sign-off tool, installed on the design machines), the
SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE d_cosim, xschem, Verilator, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`), and Python with numpy, scipy,
matplotlib and pytest. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
pending list `signoff/pending`.

Run the macro bench at the typical corner and at the two 1.2 V points of its stretch row (about 35 minutes
with three runs at once, 3.8 GB each):

    make sim

Run the tests:

    python3 -m pytest -q tests

`make check` builds everything, runs `signoff run` on each configuration in `signoff/` and then the tests,
which is what `.ci/run` does on a clean clone. `make review` repeats the design review's runs, `make crossings`
and `make cross-margin` the runs of `doc/crossings.rst`, and `make layout` draws the sense core into
`build/layout/` (Magic; the GDS is never committed; plots in `doc/layout_*.png`).
`make flow` takes the logic through the stock OpenROAD flow (sky130_fd_sc_hd; it needs `FLOW_HOME`, the
flow folder of OpenROAD-flow-scripts), `make datasheet-plots BUILD=...` draws the datasheet's curves from a
CI run's build folder, and `make standby-temp` runs the standby bench over temperature for its curve.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics |
| `spice/` | SPICE levels above the leaves: column, replica column, row decoder, core |
| `rtl/` | yarrow_ctrl and its co-simulation top; `rtl/tb/` the Icarus benches |
| `flow/` | the logic through the stock OpenROAD flow: settings, constraints, driver |
| `benches/` | ngspice benches and the bench sequencer |
| `yarrow/` | measurement scripts (Python) |
| `signoff/` | sign-off configuration, the specification's limits, the pending list |
| `doc/` | datasheet, design review, crossings |
| `notes/` | design failures met on the way, with cause and fix |
