# sense_latch: offset from the neighbours' kick on vref, cut by shared switch timing

## Seen

Column 0's latch offset in the margin bench was 3 sigma 21 to 80 mV (schematic, CI runs of 2026-12-25), while
the latch alone has a sigma of 5.8 mV (sense_latch_offset.md). The margin bench at ff_hot with 4 mismatch samples
(`signoff sim signoff/yarrow.toml margin --corner ff_hot --samples 4`, commit b86afa4, schematic, with column 0's
vp and vn and its son, sonb and tl added to the saved nodes) gave offsets of 32.1, 52.8, 14.0 and 22.1 mV. For each
offset read, the sampling error (vp - vn when tl crosses 10 % of the supply, less rbl - vref just before sae) was
-29, -50, -23 and -22 mV, the same within 2 mV at every read of a sample: the offset was the sampling, not the
StrongARM.

## Cause

Each latch made its own switch timing from sae (son = nor(sae, tld), sonb one inverter later). As the 17 latches'
lvt PMOS switches (0.84/0.35) opened, their gates' edge and channel charge kicked vref up by 230 to 240 mV within
50 ps, while a bitline, kicked by its own switch alone, rose 60 mV. vref carries about 30 fF a latch, a bitline
with its sampled node about 70 fF, so the same charge moves vref twice as far. vn followed vref until column 0's
own PMOS switch was off, so it sampled part of the neighbours' kick. How much depended on a few ps of difference
between column 0's own timing chain and the others' (the chain's devices are 0.42 um wide), and at 4.6 mV a ps of
kick that is tens of mV from sample to sample. The bench that had one latch on vref (the sense core's) could not
see it.

## Fix

- sense_timer (new leaf): son, sonb and tl made once for all 17 latches, so every switch opens on the same edges
  and no latch's timing differs from its neighbours' by its own mismatch. The latch keeps its switches,
  capacitors, pair, tail, resets and SR latch (31 devices, 48 before); the macro has 267 kit devices fewer
  (17 x 17 less the timer's 22).
- PMOS switches 0.42/0.35 (the least lvt device) in place of 0.84/0.35: vref's kick falls to about 100 mV and
  becomes about equal, per unit of capacitance, to the bitline's, so vp and vn move alike.
- The compensation capacitors (CCP, CCN) on tlc, tl two inverters late (next section).

Margin bench, schematic, the same seeds; each step on the one before:

| design | corner, samples | latch offset (mV) | read margin (mV) |
|---|---|---|---|
| per-latch timing (b86afa4) | ff_hot, 4 | 14.0 to 52.8 | 194.6 to 250.2 |
| shared timing, 0.84/0.35 switches | ff_hot, 4 | 11.9 to 22.1 (3 sigma band 4.9 to 30.2, missed) | 228.1 to 244.3 |
| shared timing, 0.42/0.35 switches | ff_hot, 4 | -5.7 to 3.0 | 296.3 to 316.8 |
| the same | tt, ss_cold, sf_cold, fs_cold, 3 each | -9.3 to 2.8 | 212.6 to 316.8 |
| and compensation on tlc (this design) | tt, ff_hot, fs_cold, 3 each | -5.6 to 2.3 | 215.4 to 321.7 |

The last row is `signoff sim signoff/yarrow.toml margin --corner tt,ff_hot,fs_cold --samples 3` on this design with
the same extra saved nodes; the rows before it ran on copies of the project with the schematic changes only.

## Compensation on tl drove the sampled nodes past the models' range

With the compensation capacitors on tl and the slower shared tl edge, tl lifted vp and vn about 0.19 V before the
pair drew its charge: at tt with a 1.8 V input, vp reached 1.99 V, past the 1.95 V to which the kit's 1.8 V models
hold (a scratch deck of 17 latches on the string and tree, code 31). Without the capacitors the peak was 1.86 V, but
at ss_cold with both inputs near 0.76 V the latch did not decide within 7.5 ns. On tlc, two inverters after tl, the
lift comes as the pair draws: 1.85 V peak at tt, code 31, and a decision in 3.7 ns at ss_cold near 0.76 V (3.99 ns
with the capacitors on tl).

## The NMOS switches lvt

The sense core's own bench, rewritten to read as the macro reads (the bitline discharged by a read port and then
standing still when the latches sample), decided code 4 wrong in 3 of 16 samples at sf_cold and 2 of 16 at
ss_cold (`signoff run signoff/sense_core.toml`, extracted, on the design above). In one of them (sf_cold, sample
1) the bitline stood at 0.731 V, 40 mV under vref, but vp was still 0.781 V 3 ns after the read had ended: at
0.75 V and 1.4 V, -40 C, the standard NMOS switch has under 0.1 V of overdrive with its body effect, and the
0.42 um lvt PMOS (slow PMOS at sf) little more, so the sampled node follows its line with a time constant of
some nanoseconds. With nfet_01v8_lvt switches (0.84/0.15) the same sample decided all six reads right. They move
little charge at the high codes, where their gate drive is least. The layout draws them as nfetlvt in the same
rows; DRC and LVS pass (`signoff run signoff/sense_core.toml --only drc,lvs,pex`).

## Still open

In the margin bench at ff_hot (1.8 V, 85 C), at code 31 of the calibration's f0 search, the end of a read lifts vn
to 2.07 V and vref to 1.99 V for about a nanosecond: as the tail turns off, the resets pull x, y and cs back up
through the pair's gate capacitance, and the closing switches pass that to vref. Reads at the calibrated code stay
inside the range (vp at most 1.905 V and vref 1.563 V after calibration, ff_hot); tt peaks at 1.82 V (vn) and
1.87 V (vref), the 1.4 V corners at 1.44 V. Listed in signoff/pending (latch_node_range).

Seen in the sense core's bench, extracted, no mismatch, before its rows were driven from standard cells and the
NMOS switches became lvt (`signoff sim signoff/sense_core.toml sense_core` at each corner), all inside the
models' range but past a rail: q overshoots to 1.544 V on the 1.4 V supply at ss_cold and to -55 mV as it
switches; a bitline rises 54 mV over vdd as a read starts; vref reaches 1.803 V at ff_hot (1.884 V at tt with
schematic latches). After a decision the latch leaves its bitline 5 to 20 mV higher for about 100 ns (5 to 9 mV
at tt, 20 mV at sf_cold, 1 to 3 mV after an idle clock), so at -40 C a read's level moves with the reads before
it; the margin bench reads its words and offset points in the macro's own order, but no bench separates this
from the read's own spread.

## The rest of the macro on this design (schematic)

`signoff sim signoff/yarrow.toml macro --corner tt`: 512 bits, ready after 25 clocks, read access 3.195 ns, code
21 (cal_f1 11, cal_f0 32). `... active --corner tt`: 56.55 uA (61.16 uA before). `... standby --corner ff_hot`:
1.321 uA (1.337 uA before).


## The latch_offset row over 80 samples, core extracted

The whole CI run on a clean clone of commit 9080276 (2026-12-26, four drawn cells extracted in every bench):
column 0's latch offset over the margin bench's 16 samples a corner has a mean of -3.8 to -5.5 mV and a sigma of
4.7 to 5.2 mV, so mean less 3 sigma is -19.7 mV at sf_cold and mean plus 3 sigma 11.8 mV at ff_hot: the stretch
row latch_offset (20 mV) is met, with 0.3 mV to spare at sf_cold, and its pending row is gone. Before the shared
timing the same row gave 21.0 to 80.1 mV (schematic). The sigma is near the 5.8 mV of the latch alone with
its inputs held (sense_latch_offset.md); the mean, -4 to -5 mV at every corner, takes most of what 3 sigma
leaves of the 20 mV.
