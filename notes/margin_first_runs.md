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

Cause: these runs used xtrtol = 7, which the macro bench showed to flip idle cells and upset reads (see
macro_bench_time.md). With ngspice's default, one sample run outside sign-off (tt, tt_mm seed 1, the sampling latch)
gave margin_mv 361.1, latch_offset_mv -1.36, V_lo 984 mV, V_hi 1815 mV and vref 1347 mV, and the latch's
decision turned once in the ramp. The sign check with a deliberate imbalance is still to be run.
