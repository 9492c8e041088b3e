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
