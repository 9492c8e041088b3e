# Sleep state of the periphery (proposal, not built)

In sleep the periphery's pull-ups run from a gated rail, vddp, fed through a header of pfet_01v8_hvt. The
cells, the reference and a few devices that hold the array's lines stay on vdd. Every line that reaches a
cell is held by a device on vdd or on vss, and the device on the other side of that line loses its supply
(the pull-ups) or leaks too little to count (the NMOS pull-downs). The operating points below give the core
1.08 uA at ff_hot in this state, against the 3 uA limit and the 1.5 uA aim. 0.86 uA of that is the cells.

## Where the leakage is

The kit's pfet_01v8 at L 0.15 leaks about 900 times more than its nfet_01v8 at ff_hot: 37 nA for a 1 um
device against 0.041 nA, at VGS 0 and VDS 1.8 V (sleep_op_devices, ff_hot). The idle periphery leaks through
the PMOS of every stage whose output is low: the wordline pull-ups (rwl 6 um, wwl 4 um) and the foot's gate
pull-up (r, 2 um) in each wl_driver, the 2 um PMOS of every dec_inv whose output is low (most of the 35), the
write drivers' data inverters, and the inside of the timer and the latches. The 16 um read foot itself, held
off with rwlb high, leaks 1.20 nA, so 20 nA for the 17 feet. A gated ground under the feet would save almost
nothing and would put a device in series with the read current; this proposal has none.

## Circuit

| device | where | type, size | in sleep | reason |
|---|---|---|---|---|
| main header | vdd to vddp, one for the core | pfet_01v8_hvt W 400 L 0.15, 80 fingers, gate = hold | off, 1.8 nA at full VDS (ff_hot) | 20.8 ohm at ss_cold, 14.5 ohm at fs_cold, 18.7 ohm at ff_hot (drain 50 mV under vdd) |
| trickle header | beside the main one | pfet_01v8_hvt W 8 L 0.15, 2 fingers, gate = slp | off | charges vddp one clock before the main header turns on, so wake-up draws no large rush |
| rwl clamp | each wl_driver (18: 16 rows, replica, dummy) | nfet_01v8 W 1 L 0.15, gate = hold | on, VDS 0 | holds the read wordline low |
| wwl clamp | each wl_driver | nfet_01v8 W 1 L 0.15, gate = hold | on, VDS 0 | holds the write wordline low |
| foot-gate clamp | each wl_driver, on node r | nfet_01v8 W 1 L 0.15, gate = hold | on, VDS 0 | holds the foot off and MPFOOT on |
| MPFOOT | each wl_driver (existing 2 um) | source moved to vdd | on, VDS 0 | is the keeper that holds rwlb high |
| pchb clamp | yarrow_core | nfet_01v8 W 1 L 0.15, gate = hold | on, VDS 0 | keeps the precharge (on vdd) on, so every rbl stays at vdd |
| q clamps | yarrow_core, 17 | nfet_01v8 W 0.42 L 0.15, gate = hold | on, VDS 0 | q0 to q15 and qr stay low for the logic's input buffers |

In wl_driver every PMOS keeps its well on vdd; all pull-up sources except MPFOOT's move to vddp, so in sleep
the gated PMOS also see reverse body bias. On vddp, through their own vdd pins: the decoder gates (dec_nand2,
dec_inv), the wl_driver pull-ups, rw_timer, the 17 sense_latch, the 16 write_driver and write_driver_x16.
On vdd, unchanged: the cells, rbl_precharge, ref_string and ref_tree, and the decoder's MOS load capacitors
(they stand for cells).

The sense core (sense_latch, ref_string, ref_tree, rbl_precharge) and rw_timer keep their insides. The latch
and the timer are gated from outside through their vdd pin. The ladder and the tree stay on vdd: in sleep
the string is off at its foot, so every tap and vref sit at vdd, and a tree on vddp would forward-bias its
transmission gates' diffusions into a low well. They cost 195 nA, which the total can carry.

The wordline pull-ups see the header's 20.8 ohm at ss_cold. The read foot and its 16 read currents do not
pass through any new device, so the rwlb drop stays at the 9 mV of today's driver at ss_cold.

## Sleep leakage at ff_hot

Command: `signoff sim signoff/yarrow.toml sleep_op_periphery --corner ff_hot` (deck
benches/sleep_op_periphery.sp, schematic leaves, about 25 s). The deck holds the whole gated periphery (the row
decoder with the proposed drivers, the timer, 17 latches, 17 write drivers and 17 precharges), both headers,
every clamp, column 0's 16 cells in a checkerboard and the reference, each group on its own source, with
slp and hold high through 1 k and the logic's other outputs at their sleep levels through 1 k. The cells'
operating point alone landed on their metastable point (0.83 V on q and qb, 0.49 mA), so the figures are
averaged over 150 to 200 ns of a transient that starts from .ic on the cells. After that start every cell
held its data (q 1.80 V and 8.5 uV).

| group | current | what it is |
|---|---|---|
| header (main and trickle) | 1.78 nA | all that the gated periphery can draw; vddp settles at 8.0 mV |
| always-on periphery | 22.3 nA | 17 read feet under MPFOOT, precharges, clamps |
| cells, 16 in the deck | 50.7 nA | 3.17 nA a cell |
| cells, 272 | 862 nA | 17 times the column |
| reference, ladder off, code 16 | 195 nA | ref_tree's code buffers, ref_string's foot switch |
| core | 1.08 uA | limit 3 uA, aim 1.5 uA |

The same deck with the inputs that a write of 0x5555 to word 15 leaves (`--at a0v=1 --at a1v=1 --at a2v=1
--at a3v=1 --at wrv=1 --at dv=1`) gives the same figures to 0.01 %. The levels at the end: rwl0 and wwl0
under 1 nV, foot gate under 1 nV, rwlb0 1.80 V, pchb 0.27 uV, q0 0.22 uV, rbl0 1.80 V, wbl0 9.6 mV.

The devices alone, `signoff sim signoff/yarrow.toml sleep_op_devices --corner ff_hot` (and ss_cold, fs_cold;
deck benches/sleep_op_devices.sp):

| device, bias | ff_hot | ss_cold | fs_cold |
|---|---|---|---|
| read foot nfet W 16, off, VDS vdd | 1.20 nA | | |
| pfet_01v8 W 1 L 0.15, off, VDS vdd | 37.0 nA | | |
| pfet_01v8_hvt W 1 L 0.15, off, VDS vdd | 0.056 nA | | |
| nfet_01v8 W 1 L 0.15, off, VDS vdd | 0.041 nA | | |
| headers W 400 + 8, off, VDS vdd | 1.80 nA | | |
| headers W 400 + 8, on, 50 mV drop | 18.7 ohm | 20.8 ohm | 14.5 ohm |

## Ports and logic

yarrow_core gets two ports, slp and hold, driven from core registers of yarrow_ctrl through the logic's
kit buffers like the other core inputs. slp turns off the trickle header. hold turns off the main header and
turns on every clamp. Both are high in sleep. On leaving sleep slp falls first and hold a clock later, so
vddp comes up through the trickle device with every line still clamped, and the clamps let go of lines that
their own drivers already hold.

| event | slp | hold | lad_en | ready |
|---|---|---|---|---|
| reset (synchronous core registers) | 1 | 1 | 0 | 0 |
| START, first edge after reset release | 0 | 1 | 0 | 0 |
| POWER_UP (new state), next edge | 0 | 0 | 1 | 0 |
| LADDER_ON, next edge: first access | 0 | 0 | 1 | 0 |
| SERVING, sleep sampled (edge N) | 1 | 1 | 0 | 0 |
| SLEEPING, sleep sampled low (edge M, to WAKING) | 0 | 1 | 1 | 0 |
| WAKING, edge M+1 | 0 | 0 | 1 | 0 |
| WAKING, edge M+3 | 0 | 0 | 1 | 1 |
| WAKING, sleep sampled high | 1 | 1 | 0 | 0 |

The rule is slp_next = 1 in SLEEPING and on the way into it and in reset, else 0, and hold_next = slp_next
or slp. START moves the code to 16 and the ladder on one state later than today (POWER_UP does what START
does now), so calibration takes one clock more: about 27 clocks on transistors against the limit of 40.
lad_en keeps its meaning. Reset puts the core to sleep, so the standby bench, which holds the logic in
reset with sleep high, measures the sleep state as it stands.

## Failing cases considered

| case | answer |
|---|---|
| Entry: the lines move when the rail goes | At edge N no access is in flight (the strobe is gated from the edge before, and the last access ended with acc half a clock earlier). slp and hold rise together; the clamps take lines that their drivers already hold low, and vddp then decays in microseconds with the clamps on. |
| Exit: a wordline glitches while vddp ramps | Every line stays clamped for the whole clock in which vddp comes up through the trickle header. The decoder and timer are static CMOS whose primary inputs (acc low, address, rd, wr, rep) come from the logic on vdd, so they settle to their idle levels as the rail rises. The clamps let go at M+1, 100 ns later, of lines already held low. |
| Exit: a write wordline with the write bitlines low | In sleep wbl and wblb float to about 10 mV (the write drivers are gated). wwl is clamped until the write drivers have pulled them high again, one clock after power returns. |
| Retention | Cell currents and levels as in idle: q 1.80 V, 8.5 uV after 200 ns in the deck. rbl stays at vdd through the precharge, rwlb at vdd through MPFOOT, so the read stacks have no VDS. |
| Rush current on wake-up | Only the 8 um trickle header switches at M; the main header turns on at M+1, when vddp is already up. At ff_hot the trickle device's 50 mV resistance is about 470 ohm (from 13.2 uA per um), so its current is under 3.8 mA at the first instant and falls as vddp rises. Estimate; the transient is not run. |
| Wake-up time | Not run. At ss_cold the trickle device is about 1.2 kohm in its linear region (from 5.4 uA per um); a few pF of gated capacitance charge in tens of ns, inside the clock before hold falls. ready comes three clocks after M as now; the first access comes at M+4 or later. |
| Crowbar in the always-on part | Every node of the always-on part that the gated part drives sits at a rail in sleep (the table below); q has a clamp so that the logic's input buffers see 0 V, not a floating level. |
| Back-powering vddp | Only gates face the always-on part on the gated side, except MPFOOT, whose source moves to vdd. vref and rbl reach the latches' input devices, whose wells are their own source nodes (vp, vn), not vddp. vddp settles at 8 mV. |
| Clock running in sleep | acc is gated in the logic, so no edge reaches the core. An acc edge would reach only an unpowered timer, with every output clamped. |
| Clock stopped in sleep | The registers hold slp and hold high. |
| Reset while asleep | The synchronous reset sets slp and hold to 1, which they already are; after release the START and POWER_UP states bring the core up as on a wake. |
| Reset while serving | No new strobe (gate_enable includes rst_sync_n). An access in flight finishes with its strobe; slp and hold rise together at the next edge, as on entry. |
| Latch state after wake | Random in the output SR latch. dout is taken from q only after a read, so the first read sets it. |
| Header droop during an access (ss_cold, fs_cold) | 20.8 ohm (ss_cold) and 14.5 ohm (fs_cold) in series with every gated pull-up. The two wordlines that rise together (array row and dummy) draw about 0.4 mA at ss_cold, a 10 to 20 mV droop, and the gates slow by 1 to 2 %. On acc to rwl (7.22 ns, limit 8 ns at ss_cold) that is 0.1 to 0.15 ns of the 0.78 ns left. Estimate; it must be measured. |
| rwlb drop, 16 read currents | No device in series with the foot: 9 mV at ss_cold as today, limit 20 mV. |
| Read access, wordline to q | The latch and the timer run from vddp; the same 1 to 2 % slowing on 6.05 ns (fs_cold, macro runs) leaves the 25 ns budget and the 40 ns limit far off. |
| Writes at fs_cold | The write drivers' pull-ups see the header. A write pulls a bitline down through the 2 um NMOS stacks (not through the header); the header only restores the other bitline, so write-ability does not change. |
| Reference accuracy | The string and tree stay on vdd, and so does the precharge, so the header's droop moves neither vref nor the bitline's starting level. |
| Calibration time | One clock more (POWER_UP), about 27 against the limit of 40. |

## What was run and what was not

Run: the two operating-point decks above at ff_hot (sleep_op_periphery at reset levels and at a write's
levels) and sleep_op_devices at ff_hot, ss_cold and fs_cold, on schematics. Not run: any transient of entry,
exit or wake-up, the header's droop during an access, acc to rwl and the access time with the header in.
The droop, rush and wake-up figures above are estimates from the device operating points. The 0.4 mA
wordline current is an estimate too.

## What the build changes, file by file

| file | change |
|---|---|
| xschem/wl_driver.sch | ports hold and vddp; pull-up sources on vddp, every well and MPFOOT's source on vdd; three 1 um clamps (rwl, wwl, r) |
| spice/row_decoder.sp | ports hold and vddp; dec_nand2 and dec_inv on vddp; drivers get hold, vddp, vdd |
| spice/column.sp, spice/replica_column.sp | port vddp for write driver and latch; precharge stays on vdd |
| spice/yarrow_core.sp | ports slp and hold; both headers; pchb and q clamps; timer on vddp; vddp's wire counted once |
| rtl/yarrow_ctrl.sv | core registers slp and hold, state POWER_UP, the rule above |
| rtl/*_cosim.v, benches/*_logic.sp, benches/*_seq.sv | two more outputs, bridges and kit buffers |
| benches/standby.sp, timer_order.sp, macro.sp | core ports slp and hold; standby reads the sleep state from reset |
| tests, rtl/tb | the reset and wake sequences of slp and hold |
| signoff/yarrow.toml | the sleep decks stay as design records |
| notes/standby_periphery_leakage.md | the measured sleep figure once built |

The build must then show by transients: entry and exit at ff_hot and ss_cold with no wordline or rwlb
movement over 10 mV, vddp restored within the clock before hold falls, the wake-up rush at ff_hot, acc to rwl
at ss_cold under 8 ns with the header, and the standby bench at ff_hot.
| wake at ss_cold: words read back (rows 6 and 9, after the reset wake and after a two-clock sleep) | wake_bits_ok 64 of 64 | `signoff sim signoff/yarrow.toml wake --corner ss_cold -j 1` (about 15 min) |
| wake at ss_cold: vddp under vdd as hold falls, first and second wake | 9.5 mV, 9.7 mV | same run |
| wake at ss_cold: largest movement of any rwl, wwl, foot gate or rwlb (entry and both exits) | 0.36 mV (limit 10) | same run |
| wake at ss_cold: peak core current from slp's fall to 30 ns after hold's | 0.63 mA, 0.61 mA | same run |

Not shown yet: the wake from a collapsed rail. In that run vddp was 1.344 V just before slp fell (vddp_m):
with uic the logic's bridges and buffers take the first nanoseconds to raise hold, and the initial conditions
given to them did not stop the main header from charging the rail then (notes/wake_bench_uic_start.md). So
the figures above are a wake from a rail near the supply; the trickle header's charge from 0 V, and the rush
that it is there to bound, are not measured. Not run: the wake bench at ff_hot, the decoder and timer_order
benches at ss_cold with the header, the margin bench at tt, the active bench, replica_write.

| figure | value | command |
|---|---|---|
| macro at fs_cold (1.4 V, -40 C): bits_ok, access_ns, ready_clocks, cal_f1, cal_f0, cal_code | 512, 6.085 ns, 27, 0, 32, 16 | `signoff sim signoff/yarrow.toml macro --corner fs_cold --at vdd=1.4 --at temp=-40 -j 1` (37 min, 3.9 GB) |
| macro at fs_cold, write release after wordline, precharge after wordline | 1.433 ns, 0.916 ns | same run |
| fault ladder_on_in_sleep (tests/faults/ladder_on_in_sleep.patch on a copy): standby at ff_hot | 23.75 uA, limit 3: caught | the standby command above, on the patched copy |
