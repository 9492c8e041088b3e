# Macro bench too slow for CI

Seen: the first macro bench at tt ran about 130 s of ngspice time for each microsecond of the sequence (probe
of the first 1 us), so the 18.6 us sequence would take about 40 minutes, and each run held 3.4 GB.

Cause: with XSPICE parts in the circuit (the d_cosim logic and its bridges) ngspice cuts trtol from 7 to 1,
which doubled the accepted time points and raised the rejected ones from 79 to 301 in the probe. Memory is
about 0.8 MB for each kit MOS instance (2.2 GB for 2,720 cell transistors alone), so it is set by the
transistor count, not by the saved vectors.

Fix: `.options xtrtol=7` keeps the analog truncation tolerance for the XSPICE parts too, and bypass=1 skips
unchanged devices: 748 accepted and 78 rejected points and 52 s for the same microsecond. CI runs signoff
with fewer parallel jobs than cores so that the macro runs fit in memory.
