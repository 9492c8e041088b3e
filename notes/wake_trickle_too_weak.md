# Wake from a collapsed rail: the 8 um trickle header left vddp at 0.50 V when hold fell

Seen: the first wake bench run at ss_cold (schematic, `signoff sim signoff/yarrow.toml wake --corner ss_cold`,
benches/wake.sp, 8 um trickle header) measured vddp at 0.497 V when hold fell at M+1, one clock after slp
fell, from the collapsed start: 903 mV under the 1.40 V supply. After the short sleep (two clocks, the rail
barely decayed) it was 9.5 mV under. The main header therefore still switched a rail half discharged, which is
the rush the trickle device exists to avoid.

Cause: the proposal sized the trickle device from its resistance at 50 mV (about 1.1 kohm at ss_cold) and "a
few pF" of gated capacitance. From 0 V the hvt device starts with its gate drive against a cold, slow corner,
and the gated rail carries more than the gates: the n-wells and source junctions of every decoder gate, the
timer, the latches and the write drivers, whose wells sit on their vdd pin and so on vddp.

Fix: the trickle header is 32 um in 8 fingers (4 um fingers), four times the width; it adds about 1.3 nA of off
current at ff_hot. The rerun at ss_cold and the rush at ff_hot are in notes/standby_sleep_state.md.
The same run also ended 0.1 us before the sequencer's report (the calibration takes two clocks more on
transistors than in the logic bench); the run now lasts 5.4 us. Its rush measure used `meas ... max i(vcore)`
with from and to, which gave exactly 0; the bench now takes the peak of the saved current vector in the window.
