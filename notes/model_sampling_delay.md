# model: the latch takes the bitline after the sense instant, above VDD at the start

Seen in the first model bench run at tt (`signoff sim signoff/yarrow.toml model --corner tt`, the model with
the plan's equation V_lo = VDD - (I_read - 15 I_leak)(t_sae - t_wl) / C_bl and the latch's offset from still
inputs): model code 21 against the transistors' 19, 2 LSB, because the model's f1 was 10 and the transistors'
7. In the transistors' first search at tt, code 7 read back 1 with the replica's line 75.6 mV above vref at the
sense instant, and code 6 read back 0 at 104.4 mV, while the latch's offset with still inputs is -2.5 mV.

Causes:
- The latch samples the line when its switches open, through son and sonb, a few hundred ps after sae
  crosses VDD/2, and the replica's line is still falling at 0.37 V/ns at tt. With the line falling at
  0.05 V/ns in the latch deck, the offset at code 6 moves by +13.5 mV: a sampling delay of 0.26 ns at tt,
  0.52 ns at ss_cold and 0.66 ns at fs_cold (mean of the eight mismatch samples). At the read's own slope it
  is worth 80 to 100 mV at tt.
- The delay depends on sae's edge. With sae from a kit inverter driving the eight latches alone, the line had to
  stand 256 mV off to turn the decision; sae now comes from rw_timer itself with the other latches' sae load.
- The line is about 22 mV above VDD when the wordline crosses VDD/2 (the precharge switch's release and the
  wordline's edge couple onto it), and V_hi 24 mV above, so VDD as the start takes V_lo 20 to 30 mV low.

Fix: the model starts each read from V_0, the line's level at t_wl in the block run, and the latch decides on
the line at t_sae + t_d (yarrow/model.py). With both, tt gave code error 0 (model and transistors both 19, f1 7).

## The delay depends on the level (shared sense timing, sense core extracted)

With the shared sense timer, the smaller lvt PMOS switches and the sense core extracted, the model bench
(`signoff sim signoff/yarrow.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_cold`) gave code errors of 1, 2, 0,
3 and 1 LSB: the model's f1 was 17 to 19 at the cold corners against the transistors' 13 to 16. The delay, still
found at code 6 (0.83 V at 1.4 V), came out -0.23, -0.90, -0.11, -1.11 and -0.32 ns: at 0.83 V both switches
conduct least (the NMOS near its threshold, the 0.42 um lvt PMOS with little overdrive), so the sampled node
trails the line by about a nanosecond, while the replica's read of 1 flips at codes 13 to 16 (1.0 to 1.05 V),
where the switches conduct better. Fix: the delay is found at code 18 (1.09 V at 1.4 V), the still code nearest
to where f1 lands. A run on a copy of the project with that change (`--corner sf_cold,ss_cold,tt`): delay -0.25,
-0.15 and -0.04 ns, code error 0 at each.
