# Macro bench time, and cells flipped by a loose time step

Seen: the first macro bench at tt took about 130 s of ngspice time for each microsecond of the sequence (a
probe of the first microsecond), so the whole sequence would take about 40 minutes, and each run held 3.4 GB.
With XSPICE parts in the circuit (the d_cosim logic and its bridges) ngspice cuts trtol from 7 to 1. The
option xtrtol=7 put it back and halved the time (748 accepted and 78 rejected steps for the same
microsecond, against 1239 and 301).

Failure: with xtrtol=7 the macro bench read wrong words at tt. Cells of rows that were not written flipped
when another row's write drivers pulled a bitline low: cell (row 1, column 1) went from 0 to 1.97 V within
0.35 ns while its write wordline stayed at 0 V. The same deck with ngspice's default (trtol 1 for the XSPICE
parts) kept every unselected cell, and so did the core driven by plain sources. The flips came from the loose
truncation-error control, not from the circuit.

Fix: the benches keep ngspice's default trtol. To fit CI, the macro sequence reads the distinct words only
once, after the second reset (165 clocks instead of 181), and signoff runs fewer jobs than cores, because a
run's memory (about 0.8 MB for each kit MOS instance) limits how many fit at once.

## Still too long for CI: 59 to 67 minutes a run

Seen: with five runs at once each macro run took 59 to 67 minutes, and the first 3 us at tt (three runs at once,
`rusage all`) held about 310 accepted timepoints in a clock with an access: about 113 in the 10 ns after acc
rises, 64 in the 5 ns after it falls, about 21 at the edges of a quarter-period clock that the sequencer no
longer used, and about 16 from the 5 ns maximum step. A clock without an access took about 98, a reset clock 56.
Matrix loading was 72% of the time. On top of that the operating point took about 9 minutes
(macro_operating_point.md).

Fixes, each with the time-step control unchanged:
- the quarter-period clock is gone from the bench and its logic; the sequence is reset, calibration,
  checkerboard and inverse (ends at edge 98);
- the transient starts from initial conditions (macro_operating_point.md);
- `.options bypass=1`: a device whose terminal voltages moved less than the tolerances keeps its last
  evaluation. Two copies of the deck signoff wrote, first 1.5 us at tt, run side by side: 2067 and 2074
  accepted, 653 and 654 rejected timepoints, 163.5 s and 127.7 s of transient analysis (matrix load 119.8 s
  and 82.1 s); vref at 1.45 us 958.35 and 958.27 mV, the replica bitline's lowest point -202.3 and -202.7 mV.

Result (schematic, ngspice time, three macro runs at once): tt without bypass 41.4 min (2485 s, beside two to
four other runs), with bypass 29.7 min (1784 s; 23,609 accepted and 9,120 rejected timepoints, 129,371
iterations); ss_cold 29.5 min and fs_cold 28.8 min with bypass. With bypass the tt run read all 512 bits, its
worst access was 3.754 ns against 3.749 ns without, and the order at the end of an access was the same to the
picosecond (write enable 0.937 ns after the write wordline, precharge 0.578 ns after the read wordline).
Memory is unchanged at 3.8 GB a run.
