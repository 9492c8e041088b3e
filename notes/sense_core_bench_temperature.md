# sense_core bench: cold corners simulated at 27 C

Cause: benches/sense_core.sp carried `.temp 27` after the temperature that signoff writes for the
corner, so ss_cold, sf_cold and fs_cold ran at 27 C; signoff refused 64 of the 80 runs of the first
`signoff run signoff/sense_core.toml` ("the deck ran at 27 C, not -40 C").
Fix: the deck sets no temperature of its own (a plain ngspice run takes the default 27 C). At -40 C the
extracted sense core, without mismatch, decided all six levels right: slowest decision 8.5 ns at ss_cold,
6.6 ns at sf_cold (signoff sim signoff/sense_core.toml sense_core --corner ss_cold --samples 0).
