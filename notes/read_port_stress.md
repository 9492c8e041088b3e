# A read left its stored 1 at 2.2 to 2.4 V and its bitline at -0.2 V

Seen (design review, findings H8 and H9): in the margin bench a stored 1 of the read row rose over the supply
at the end of every read, and the read bitline fell under 0 V. The kit's 1.8 V devices are modelled only up to
1.95 V across their terminals (SkyWater PDK documentation, device details, "1.8V NMOS FET"). Calibration reads
the replica's cell 0 ten times under the replica row's own wordline and foot, and no bench looked at that cell.

## Mechanism

From the waveforms of the margin bench at tt (the cell's q, x, rwl, rwlb and rbl saved around each read; a
scratch deck of one row of 16 ones on wl_driver with the timer, the dummy row, column 0 and the replica row gave
the same levels within 5 mV). The read port is rbl, MR2 (gate rwl), x, MR1 (gate q), rwlb; both devices are
W 0.5 L 2, about 8 fF of gate each. At the end of a read of a 1 the bitline had discharged to 0 V, so x and the
foot sat at 0 V under MR1's full channel. Then, within 0.5 ns of acc's fall:

- rwl fell in 0.2 ns (MNRWL W 3): MR2's channel charge went into x and the floating bitline, x to -0.26 V and
  rbl to -0.20 V;
- each cell's x keeper MR3 (gate rwl) then pulled x from -0.26 to 1.4 V in 0.15 ns, and MPFOOT (W 2) pulled the
  foot up in 0.4 ns (about 0.2 ns on the replica's foot, which carries one cell). MR1's channel under the
  stored 1 emptied within 0.2 ns: q rose from 1.73 to 2.19 V at tt (column 0, word 0xFFFF), to 2.27 V in column
  15 when it held the word's only 1, to 2.37 V in the replica's cell, and the cell's pull-up (W 0.42) took
  0.3 ns to bring it back.

In the scratch deck, slowing only the foot left q at 1.98 V (x's rise alone), slowing only the wordline left
the replica's cell at 2.02 V (its light foot alone), and both, with the bitline still at 0 V as the wordline
closed, left the bitline 30 to 170 mV under 0 V over the five corners.

## Fix

- rw_timer: wlen_r = NOR(wlen_r_b, sae), so the read wordline enable ends a few gates after the sense instant and
  the bitline stops near its sensed level instead of running to 0 V. sdel's precharge and keeper take VDD
  through MPKA (gate sae) or MPKB (gate acc), so sdel and sae hold after the dummy wordline has fallen, until acc
  falls, as before. The design review's order (R4) holds: the wordlines close first, the precharge waits for
  acc and the dummy wordline, the write drivers for the dummy wordline.
- wl_driver: MNRWL W 0.42 L 2 (rwl falls in 4 to 6 ns at tt, 10-90 %), MPFOOT W 0.42 L 0.3 (the foot rises in
  1.8 to 5.8 ns at tt, slowly even with one cell on it). MPFOOT stays on vdd and holds the feet high in sleep.
- The margin bench: its offset gate (and4bb of wl_dummy, sae, acc and the sequencer's enable) stays off once
  sae has risen, since the dummy wordline now falls inside the access. yarrow.margin prints stored_one_max_mv
  and fails above 1.95 V, checks the replica's read cell as it does the read row (replica_reads,
  replica_one_min_mv, replica_zero_max_mv, replica_one_max_mv, the same bound), and prints bitline_min_mv, the
  lowest level of column 0's and the replica's bitlines.

## Figures

Margin bench, schematic, no mismatch, `signoff sim -j 3 signoff/yarrow.toml margin --corner
tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 0`; before on commit b86afa4 (its highest stored 1 and lowest
bitline read from its margin.dat and the saved waveforms), after on this change. Highest stored 1: the read row
(columns 0, 1 to 14 and 15) / the replica's cell. Lowest bitline: column 0 / the replica's.

| corner | margin_mv before, after | v_lo_mv | vref_mv | code | highest stored 1, mV before | after | lowest bitline, mV before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 248.7, 250.7 | 1193.7, 1192.1 | 1460.0, 1459.8 | 20, 20 | 2270 / 2369 | 1870 / 1867 | -197 / -204 | 530 / 503 |
| ss_cold | 252.9, 234.5 | 883.0, 877.7 | 1137.0, 1115.2 | 20, 19 | 1648 / 1689 | 1443 / 1431 | -155 / -164 | 276 / 223 |
| ff_hot | 224.1, 222.9 | 1176.3, 1178.4 | 1429.9, 1431.2 | 19, 19 | 2272 / 2372 | 1865 / 1872 | -174 / -179 | 582 / 560 |
| sf_cold | 287.9, 287.4 | 781.3, 774.9 | 1117.3, 1117.4 | 19, 19 | 1658 / 1692 | 1460 / 1424 | -174 / -182 | 135 / 116 |
| fs_cold | 180.8, 181.9 | 967.8, 966.5 | 1158.9, 1159.0 | 21, 21 | 1664 / 1745 | 1445 / 1437 | -150 / -160 | 425 / 317 |

At ss_cold the replica's 1 flipped one code lower (cal_f1 7 against 8), so the code fell from 20 to 19 and the
margin by 18 mV, about one LSB; V_lo moved 5 mV. No read flipped a cell; the lowest stored 1 during a read moved
by at most 6 mV (991 mV at sf_cold), the highest stored 0 stayed under 5 mV.

With mismatch, `signoff sim -j 3 signoff/yarrow.toml margin --corner fs_cold,ff_hot --samples 4`: margin 135.1
to 201.9 mV at fs_cold and 216.3 to 247.2 mV at ff_hot (before: 127.8 to 174.8 and 194.6 to 250.2; the timer's
added devices move every later device's draw, so a sample number is not the same draw before and after);
highest stored 1 at most 1446 and 1866 mV (the replica's 1437 and 1873 mV; before 1673 / 1758 and 2280 / 2378
mV); lowest bitline at least 313 and 556 mV (before -160 and -180 mV).

timer_order, `signoff sim -j 3 signoff/yarrow.toml timer_order --corner tt,ss_cold,fs_cold`, before and after:
acc to rwl 2.896 / 2.926, 7.081 / 7.162 and 5.434 / 5.494 ns (the NOR's two series PMOS); swing at sae 620.2 /
619.7, 523.6 / 527.9 and 437.8 / 440.0 mV; the row's and the dummy wordline close 0.33, 1.37 and 1.04 ns
apart, the dummy last; the precharge starts 40.0, 32.7 and 35.3 ns after the row's wordline has fallen (0.56,
1.03 and 0.87 ns before); write enable falls 6.6, 11.6 and 9.7 ns after the write wordline (0.96, 1.69 and 1.46
ns before), since the dummy wordline now falls slowly; row 9 written and row 5 kept at each corner.

`signoff sim -j 2 signoff/yarrow.toml decoder --corner tt,ss_cold`, before and after: wrong_rows 0; the worst
line that must stay still 13.0 / 32.8 and 5.4 / 21.6 mV (after: the idle rows' rwl in every read, 31 to 33 mV
at tt, held now by the weaker pull-down), against VDD/2 for a wrong row; acc to rwl at most 3.015 / 3.002 and
7.254 / 7.361 ns.

`signoff sim signoff/yarrow.toml active --corner tt`: supply_current 59.21 uA, 128 bits read, none wrong (61.16
uA in the last CI run): the bitlines no longer discharge to 0 V. `signoff sim signoff/yarrow.toml standby
--corner ff_hot`: 1.337 uA with the clock running, 1.195 and 1.154 uA stopped low and high, as before.

`signoff sim signoff/yarrow.toml macro --corner tt` (the two 1.2 V points it starts beside were stopped, to run
the macro once): 512 of 512 bits, ready after 25 clocks, code 20 (f1 9, f0 32), read access 3.124 ns over 31
reads (from the wordline's rise; no run of commit b86afa4 at tt to set beside it); the write drivers release
7.10 ns after the write wordline falls, the precharge starts 41.86 ns after the read wordline.

## Still past a rail

Saved around the reads of the margin bench, no mismatch, after the fix; none is a stored node:

- x at the start of a read: 2.40 V at tt, 2.30 V at ff_hot, 2.03 V at sf_cold, 1.94 to 2.00 V at the other
  1.4 V corners, as before. The foot falls in 0.1 ns while x is held by nothing (MR3 turning off, MR2 and MR4
  off), and the model assigns part of MR1's forming channel to x (charge partition 40/60, quasi-static: the
  kit's models set xpart = 0 and trnqsmod = 0, and a 2 um channel's transit time is about 0.1 ns). MR1 sees up
  to 2.3 V from x to its source for about 0.1 ns. Not changed here: a slower foot fall costs read current at the
  sense instant.
- The feet: 0.1 V over the supply as a read starts (net3's rise through MNFOOT's gate, as before), and under
  0 V as MNFOOT turns off at a read's end: -0.08 to -0.10 V on an array row (-0.05 to -0.15 V before), -0.13 to
  -0.17 V on the replica's (-0.01 to -0.11 V before), since the weaker MPFOOT holds the light foot less.
- rwl: 20 to 50 mV under 0 V as a read starts, where the weaker MNRWL holds it less against net1's edge, and
  47 mV over the supply at tt.
