# margin: the latch's kickback lands within one simulator step of the sense instant

Symptom: in the first margin run (tt, calibration reads), column 0's unselected RBL read 1.709 V at the sense
instant, 107 mV under its level of 1.816 V one sample earlier.

Cause: when sae rises, the latch's input pair kicks RBL down by about 360 mV (1.816 to 1.45 V) and moves vref
by tens of mV. ngspice stepped 0.3 ns across that edge (756.836 ns: sae 0.58 V, RBL 1.816 V; 757.127 ns: sae
1.49 V, RBL 1.509 V), so a level interpolated at the instant where sae crosses VDD/2 mixes in a part of the
kick that depends on where the steps fall.

Fix: yarrow/margin.py takes RBL and vref at the sense instant from the two samples before it (linear
extrapolation, a gap of at most 0.5 ns), so the level is the one the latch decides on, before its own kick.
The offset ramp uses the same rule, so offset and levels are measured alike. tests/test_margin.py puts a kick
between two samples and fails on plain interpolation.
