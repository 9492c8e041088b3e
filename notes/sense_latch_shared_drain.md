# Redrawn sense latch: a 17 mV trip-point shift from shared middle drains and sampled-side wiring

Seen: the first cut of the hand-drawn latch (9.0 x 18.2 um, 45 fF on the nets that switch at every read,
DRC and LVS clean) had the A B B A rows with shared middle drains: NMOS `outa | MLA | x | MIP | cs | MIN | y
| MLB | outb | MLB | y | MIN | cs | MIP | x | MLA | outa`, PMOS `outa | MPA | vdd | MPB | outb | MPB | vdd |
MPA | outa`. Its trip point, against the schematic's:

| latch | trip point, tt, 1.8 V |
|---|---|
| schematic | -1 to 0 mV |
| first cut, extracted | +16 to +17 mV |

The deck (a quick one, not kept): one latch on the schematic sense_timer, sae from two standard-cell
inverters with 0.5 ns edges, 16 schematic latches on son, sonb and tl, inn held at 1.2 V and inp at 1.2 V
plus a step through 1 k each, the step raised 1 mV a read (100 ns, sae high 30 ns); the trip point is the
step at which q first falls (q = 1 while inp < inn). No mismatch.

## Cause

What-if netlists, the extracted one with chosen capacitors averaged with their mirror image (vp and vn,
outa and outb, x and y, r and set, inp and inn swapped) or with junction areas changed, in the same deck:

| what-if on the first cut | trip point |
|---|---|
| sampled-side wiring made symmetric | +11 to +12 mV |
| output-side wiring made symmetric | above +18 mV |
| all wiring symmetric and outb's drain junctions made outa's | -1 to 0 mV |

- The larger part, about 18 mV: a shared middle drain is one region for two halves, so each half gets half
  of it (0.2175 um2 against an end half's 0.435 um2 in the NMOS row, 0.265 against 0.53 in the PMOS row).
  outb, in the middle of both rows, had half of outa's drain junction. Symmetric wiring alone made it worse,
  since outa's extra wiring had partly balanced outb's lighter junctions.
- About 5 mV on the sampled side: vp - vn fell 4 to 5 mV between sae and the decision. inn ran beside sonb
  along the whole cell (1.08 fF against inp's 0.16 fF), the tail's tl contacts stood 0.2 um from vn's taps
  (vp-tl 0.56 fF, vn-tl 0.65 fF), and cs crossed only vn's taps (0.13 against 0.23 fF).

## Fix

layout/sense_core.tcl, sense_latch:
- Each A B B A row drawn as two mirror-image pieces with a break between them, the two middle halves with
  drains of their own: every drain of a pair is one end region, outa's junctions equal outb's.
- son and sonb moved below the switches; inn alone along the top edge, a vss line in metal2 between it and
  sonb (inn-sonb 0.077 fF, inp-sonb 0.076 fF).
- The tail in two halves on the axis, its tl contacts 1.1 um from vn's taps; cs drawn across vp's taps as
  well as vn's; the vp and vn lines between vss lines doubled in metal2; both drops at one height.
- Two outb stubs across the x and y lines; the PMOS row's gates taken up to the outa and outb lines in metal2
  (in local interconnect outa's ran 0.35 um beside the NMOS row's y taps: outa-y 0.588 fF, outb-x 0.473 fF;
  now 0.508 and 0.479 fF).

After (same deck with 0.5 mV steps, extracted, no mismatch; ss with inn at 1.1 V):

| latch | tt, 1.8 V, 27 C | ss, 1.4 V, -40 C |
|---|---|---|
| schematic | -0.5 to 0 mV | 0 to +0.5 mV |
| split rows, before the wiring fixes | -3 to -2 mV (1 mV steps) | |
| as drawn now | -0.5 to 0 mV | -1.0 to -0.5 mV |

On the way, with the split rows and every fix but the last one, the trip point at tt was -3.0 to -2.5 mV;
outa-y 0.115 fF over outb-x was worth about 2.5 mV.

## Slips met while drawing, caught by the checks

- A poly strap meant to join two reset gates over their vdd region was painted over the diffusion and made a
  transistor there (Magic DRC: transistor width, diffusion overhang). The gates now rise as columns and meet
  above the row.
- vn's way down from the switches crossed the vp line next to vp's own tap and touched it in local
  interconnect; LVS found vp and vn as one net. The sampled nodes now go down between the well tap and the
  PMOS switch, 0.395 um from the nearest tap of the other net.
