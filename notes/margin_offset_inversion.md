# margin: one sample's offset search stopped the sign-off run

Seen: in the first whole CI run with the margin bench (80 samples, schematic), tt sample 12 gave no figure: the
post script stopped with "an input decided 1 (23.39 mV) lies above one decided 0 (22.45 mV)". signoff counts a
run that gives no value as an error, so the whole configuration ended in SIGNOFF FAIL although the other 79
samples held read_margin with 218 mV or more.

Cause: the script demanded that every input decided 1 lie under every input decided 0. Near its threshold the
latch's decision is not repeatable to better than its input noise and the charge the previous read leaves on
the bitline and on vref; the last two trials of that search were 0.94 mV apart, under one unit of the offset
source (VDD / 1024 = 1.76 mV at 1.8 V), the search's finest step.

Fix: an inversion of at most one unit of the source gives the midpoint of the two inputs, with their distance as
the figure offset_resolution_mv; a wider inversion still fails, as a search that did not converge. Tests: the
seen pair in both orders (22.92 mV, 0.94 mV) and an inversion of 3 mV, which must fail. The CI run's 80 samples
read again with the mended script (python3 -m yarrow.margin on each run folder): sample 12 gives margin_mv
359.9 and latch_offset_mv 22.9; the worst margin of the 80 is 218.2 mV at fs_cold (sample 1); the other 79
figures are unchanged.

With the mended script, `signoff sim -j 8 signoff/yarrow.toml margin --corner tt` (16 samples, the seeds of the
CI run) met read_margin at 340.0 mV (sample 6) and printed 16 latch_offset values, 50.9 mV at 3 sigma about
the mean.
The same at ss_cold, ff_hot, sf_cold and fs_cold (64 samples): read_margin met at 218.2 mV (fs_cold sample 1);
latch_offset missed, 66.0 mV at 3 sigma at ff_hot.

Since then the margin no longer takes the midpoint alone: the threshold lies anywhere between the two inputs that
bound it (the highest decided 1 and the lowest decided 0, in either order), so the margin subtracts the end
farther from 0, |offset| plus half their distance. Read again this way, the 80 samples of the signoff sim runs
above give a worst margin of 217.4 mV (fs_cold, sample 1); at tt 338.8 mV.
