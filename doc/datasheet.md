# yarrow-retain datasheet

yarrow-retain is a 256-bit SRAM macro, 16 words of 16 bits, on SKY130 (sky130A). It is meant as the
always-on fault log and configuration store of a power-management chip. It writes and reads on one 10 MHz
clock from 1.4 to 1.8 V and from -40 to 85 C, with a single supply. Each bit is a 10-transistor cell whose
read port leaks onto the read bitline the same way whatever the cell holds. A read is sensed single-ended by
a StrongARM latch per column against a shared reference, vref, from a 5-bit resistor-string DAC. The macro
sets that reference itself after every reset: its logic writes a replica column with 1 and then 0, finds by
successive approximation the code at which each read-back flips, and sets the code midway between them. You
therefore never trim the macro, and a reset never touches the data in the array.

The macro has two parts, which you place side by side and connect port for port:

| part | view | contents |
|---|---|---|
| yarrow_ctrl | synthesisable SystemVerilog | access control, the clock gate of the core's access strobe, the calibration engine, sleep control |
| yarrow_core | transistors (SPICE levels over xschem leaves; the sense core drawn in Magic) | 16 x 16 array, row decoder, read/write timer, 16 columns with precharge, write driver and sense latch, replica column, reference string and its switch tree, sleep headers |

The block diagram is in the README (section "Block diagram").

## Pins

Your logic sees only yarrow_ctrl's user side. Every input is sampled at the rising edge of clk.

| pin | direction | width | function |
|---|---|---|---|
| clk | in | 1 | the one clock, 10 MHz, 50 % duty cycle |
| rst_n | in | 1 | reset, active low; asserts at once, releases on the second rising edge of clk after it rises |
| sleep | in | 1 | high: the periphery powers down, the reference turns off and requests are ignored |
| addr | in | 4 | word address of a request |
| we | in | 1 | write request; din is written to word addr |
| re | in | 1 | read request; word addr appears on dout a clock later |
| din | in | 16 | write data |
| dout | out | 16 | read data; holds until the next read; 0 after reset |
| ready | out | 1 | high when requests are served; low in reset, calibration, sleep and wake-up |
| cal_code | out | 5 | the reference code that calibration chose (for test and monitoring) |
| vdd, vss | supply | | 1.4 to 1.8 V; the core and the logic on the same supply |

yarrow_ctrl and yarrow_core connect through the following ports, which you route as short wires and
otherwise leave alone.

| port | from | to | function |
|---|---|---|---|
| acc | ctrl | core | access strobe: clk gated by the request, so the core sees no edge when idle or asleep |
| a[3:0], rd, wr, rep | ctrl | core | address and kind of the access; rep selects the replica column |
| d[15:0], drep | ctrl | core | write data of the array and of the replica |
| code[4:0] (c0 to c4 on the core) | ctrl | core | reference code of the switch tree |
| lad_en | ctrl | core | string enable; high exactly while the main header is on |
| slp, hold | ctrl | core | sleep of the periphery: slp high turns the trickle header off, hold high turns the main header off and every sleep clamp on. hold drives about 0.7 pF of header gate, so give it a buf_8 or stronger |
| q[15:0], qr | core | ctrl | latch outputs of the 16 columns and of the replica |

In the verification benches lad_en is made from hold with a kit inverter, as synthesis makes it.

## Operation

### Clock and requests

Drive re or we, with addr and din, so that they are stable at a rising edge of clk. A request sampled with
ready high and sleep low is served in that clock: acc follows clk high for that one period, the core
accesses the word while acc is high and precharges its bitlines while clk is low. A request sampled with
ready low, or with sleep high, is ignored and changes nothing. re and we high together is no request.

A read sampled at edge N drives dout after edge N+1 (latency one clock) and dout then holds until the next
read is sampled. You can issue a request at every edge, reads and writes in any order. The active bench
(results below) accesses the core at every edge, alternating writes and reads.

```
edge            N           N+1         N+2
clk        ____/~~~~~\_____/~~~~~\_____/~~~~~\____
re         __/~~~~~~~~~~\_____________________________
addr       ==X    A     X=============================
acc        ____/~~~~~\________________________________
dout       ===================X  word A  ===========
```

The core's own timer, started by acc, orders the access: precharge off, wordline on, sense at a delay
tracked by a dummy row, wordlines off, and only then the precharge and the write drivers' release. Read
access, from the wordline's rise to the latch output, is at most 7.432 ns, at ss_cold (results below), inside
the 50 ns of a clock's high phase.

### Reset and calibration

rst_n low clears ready and dout at once. An access already under way finishes its clock-high phase, the
core's registers clear at the next rising edge and the periphery goes to its sleep state. The array keeps
its data through reset. Hold rst_n low over at least two rising edges of clk at power-up, because the core's
registers reset synchronously.

After rst_n rises, the macro calibrates by itself. Counting the rising edges of clk after the release:

| edges after release | what happens |
|---|---|
| 1, 2 | reset synchroniser; periphery asleep, string off |
| 3 | slp falls: the periphery's rail comes up through the trickle header |
| 4 | hold falls: main header on, string on, code 16 |
| 5 | replica written: the selected replica cell holds 1, its 15 neighbours 0 |
| 6 to 14 | first search, five replica reads, each after a clock in which vref settles to the next code: f1 |
| 15 | replica written the other way |
| 16 to 24 | second search: f0 |
| 25 | code = (f1 + f0) / 2, rounded down and clamped to 31; ready rises |

A search whose trials all read back 1 takes one more read, of code 0, and two more clocks. ready therefore
rises 25 or 27 clocks after the release, against the specification's 40. During calibration requests are
ignored. A sleep request held over the end of calibration is taken there, and ready stays low.

### Sleep

sleep high, sampled at an edge, takes effect at that edge: ready falls, slp and hold rise, the string turns
off and any request sampled at the same edge is ignored. The clock may keep running or stop at either level.
The array keeps its data and the logic keeps the calibrated code.

sleep low, sampled at edge M, starts the wake-up: slp falls after M, hold falls and the string turns on after
M+1, and ready rises after M+3, which gives vref two clocks to settle. No calibration is repeated. sleep
raised again during the wake-up returns the macro to sleep.

### What is not covered

The logic has been checked in Icarus against a behavioural core (`signoff sim signoff/yarrow.toml logic`)
and, in every transistor bench, co-simulated as RTL. It goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd with the kit's clock-gate cell (`make flow`, flow/): routed with no violation and with positive
setup and hold slack at the slow and fast Liberty corners against the budgets of flow/yarrow_ctrl.sdc (the
chip-side ports 20 % of the period, the core-side outputs settled 5 ns after the clock). Those budgets are the
flow's constraints, not characterised setup and hold times of the macro, and the routed netlist has not been
simulated. The logic's own leakage is not in the currents below. The clock has been simulated at 10 MHz with
50 % duty cycle and 1 ns edges only.

## Results

Every figure is from the whole CI run on a clean clone of commit 9080276 (`.ci/run`, 2026-12-26 from 11:52 UTC,
8 jobs, 7,098 s, SIGNOFF PASS for both configurations). Every bench simulates the four drawn cells of the sense core (string, tree,
precharge, latch) extracted from their layouts, capacitance only; the rest of the core is simulated from its
schematics, with estimated wire loads outside the drawn cells, and the logic is co-simulated as RTL. The
limits are the specification's.

| row | limit | figure | corner | status | source |
|---|---|---|---|---|---|
| pattern_typical | 512 bits | 512 bits | tt | met | schematic, sense core extracted |
| pattern | 512 bits | 512 bits at each | all five | met | schematic, sense core extracted |
| ready | at most 40 clocks | 25 clocks at each | all five | met | schematic, sense core extracted |
| read_access | at most 40 ns | 7.432 ns (sf_cold 6.563, fs_cold 5.795; tt 3.606) | ss_cold | met | schematic, sense core extracted |
| read_margin | at least 40 mV | 137.8 mV, worst of 80 samples (least at tt 210.1, ss_cold 193.8, ff_hot 211.8, sf_cold 196.6) | fs_cold | met | schematic, sense core extracted |
| hold_snm | at least 200 mV | 411.0 mV, worst of 250 samples | sf_cold, 1.4 V, 85 C | met | schematic (bit cell alone) |
| standby_current | at most 3 uA | 1.318 uA from the core's supply, ladder off, clock running (1.188 stopped low, 1.153 stopped high) | ff_hot | met | schematic, sense core extracted |
| supply_current | at most 100 uA | 59.07 uA from the core's supply, ladder on, a write and a read in turn at every edge | tt | met | schematic, sense core extracted |
| pattern_1v2 (stretch) | 512 bits | 512 bits | tt, 1.2 V, 0 and 70 C | met | schematic, sense core extracted |
| latch_offset (stretch) | at most 20 mV, 3 sigma about the mean | column 0's latch in the margin bench: mean -3.8 to -5.5 mV, 3 sigma 14.2 to 15.5 mV; mean less 3 sigma -19.7 mV (sf_cold), mean plus 3 sigma 11.8 mV (ff_hot); 16 samples a corner | all five | met | schematic, sense core extracted |
| sense_core (drawn core) | 0 wrong decisions | 0 of 480 (six reads 40 mV either side of vref at codes 4, 16 and 28, 16 samples a corner); slowest decision 6.34 ns after sae (ss_cold); DRC clean, LVS matched, SIGNOFF PASS for its own configuration | all five | met | extracted layout, 17 latches on the shared timer |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 failures in 18,529 checks, 0 unknown outputs | none (logic) | met | Icarus, behavioural core |
| flow_violations | 0 | 0 | slow and fast Liberty | met | routed logic |
| setup and hold slack | at least 0 ns | setup 0.420 and hold 0.160 ns at the slow corner (ss, 1.40 V, -40 C); setup 3.750 and hold 0.124 ns at the fast one (ff, 1.95 V, -40 C), 5 % derate | slow and fast Liberty | met | routed logic |
| model_code | within 1 LSB | 0, 1, 0, 0 and 1 LSB at tt, ss_cold, ff_hot, sf_cold and fs_cold: model codes 23, 22, 23, 22, 23 against the transistors' 23, 23, 23, 22, 24 | all five | met | model fed by block runs of the same netlists, against the transistor calibration with the logic in d_cosim |
| model_ber (stretch) | at most 1e-12 | 1.9e-131 a bit at worst (fs_cold); an estimate, the latch noise from .noise | all five | met | model |

In the same run the decoder bench raised exactly the addressed row at all five corners (wrong_rows 0), and
calibration set these codes:

| corner | tt | ss_cold | ff_hot | sf_cold | fs_cold | tt, 1.2 V, 0 C | tt, 1.2 V, 70 C |
|---|---|---|---|---|---|---|---|
| f1 (the replica's 1 flips) | 15 | 14 | 14 | 13 | 16 | 14 | 17 |
| f0 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| cal_code | 23 | 23 | 23 | 22 | 24 | 23 | 24 |

cal_code is given for test and monitoring: it follows the read swing at each corner, and is not a figure that a
part must match.

No read flipped a cell: in the margin bench a stored 1 stayed between 985 and 1882 mV in the read row, and
between 971 and 1879 mV in the replica's read cell, which calibration reads ten times a reset.

The standby and supply currents are those of the core's own supply; the logic's standard cells are not in
them, because the logic is co-simulated as RTL.

Not run for this datasheet: the standby bench over temperature (below) and any bench of the string's INL.

## Curves

Every curve is drawn by `scripts/datasheet_plots.py` from the run folders that signoff leaves in the build
folder. Each figure names its netlists and its run at its foot, as read from the runs themselves.

### Read bitline and vref at the sense instant

![read bitline and vref around the sense instant](datasheet_margin_waves.png)

Column 0's read bitline in a read of 1 (red) and of 0 (blue), and vref (black), around the latch's sense
instant, at each corner's worst mismatch sample. The dots are the levels that the margin is measured from:
the margin is the distance from vref to the nearer level, less that sample's latch offset. Margin bench,
from the whole CI run of the results above (commit 9080276), the four drawn sense-core cells extracted and
the schematics for the rest. Drawn by `make datasheet-plots BUILD=...` with that run's build folder.

### Read margin over the mismatch samples

![read margin of every mismatch sample](datasheet_margin_samples.png)

The read margin after calibration of each of the 16 fixed-seed mismatch samples at each corner (column 0,
its latch and the replica), against the specification's 40 mV. Same run and command as above.

### Standby current over temperature

Not drawn yet. `make standby-temp` runs the standby bench at ff_hot and 1.8 V at -40, 0, 25 and 85 C (four
runs of the whole core, about 3.8 GB each; the standby run of the CI run above took 10.7 minutes) and draws doc/datasheet_standby_temp.png: the core's
current with the ladder off, clock running, stopped low and stopped high, against the 3 uA that the
specification sets at 85 C. It has not been run.

### vref against code, and the string's INL

Not drawn yet. This curve needs the 32 tap voltages of the string at a corner, which no bench writes yet.
Once one does (a file of lines "code volts"), `python3 scripts/datasheet_plots.py vref-inl --taps FILE` draws
vref against code and the INL of each code in LSB against the line through codes 0 and 31. The string's
budget is 0.5 LSB of INL (yarrow-retain: architecture, section "Blocks and hierarchy").

## Layout of the sense core

The string (64 units of res_high_po with a dummy at each end), the 5-bit switch tree, one precharge and one
sense latch are drawn by a Magic Tcl script and signed off in a configuration of their own
(signoff/sense_core.toml: DRC, LVS and the extracted core's decisions). The plots are of the drawn layout (`make layout-plots`).

![ref_string](layout_ref_string.png)

![ref_tree](layout_ref_tree.png)

![rbl_precharge](layout_rbl_precharge.png)

![sense_latch](layout_sense_latch.png)
