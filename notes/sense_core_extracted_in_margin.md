# The extracted sense latch in the margin bench: a 40 mV offset and a smaller swing

Seen: with the four drawn cells given their layouts in the models configuration (capacitance-only
extraction), the margin bench (`signoff sim signoff/yarrow.toml margin --corner tt,fs_cold --samples 0`)
gave, against the schematic:

| corner | latch offset (mV) | V_lo (mV) | read margin (mV) |
|---|---|---|---|
| tt, schematic | 6 | 1192 | 260 |
| tt, extracted | 45.6 | 1402 | 41.8 |
| fs_cold, schematic | 4.1 | 966 | 188 |
| fs_cold, extracted | 37.4 | 1109 | -9.1 |

The drawn core alone (its own bench, the bitline held through 20 k) decides 40 mV either side of vref
correctly in all 80 runs, so the offset shows only where the bitline floats, as in a read.

Cause, as far as read: the extracted latch couples its two sampled nodes unequally. From the extraction
(tt): the tail node cs to vn 2.97 fF against 1.43 fF to vp; vp to y 1.10 fF against vn to x 0.16 fF; vp to
vss 6.66 fF against vn 5.10 fF; the outputs couple into the inputs (qb to inn 1.98 fF, q to inp 1.51 fF);
vp and vn couple to each other by 3.33 fF. A floating bitline takes these charges as an offset, a driven one
does not. The swing's loss is not explained yet.

Fix: not made yet. The latch's layout needs its sampled nodes, its tail and its inputs drawn with equal
neighbours on both sides; the benches keep the schematic cells until the margin with the extracted core
meets its row. Listed in signoff/pending (sense_core_in_benches).
