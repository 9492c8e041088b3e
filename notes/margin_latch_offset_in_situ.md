# margin: column 0's latch offset in the column is 3 times its own bench's

Seen in the margin bench (schematic, runs of margin_reduced_bench.md): latch_offset_mv at tt is 14.9, 13.5,
-18.8 and 19.4 for seeds 1 to 4 (sigma 17.6 mV), and +24.9 and +24.6 at ff_hot. The latch's own offset deck
gave a sigma of 5.8 mV and a mean of -2.4 mV at tt (sense_latch_offset.md), so the latch_offset row (20 mV at
3 sigma, a stretch row) is missed: 60 mV at tt over four samples, 25.4 mV at ff_hot over two. The searches
themselves are clean, each decision on the side the offset predicts.

Cause, not yet separated: the bench measures the input at the bitline, not at the sampled node. Between them
sit the sampling switches, which open at sae with their channel charge and its mismatch, onto a bitline side
of about 50 fF against a vref side of about 0.6 pF, and the kick of the input pair as the tail turns on. None of
these is in the latch's own bench with ideal inputs. The systematic part grows with the supply and the
temperature (+1 to +11 mV at the 1.4 V cold corners, +14 mV at tt, +25 mV at ff_hot).

Effect on read_margin: the margin subtracts the magnitude of the offset, so it is counted; the smallest
margin seen (218 mV at fs_cold) is far above 40 mV. The fix belongs to sense_latch (switch sizes, or a dummy
switch on each side), and this bench measures it as it will be used.
