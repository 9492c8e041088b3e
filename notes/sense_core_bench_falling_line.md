# sense_core bench: a read still falling at sae is decided 100 mV lower

Seen: the first cut of the rewritten sense core bench (benches/sense_core.sp) kept the read wordline on through
sae, as the macro does, and timed the read so that the bitline crossed vref + 40 mV and vref - 40 mV when sae
rose through half the supply. At tt, extracted, no mismatch (`signoff sim signoff/sense_core.toml sense_core
--corner tt --samples 0`), every read above vref came out wrong: the line stood 42.9 mV above vref at the sense
instant and the latch decided 0 each time (3 wrong decisions of 6).

Cause: the latch does not take the line at the sense instant but when its sampling switches open, and with 17
latches on sae its son and sonb move some 0.4 ns after sae crosses half the supply (tt). The read discharges the
line at 0.37 V/ns (tt), so the latch saw it some 150 mV lower: 100 mV below vref for a read meant 40 mV above.
In the macro calibration takes this out, since the replica is read the same way (note "model: the latch takes
the bitline after the sense instant, above VDD at the start"); this row is about the latch and the kick on
vref, not about that shift.

Fix: the bench ends each read 3 ns before sae (the read enables fall at 17 ns, sae rises at 20 ns of the slot),
so the line stands still when the latches sample it, and places the level by the read's width.

What placing the level by the width took, found on the way (tt, ss_cold, sf_cold, extracted):

- The wordline's fall adds to the read: the current that flows while it falls and the read device's channel
  charge (W 0.5, L 2) take the line another 150 to 230 mV down, much as a read some 0.6 ns longer would. The
  shortest reads (code 28 above vref: 65 mV under the precharge at 1.4 V, 90 mV at 1.8 V) are 0.6 to 1 ns
  wide, where the wordline barely reaches the top and the level bends with the width; at 1.8 V with the
  schematic latch (less load on the line) they are shorter than the 0.5 ns edge, so the read enable's source
  turns back before it reaches 0.
- After a decision the latch loads its line a little more for about 100 ns: a read right after one is left 5
  to 20 mV higher than the same read in a slot without sae (tt 5 to 9 mV, sf_cold 20 mV; 1 to 3 mV after an
  idle clock). So the bench runs the six reads once, corrects each width by the level it left, and measures
  the second run.
- ngspice's default time-step control leaves a read's level up to 25 mV off (0.5 and 2 ns steps against
  0.01 ns); trtol=1 brings it within 2 mV, but the level still moves by about 1.3 mV from run to run as the
  steps fall differently; reltol=1e-4 brings that to 0.5 mV, at about 35 % more time.

Result: rbl - vref at the sense instant within 3.3 mV of 40 mV at all five corners (the run fails above 5 mV).
