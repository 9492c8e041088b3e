* macro bench: reset, calibrate, write and read the checkerboard and its inverse on all 16 words

.include ../spice/yarrow_core.sp
.include logic_interface.sp
.include array_start.sp

* supplies: the core has its own source so its current can be read
vlogic vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* 10 MHz clock, 1 ns edges through 100 ohm; rising edges at 50 ns + n x 100 ns
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100

* logic in the macro sequence (mode 0); the sequencer does not use the quarter-period clock, so it is tied low
xlogic clk 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qr
+ acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold vdd 0 logic_interface

* core
xcore acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qr vdd_core 0 yarrow_core

* ngspice cuts trtol to 1 for the XSPICE parts; xtrtol=7 would halve the run but flipped idle cells.
* bypass: a device whose terminal voltages moved less than the tolerances since its last evaluation keeps its
* last currents and charges; the time steps stay as they are (notes/macro_bench_time.md)
.options klu bypass=1
.save v(vdd) v(hold) v(slp) v(xcore.vddp) v(acc) v(qr) v(lad_en) v(xcore.vref) v(xcore.sae) v(xcore.wl_dummy)
+ v(xcore.rwl0) v(xcore.rwl1) v(xcore.rwl2) v(xcore.rwl3) v(xcore.rwl4) v(xcore.rwl5) v(xcore.rwl6) v(xcore.rwl7)
+ v(xcore.rwl8) v(xcore.rwl9) v(xcore.rwl10) v(xcore.rwl11) v(xcore.rwl12) v(xcore.rwl13) v(xcore.rwl14) v(xcore.rwl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.xcolumn0.rbl) v(xcore.xreplica.rbl) i(vcore) v(xcore.wwl0) v(xcore.wen) v(xcore.pchb)

.control
set num_threads=1
* the sequencer prints its figures when it ends: at edge 99 when ready rises 27 clocks after reset (9.95 us;
* one clock more than before the sleep state, for the trickle header's clock), so the run leaves three
* clocks for a slower calibration.
* uic: the run starts from the initial conditions (every cell and latch set by array_start.sp, the rest at 0 V,
* the supplies at full value from the first step) in place of an operating point, which for 5,000 kit devices
* took 175 gmin steps and about 9 minutes (notes/macro_operating_point.md). The reset clocks settle the rest.
tran 5n 10.3u uic
wrdata access.dat v(vdd)
+ v(xcore.rwl0) v(xcore.rwl1) v(xcore.rwl2) v(xcore.rwl3) v(xcore.rwl4) v(xcore.rwl5) v(xcore.rwl6) v(xcore.rwl7)
+ v(xcore.rwl8) v(xcore.rwl9) v(xcore.rwl10) v(xcore.rwl11) v(xcore.rwl12) v(xcore.rwl13) v(xcore.rwl14) v(xcore.rwl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* R4, the order at the end of an access, from the first write and the first read of row 0 (checkerboard): the
* write drivers release (wen falls) after the write wordline falls, and the precharge turns on (pchb falls)
* after the read wordline falls. A measure that finds no edge leaves its vector unset, and the let that uses
* it stops the run.
let half = 0.5 * mean(v(vdd))
meas tran wwl0_fall when v(xcore.wwl0)=$&half fall=1
let from_write = wwl0_fall - 10e-9
meas tran wen_fall when v(xcore.wen)=$&half fall=1 td=$&from_write
meas tran rwl0_fall when v(xcore.rwl0)=$&half fall=1
let from_read = rwl0_fall - 10e-9
meas tran pchb_fall when v(xcore.pchb)=$&half fall=1 td=$&from_read
let write_release_after_wordline_ns = 1e9 * (wen_fall - wwl0_fall)
let precharge_after_wordline_ns = 1e9 * (pchb_fall - rwl0_fall)
print write_release_after_wordline_ns precharge_after_wordline_ns
rusage time
.endc
.end
