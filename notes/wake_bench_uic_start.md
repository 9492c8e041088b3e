# Wake bench: the collapsed start was charged by the main header in the first nanoseconds

Seen: the first wake bench run at ss_cold (schematic, benches/wake.sp, `signoff sim signoff/yarrow.toml wake
--corner ss_cold`) found hold "falling" at 0.15 ns with vddp already at 0.497 V, slp "rising" at 1.95 ns,
and vddp only 9.5 mV under the supply when hold really fell after the reset clocks. The rail was never
collapsed when the trickle header turned on, so the run said nothing of a wake from 0 V. Read first as a
trickle device too weak (8 um, vddp at 0.50 V when hold fell), which was wrong: that 0.497 V was the rail at
0.15 ns, charged through the main header.

Cause: the bench starts with uic. Every node without an initial condition starts at 0 V, the pins slp and hold
too, and the bridges and kit buffers of the logic need about 2 ns to drive them high. For those 2 ns both
headers were fully on and vddp charged from 0 V.

Fix: the deck gives slp and hold, their bridges and the buffers' inner nodes initial conditions at the levels
the logic's power-on registers give them (asleep), prints vddp just before slp falls (vddp_m) to show the rail
is still collapsed there, and its edge measures start at 20 ns. The run also lasts 5.4 us, since the
calibration takes two clocks more on transistors than in the logic bench and the first run ended before the
sequencer's report; and the rush is the peak of the saved supply current in its window (a
`meas ... max i(vcore) from to` gave exactly 0).
