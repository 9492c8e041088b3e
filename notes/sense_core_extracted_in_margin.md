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
does not. The swing's loss: while sae is low the switch joins vp
to the bitline, and the drawn vp carried 20.4 fF of wiring and inp 4.9 fF, about 23 fF on a bitline of
about 38 fF, so it fell at 0.25 V/ns instead of 0.40 V/ns before sae. The larger part of the offset: son and
sonb ran the whole 95 um cell side by side (33.5 and 30.5 fF), so column 0's switches opened about 1 ns
after sae, while the other latches had already kicked vref up by 90 to 150 mV; vn took most of it.

Second attempt (a redrawn latch, run but not yet taken into the product): the sampled paths drawn as mirror
images with their own channel, son and sonb on the two lowest tracks with vdd between them. Extracted, vp and
vn carry 5.75 fF each, inp and inn 1.78 fF, the tail couples 0.14 fF to each. In the margin bench (no
mismatch) the margin came to 131.9, 150.0, 97.1, 239.1 and 77.9 mV at tt, ss_cold, ff_hot, sf_cold and
fs_cold, with offsets of 16 to 72 mV; 61.0 to 93.1 mV over 4 samples at fs_cold. Two causes remain: the
bitline side still carries about 5 fF more than the schematic's devices, and the bench's other 15 latch
front ends (margin_columns.sp) carry no wire loads, so their switches open earlier than column 0's and kick
vref into it; with the drawn latch's wire loads added to them (a trial copy of the bench) the offsets fell to
2 to 14 mV and the margins to 122 to 291 mV.

Fix still to make: take the redrawn latch, give the bench's grouped latch fronts the drawn latch's wire loads, and keep the benches on the schematic cells until the margin with the extracted core meets its row at every
corner with mismatch. Listed in signoff/pending (sense_core_in_benches).
