# sense_latch layout: wrong decisions at 35 mV from unequal output wiring

Cause: the first drawn latch put each net of the StrongARM on its own metal3 track in the channel, in an
order chosen for short timing nets (... cs x y outa outb r set ... tl vss vp vn). Extracted, outa carried
20.6 fF of wiring and outb 25.8 fF, vp coupled 11.9 fF to vss against vn's 6.4 fF, and y coupled 6.6 fF
to outa against x's 0.5 fF to outb. In the sense core bench (extracted, tt, no mismatch) the latch chose
outa at every decision from code 4 on: q stayed low at 40 mV below vref (3 wrong decisions of 6), and
after a first reorder still once at code 28 (35 mV below vref, decision 6). The probe showed y below x
(the input stage right) and outa falling first all the same: x and y fall within 1 ns, so the input
stage's gain is short and the imbalance of the regenerating nodes decides. The outputs' imbalance came
from track height: outb's track lay 6 pitches above outa's, and each of its 11 stubs rose 5.4 um more.
Fix: the two nets of each pair (outa/outb, x/y, vp/vn) on neighbouring tracks, each pair between like
neighbours (r and set, vss and an almost empty one-piece track, two almost empty ones), the StrongARM's
nets on the lowest tracks; the loads and reset PMOS placed so that each pair's spans match; the sampling
switches next to the input pair; the track pitch 0.9 um. Extracted: outa 21.8 fF, outb 22.2 fF, x 16.3 fF,
y 16.5 fF, vp 20.4 fF, vn 20.5 fF; all six decisions right at tt and at ss_cold, -40 C (signoff sim
signoff/sense_core.toml sense_core --samples 0).

The wiring still slows the decision: 2.8 to 3.3 ns at tt and 6.9 to 8.5 ns at ss_cold (-40 C), extracted, against
0.7 ns for the schematic at tt (the same bench with --schematic); tl carries 49 fF of wiring, outa and
outb 22 fF each.
