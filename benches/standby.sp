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

* logic held in reset with sleep high: ladder off and the strobe gated from the start
xlogic clk 0 vdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qr
+ acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en ready vdd 0 standby_logic

* core
xcore acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qr vdd_core 0 yarrow_core

.options klu
.save v(vdd) v(clk) v(acc) v(lad_en) i(vcore)

.control
set num_threads=1
tran 10n 5.1u

* Windows of whole clock periods: clock running (edges 5 to 15), stopped low, stopped high. Each measure
* starts from an impossible value, so one that fails is caught.
let idd_running = 1
let idd_stopped_low = 1
let idd_stopped_high = 1
meas tran idd_running avg i(vcore) from=0.55u to=1.55u
meas tran idd_stopped_low avg i(vcore) from=2.5u to=3.5u
meas tran idd_stopped_high avg i(vcore) from=4.1u to=5.1u
let acc_running = 1e3
let acc_stopped_low = 1e3
let acc_stopped_high = 1e3
meas tran acc_running max v(acc) from=0.55u to=1.55u
meas tran acc_stopped_low max v(acc) from=2.5u to=3.5u
meas tran acc_stopped_high max v(acc) from=4.1u to=5.1u
let lad_en_peak = 1e3
meas tran lad_en_peak max v(lad_en)
if idd_running >= 0 or idd_stopped_low >= 0 or idd_stopped_high >= 0
  echo "standby: a current measure failed"
  quit 1
end

* the logic must hold the strobe and the ladder enable low in each case
let running_acc_mv = 1e3 * acc_running
let stopped_low_acc_mv = 1e3 * acc_stopped_low
let stopped_high_acc_mv = 1e3 * acc_stopped_high
let lad_en_mv = 1e3 * lad_en_peak
print running_acc_mv stopped_low_acc_mv stopped_high_acc_mv lad_en_mv
let level_limit = 0.1 * v(vdd)[0]
if acc_running > level_limit or acc_stopped_low > level_limit or acc_stopped_high > level_limit
  echo "standby: the access strobe rose in sleep"
  quit 1
end
if lad_en_peak > level_limit
  echo "standby: the ladder enable rose in sleep"
  quit 1
end

let running_ua = -1e6 * idd_running
let stopped_low_ua = -1e6 * idd_stopped_low
let stopped_high_ua = -1e6 * idd_stopped_high
print running_ua stopped_low_ua stopped_high_ua
let idd_ua = running_ua
if stopped_low_ua > idd_ua
  let idd_ua = stopped_low_ua
end
if stopped_high_ua > idd_ua
  let idd_ua = stopped_high_ua
end
print idd_ua
rusage all
.endc
.end
