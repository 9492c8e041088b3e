# Review of the proposed sleep state

One reader reviewed the proposal in notes/standby_sleep_state.md. The review read the two operating-point decks
it names, the leaves it changes (wl_driver, rw_timer, sense_latch, the write drivers, rbl_precharge, ref_tree),
spice/row_decoder.sp, spice/column.sp, spice/replica_column.sp, spice/yarrow_core.sp, rtl/yarrow_ctrl.sv and the
benches that instantiate these blocks. It also read the design review's findings F3 and G3. The only runs were
`signoff sim signoff/yarrow.toml sleep_op_devices` at ff_hot, ss_cold, tt and sf_cold (schematic, one thread
each, two at a time). At ff_hot and ss_cold they repeat the proposal's figures: the header at 18.7 and 20.8 ohm,
1.80 nA off, and the 16 um read foot at 1.20 nA off. At tt the header is 9.8 ohm. At sf_cold it is 21.2 ohm,
the highest of the five corners, and the proposal's table leaves that corner out. No transient was run.

| id | failing case | fix |
|---|---|---|
| S3-1 | The build list leaves out the benches that instantiate the changed blocks directly. benches/margin.sp instantiates column and replica_column with vdd alone, and benches/margin_rows.sp and benches/replica_write.sp instantiate the eight-port wl_driver. With the proposed ports (hold, vddp) these benches stop when the netlist is parsed. If they are tied to vdd to make them run, read_margin (16 samples at every corner) and the replica write at fs_cold (R2) are signed off with the timer, the latches, the write drivers and the row drivers on a stiff rail. In the macro the same blocks sit behind 20.8 ohm (21.2 at sf_cold), and 17 latches share it as they fire together on sae. benches/margin_columns.sp keeps the grouped latches and write drivers on vdd, and benches/active.sp instantiates yarrow_core, so both need the new ports as well. | Add margin.sp, margin_rows.sp, margin_columns.sp, replica_write.sp and active.sp to the build list. Give the margin and replica-write benches the same header pair and vddp, with hold and slp taken from the logic. Record which benches keep a leaf on vdd (latch_offset, tree_settle) and why. |
| S3-2 | No planned run wakes the periphery from a collapsed rail, and no run reads data back across a sleep. At ss_cold every off device leaks about 1.4 pA per um (sleep_op_devices, ss_cold), so after entry vddp stays near 1.4 V for milliseconds. At ff_hot the periphery's own leakage brings vddp down within microseconds (tens of clocks), and its last tens of millivolts take far longer. The planned transient of entry and exit at ff_hot and ss_cold therefore wakes a rail that never fell. The standby bench holds reset from the start, and the macro bench has five reset clocks, so neither reaches the state that the trickle header, the clamps and the one-clock delay of hold exist for. | Add a short exit bench that starts from a defined collapsed state: vddp and every gated node at 0 by .ic, with the cells holding a written word. Run it at ss_cold, where the trickle device is weakest (about 1.1 kohm, from the header's 8.5 kohm um), and at ff_hot for the rush. With the logic in the loop, sleep goes low. The bench prints vddp at M+1, the peak of every rwl, wwl and foot gate r from M to M+1, the rush current, and the word read back at M+4. |
| S3-3 | hold carries about 0.9 pF. The main header's gate accounts for about 0.7 pF (400 x 0.15 um at about 8.3 fF/um2 is 0.50 pF, plus about 0.2 pF of overlap), and the 72 clamp gates for 0.11 pF, with the wire across the core on top. The proposal drives hold through the logic's kit buffers like the other core inputs, which are buf_2. At ss_n40C_1v40 the kit gives buf_2 a max_capacitance of 0.586 pF, and its fall transition is already 2.57 ns at that load. The flow's output-load check fails on hold, and the edge that times the clamps and the header lies outside the Liberty table. | Drive hold with a buf_8 (1.68 pF at ss_n40C_1v40), or split it into a header-gate net and a clamp net with one buffer each. Put the load into the flow's output constraints and into the logic decks. |

Found sound after checking:

- **Standby leakage.** The sum of 1.78 + 22.3 + 862 + 195 = 1,081 nA checks. The reference's 195 nA does not depend on the code, because each code bit has exactly one PMOS off in its buffer pair whatever the bit's value (5.9 um at 37 nA/um). The 18 read feet at 1.2 nA each show that the foot leakage estimated in G3 was about a hundred times too high.
- **Lines that reach a cell or the logic.** In sleep every such line is held by a device on vdd or vss. The write bitlines float, but their wordlines are clamped.
- **Diffusions facing vdd nodes.** The only gated diffusions that face a vdd node are the latches' input switches, and their wells are their own nodes (vp, vn).
- **Clamps during the ramp.** While vddp ramps up, the 1 um clamps hold their lines, because each pull-up they oppose has at most vddp of gate drive.
- **Logic sequencing.** The logic never lets acc run while hold is high. This holds on entry (sleep takes priority in SERVING), on exit and under reset.
- **Header droop.** The header's 20.8 ohm (21.2 at sf_cold) gives 20 to 40 mV at the roughly 1 mA of a rising wordline pair. That is about twice the proposal's figure, whose 0.4 mA leaves out part of the dummy row's load and the two foot gates. It is still only a few per cent on the last stage of the 7.22 ns acc-to-rwl path.
- **Calibration time.** Calibration takes 27 clocks against the limit of 40.
- **Simulation cost.** The 74 added kit MOS are 1.6 % of yarrow_core's 4,543, and the sequence gains two clocks in the macro bench. Both must be counted against the macro's open memory and time budgets.
