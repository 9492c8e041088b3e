# Sense instant: the read swing did not track across corners, and calibration measured nothing

Seen: every macro run ended calibration at code 16 (f1 = 0 through the zero check, f0 = 32), so the code was
the range's fixed midpoint. The read swing at the sense instant was too large for the range: with the t_s
load at W 3 and the wordline wires counted once as plain capacitors, the margin bench (schematic, column 0
reading 0xFFFF, `signoff sim signoff/yarrow.toml margin --corner C --samples 0`) gave V_lo 590 mV at ss_cold,
515 mV at sf_cold and 763 mV at fs_cold, against the range's bottom of VDD/2 = 700 mV at 1.4 V and the
window of 400 to 656 mV of swing (V_lo at least 2 LSB above VDD/2, swing at least 400 mV).

Cause, from the sense delay's parts (timer_order at W 1.5, schematic, wl_dummy to sdel at VDD/2, sdel to the
detector's output, detector to sae): a smaller t_s load shrinks the swing at every corner, but the spread
between sf_cold and fs_cold grows, because part of the delay is gate delay that does not follow the read
current. At sf_cold the NMOS read current is fast while the detector's pull-up and the sae driver's PMOS are
slow; at fs_cold the reverse. Detector and sae path took 1.21 ns at sf_cold against 0.83 ns at fs_cold, and
the dummy row rose 0.40 ns after the array row at sf_cold against 0.25 ns at fs_cold.

| t_s load and sae path (margin bench, no mismatch) | tt | ss_cold | sf_cold | fs_cold | ff_hot | sf/fs |
|---|---|---|---|---|---|---|
| W 3, as landed | 849 | 819 | 894 | 648 | 846 | 1.38 |
| W 1.5 | 550 | 550 | 707 | 430 | | 1.64 |
| W 1.0 | 450 | 465 | 600 | 355 | | 1.69 |
| W 2, detector PMOS W 2, sae gate W 2, driver W 6/2 | 577 | 569 | 704 | 462 | | 1.52 |
| as above at W 1.5, with a W 0.42 L 4 PMOS keeper on sdel | 623 | 551 | 667 | 460 | | 1.45 |
| as above at W 1.2, keeper L 2 | 595 | 507 | 604 | 423 | 612 | 1.43 |
| as above at W 1.0, keeper L 1.5 | 595 | 482 | 569 | 404 | | 1.41 |
| as above at W 0.8, keeper L 1 | 710 | 473 | 543 | 416 | | 1.31 |
| as above at W 0.9, keeper L 1 | 749 | 495 | | | 1001 | |
| as above at W 1.25, keeper L 2 (taken) | 624 | 526 | 617 | 444 | 643 | 1.39 |

Swing in mV: VDD less V_lo of column 0 at the sense instant. The strong keeper (L 1) balances the cold
corners best but lets ff_hot run away (V_lo 799 mV, cal_f1 0), so it was not taken. Three mismatch samples of
the W 0.9 / L 1 variant at sf_cold and fs_cold moved V_lo by 32 and 29 mV from first to last, which sets how
much room the window needs.

Fix: the t_s load at W 1.25 with a W 0.42 L 2 keeper on sdel, the detector's PMOS at W 2, the sae gate at
W 2 and its driver at W 6 / 2 (xschem/rw_timer.sch). Its figures are the table's last row; V_lo lies 39 to 62 mV
inside the window at the cold corners (783 mV at sf_cold against 744, a swing of 444 mV at fs_cold against
400), and f1 now comes from a flip a few LSB above the range's bottom: cal_f1 9, 8, 8, 6 and 10 at tt,
ss_cold, ff_hot, sf_cold and fs_cold, cal_f0 32, code 20 or 21 (same runs). The smallest swing leaves
read_margin at 188 mV at fs_cold without mismatch. The read that dips a stored 1 furthest leaves it at
991 mV at sf_cold (1.4 V), far from a flip. timer_order at ss_cold and fs_cold keeps the order of R4.

The macro bench with this setting (`signoff sim signoff/yarrow.toml macro --corner tt,sf_cold`, schematic,
about 35 minutes each beside other runs): bits_ok 512 at both, cal_f1 9 and 7, cal_f0 32, code 20 and 19,
ready after 24 clocks, worst read access 3.10 and 5.21 ns.
