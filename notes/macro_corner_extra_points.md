# `signoff sim ... macro --corner ss_cold` runs three points, not one

Seen: the first ss_cold macro run with the sleep state started at 1.2 V and 0 C (folder
ss_cold_temp_0_vdd_1.2), then would have run 70 C and the corner's own 1.4 V, -40 C: about two hours.

Cause: the row pattern_1v2 sets `at = {vdd = 1.2, temp = [0, 70]}`, and --corner replaces a row's corners but
keeps its `at`, so that row ran the ss process at 1.2 V, 0 C and 70 C as well.

Fix (in the command, nothing in the project): add the corner's own point,
`signoff sim signoff/yarrow.toml macro --corner ss_cold --at vdd=1.4 --at temp=-40`, which gives one run at
1.4 V, -40 C. The same for fs_cold. The line that the run prints for pattern_1v2 is then at that point too, and
says nothing of 1.2 V.
