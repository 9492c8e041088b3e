* standby bench: asleep, ladder off, clock running, stopped low, stopped high

.include ../spice/yarrow_core.sp
.include standby_logic.sp
.include standby_start.sp

* supplies: the core has its own source so its current can be read
vlogic vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* Clock to the logic only: 20 pulses at 10 MHz from 50 ns, 1 ns edges, 100 ohm; it stops low after 2.0 us
* and a step in series holds it high from 3.6 us.
vclock clock_pulses 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 20)
vstop clock_source clock_pulses pwl(0 0 3.6u 0 3.601u {vdd})
rclock clock_source clk 100

* Logic held in reset with sleep high: from the first clock edge the periphery sleeps (slp and hold high, vddp
* unpowered, every line clamped), the ladder is off and the strobe gated, and the core's other inputs sit at
* the levels that reset gives them. Released, the logic would calibrate before it sleeps.
xlogic clk 0 vdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qr
+ acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold vdd 0 standby_logic

* core
xcore acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qr vdd_core 0 yarrow_core

* bypass: a device whose terminal voltages moved less than the tolerances keeps its last evaluation; the
* time steps stay as they are (notes/macro_bench_time.md, notes/ci_schedule.md)
.options klu bypass=1
.save v(vdd) v(clk) v(acc) v(lad_en) i(vcore)

.control
set num_threads=1
tran 10n 5.2u

* yarrow.idd averages the core's current over whole clock periods in each clock state, checks that the
* strobe and the ladder enable stay low and the clock is in its state there, and prints the worst case
wrdata standby.dat v(vdd) v(clk) v(acc) v(lad_en) i(vcore)
rusage all
.endc
.end
