# margin: a latch decision that came after the measurement's read left one sample without a figure

Seen: in the whole CI run on a clean clone of commit 81a8f4f (2026-12-25 05:57 UTC, the sense core extracted
in every bench), 79 of the 80 margin samples measured and ss_cold sample 14 did not. Its post.log ends in
"every offset read was decided 0 (1.2 to 46.7 mV): widen the search". The datasheet's margin curves draw that
sample as one without a figure.

What its margin.dat shows (read with yarrow.margin's own functions, no simulation run): the row's plain reads
give V_lo 892.7 mV, V_hi 1415.4 mV and vref 1075.2 mV, 182.4 mV from vref to the nearer level. The first
offset read put the bitline 1.2 mV above vref. Column 0's latch output was still low 30 ns after that sense
instant and crossed half the supply 33.0 ns after it, about 4 ns before the falling clock edge. yarrow.margin
reads each decision 30 ns after the sense instant (DECISION_DELAY) and took it as 0; the sequencer samples q0
at the falling edge, saw 1 and stepped the source up by 32 units. Every later trial lay above the threshold (46.7 down to 2.6 mV) and was
decided 0 by both, so the script found no input decided 1. In the passing samples the second trial lands
near -32 mV, as the search expects.

Cause: with an input of about 1 mV from its threshold the latch resolves slowly at ss_cold, later than the
30 ns at which the measurement reads it but before the sequencer samples it, so the two disagree on one
trial. In a read the latch sees the full margin, over 150 mV here, and this does not arise.

Fix, not made here (the margin bench and yarrow/margin.py belong to the margin work): read each offset
decision at the instant the sequencer samples q0, so that the search and its measurement agree, or flag a
decision that changes after its read. The read margin of this sample stays unmeasured until the margin bench
runs it again.

Since then yarrow.margin reads each offset decision where the sequencer samples it: the bench saves the clock
in margin.dat, and the decision is q0 at the clock's first falling edge (VDD/2) after the sense instant; a run
with no falling edge after an offset read, or none within a clock period of it, fails. The tests decide one
trial 36 ns after its sense instant, 7 ns before the clock falls, as a late 1 after a 0 and a late 0 after a 1:
reading at 30 ns fails those searches ("an input decided 1 ... lies above one decided 0"), reading at the edge
gives the offset set in the test. The margin bench at tt without mismatch, run after the change, gave the same
latch offset as before it (16.442 mV). The extracted-core sample that showed the fault was not run again.
