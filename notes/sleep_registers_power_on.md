# Sleep controls held low until the first clock edge

Seen: with slp and hold as registers that reset to 1, Verilator starts every register at 0, so the decks saw
slp and hold low (both headers on) from time 0 until the first rising edge at 50 ns took the synchronous
reset. A bench that starts with the gated rail collapsed (the wake bench) would have had vddp charged through
the 400 um header before the logic ever put the core to sleep.

Cause: the logic's start value before its first edge is the simulator's, and 0 meant "awake".

Fix: the registers are kept as power-on flags that reset to 0, trickle_on and main_on, with slp = ~trickle_on
and hold = ~main_on. A register at 0 now means asleep, so the core sleeps from the first instant of every
co-simulated run, and after reset as before. Synthesis gets the same two flops and an inverter each.
