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

Every bench simulates the four drawn cells of the sense core (string, tree, precharge, latch) extracted from
their layouts, capacitance only; the rest of the core is simulated from its schematics, and the logic is
co-simulated as RTL. Every figure below is from the whole CI run on a clean clone of commit 9080276
(`.ci/run`, 2026-12-26 from 11:52 UTC, 8 jobs, 7,098 s), which ended SIGNOFF PASS for both configurations.
`signoff/pending` gives the reason for every row and part that is not met or not built yet, and
`doc/design_review.rst` the design review's findings with the runs that show them. The crossings of corners
that no row names, and the margin with the code found at the other end of supply and temperature, in
`doc/crossings.rst`, were run on the design before the shared sense timing and the redrawn latch.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| pattern_typical | 512 bits | 512 bits | tt | met |
| pattern | 512 bits | 512 bits | all five | met |
| ready | at most 40 clocks | 25 clocks | all five | met |
| read_access | at most 40 ns | 7.432 ns (sf_cold 6.563, fs_cold 5.795; tt 3.606) | ss_cold | met |
| read_margin | at least 40 mV | 137.8 mV, worst of 80 samples (least at tt 210.1, ss_cold 193.8, ff_hot 211.8, sf_cold 196.6) | fs_cold | met; no read flipped a cell (a stored 1 stayed between 985 and 1882 mV in the read row, 971 and 1879 mV in the replica's read cell) |
| hold_snm | at least 200 mV | 411.0 mV, worst of 250 samples | sf_cold, 1.4 V, 85 C | met |
| standby_current | at most 3 uA | 1.318 uA (clock running; 1.153 uA stopped high, 1.188 uA stopped low) | ff_hot | met |
| supply_current | at most 100 uA | 59.07 uA | tt | met |
| pattern_1v2 (stretch) | 512 bits | 512 bits | tt, 1.2 V, 0 and 70 C | met |
| latch_offset (stretch) | at most 20 mV, 3 sigma about the mean | mean less 3 sigma -19.7 mV (sf_cold) to mean plus 3 sigma 11.8 mV (ff_hot), 16 samples a corner | all five | met |
| sense_core (drawn core, extracted) | 0 wrong decisions | 0 of 480, 16 samples a corner | all five | met; SIGNOFF PASS for `signoff/sense_core.toml` |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 failures in 18,529 checks, 0 unknown outputs | none (Icarus) | met |
| flow_violations, setup and hold slack | 0; at least 0 ns | 0 violations; setup 0.420 and hold 0.160 ns slow, setup 3.750 and hold 0.124 ns fast | the flow's slow and fast Liberty corners | met |
| model_code | within 1 LSB | 0, 1, 0, 0 and 1 LSB at tt, ss_cold, ff_hot, sf_cold and fs_cold (model codes 23, 22, 23, 22, 23 against the transistors' 23, 23, 23, 22, 24) | all five | met |
| model_ber (stretch) | at most 1e-12 | 1.9e-131 at worst (fs_cold), an estimate: latch noise from .noise | all five | met |

Calibration measures the read swing: in the run's five macro runs the replica's 1 flips at codes 13 to 16
(cal_f1), its 0 at 32 (cal_f0), and the code lands at 22 to 24 (the datasheet's code table). The decoder bench
raised exactly the addressed row at all five corners (wrong_rows 0). The run took 7,098 s (118 minutes): each
macro run 45 to 48 minutes at the corners and 37 and 40 at 1.2 V against the 35-minute budget, margin at most
4.5 minutes a sample, model 5.8 to 7.1 minutes a corner, active 9.6, standby 10.7, and the sense core's
sign-off 36 minutes once the macro's runs had left their cores. A macro run holds 3.8 GB and at most five fit
at once, so the whole run stays over its 75-minute budget (`ci_time`, `macro_memory`, `notes/ci_schedule.md`).

The datasheet, `doc/datasheet.md`, gives the pins, timing and modes, the results with their sources and runs,
and the curves.

## Running it

You need the sign-off command `signoff` (the project's sign-off tool, installed on the design machines), the
SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE d_cosim, xschem, Verilator, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`), and Python with numpy, scipy,
matplotlib and pytest. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
pending list `signoff/pending`.

Run the macro bench at the typical corner and at the two 1.2 V points of its stretch row (in the CI run
above a macro run took 37 to 48 minutes beside other runs; 3.8 GB each):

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
