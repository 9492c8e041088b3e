* active bench: alternating read and write at 10 MHz, ladder on

.include ../spice/yarrow_core.sp
.include logic_interface.sp
.include array_start.sp

* supplies: the core has its own source so its current can be read
vlogic vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* 10 MHz clock and its quarter-period copy, 1 ns edges through 100 ohm; rising edges at 50 ns + n x 100 ns
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100
vclock_q clock_q_source 0 pulse(0 {vdd} 75n 1n 1n 49n 100n)
rclock_q clock_q_source clk_q 100

* logic in the active sequence (mode 1)
xlogic clk clk_q 0 0 vdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qr
+ acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en ready vdd 0 logic_interface

* core
xcore acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qr vdd_core 0 yarrow_core

* ngspice cuts trtol to 1 for the XSPICE parts; xtrtol=7 would halve the run but flipped idle cells
.options klu
.save v(vdd) v(clk) v(acc) v(ready) v(rd) v(wr) i(vcore)

.control
set num_threads=1
tran 5n 7.1u

* window: the logic alternates a write and a read at every clock from edge 51 to edge 67
meas tran idd_window avg i(vcore) from=5.15u to=6.75u
let idd_ua = -1e6 * idd_window
print idd_ua
rusage time
.endc
.end
