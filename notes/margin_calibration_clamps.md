# margin: calibration clamps f1 at the bottom of the range

Seen in the margin bench runs of margin_reduced_bench.md (schematic): cal_f1 is 0 in every sample at ss_cold,
sf_cold and fs_cold, 0 or 1 at tt and ff_hot, and cal_f0 is 29 to 32. The code is then (0 + 32) / 2 or
(1 + 32) / 2 whatever the read swing, so calibration measures nothing. The macro bench's calibration ends at
code 16 in the same way.

Cause: the read swing at the sense instant is too large. Column 0 reading 0xFFFF reaches V_lo 500 to 510 mV
at sf_cold, 600 to 620 mV at ss_cold and 775 to 778 mV at fs_cold, and the range starts at tap 0 (700 mV at
1.4 V). The replica, whose read foot carries one cell, swings further still: at tt column 0 sits at 950 to
983 mV, about tap 2 to 3, while the replica's f1 is 0 or 1. The margin is still large (218 mV or more)
because the fixed mid code lies far from both levels, not because calibration tracks the swing.

Fix, outside this bench: an earlier sense instant (the t_s load of rw_timer) or a smaller read current, so that
the replica's V_lo lies a few LSB inside the range at every corner (about 0.75 to 0.95 V at 1.4 V). After any
such change this bench shows it through cal_f1, which must then come off 0.

In one fs_cold sample (seed 1) the replica's 0 read already read back 1 at code 29 (1.334 V, the tree's output
checked at the sense instant) while column 0 read V_hi at 1.41 V, so f0 was 29 and the code 14. At inputs that
close to VDD the replica's latch needed more than 70 mV in that sample. It is not analysed yet.
