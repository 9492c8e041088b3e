* standby bench: ladder off, no access, three clock states

.include ../spice/yarrow_core.sp
.include logic_interface.sp
.include array_start.sp

* supplies: the core has its own source so its current can be read
vlogic vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* Clock: 61 pulses at 10 MHz (the logic calibrates, writes a pattern and enters sleep at cycle 45), then
* stopped low, then stopped high by a step in series. Rising edges at 50 ns + n x 100 ns, 1 ns edges, 100 ohm.
vclock clock_pulses 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 61)
vstop clock_source clock_pulses pwl(0 0 7.4u 0 7.401u {vdd})
rclock clock_source clk 100
vclock_q clock_q_pulses 0 pulse(0 {vdd} 75n 1n 1n 49n 100n 61)
vstop_q clock_q_source clock_q_pulses pwl(0 0 7.4u 0 7.401u {vdd})
rclock_q clock_q_source clk_q 100

* logic in the standby sequence (mode 2)
xlogic clk clk_q 0 vdd 0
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
.save v(vdd) v(clk) v(acc) v(lad_en) v(ready) i(vcore)

.control
set num_threads=1
tran 5n 8.5u

* windows: asleep with the clock running (cycles 50 to 60), clock stopped low, clock stopped high
meas tran idd_running avg i(vcore) from=5.0u to=6.0u
meas tran idd_stopped_low avg i(vcore) from=6.4u to=7.3u
meas tran idd_stopped_high avg i(vcore) from=7.6u to=8.5u
let running = -1e6 * idd_running
let stopped_low = -1e6 * idd_stopped_low
let stopped_high = -1e6 * idd_stopped_high
print running stopped_low stopped_high
let idd_ua = running
if stopped_low > idd_ua
  let idd_ua = stopped_low
end
if stopped_high > idd_ua
  let idd_ua = stopped_high
end
print idd_ua
rusage time
.endc
.end
