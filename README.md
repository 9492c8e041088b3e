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

All figures are from the schematic netlists (nothing is drawn yet). The last column names the run that made
the figure; `signoff/pending` gives the reason for every row that is not met yet.

| row | limit | figure | corner | status | run |
|---|---|---|---|---|---|
| pattern_typical | 512 bits | not yet measured by a finished run | tt | to be judged by CI | `make sim` |
| pattern | 512 bits | not yet measured by a finished run | all five | to be judged by CI | `signoff run` |
| ready | at most 40 clocks | 26 clocks | ff_hot | met where measured | `signoff sim ... standby --corner ff_hot` (same calibration) |
| read_access | at most 40 ns | not yet measured by a finished run | ss_cold, sf_cold, fs_cold | to be judged by CI | `signoff run` |
| read_margin | at least 40 mV | 361 mV (one sample, seed 1) | tt | pending (16 samples too long for CI) | `make margin-sample` |
| hold_snm | at least 200 mV | 411 mV worst of 250 samples | sf_cold, 1.4 V, 85 C | met | `signoff sim -j 3 signoff/yarrow.toml snm` |
| standby_current | at most 3 uA | 13.14 uA | ff_hot | pending (missed) | `signoff sim signoff/yarrow.toml standby --corner ff_hot` |
| supply_current | at most 100 uA | not yet measured by a valid run | tt | to be judged by CI | `signoff sim signoff/yarrow.toml active --corner tt` |
| model_code, logic and flow rows | | not built yet | | pending | |

Runs of an earlier, longer macro sequence (which also wrote a different word to every address, reset during a
write and calibrated again) at tt, fs_cold and ff_hot printed no read mismatch; they ended before the
sequencer's closing figures, so they give no bits_ok, and their worst read access was 3.75, 6.05 and 3.62 ns
(`python3 -m yarrow.access` on their saved waveforms). The offset of column 0's latch in the margin sample was -1.36 mV.

## Running it

You need the sign-off command `signoff` (the project's sign-off tool, installed on the design machines), the
SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE d_cosim, xschem, Verilator and Icarus Verilog. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
pending list `signoff/pending`.

Run the macro bench at the typical corner (about 30 to 40 minutes):

    make sim

Run the tests:

    python3 -m pytest -q tests

`make check` builds everything, runs `signoff run` on each configuration in `signoff/` and then the tests,
which is what `.ci/run` does on a clean clone.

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
