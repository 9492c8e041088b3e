# margin: the reduced bench runs one sample in 2 to 3 minutes

The margin bench (benches/margin.sp) holds what one read of column 0 depends on: the timer, the read row's
enable gates and wl_driver, the replica and dummy rows, column 0 whole with its 16 cells, the replica column,
ref_string and ref_tree, and for columns 1 to 15 the read-row cell, precharge, write driver and the front end
of the sense latch on vref (benches/margin_columns.sp). With column 0 and the replica, all 17 latch inputs load
vref. The whole deck holds about 930 kit MOS devices and the 66 string resistors.

yarrow_ctrl and the bench sequencer (benches/margin_seq.sv) run in d_cosim, so one transient of 48 clocks
(4.86 us) does everything with one load of the circuit:

| clocks | step |
|---|---|
| 0 to 2 | reset held |
| 3 to 28 | calibration by yarrow_ctrl (ready after 26 clocks at every corner run) |
| 37 to 40 | write and read 0xFFFF, write and read 0x8000, row 5 |
| 41 to 47 | seven offset reads of 0x8000 |

Column 0 holds 1 in 0xFFFF, the heaviest read foot and so the smallest swing (V_lo), and 0 in 0x8000 (V_hi).
A one-hot word with the 1 in column 0 would only swing further from vref, so it never sets the nearer level.

The offset reads are a binary search. A 10-bit R-2R source on the sequencer's code drives column 0's read
bitline through a transmission gate from acc's rise until the dummy wordline rises. The bitline then floats to
the sense instant as in a read. The first trial sits at the calibrated tap, then steps of 32, 16, 8, 4, 2 and 1
units (VDD/1024) follow the latch's decision. yarrow/margin.py takes RBL and vref at each sense instant and
reports the offset as the midpoint between the highest input decided 1 and the lowest decided 0. The margin is
the smaller of vref - V_lo and V_hi - vref at the sense instant, less the magnitude of that offset.

## Runs

Schematic. `signoff sim signoff/yarrow.toml margin --corner C --samples 2 -j 2` (tt also with `--samples 4`),
seeds 1 to 4, with the leaves of build/xschem as committed with this bench. Times are ngspice's total
elapsed time with one thread, while the machine's 8 cores ran 7 to 9 jobs.

| corner | seed | margin_mv | latch_offset_mv | cal_f1 | cal_f0 | cal_code | V_lo mV | V_hi mV | vref mV | time s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 348.7 | 14.9 | 1 | 31 | 16 | 983 | 1815 | 1346 | 120 to 172 |
| tt | 2 | 351.8 | 13.5 | 1 | 32 | 16 | 983 | 1815 | 1348 | 126 to 157 |
| tt | 3 | 350.2 | -18.8 | 0 | 31 | 15 | 950 | 1814 | 1319 | 112 |
| tt | 4 | 374.3 | 19.4 | 1 | 32 | 16 | 951 | 1815 | 1345 | 114 |
| ss_cold | 1 | 374.5 | 5.3 | 0 | 30 | 15 | 601 | 1409 | 1029 | 114 to 131 |
| ss_cold | 2 | 355.6 | 1.1 | 0 | 32 | 16 | 620 | 1409 | 1052 | 108 to 134 |
| fs_cold | 1 | 218.2 | 11.1 | 0 | 29 | 14 | 775 | 1410 | 1004 | 154 |
| fs_cold | 2 | 261.7 | 9.9 | 0 | 32 | 16 | 778 | 1410 | 1050 | 153 |
| sf_cold | 1 | 376.9 | 4.0 | 0 | 30 | 15 | 500 | 1409 | 1028 | 158 |
| sf_cold | 2 | 355.5 | 2.1 | 0 | 32 | 16 | 510 | 1409 | 1051 | 143 |
| ff_hot | 1 | 315.5 | 24.9 | 0 | 31 | 15 | 980 | 1817 | 1320 | 126 |
| ff_hot | 2 | 342.4 | 24.6 | 1 | 32 | 16 | 976 | 1816 | 1343 | 105 |

A run holds 0.73 GB resident (ngspice reports a peak program size of 1.0 to 1.2 GB). The bench's time-out is
6 minutes, about twice the slowest run.

The same seed gives the same sample: tt seeds 1 and 2 were run three times (the 2-sample run, the tt and
ff_hot run, the 4-sample run) and printed latch_offset_mv 14.917 and 13.504 and margin_mv 348.710 and
351.751 every time. ss_cold seeds 1 and 2, run again after the last edit to the bench's comments, repeated
latch_offset_mv 5.303 and 1.129.

read_margin holds at every corner in these samples; the smallest figure is 218 mV at fs_cold. Two findings
are open: calibration clamps at the bottom of its range (margin_calibration_clamps.md), and the latch's
offset in the column is larger than its own bench showed (margin_latch_offset_in_situ.md). The full row, 16
samples at five corners, has not been run yet; at 2 to 3 minutes a sample it costs about 80 x 2.5 = 200
minutes of CPU.
