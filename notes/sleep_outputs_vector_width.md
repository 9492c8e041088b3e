# Sleep controls: two more logic outputs did not fit the co-simulation's 32 bits

Seen: yarrow_cosim already sent 32 bits to the decks (acc, a, rd, wr, rep, d, drep, code, lad_en, ready), the
most that the d_cosim shim carries (notes/cosim_vector_width.md). The sleep state adds slp and hold.

Cause: the shim sets and tests bits with `1 << i` on an int, so a 34-bit output cannot work.

Fix: in yarrow_ctrl the ladder is on exactly while the main header is (lad_en = main_on, hold = ~main_on), so
lad_en is no longer a register of its own; the decks make it from the hold bridge with a kit inverter, as
synthesis would from the one register. ready stays inside the co-simulation, where the sequencer reads it; no
deck measured it. The vector is {acc, a, rd, wr, rep, d, drep, code, slp, hold}, 32 bits. The margin top
(26 bits) does the same for lad_en so that every deck makes it alike. One behaviour changes against the
proposal's table: on a wake the ladder turns on at M+1 with hold, not at M; it still has three clocks before
the first access (ready at M+3).
