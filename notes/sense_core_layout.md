# Sense core layout

layout/sense_core.tcl (run by `make layout`, part of `make all`) draws the four cells of the sense core in
Magic with the kit's device generators and writes build/layout/CELL.gds; `make layout-plots` renders
doc/layout_CELL.png (layout, not extracted) with layout/plot.py.

## How it is drawn

- One instance of the kit's generator for each schematic device, except the matched pairs below. Each
  cell is one row of devices centred on y = 0, gates contacted below the device; every terminal rises on
  a metal2 stub to its net's metal3 track in the channel above the row. The tracks are written by hand,
  one table a cell. Metal4 drops join the MIM capacitors, above the channel, to their tracks.
- ref_string: the 66 units (64 and a dummy at each end) are one generator array of res_high_po 0.69 x
  1.85 um inside one substrate guard ring (vss). Neighbouring units share a node through a metal1 bridge,
  over the top after an odd unit and under the bottom after an even one, so the string runs as a
  serpentine; t0 to t31 are labelled on their bridges. Each dummy is strapped end to end in metal2 (the
  foot dummy to the foot, the top dummy to vdd), as in the schematic. The enable NMOS (8/0.5) stands left
  of the ring, its vss side tied to the ring by local interconnect.
- ref_tree: the five code buffers (PMOS in one well), then the 31 switch pairs in the tree's own order
  (left subtree, the pair, right subtree), so that each level's output runs only to its parent. The inputs
  and each level's outputs alternate between an even and an odd track, whose pieces never meet. Every
  lvt PMOS (4/0.35) has its own well inside the kit's guard ring, tied by local interconnect to the node
  that is its body in the schematic (the output for PL, the odd input for PH). A substrate tap after
  each pair.
- rbl_precharge: the PMOS in its guard ring, body tied to its vdd source.
- sense_latch: see Matching.

## Matching (sense_latch)

- Input pair MIP/MIN (3.6/0.5 each) and the cross-coupled NMOS MLA/MLB (3/0.5) are each split into two
  equal halves (1.8/0.5, 1.5/0.5) laid A B B A, so that both devices of a pair have the same centroid;
  the cross-coupled PMOS MPA/MPB (2/0.15) likewise (1.0/0.15 halves). LVS merges the halves.
- The two nets of each pair (outa/outb, x/y, vp/vn) run on neighbouring tracks between like neighbours,
  on the lowest tracks, with spans that match; reset PMOS MR1 to MR4 and the output inverters sit so that
  each pair's wiring is alike. Extracted wiring: outa 21.8 fF, outb 22.2 fF, x 16.3 fF, y 16.5 fF, vp
  20.4 fF, vn 20.5 fF (build/extracted/sense_latch.spice from `signoff extract signoff/sense_core.toml`).
  notes/sense_latch_layout_symmetry.md tells how an earlier order failed.
- The sample capacitors CP, CN (2.1 x 2.1 um MIM) and CCP, CCN (1 x 1 um) stand CP CCP CCN CN about the
  input pair's centre. The sampling PMOS have wells of their own, tied to vp and vn as in the schematic.

## Areas (bounding boxes, layout)

| cell | size (um) | area (um2) |
|---|---|---|
| ref_string | 80.1 x 9.0 | 721 |
| ref_tree | 339.3 x 25.2 | 8554 |
| rbl_precharge | 2.1 x 4.4 | 9.2 |
| sense_latch | 95.5 x 32.5 | 3099 |

The tree and the latch are large for their devices: the one-row style with a channel trades area for
wiring that is regular and easy to keep symmetric.

## Checks run

- `signoff run signoff/sense_core.toml --only drc,lvs`: zero DRC errors in Magic and in the kit's KLayout
  deck, and LVS matching (netgen) for all four cells: string 67 devices and 35 ports, tree 144 and 40,
  precharge 1 and 3, latch 49 and 6.
- benches/sense_core.sp (bench sense_core of signoff/sense_core.toml) on the extracted cells, no mismatch:
  `signoff sim signoff/sense_core.toml sense_core --corner tt --samples 0` gave 0 wrong decisions of 6,
  decision time at most 3.3 ns; at ss_cold (-40 C) 0 wrong, at most 8.5 ns; at sf_cold 0 wrong, at most 6.6 ns. The whole row (five corners, 16
  samples each) is judged by `signoff run signoff/sense_core.toml` (-j 2, 10 min 43 s): drc, lvs, pex,
  lock and faults pass, and sense_core.wrong_decisions is 0 in all 80 runs (extracted). The slowest
  decision of a sample, over its 16 samples: tt 3.1 to 3.4 ns, ff_hot 2.9 to 3.2 ns, ss_cold 8.0 to
  9.2 ns, sf_cold 6.4 to 7.0 ns, fs_cold 6.9 to 8.1 ns. Wiring: string 58.9 fF, tree 974 fF, precharge
  2.5 fF, latch 341 fF. The verdict was FAIL only because the pending row sense_core:spec:sense_core
  no longer has anything failing under it.
- The layout fault tests/faults/string_dummy_open.patch (the vdd-end dummy left without its strap) fails
  lvs:ref_string: 34 res_high_po in the layout against 33, one net more.

## The bench

The latch decides a read bitline 40 mV above and then 40 mV below vref at codes 4, 16 and 28 (six
decisions a sample, two 100 ns read slots a code at 10 MHz). The code lines, the string enable, the
precharge and sae come from sky130_fd_sc_hd inverters fed through 1 k with 0.5 ns edges. The bitline
(35 fF) is precharged by rbl_precharge and discharged towards its level through 20 k; the level is the
string's tap at the code plus or minus 40 mV, read from an operating point before the transient
(alterparam, reset). vref carries the real latch, 16 x 22 fF for the other latches' input networks
(the schematic latch's inn takes 20.5 to 21.2 fF with sae low, plus about 1 fF of drawn wiring) and
30 fF of wire. The figures: sense_core.wrong_decisions and sense_core.decision_ns (the slowest of the
six, sae at half supply to the first StrongARM output at half supply). About 20 s a sample at tt.

## Magic traps met

- `save DIR/NAME.mag` of a generated cell renames the cell after the file; later `getcell` then finds
  nothing. The script writes the generated cells with `cellname filepath` and `writeall force NAME`
  and adds the folder to the search path.
- `magic::gencell_makecell` leaves the generated cell as the edit cell; anything drawn before the top
  cell is loaded again goes into the device.
- A generator's unused upper gate contact is below metal1's minimum area (met1.6): the script asks for
  the lower contact only (topc 0).
- A via pad that stands out of its track by a few nm makes a notch that Magic reports as a metal3 spacing
  error between two pads of one net; the tracks are as tall as the via pads (0.34 um).
