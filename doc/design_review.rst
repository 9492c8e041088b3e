Design review
=============

The plan was reviewed twice before any circuit existed, by reading only. Each finding below is a case that
fails the plan as first written, with the fix taken and the bench, run or test that covers it. Figures quoted
here name the run that made them; a case whose cover is not built yet says so and stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's sf corner has the fast NMOS and the slow PMOS, so write-ability and the smallest bitline swing
       (weak NMOS, strong PMOS) were never run cold.
     - High
     - Corners sf_cold (switch tree, precharge) and fs_cold (writes, swing), both 1.4 V and -40 C.
     - Every bench runs at all five corners of the limits file.
   * - R2
     - One write drives the 16 replica cells at once; a single-cell driver cannot pull its low line under 16
       pull-ups at fs_cold, so the second search repeats the first and the code lands next to V_lo.
     - High
     - write_driver_x16 for the replica. The macro bench starts the replica in the state a drep = 0 write
       leaves, so calibration flips all 16 cells in both directions.
     - ``benches/replica_write.sp``: 16 of 16 cells flip from the opposite state at tt and fs_cold (low line
       97 mV and 37 mV). Macro bench, its calibration.
   * - R3
     - The row's read foot carries the read current of every 1 in the word; a 0.2 to 0.5 V rise halves the
       swing of a word of ones.
     - High
     - Read-foot pull-down sized for 16 read currents with at most 20 mV rise at ss_cold.
     - Scratch run of the row driver: 9.0 mV at ss_cold and 14.7 mV at tt with 16 ones. Margin bench reads
       0xFFFF and a one-hot word.
   * - R4
     - The write drivers release and the precharge starts at the clock edge while the wordlines are still
       open, which disturbs the cells just written and fights read stacks.
     - High
     - The wordline enables fall first; the precharge and the write drivers' release follow the dummy
       wordline's fall.
     - ``benches/timer_order.sp`` at tt, ss_cold and fs_cold: precharge falls 0.57 to 1.09 ns after the read
       wordline, write enable 0.97 to 1.75 ns after the write wordline.
   * - R5
     - Latch kickback reaches the shared reference while another latch is still deciding, and differs between
       calibration (no row read) and use.
     - High
     - Each latch samples vref through its own switch that opens at sae.
     - Margin bench (all 17 latches on vref, words 0xFFFF and 0x0000); macro bench reads both words.
   * - R6
     - V_hi sits above the top tap, so a search that clamps at 31 biases the code towards V_lo by up to 1 LSB.
     - High
     - A search that finds no flip returns 32; the code is (f1 + f0) / 2 clamped to 31.
     - Icarus bench ``rtl/tb/tb_yarrow_ctrl.sv``: clamp cases at both ends.
   * - R7
     - A minimum read stack mismatches by about 55 mV and slews 1 V/ns, so the swing depends on 45 ps of
       timing.
     - High
     - Read stack 0.5/2 um per device; sae timed by a replica of the read stack from the dummy wordline.
     - ``benches/timer_order.sp``: swing at sae 599 mV at tt, 576 mV at ss_cold, 462 mV at fs_cold.
   * - R8
     - A standard transmission gate passes no tap below about 0.92 V at 1.4 V, -40 C, and five in series
       settle too slowly.
     - High
     - PMOS-weighted tree with pfet_01v8_lvt switches whose wells follow the passed node.
     - ``benches/tree_settle.sp``: see the open case below.
   * - R9
     - The timer acted on every clock edge, so in sleep with the clock running the core switched at 10 MHz.
     - Medium
     - The logic gates the access strobe; the core sees no edge when idle or asleep.
     - Standby bench: the worst of sleep with the clock running, stopped low and stopped high.
   * - R10
     - The planned sample counts and macro runs did not fit the CI time.
     - Medium
     - One transient a margin sample; a reduced array in the margin bench; run times recorded in the CI log.
     - CI log, bench run times.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The code is frozen at reset. Calibrated at 1.8 V and 85 C with V_lo under VDD/2, the code is 16; at
       1.4 V and -40 C that reference leaves too little margin to a 400 mV swing.
     - High
     - Not built yet. The margin must also hold with the code found at the other end of the supply and
       temperature ranges.
     - Pending (``margin_cross_conditions``).
   * - S2
     - A checkerboard passes with a decoder that maps several addresses to one row, because aliased rows
       expect the same data.
     - High
     - Not built yet. A pass that writes a different word to each address and reads all 16 back, counting
       every wrong bit in bits_ok, was written into the bench sequencer and then taken out to keep CI within
       its time.
     - Pending (``distinct_words``).
   * - S3
     - A reset that falls while clk is high in a write clears the address and write registers at once while
       the clock gate holds the wordline open, so another word can be overwritten.
     - High
     - The registers that drive the core reset synchronously, after a reset synchroniser; the clock gate's
       enable is latched while clk is low, so the access ends as it began.
     - Icarus bench (reset 25 ns into a write). The transistor-level case is pending (``second_reset``).
   * - S4
     - ready was undefined during sleep, so a request at either end of sleep had two outcomes.
     - Medium
     - A request is done only if ready = 1 and sleep = 0 at the edge. ready is low from the edge that samples
       sleep = 1 until three clocks after the edge that samples sleep = 0.
     - Icarus bench: requests at both edges of sleep.
