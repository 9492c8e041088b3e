# Icarus 13 miscounts $countones of an expression

Symptom: the sequencer in Icarus reported wrong_bits = 132 with no read mismatch printed.

Cause: Icarus 13.0 returns a wrong value for `$countones(a ^ b)` (8 for two equal 16-bit words in a
three-line test) and for the cast `32'($countones(...))` (5). `$isunknown` of a long concatenation in
tb_yarrow_ctrl.sv also reported unknowns where every bit was 0 or 1.

Fix: benches/macro_seq.sv counts ones with a loop function; tb_yarrow_ctrl.sv tests for an unknown with the
reduction `(^{...}) === 1'bx`. Neither system function is used in rtl/ or benches/.

Related: a module without `timescale takes Icarus's default of 1 s, so the core model's delays were seconds
until it got `timescale 1ns/1ps. yarrow_ctrl has no delays and needs none; the Makefile passes -Wno-timescale.
