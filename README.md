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

RESULTS_TABLE

## Running it

You need the sign-off command `signoff` (the project's sign-off tool, installed on the design machines), the
SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE d_cosim, xschem, Verilator and Icarus Verilog. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
pending list `signoff/pending`.

Run the macro bench at the typical corner (about 20 minutes):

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
