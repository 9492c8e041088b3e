# margin: first runs read no 1 on column 0, and the latch's decision turns 12 times in the ramp

Runs: benches/margin.sp at tt, tt_mm seed 1, with the leaves of build/xschem as of 23:14 (sense_latch and
rw_timer of that time). The sequence runs as planned: ready after 24 clocks, offset_late = 0, 51 offset
reads at edges 56 to 106, the ramp's gate off before every sense instant.

Seen:
- Column 0's RBL is 1.815 V at the sense instant of all four array reads, also those of 0xFFFF and 0x0001
  (vref 1.650 to 1.658 V, so V_lo is above vref); the sequencer counts 28 wrong bits of 64.
- In the offset ramp (rbl - vref from -33.8 to +65.2 mV at the sense instants) q0 turns 12 times; with a
  10 mV source in series with the latch input (scratch copy) it turns 8 times, differently. yarrow/margin.py
  refuses both runs, so no margin or offset is printed.
- Alone (decoder, timer, column 0, PWL inputs through 1 k, same leaves, tt), a write of 1 to row 3 lands and
  the read after it discharges RBL from 1.8 to 0.98 V at sae, and q0 reads 1.

Cause: not found yet. The isolated run rules out the leaves' read and write paths; left are the logic's
timing into the core (address and data reach the decoder together with acc; the macro bench at tt shows
read mismatches too) and the latch's decisions with its vs sample carried from cycle to cycle. The sign of
the offset (+10 mV imbalance read as +10 mV) is therefore not checked yet.
