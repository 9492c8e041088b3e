# Sense core layout

layout/sense_core.tcl (run by `make layout`, part of `make all`) draws the four cells of the sense core in
Magic and writes build/layout/CELL.gds: the string, the tree and the precharge from the kit's device
generators, the sense latch painted by hand. `make layout-plots` renders doc/layout_CELL.png (layout, not
extracted) with layout/plot.py.

## How it is drawn

- One instance of the kit's generator for each schematic device, except the matched pairs below. Each
  cell is one row of devices centred on y = 0, gates contacted below the device; every terminal rises on
  a metal2 stub to its net's metal3 track in the channel above the row. The tracks are written by hand,
  one table a cell. In the latch the sampled paths have a channel of their own below the row, with the
  MIM capacitors under it; metal4 drops join the capacitors to their tracks.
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
- sense_latch (27 MOS, 4 MIM; its switch and tail timing, son, sonb, tl and tlc, comes from the shared
  sense_timer): 9.0 um wide, two column pitches, so that the latches of even and odd columns stand in two
  tiers; 17.9 um tall. No generator, track channel or router: a few procs paint a row of devices on one
  diffusion (`mrow`), local interconnect, mcons and vias, and each device and wire is placed in the script.
  Left of the axis x = 4.5 stands the inp side (vp, outa, x, r), right of it the inn side (vn, outb, y,
  set), each the other's mirror image. From the bottom edge up:
  - vss rail (metal1 over a substrate tap strip); q leaves at this edge in metal2.
  - SR latch and its two skewed inverters: an NMOS row `r | MNIA | vss | MNQ1 | q | MNQ2 | vss | MNB2 | qb |
    MNB1 | vss | MNIB | set` and above it a PMOS row on the same six gates, `r | MPIA | vdd | MPQ1 | q1 | MPQ2 |
    q` and `qb | MPB2 | qb1 | MPB1 | vdd | MPIB | set`; between them the gates' contacts, r, q and set in
    metal1 and qb in local interconnect under them.
  - vdd rail (metal1 over a well tap strip); one n-well holds both PMOS rows.
  - StrongARM PMOS: `outa | MR1 | vdd | MR3 | x`, `outa | MPA | vdd | MPB | outb`, `outb | MPB | vdd |
    MPA | outa`, `y | MR4 | vdd | MR2 | outb`; each reset pair's gates share one contact over their vdd
    region, where tl comes down in metal2; the load pair's gates rise to their lines in metal2.
  - The lines of outa, x, y and outb (metal1, each pair of one length and mirror-image extents) between
    two vss shields; taps in local interconnect from both rows.
  - NMOS row: `outa | MLA | x | MIP | cs | MIN | y | MLB | outb` and its mirror image, a break between them;
    input gates contacted above, cross-coupled gates below.
  - cs in metal1 above the row; the tail MT in two halves `vss | MT | cs | MT | vss` on the axis, its gates
    taken up to tl.
  - tl (metal2, 0.3 um), a vss rail (metal1 and metal2, substrate taps at both ends), vn and vp (metal1),
    a vss shield (metal1 and metal2), son and sonb (metal2).
  - Sampling switches: `inp | MSNP | vp` and the lvt PMOS `vp | MSPP | inp` in its own well on vp (butted
    tap), their mirror image for inn and vn; the two wells 1.27 um apart across the axis. Gates contacted
    below on son and sonb, inputs joined in metal1 above; inp rises to the top edge in metal1 for the
    bitline; a vss line in metal2, then inn (metal2) along the top edge.
  - CP | CN (2.1 x 2.1 um, one vss bottom plate across the cell, its vias on the vss straps at both edges)
    over the NMOS row; CCP | CCN (1 x 1 um, one tlc bottom plate) over the vn and vp lines; the plate's
    metal3 runs on from edge to edge over tl as the tlc line.
    Each top plate rises in metal4 to its sampled node, dropped at its line's outer end, 1.36 um from any
    capacitor (capm.11).
  - The lines that all 17 latches share run straight across, edge to edge: inn, son, sonb, tl (metal2),
    tlc (metal3), vdd and vss (metal1); vss is tied top to bottom by metal2 straps at both edges.

## Matching (sense_latch)

- The input pair MIP/MIN (3.6/0.5) and the cross-coupled NMOS MLA/MLB (3/0.5) are each two halves
  (1.8/0.5, 1.5/0.5), both pairs A B B A about the axis in one NMOS row: MLA MIP MIN MLB | MLB MIN MIP MLA.
  Each half of the input pair shares its drain (x or y) with a half of the cross-coupled pair, so x and y
  have no wire but their joins. The PMOS loads MPA/MPB (2/0.15) are two halves of 1/0.15 each, laid
  A B | B A. LVS merges the halves; the extraction keeps them apart for mismatch.
- In both rows the two middle halves do not share their drain: the row is drawn as two mirror-image pieces
  with a break between them, so every drain of a pair is one end region and outa's junctions equal outb's.
  A shared middle drain has half an end region's junction; it shifted the drawn latch's trip point by about
  18 mV (notes/sense_latch_shared_drain.md).
- The sampled paths (inp, MSNP, MSPP, vp, CP, CCP | inn, MSNN, MSPN, vn, CN, CCN) are mirror images about
  the axis, the vp and vn lines between two vss lines doubled in metal2, their drops at one height. inn runs
  along the top edge behind a vss line, not beside a switching line.
- The lines of outa, x, y and outb lie in that order, a mirror image of itself with each pair's nets
  swapped, between two vss shields. Two outb stubs across the x and y lines make outa and outb cross x and
  y equally often; the PMOS row's gates rise in metal2, since in local interconnect outa's would run
  0.35 um beside the NMOS row's y taps with no outb tap beside an x tap (outa-y was 0.588 fF, outb-x
  0.473 fF; now 0.508 and 0.479).
- Left as it is: outa carries 0.18 fF more wiring than outb, nearly all to vss (2.98 against 2.81 fF);
  the drawn latch's trip point equals the schematic's at tt (Checks run).

## Extracted wiring (sense_latch)

`signoff extract signoff/sense_core.toml sense_latch` (build/extracted/sense_latch.spice, capacitance only):
each net's wiring, its capacitance to the substrate and to every other net. 47.02 fF in all (signoff's
sense_latch.wiring_fF).

| net | wiring (fF) | switches at every read |
|---|---|---|
| outa | 7.64 | yes |
| tl | 5.82 | yes |
| tlc | 3.11 | yes |
| outb | 7.46 | yes |
| vp | 5.38 | yes |
| vn | 5.34 | yes |
| y | 2.92 | yes |
| x | 2.90 | yes |
| son | 2.90 | yes |
| sonb | 2.30 | yes |
| cs | 1.51 | yes |
| set | 1.18 | yes |
| r | 1.14 | yes |
| inp | 0.82 | yes (bitline load) |
| vss | 30.61 | no |
| vdd | 7.80 | no |
| inn | 2.22 | no (vref, shared) |
| q, qb, q1, qb1 | 1.73, 1.11, 0.09, 0.04 | no (move only when the data changes) |

Summed over the nets that switch at every read, each net's total: 50.43 fF (budget 60 fF); counting each
capacitor that touches such a net once: 38.35 fF. The old drawn latch had 282 fF in all.

Pairs (fF): vp-vss 3.123 and vn-vss 3.058, vp-tlc 0.470 and vn-tlc 0.476, vp-tl 0.098 and vn-tl 0.092, vp-cs 0.188 and vn-cs 0.204,
vp-sonb 0.103 and vn-sonb 0.105, vp-son 0.046 and vn-son 0.046, vp-x 0.090 and vn-y 0.085, vp-vn 1.026;
outa-vss 2.984 and outb-vss 2.811, outa-x 1.042 and outb-y 1.028, outa-y 0.508 and outb-x 0.479,
outa-tl 0.308 and outb-tl 0.356, outa-r 0.243 and outb-set 0.256, outa-outb 1.655; x 2.898 and y 2.918;
inp-sonb 0.076 and inn-sonb 0.077.

## Areas (bounding boxes, layout)

| cell | size (um) | area (um2) |
|---|---|---|
| ref_string | 80.1 x 9.0 | 721 |
| ref_tree | 339.3 x 25.2 | 8554 |
| rbl_precharge | 2.1 x 4.4 | 9.2 |
| sense_latch | 9.0 x 17.9 | 161.1 |

The tree is large for its devices: the one-row style with a channel trades area for wiring that is
regular. The latch was drawn that way first (94.3 x 33.0 um, 282 fF of wiring); redrawn by hand it takes
5 % of that area.

## Checks run

- `make layout` then `signoff run signoff/sense_core.toml --only drc,lvs,pex,faults -v` (10 s): drc, lvs,
  pex and faults pass, SIGNOFF PARTIAL (the rest not asked for). drc: zero errors in Magic and in the kit's
  KLayout deck for all four cells; lvs: netgen matches all four (sense_latch 31 devices after parallel
  halves are merged, 8 ports); pex: wiring string 58.9 fF, tree 974 fF, precharge 2.5 fF, latch 46.05 fF.
  With the compensation capacitors moved from tl to tlc (9 ports), the same checks
  (`signoff run signoff/sense_core.toml --only drc,lvs,pex`) pass, and the latch has 47.02 fF.
  Areas: sense_latch.area_um2 = 161.1. The row sense_core was not run: its bench is being rewritten for
  the shared timing (son, sonb, tl).
- faults: tests/faults/string_dummy_open.patch still applies to the script (at an offset) and fails
  lvs:ref_string: 34 res_high_po in the layout against 33, one net more.
- ref_string, ref_tree and rbl_precharge come out as before: their GDS equal the previous script's shape
  for shape on every layer (a KLayout XOR, no polygon left), and `make layout-plots` redraws their
  doc/layout_*.png byte for byte.
- The drawn latch's trip point against the schematic's, no mismatch (a quick deck, not kept: one latch on
  the schematic sense_timer, sae from two sky130_fd_sc_hd inverters, 16 schematic latches on son, sonb and
  tl, inn held at a fixed level and inp at that level plus a step through 1 k each, the step raised 0.5 mV
  a read; the trip point is where q first falls):

  | latch | tt, 1.8 V, 27 C, inn 1.2 V | ss, 1.4 V, -40 C, inn 1.1 V |
  |---|---|---|
  | schematic | -0.5 to 0 mV | 0 to +0.5 mV |
  | drawn, extracted | -0.5 to 0 mV | -1.0 to -0.5 mV |

  The first cut of this layout tripped at +16 to +17 mV (notes/sense_latch_shared_drain.md).
- In the macro's benches the four cells are still simulated from their schematics: the margin bench's
  figures with the old drawn latch are in notes/sense_core_extracted_in_margin.md; the new one has not been
  put into a bench.

## The bench

benches/sense_core.sp reads as the macro reads (design review H4). The latch under test decides its read
bitline 40 mV above and then 40 mV below vref at codes 4, 16 and 28: six reads a sample, two 100 ns slots a
code at 10 MHz, each code set one clock before its first read. The drivers are sky130_fd_sc_hd inverters fed
through 1 k with 0.5 ns edges: the code lines, the string enable, the precharge, the read enables of two rows
and sae.

- The line: rbl_precharge precharges it and releases it at the slot's start; a bitcell10t holding 1 discharges
  it through its read port, whose read wordline a buf_4 and read foot an inv_4 drive from the row's read
  enable (row a, with the gates of 15 more cells and the row's 16 fF wires). The macro's wl_driver closes a read
  slowly since design review H9 (its wordline falls in 4 to 6 ns at tt), which bends the short reads that place
  the levels here. The column's 15 other cells sit idle on the line, holding 0, with its 17 fF wire (16 cells,
  10 um to the periphery and 18 um across the first tier of latches). The latch's q drives a buf_2.
- vref: the drawn string and tree, the 18 fF wire outside the cells, and 17 drawn latches: the one under test
  and 16 others on the same timer's lines, each on a bitline of its own (precharge, a cell on row b, 22.1 fF
  for its wire and idle cells),
  the odd ones reading 1 (their line about 200 mV under vref) and the even ones 0, so that at every read eight
  latches decide 1 and eight 0 and their kick on vref is the macro's.
- sae: rw_timer's output stage (PMOS W 6, NMOS W 2) behind an inv_2, into sense_timer (schematic), whose son,
  sonb, tl and tlc run to the 17 latches (5 fF each outside the cells).
- The reads end 3 ns before sae, so the line stands still when the latches sample it; a line still falling at
  the read's slope would be decided some 100 mV lower (note "sense_core bench: a read still falling at sae is
  decided 100 mV lower"). The level is
  set by the read's width, found for each sample (mismatch is kept across alterparam and reset): a discharge
  run reads six fixed widths (0.6 to 5.4 ns) and each level's width comes from the piecewise line through the
  levels they left; the six reads then run once, each width is set right by rbl - vref at that pass's sense
  instant, and the second pass (a third if a read still stands more than 3 mV off) is measured. A read whose
  rbl - vref at the sense instant (sae rising through half the supply) misses 40 mV by more than 5 mV voids
  the run as a bench fault.
- Figures: sense_core.wrong_decisions; sense_core.decision_ns, the slowest of the six from sae at half supply
  to q at half supply (the earlier bench took the StrongARM's first output; q adds the SR latch); printed
  beside them sense_error_mv (the largest miss of 40 mV), vref_step_mv (vref's largest rise in the 3 ns after
  sae), and highest_v and lowest_v with the extremes of rbl, vref, sae and q. Each read prints rbl - vref at the
  sense instant, q, its decision time, the vref step and how many of the other 16 latches decided right.
- Cost: three to four transients of the whole circuit a sample, some 100 s at tt on a quiet machine (1 thread);
  time-step control trtol=1 for the discharge run and reltol=1e-4 for the reads, so that a read's level comes
  within 0.5 mV of itself from run to run.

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
- A MIM capacitor's bottom plate must stand 1.2 um from any other metal3 (capm.2b) and its top plate 1.34 um
  (capm.11), a track of the plate's own net included: the latch keeps 1.25 um of clear space round each
  capacitor.
- `getcell NAME h child 0 0` places a generated cell flipped left to right about its origin (the old
  latch's right-hand capacitors).
- Painted contacts and vias: Magic draws ndc, pdc, pc, nsc, psc and mcon at the cut's size (0.17 um) and
  makes the cuts of a longer strip itself; via1 is drawn 0.26 um and via2 0.28 um, their enclosure included.
- A thin wire between two wider pads closer than 0.14 um leaves a notch that Magic counts as a metal1
  spacing error within one net: draw the wire as wide as the pads.
- Implants grow 0.125 um past their diffusion, so a tap strip drawn to the cell's edge makes the GDS wider
  than the cell: the latch's tap strips stop 0.125 um inside.
- A butted well tap needs 0.3 um to the PMOS gate (poly.6) and its contact 0.17 um to the diffusion contact
  beside it; a lone via stack's metal3 pad is under met3.6's 0.24 um2 (the drops' pads are 0.38 x 0.66 um).
