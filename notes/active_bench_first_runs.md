# Active bench: its first run failed its own idle check

Seen: the first run at tt (schematic, `signoff sim signoff/yarrow.toml active --corner tt`) read all 128
bits right and measured 60.23 uA, and then stopped with "an access outside edges 2 to 17": the idle check
found acc at 1.83 V at 1.802 us.

Cause: the check window began at 1.80 us, the falling clock edge of the 16th access. acc follows the clock
down through the logic's 1 ns delay, its bridge and the kit clock buffer, so its fall lies inside the window.
The sequencer's comment also said the operating point settles vref before the first edge. It does not,
because d_cosim's outputs are all low at the operating point, and the ladder turns on when the run starts
(lad_en crosses half the supply at 1.5 ns).

Fix: the idle check starts at 1.83 us, and the deck now checks that the ladder is on within 100 ns of the
start, which leaves vref two clocks to settle before the first access.

Run time: 9 min 15 s to 11 min wall at tt with other runs sharing the cores (555 to 657 s of ngspice), 3.8 GB.
Of 6,661 time points 1,871 are rejected by the truncation-error control. Raising itl4 to 30 changed
nothing (the same 26,470 iterations), so the rejections are not convergence failures. The bench keeps
ngspice's default time-step control (see macro_bench_time.md).
