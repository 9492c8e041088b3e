# The documents left on the design before the shared sense timing

## Seen

After the shared sense timer, the compensation capacitors on tlc, the read wordline closing after sae, the
redrawn sense latch (9.0 x 17.9 um) with lvt NMOS switches, and the four drawn sense-core cells extracted in
every bench of signoff/yarrow.toml, the README, the datasheet and doc/crossings.rst still gave the figures of
the whole CI runs of commits 9ec0afb, 45e1325 and 81a8f4f (2026-12-25, all before 14:30 UTC), and said things
that had stopped being true:

- that the benches simulate the sense core's schematics and that the drawn core is not in the product;
- that with the drawn core in the benches supply_current fails, at 112.9 uA. That figure belonged to the
  first latch layout, one 94.3 x 33.0 um row with about 282 fF of wiring a latch that switched at every read
  (notes/sense_core_extracted_in_margin.md, design review H1). The redrawn latch carries 50.4 fF
  (notes/sense_core_layout.md);
- that the circuits and benches of the transistor rows were those of the run quoted;
- calibration codes of 19 to 21, and read access of 6.107 ns at ss_cold.

Four attempts had put the drawn core in the benches. The fourth, CI run of 81a8f4f (05:57 UTC), met every row
except supply_current, and the benches went back to the schematics (b339945). The redrawn latch with the shared
timer went into every bench in 96db2c0, and the documents were not brought along.

## Cause

The commits that changed the circuits brought their notes and design review rows along, but not the results
of the README and the datasheet, which only a whole CI run can give. The calibration code is not a limit, so
no gate sees a wrong code table; it matters, because cal_code is a pin for test and monitoring, and a test held
to the old table would reject good parts.

## Fix

Every figure of the README's and the datasheet's results, the datasheet's code table, the access in its
Operation section and the captions of its curves is taken from the whole CI run on a clean clone of commit
9080276 (2026-12-26 from 11:52 UTC, 7,098 s, SIGNOFF PASS for both configurations), and the curves are redrawn
from that run's build folder. In that run the stretch row latch_offset is met (mean less 3 sigma -19.7 mV at
sf_cold), so its pending row is gone (sense_latch_shared_timing.md). Where this design has no run of its
own (the crossings, and the margin with the code found at the other end of supply and temperature), the
sentence says the figure is of the design before the shared sense timing and the redrawn latch.
