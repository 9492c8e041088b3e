# sense_latch: offset sigma 10 mV with both inputs sampled

Cause: with a 2.4/0.5 input pair and a 1.5/0.3 cross-coupled pair, twelve tt_mm samples of a ramp
offset deck (1.8 V, inputs at 1.5 V, 4/0.15 tail) gave a sigma of 10.2 mV. The kit's mismatch model scales the
threshold sigma up by a geometry factor (1.25 for 2.4/0.5, 1.54 for 1.5/0.3), and the cross-coupled
NMOS reaches the input strongly: a 10 mV source on one of its gates moved the trip point 6.5 mV; the
same on the input pair moved it 9.5 mV, and on a cross-coupled PMOS less than the 1 mV ramp step.
So the cross-coupled NMOS pair (10.8 mV x 0.65) outweighed the input pair (5.4 mV). A weaker tail
(0.5/1 or 0.42/2) did not lower that 0.65.
Fix: input pair 3.6/0.5 (4.2 mV) and cross-coupled NMOS 3/0.5 (4.7 mV x 0.65): twelve samples give a
sigma of 5.8 mV (mean -2.4 mV). The larger NMOS slowed the decision at ss_cold, 1.3 V, to 5.3 ns;
a short cross-coupled PMOS (2/0.15 for 1.5/0.3) brought it back to 3.95 ns. The twelve samples above
are of this final version.
