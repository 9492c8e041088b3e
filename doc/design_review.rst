Design review
=============

The plan was reviewed twice before any circuit existed, by reading only, and the first landing once more by
reading and by runs. Each finding below is a case that fails the design, with the fix taken and the bench, run
or test that covers it. Figures quoted here are from the schematic netlists and name the run that made them
(``signoff sim signoff/yarrow.toml BENCH --corner ...``); a case whose cover is not built yet says so and
stands in ``signoff/pending``.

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
     - ``signoff sim ... replica_write --corner tt,ss_cold,fs_cold``: 16 of 16 cells flip from the opposite
       state in both directions at each corner; the driven low line reaches 97, 41 and 40 mV, the cells flip
       0.13, 0.36 and 0.29 ns after the wordline's mid-point. The macro bench starts the replica in the
       opposite state and its calibration writes it both ways (``signoff sim ... macro``).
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
     - Macro bench, first write and first read of row 0 (``signoff sim ... macro --corner tt`` and
       ``--corner ss_cold,fs_cold``): write enable falls 0.94, 1.69 and 1.48 ns after the write wordline,
       and the precharge turns on 0.58, 1.09 and 0.92 ns after the read wordline (tt, ss_cold, fs_cold); at
       1.2 V, tt, 0 and 70 C: 2.19 and 2.14 ns, and 1.46 and 1.40 ns. ``signoff sim ... timer_order --corner
       tt,ss_cold,fs_cold``: 0.97, 1.75 and 1.52 ns, and 0.57, 1.09 and 0.92 ns (an earlier run, before the
       wire loads, the sense instant's retune and the gated rail); at tt after them 0.930 and 0.558 ns.
   * - R5
     - Latch kickback reaches the shared reference while another latch is still deciding, and differs between
       calibration (no row read) and use.
     - High
     - Each latch samples vref through its own switch that opens at sae.
     - Margin bench: all 17 latch inputs on vref, column 0 read in words 0xFFFF and 0x8000 on one row
       (``notes/margin_reduced_bench.md``). The macro bench no longer reads 0xFFFF and 0x0000 (its sequence
       was cut to fit CI time).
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
     - ``signoff sim ... timer_order --corner tt,ss_cold,fs_cold``: swing at sae 863, 775 and 645 mV, before
       the sense instant's retune (F2 below), with one cell on each read bitline. timer_order's columns 0 and
       15 now carry their other 15 cells and their sense latch, vref its 17 latches' sampling load and sae
       the other latches' gates: ``signoff sim ... timer_order --corner tt,ss_cold,ff_hot,sf_cold,fs_cold``
       (run of 2026-12-25, schematics) gives a swing at sae of 620, 524, 634, 614 and 438 mV.
       The swing of a read in a column with its calibrated vref comes from the margin bench.
   * - R8
     - A standard transmission gate passes no tap below about 0.92 V at 1.4 V, -40 C, and five in series
       settle too slowly.
     - High
     - PMOS-weighted tree with pfet_01v8_lvt switches whose wells follow the passed node.
     - ``signoff sim ... tree_settle --corner ss_cold,sf_cold``, to a quarter LSB after the code edge: the
       largest rising step that calibration makes, 0 to 16 (the f0 search starting after a zero check), in
       74.6 and 76.4 ns; the largest falling one, 31 to 16 (the f0 search's last trial to the final code), in
       66.5 and 67.9 ns; 0 to 15 in 76 and 78 ns, 15 to 16 in 30 and 21 ns, 16 to 15 in 25 and 22 ns, 0 to 31
       in 24 ns. Every code change is followed by a whole clock before the read that uses it, so the slot
       is 100 ns plus the clock edge to sae (about 11 ns at ss_cold: acc to rwl 7.1 ns, rwl to sae 3.4 ns,
       timer_order). The full-range fall 31 to 0 takes 150 and 180 ns; no calibration step makes it
       (``notes/ref_tree_low_taps.md``).
   * - R9
     - The timer acted on every clock edge, so in sleep with the clock running the core switched at 10 MHz.
     - Medium
     - The logic gates the access strobe; the core sees no edge when idle or asleep.
     - Standby bench: the worst of sleep with the clock running, stopped low and stopped high.
   * - R10
     - The planned sample counts and macro runs did not fit the CI time.
     - Medium
     - One transient a margin sample; a reduced array in the margin bench; run times recorded in the CI log.
     - CI log, bench run times (``python3 -m yarrow.runtimes``); F1 below.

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

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix so far
     - Shown by, or pending
   * - F1
     - Simulation time: a macro run took 59 to 67 minutes and 3.8 GB, a margin sample 18 minutes, the landed
       CI 105 of its 120 minutes.
     - Macro: the transient starts from initial conditions (the operating point alone took about 9 minutes,
       ``notes/macro_operating_point.md``), the sequence is reset, calibration, checkerboard and inverse
       (98 clocks), the quarter-period clock is gone from the bench, and device bypass is on with the time
       steps unchanged (``notes/macro_bench_time.md``). Margin: a reduced circuit of about 930 devices with
       the searches in one transient (``notes/margin_reduced_bench.md``). Standby and active from a defined
       start.
     - Run times: macro 29.7 min at tt, 29.5 min at ss_cold and 28.8 min at fs_cold (ngspice time, three runs at once; 41.4 min at tt before bypass, with five to seven runs at once). Margin 105 to 172 s a sample. Standby 4 to 5 minutes at ff_hot, active 9 to 11 minutes at tt, beside other runs. The whole CI run's time
       is in its log. First whole CI run on a clean clone (eight runs at once): macro 35 to 38 min at the five
       corners, margin at most 3.6 min a sample, standby 4.4 min, active 11.3 min, the whole run 83 min
       against 75: pending (``ci_time``). Second whole CI run, with the sleep state and the sense core's
       sign-off beside on two more jobs: macro 52 to 55 min at the five corners, over the budget again. The macro
       holds 3.8 GB a run against 3 GB: pending (``macro_memory``). The landing machine's run stopped at
       its 120 minutes (the macro's sign-off 7,149 s). Third attempt (``notes/ci_schedule.md``): the sense
       core's sign-off and the decoder bench run beside the macro's last four runs instead of the first
       five, and margin, standby and active use device bypass (margin 158 s against 199 s for one sample
       side by side, the same timepoints, figures within 1 mV); whole CI run on a clean clone of
       2026-12-25: 6,507 s, macro 48 to 51 min at the corners and 42 to 45 min at 1.2 V, margin at most
       4.0 min a sample, standby 6.1 min; the active bench timed out (20 min) in its operating point and
       now starts from initial conditions (8.5 min alone, 61.16 uA). The next whole CI run, green: 5,552 s,
       macro 45 to 47 min at the corners and 34 to 36 min at 1.2 V, margin at most 3.3 min a sample, active
       8.7 min, standby 3.8 min. Still over the budgets: pending (``ci_time``).
   * - F2
     - Calibration measures nothing: f1 = 0 through the zero check, f0 = 32, the code the fixed mid-point.
     - The sense delay tracks the read current: a smaller t_s load (W 1.25), an always-on long PMOS keeper on
       the replica stack (stronger where the bitline slews slowest), a higher detector trip and a faster sae
       path, so less of the delay is PMOS gate delay (``notes/sense_instant_tracking.md``). The macro bench
       prints cal_f1 and cal_f0.
     - ``signoff sim ... margin --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 0`` (schematic): swing
       624, 526, 643, 617 and 444 mV, V_lo inside the range at every corner (783 mV at sf_cold against
       744), cal_f1 9, 8, 8, 6 and 10, cal_f0 32. Second CI run, macro: cal_f1 9, 8, 8, 7 and 10 at tt,
       ss_cold, ff_hot, sf_cold and fs_cold, cal_f0 32, code 19 to 21, 512 bits at each; read_margin worst
       125.4 mV over 80 samples (fs_cold).
   * - F3
     - Standby 13.14 uA at ff_hot; the periphery leaks about 90% of it.
     - A gated periphery rail vddp behind two pfet_01v8_hvt headers (400 um main, 8 um trickle that charges
       the rail a clock first), clamps on hold for every rwl, wwl and read-foot gate, pchb and the q
       outputs; the read feet stay high through their keeper on vdd; the cells, precharge, string and tree
       stay on vdd. slp and hold come from yarrow_ctrl registers; reset puts the core to sleep. Proposed with
       operating points at ff_hot (``notes/standby_sleep_state.md``), read by one reviewer who had no part
       in it before it was built (``notes/standby_sleep_state_review.md``: S3-1 the benches that place the
       changed blocks directly, S3-2 a wake from a collapsed rail, S3-3 hold's load on its buffer); S3-1
       and S3-3 are answered, S3-2 is pending (``wake_from_collapsed_rail``). The operating points showed
       that G3's figure for the 16 um foot (about 2.2 uA) is about 100 times too high: the off PMOS
       pull-ups carried the leakage.
     - ``signoff sim ... standby --corner ff_hot``: 1.347 uA with the clock running, 1.194 and 1.152 uA
       with it stopped low and high (limit 3 uA). Macro at ss_cold and fs_cold with the sleep state: 512
       bits, read access 7.73 and 6.09 ns, ready after 27 clocks. Wake bench at ss_cold: all 64 bits read
       back after two wakes, no line moves more than 0.4 mV. The fault "ladder on in sleep" gives 23.75 uA.
   * - F4
     - A read may flip the cell it reads, and no bench reads a row twice.
     - The margin bench reads its row nine times a sample (two words, seven offset reads) and saves the stored
       node of the read row's cells in column 0, column 15 and the group of columns 1 to 14; yarrow.margin
       fails the bench when a read leaves a cell on the other side of VDD/2, and prints the lowest stored 1
       and highest stored 0 seen during a read (tests in ``tests/test_margin.py``). Only columns 0 and 15
       carry a mismatch draw of their own; the group shares one.
     - read_margin's 16 samples at every corner in the second CI run: no read flipped a cell in 80 samples;
       the lowest stored 1 during a read was 982 mV (1.4 V). Without mismatch (``signoff sim ... margin --samples
       0``): a stored 1 dips to 1039 mV at ss_cold, 991 mV at sf_cold and 1067 mV at fs_cold (1.4 V), 1241 mV
       at tt; no flip.
   * - F5
     - MIM capacitors stand for wires in the row decoder, on top of the core's plain ones.
     - The decoder's 52 MIM wordline loads are gone; each row's rwl, rwlb and wwl, the replica row's and the
       dummy row's carry one 16 fF plain capacitor in yarrow_core (17 columns of 4.5 um of metal 1 at 0.2
       fF/um), so the replica and dummy rows keep matching an array row. The margin, timer_order and
       replica_write benches take the same figures. MIM capacitors remain only as the sense latch's sample
       and coupling capacitors, which are circuit devices.
     - Netlists: ``spice/row_decoder.sp``, ``spice/yarrow_core.sp``.
   * - F6
     - Leaf schematics are grids joined by labels.
     - bitcell10t, sense_latch, rbl_precharge and write_driver redrawn with wires (netgen: the circuits match
       uniquely against the earlier netlists); ref_string and ref_tree are written by
       ``scripts/gen_ref_string.py`` and ``scripts/gen_ref_tree.py`` and say so, checked by
       ``tests/test_ref_schematics.py``. Inner nets that benches probe keep a name label on their wire.
     - Reading the schematics. rw_timer, dec_nand2, dec_inv and write_driver_x16 are drawn with wires as well;
       their netlists from xschem equal the earlier ones line for line (netgen: the circuits match uniquely).
       Every leaf is now drawn with wires.
   * - F7
     - A script composed its own margin deck beside signoff.
     - The script is gone; the margin bench is a signoff bench and one sample runs with ``signoff sim``.
     - ``signoff/yarrow.toml``, bench margin.
   * - F8
     - The checkerboard cannot see two addresses on one row.
     - ``benches/decoder.sp``: the row decoder with the real timer, each row loaded by its 16 cells and its
       wires; for each of the 16 addresses a read and a write strobe; the run is voided when any other row
       moves. CI runs it at every corner.
     - ``signoff sim ... decoder`` at tt, ss_cold, ff_hot, sf_cold and fs_cold: wrong_rows 0, the worst still
       line 13.4 mV, acc to rwl at most 7.27 ns (sf_cold). A copy with row 5's driver on row 4's select
       gave wrong_rows 4 and signoff's exit code 1.

Review of the logic's sign-off
------------------------------

Found by the logic's self-checking bench and the routed logic (``signoff sim ... logic`` and ``... flow``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Shown by
   * - L1
     - With sleep held high across the edge that ends calibration, ready rose for one clock and fell at the
       next, where the logic went to sleep: a request sampled with that ready was dropped
       (``notes/logic_ready_in_sleep.md``).
     - Calibration ends into sleep with ready low when sleep is sampled high, as a served cycle does.
     - ``signoff sim ... logic``: 9 failures before the fix, 0 after (18,529 checks); the sequencer's modes
       in ``make logic-sim`` give the same figures as before.
   * - L2
     - In the routed logic (``make flow``) the address, data, rd and wr reach the core's pins up to 2.4 ns
       after acc at the slow Liberty corner (0.4 ns at the fast one), since acc comes from the clock gate and
       they from registers; the benches drive them together. A wordline enable that rises before the new
       address is decoded opens the old row: a read disturbs it, a write overwrites it.
     - None needed: the timer's enable follows acc by 2.4 to 6.4 ns, and the decoder settles inside it.
     - ``benches/timer_order.sp`` with every registered input 2.4 ns after acc at every corner, rd held high
       from a read before (the enable then starts from acc alone), a read of row 5 after row 0 and a write
       of row 9 after row 5: ``signoff sim ... timer_order --corner tt,ss_cold,ff_hot,sf_cold,fs_cold`` (run
       of 2026-12-25, schematics): no other row's rwl, rwlb or wwl moves more than 2.5 mV, row 9 is written and
       row 5 keeps its ones at every corner. The case of a write after a write (wr held high) was not run.

Review of the drawn core and the model
--------------------------------------

By reading the netlists, benches, layout script and notes, with the drawn cells built and the waveforms of the
margin bench. Rows H1 to H4, H8, H9 and D1 (the documents); H5 to H7 are pending (``corner_crossings``, ``fault_circuit_model``,
``ci_time`` and ``macro_memory``). Figures marked extracted come from benches that simulate the four drawn cells
extracted (capacitance only) and the rest from schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The drawn latch was one 94.3 x 33.0 um row with every terminal lifted to about 25 metal 3 tracks, 282 fF
       of wiring a latch; with it extracted in every bench supply_current was 112.9 uA and read access 13.9 ns.
     - High
     - The latch's timing chain moved into one shared block (H3), and the latch redrawn by hand: 9.0 x 17.9 um
       (161.1 um2, two column pitches, two tiers of latches), devices sharing diffusion in rows, each net drawn
       where its devices stand, the shared lines straight across the cell; 50.4 fF of extracted wiring on the
       nets that switch at every read (``notes/sense_core_layout.md``). The four drawn cells have their layout
       keys in ``signoff/yarrow.toml``, so every bench simulates them extracted; the wire estimates cover only
       what lies outside the cells.
     - ``signoff run signoff/sense_core.toml --only drc,lvs,pex``: DRC clean in Magic and the kit's KLayout
       deck, LVS match. Extracted: ``signoff sim ... active --corner tt`` 61.47 uA; ``... macro --corner
       ss_cold`` 512 bits, read access 7.42 ns; the whole CI run's figures in the README.
   * - H2
     - The input pair was one 3.6/0.5 device a side, mirrored about a riser, not common-centroid.
     - Medium
     - MIP and MIN in two 1.8/0.5 halves each, laid A B B A in one NMOS row with the cross-coupled NMOS halves
       (MLA MIP MIN MLB | MLB MIN MIP MLA), the sampled paths mirror images about the pair's axis. A first cut
       that shared the middle drains moved the trip point by 16.5 mV (``notes/sense_latch_shared_drain.md``).
     - The layout script and its plot (``doc/layout_sense_latch.png``); LVS merges the halves. A trip-point
       deck (not kept): the drawn latch trips within 1 mV of the schematic at tt and at ss_cold.
   * - H3
     - Column 0's latch offset ran from -46.5 to +80.1 mV over the 80 margin samples: as the 17 latches'
       switches opened, their charge kicked vref up by 230 to 240 mV within 50 ps, and each latch's own timing
       chain, a few ps off its neighbours', sampled a different part of that kick. At the high codes vref rose
       above the supply.
     - High
     - One sense_timer makes son, sonb and tl for all 17 latches, so every switch opens on the same edges; the
       lvt PMOS switches shrink to 0.42/0.35, which brings vref's kick to about 100 mV, equal per unit of
       capacitance to a bitline's; the compensation capacitors move to tlc, tl two inverters late, so they no
       longer lift the sampled nodes past 1.95 V as the tail starts (``notes/sense_latch_shared_timing.md``).
       The macro has 267 kit devices fewer.
     - ``signoff sim ... margin --corner ff_hot --samples 4`` (schematic): offsets 14.0 to 52.8 mV before,
       -5.7 to 3.0 mV after. Extracted, ``--corner tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 2``: offsets
       -13.6 to -4.4 mV, margin 171.2 to 236.2 mV. The latch_offset row over 80 samples: the whole CI run.
       Still open: at the f0 search's high codes at ff_hot, the end of a read lifts vn to 2.07 V and vref to
       1.99 V (``latch_node_range``).
   * - H4
     - The sense core's own row could not fail on the kick: its bench drove rbl through 20 kohm from a stepped
       level and loaded vref with a passive 352 fF, so the first layout passed 80 of 80 runs while the margin
       bench gave it -9.1 mV.
     - High
     - ``benches/sense_core.sp`` reads as the macro reads: the bitline is precharged, floats and is discharged
       by a bitcell10t's read port to 40 mV above or below vref, and stands still when the latches sample it;
       vref carries the 16 other drawn latches on the shared timer's lines, each on a bitline of its own, eight
       reading 1 and eight 0 at every read. A read that misses 40 mV by more than 5 mV voids the run
       (``notes/sense_core_layout.md``, ``notes/sense_core_bench_falling_line.md``).
     - It found a fault of this design: code 4 decided wrong in 3 of 16 samples at sf_cold and 2 of 16 at
       ss_cold, the sampled node 50 mV off its line at 0.75 V; fixed with lvt NMOS switches
       (``notes/sense_latch_shared_timing.md``). After the fix ``signoff sim signoff/sense_core.toml sense_core
       --corner sf_cold,ss_cold --samples 16``: no wrong decision, slowest decision 4.6 ns (sf_cold) and 6.3 ns
       (ss_cold). The whole row in the CI run.
   * - H8
     - The margin bench's read-disturb check looked only at the array's read row, while calibration reads the
       replica's cell 0 ten times a reset under the replica row's own wordline and read foot.
     - Medium
     - The margin bench saves the replica row's wordline and that cell's stored node; yarrow.margin fails a
       sample in which a read of it flips the cell or lifts its 1 past 1.95 V, and prints replica_reads,
       replica_one_min_mv, replica_zero_max_mv and replica_one_max_mv (tests in ``tests/test_margin.py``).
     - ``signoff sim ... margin --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 0``: ten reads of the
       cell a sample, no flip, its 1 between 982 mV (sf_cold) and 1872 mV (ff_hot); ``--corner fs_cold,ff_hot
       --samples 4``: no flip, at most 1873 mV. Before H9's fix the same cell's 1 reached 2369 mV at tt.
   * - H9
     - A read drove its stored 1 past the supply: at the end of each read the wordline fell in 0.2 ns and the
       read foot rose in 0.2 to 0.4 ns with the bitline discharged to 0 V, and the read device's channel under
       the 1 emptied into it: 2.27 V at tt in the read row, 2.37 V in the replica's cell, 1.69 V at ss_cold,
       against the 1.95 V to which the kit's 1.8 V models hold; the bitline fell to -0.20 V.
     - High
     - rw_timer ends the read wordline enable a few gates after sae (wlen_r = NOR(wlen_r_b, sae); sdel and sae
       hold until acc falls), so the bitline stops near its sensed level; wl_driver's wordline pull-down
       (W 0.42 L 2) and foot pull-up (W 0.42 L 0.3) slow the read's last edges. yarrow.margin prints
       stored_one_max_mv and bitline_min_mv and fails a sample above 1.95 V
       (``notes/read_port_stress.md``).
     - ``signoff sim ... margin --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --samples 0``: highest stored 1
       1870, 1443, 1865, 1460 and 1445 mV, lowest bitline 503, 223, 560, 116 and 317 mV, margin 250.7,
       234.5, 222.9, 287.4 and 181.9 mV; ``--corner fs_cold,ff_hot --samples 4``: at most 1866 mV, at least
       313 mV. ``timer_order --corner tt,ss_cold,fs_cold``: R4's order kept, acc to rwl 7.16 ns at ss_cold.
       ``active --corner tt``: 59.21 uA. ``macro --corner tt``: 512 bits, ready after 25 clocks, read access
       3.124 ns, write release 7.10 ns and precharge 41.86 ns after their wordlines. Still past a rail, none a
       stored node: the read node x as a read
       starts (2.40 V at tt, as before) and the read feet (0.1 V over, up to 0.17 V under).
   * - D1
     - README, datasheet and crossings quoted runs from before the shared sense timing and redrawn latch, and
       called the drawn core absent from the benches.
     - Medium
     - Figures from the CI run of 9080276; older runs marked as such.
     - ``notes/documents_after_shared_timing.md``

Review of the shared sense timing
---------------------------------

The shared sense timer (H3) changed the sense latch's ports and the plan's block table, so it was reviewed as
the plan was: by one reader who had no part in it, by reading the specification, the plan, the new schematics,
the SPICE levels, the margin bench and the notes, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The sense core's own bench still placed the latch with its old six ports, so none of its 80 runs could
       give a figure, and it had no timer and no other latch on vref.
     - High
     - The bench rewritten (H4): the shared timer drives the 17 drawn latches; the bitline floats from its
       precharge and a read port discharges it.
     - ``signoff run signoff/sense_core.toml`` in the whole CI run.
   * - T2
     - The change's figures came from the schematic at three corners; no bench had run the drawn latch, and the
       smaller PMOS switch tracks a falling bitline more slowly (an estimate of 230 to 290 mV of lag at
       sf_cold).
     - Medium
     - Runs on the landed design with the core extracted, listed under H1 and H3. The lag measured in the margin
       bench (schematic, the read of 0xFFFF): vp stands 84 to 220 mV above the bitline as sae crosses half the
       supply (sf_cold the most), and the switches open 0.3 to 0.4 ns later, so the latch takes the line at
       about 0.1 ns after the sense instant; the replica is read the same way, so calibration places the code on
       the same lag, and the lag differs by at most 3 mV between samples.
     - ``signoff sim ... margin`` with column 0's vp saved (``notes/sense_latch_shared_timing.md``); the whole
       CI run.
   * - T3
     - The end of a read lifts vn and vref past 1.95 V at the high codes of every calibration's f0 search at
       1.8 V, not only at code 31.
     - Medium
     - None yet; the pending row ``latch_node_range`` names the high codes.
     - Pending.
   * - T4
     - son and sonb reach the farthest latch about 4 ps after the nearest (82 ohm of metal 2 into 94 fF), which
       no bench models; at 1 to 2 mV a ps of kick that is a fixed 2 to 8 mV between the replica and the
       farthest column (an estimate).
     - Low
     - None yet; pending (``shared_line_skew``). Driving the lines from the middle of the two tiers halves it.
     - Pending.
