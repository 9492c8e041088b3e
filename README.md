# yarrow-retain

yarrow-retain is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130 (sky130A). It is the always-on fault
log and configuration store of a power-management chip, and must write and read without error from 1.4 to
1.8 V and from -40 to 85 C on one 10 MHz clock. Each bit is a 10-transistor cell with a decoupled read port
whose leakage onto the read bitline does not depend on the stored data. A read is sensed single-ended by a
StrongARM latch per column against a shared reference from a 5-bit resistor-string DAC. The macro sets that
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
  |  row_decoder --> rwl/rwlb/wwl x16, replica row, dummy row           |
  |  16 x column: 16 bitcell10t, rbl_precharge, write_driver, sense_latch|
  |  replica_column: 16 bitcell10t (15 crossed), write_driver_x16, latch|
  |  ref_string (64 x res_high_po) --> ref_tree (5-bit) --> vref        |
  +----------------------------------------------------------------------+
```

## Results

All figures are from the schematic netlists (nothing is drawn yet), with the logic co-simulated, from the
first whole CI run on a clean clone (`.ci/run`, 2026-12-24, 83 minutes on 8 cores). That run ended in
SIGNOFF FAIL: one of the 80 margin samples (tt, sample 12) gave no figure, because the measurement refused two
offset-search decisions 0.94 mV out of order (`notes/margin_offset_inversion.md`). The measurement is mended
and the run's 80 margin samples were read again with it; the sign-off run itself has not been repeated since.
`signoff/pending` gives the reason for every row and part that is not met or not built yet.

| row | limit | figure | corner | status | run |
|---|---|---|---|---|---|
| pattern_typical | 512 bits | 512 bits | tt | met | CI run |
| pattern | 512 bits | 512 bits | all five | met | CI run |
| ready | at most 40 clocks | 26 clocks | all five | met | CI run |
| read_access | at most 40 ns | 7.68 ns (6.06 ns the least) | ss_cold (ss_cold, sf_cold, fs_cold) | met | CI run |
| read_margin | at least 40 mV | 218.2 mV, worst of 80 samples | fs_cold | met (signoff sim at all five corners); whole sign-off to be repeated | `signoff sim -j 8 signoff/yarrow.toml margin` after the mended measurement |
| hold_snm | at least 200 mV | 411.0 mV, worst of 250 samples | sf_cold, 1.4 V, 85 C | met | CI run |
| standby_current | at most 3 uA | 12.21 uA | ff_hot | pending (missed) | CI run |
| supply_current | at most 100 uA | 60.23 uA | tt | met | CI run |
| pattern_1v2 (stretch) | 512 bits | 512 bits | tt, 1.2 V, 0 and 70 C | met | CI run |
| latch_offset (stretch) | at most 20 mV, 3 sigma | 66.0 mV (ff_hot), 57.0 (fs_cold), 50.9 (tt), 26.7 (ss_cold), 21.3 (sf_cold) | all five | missed | CI run's samples, read again |
| model, logic and flow rows | | not built yet | | pending | |

Bench run times in that run (ngspice time, eight runs at once): macro 35 to 38 minutes at the five corners and
30 to 33 minutes at the two 1.2 V points, 3.8 GB each; margin at most 3.6 minutes a sample; standby 4.4
minutes; active 11.3 minutes; snm under a second a sample.

The calibration does not yet measure the read swing: it ends at code 16 in every macro run, because the read
swing at the sense instant reaches below the reference's range (`notes/margin_calibration_clamps.md`); the
reads still pass with 218 mV or more of margin. The design review's findings and the runs that show them are in
`doc/design_review.rst`.

## Running it

You need the sign-off command `signoff` (the project's sign-off tool, installed on the design machines), the
SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE d_cosim, xschem, Verilator and Icarus Verilog. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
pending list `signoff/pending`.

Run the macro bench at the typical corner and at the two 1.2 V points of its stretch row (about 30 minutes
with three runs at once, 3.8 GB each):

    make sim

Run the tests:

    python3 -m pytest -q tests

`make check` builds everything, runs `signoff run` on each configuration in `signoff/` and then the tests,
which is what `.ci/run` does on a clean clone. `make review` repeats the design review's runs.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics |
| `spice/` | SPICE levels above the leaves: column, replica column, row decoder, core |
| `rtl/` | yarrow_ctrl and its co-simulation top; `rtl/tb/` the Icarus benches |
| `benches/` | ngspice benches and the bench sequencer |
| `yarrow/` | measurement scripts (Python) |
| `signoff/` | sign-off configuration, the specification's limits, the pending list |
| `doc/` | design review |
| `notes/` | design failures met on the way, with cause and fix |
