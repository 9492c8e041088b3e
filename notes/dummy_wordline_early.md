# Dummy wordline fell before the array rows

Seen: in benches/timer_order.sp the dummy wordline fell 0.13 ns before the selected row's rwl at tt and
0.20 ns before it at fs_cold, so pchb fell only 0.10 ns after the row at tt (R4 asks for a clear order).

Cause: an array enable (enr_array, enw_array) drives the NAND inputs of 16 row drivers and has a slow edge;
the dummy's enable (dummy_en) drove one driver and switched earlier, although both paths have four gates.

Fix: dummy_en carries 15 more NAND inputs in spice/row_decoder.sp (as the replica's enables do), and the
timer senses wl_dummy through a long-L stage (L 1) before pchb and wen. Now the dummy falls 0.03 to 0.08 ns
after the row, pchb 0.53 to 1.09 ns after it, wen 0.90 to 1.75 ns after wwl (tt, ss_cold, fs_cold, ff_hot).
