# margin: one sample takes about 18 minutes of ngspice, not 60 s

Measured on this machine at tt (tt_mm, seed 1), one thread, other runs sharing the cores:
- whole run 18 min 31 s; of it the transient 884 s (11.3 us, xtrtol = 7);
- in a 1.5 us run of the same deck: subcircuit and parameter expansion 185 s, netlist parsing 51 s, transient
  133 s with ngspice's XSPICE default trtol of 1 and 71 s with xtrtol = 7 (1252 accepted steps instead of 2242).

Causes:
- Expansion grows faster than the device count: 200 kit nfets expand in 1.0 s, 800 in 9.0 s (a plain deck
  with the kit's .lib), and the reduced core has about 2,900 devices (decoder 720, slices 1,215, replica 209,
  column 0 201, tree 144, logic buffers about 270). Numeric junction areas in place of the kit's expressions
  did not help (12.9 s for 800).
- The sequence is 113 clocks: reset, calibration (24 clocks at tt), 4 writes, 4 reads, a wait to the fixed
  edge 56, and 51 offset reads.

xtrtol = 7 halved the transient but flipped idle cells in the macro bench (see macro_bench_time.md), so the
deck keeps ngspice's default. At the time the bench was left out of the sign-off configuration and a make
target ran one sample outside it (since removed).

Fix: a reduced circuit of about 930 devices with the searches run by the logic in one transient and the offset
found by a binary search of seven reads: 2 to 3 minutes a sample (margin_reduced_bench.md).
