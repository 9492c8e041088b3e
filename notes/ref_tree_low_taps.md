# ref_tree: the low taps do not pass, then settle too slowly

## PMOS with its well on vdd
Cause: at t0 = 0.7 V, 1.4 V, -40 C a 4/0.35 pfet_01v8_lvt with its well on vdd carries 0.7 V of
source-to-body bias and its threshold rises by about 0.2 V. DC on-resistance at 0.7 V: 128 k at sf, 51 k at
ss; a 1 um nfet_01v8 beside it is 323 k (sf) and 8 M (ss). Five in series cannot settle 0.6 pF.
Fix: each mux puts the well of its lower-input PMOS on the mux output and the well of its upper-input PMOS
on that input. The well then never sits below either terminal in steady state, and a conducting switch has
no body bias: 20 k (sf) and 13 k (ss) at 0.7 V for the same 4 um device.

## Still too slow for the largest step (open)
tree_settle, schematic, to LSB/4 from the code edge:
| step | tt | ss_cold | sf_cold |
|---|---|---|---|
| 0 -> 31 | 25 ns | 38 ns | 39 ns |
| 31 -> 0 | 117 ns | not within 199 ns (0.33 LSB left) | not within 199 ns |
| 0 -> 15 | 78 ns | 113 ns | 117 ns |
| 15 -> 16 | 5 ns | 39 ns | 32 ns |
| 16 -> 15 | 11 ns | 33 ns | 31 ns |
Cause: the tail of 31 -> 0 at ss_cold decays with about 63 ns: t0's own resistance in the string (about
25 k at 1.4 V, res high) plus five switches of about 16 k, into 0.7 to 0.8 pF. Even ideal switches
would need 25 k x 0.6 pF x ln(124) = 72 ns. Meeting 105 ns needs both a smaller vref load (about 0.3 pF)
and switches near 8 um; the vref load is set by the latch sample capacitors (sense_latch_kickback.md).

Rerun with the present tree and latches (schematic, `signoff sim signoff/yarrow.toml tree_settle --corner
ss_cold,sf_cold`), to LSB/4 from the code edge:
| step | ss_cold | sf_cold |
|---|---|---|
| 0 -> 31 | 24 ns | 24 ns |
| 31 -> 0 | 150 ns | 180 ns |
| 0 -> 15 | 76 ns | 78 ns |
| 15 -> 16 | 30 ns | 21 ns |
| 16 -> 15 | 25 ns | 22 ns |
In yarrow_ctrl a trial moves the code by at most 8, the start of each search sets 16, and the final code is the
mean of the two results, so no calibration step exceeds 16 codes, and a step is followed by a settling clock
before the replica read (CODE_STEP). The 16-code steps run (0 -> 15) settle in 76 and 78 ns, within a 100 ns
clock. The full-range fall (31 -> 0, 150 and 180 ns) is longer than a clock; no calibration step makes it.
