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

All figures are from the schematic netlists (nothing is drawn yet), with the logic co-simulated. The last
column names the run that made the figure; CI's `signoff run` repeats every row at every corner of the row, and
its log holds the verdict. `signoff/pending` gives the reason for every row and part that is not met or not
built yet.

| row | limit | figure | corner | status | run |
|---|---|---|---|---|---|
| pattern_typical | 512 bits | 512 bits | tt | met | `signoff sim signoff/yarrow.toml macro --corner tt` |
| pattern | 512 bits | 512 bits | tt, ss_cold, fs_cold | met where run | the same, and `--corner ss_cold,fs_cold` |
| ready | at most 40 clocks | 26 clocks | tt, ss_cold, fs_cold | met where run | the macro runs above |
| read_access | at most 40 ns | 7.68 ns, 6.06 ns | ss_cold, fs_cold | met where run | `signoff sim signoff/yarrow.toml macro --corner ss_cold,fs_cold` |
| read_margin | at least 40 mV | 218 mV, worst of 12 samples | fs_cold (all five run) | met where run | `signoff sim signoff/yarrow.toml margin --corner C --samples 2` (tt 4) |
| hold_snm | at least 200 mV | 411 mV, worst of 250 samples | sf_cold, 1.4 V, 85 C | met | `signoff sim -j 3 signoff/yarrow.toml snm` |
| standby_current | at most 3 uA | 12.21 uA | ff_hot | pending (missed) | `signoff sim signoff/yarrow.toml standby --corner ff_hot` |
| supply_current | at most 100 uA | 60.23 uA | tt | met | `signoff sim signoff/yarrow.toml active --corner tt` |
| pattern_1v2 (stretch) | 512 bits | 512 bits | tt, 1.2 V, 0 and 70 C | met | `signoff sim signoff/yarrow.toml macro --corner tt` |
| latch_offset (stretch) | at most 20 mV, 3 sigma | 60 mV (4 samples) | tt | missed | the margin runs above |
| model, logic and flow rows | | not built yet | | pending | |

The calibration does not yet measure the read swing: it ends at code 16 or 17 in every run, because the read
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
