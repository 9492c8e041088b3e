# Macro runs ended before the sequencer printed its figures

Seen: three runs of the 165-clock macro sequence (tt, fs_cold, ff_hot, plain ngspice on the decks signoff
wrote) finished after about 80 minutes each with no read mismatch, but printed no bits_ok or ready_clocks.

Cause: the transient stopped at the clock where the Icarus run of the sequencer ends; on transistors each
calibration takes 26 clocks instead of 24, so the sequencer's closing lines fell after the end of the run.

Fix: the transient runs past the last clock with room for the calibration's spare clocks. The access time
of those runs, from their saved wordlines and latch outputs (python3 -m yarrow.access), was 3.75 ns at tt,
6.05 ns at fs_cold and 3.62 ns at ff_hot over 49 reads.
