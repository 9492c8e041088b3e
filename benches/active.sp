* active bench: alternating write and read at 10 MHz, ladder on

.include ../spice/yarrow_core.sp
.include active_logic.sp
.include active_start.sp

* supplies: the core has its own source so its current can be read
vlogic vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* 10 MHz clock, 1 ns edges through 100 ohm; rising edges at 50 ns + n x 100 ns
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100

* access logic: 16 accesses at edges 2 to 17, a write first, then every other one a read
xlogic clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qr
+ acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold read_error vdd 0 active_logic

* core
xcore acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qr vdd_core 0 yarrow_core

* bypass: a device whose terminal voltages moved less than the tolerances keeps its last evaluation; the
* time steps stay as they are (notes/macro_bench_time.md, notes/ci_schedule.md)
.options klu bypass=1
.save v(vdd) v(acc) v(lad_en) v(read_error) i(vcore)

.control
set num_threads=1
* the sequencer checks the last read at edge 18 and prints its counts at edge 19
* uic: the run starts from the initial conditions (the array's words and the latches set by active_start.sp,
* every other node at 0 V, the supplies at full value from the first step) in place of an operating point,
* which took about 500 s of the run (notes/ci_schedule.md); the rail, the ladder and vref settle in the two
* clocks before the first access, outside the current's window
tran 5n 1.96u uic
rusage all
let half = v(vdd)[0] / 2

* Each measure starts from an impossible value, so one that fails is caught.
let first_access = -1
let last_access = -1
let idle_before = 1e3
let idle_after = 1e3
let ladder = -1
let ladder_on = 1
let read_error_level = -1
let idd_window = 1
meas tran first_access when v(acc)=$&half rise=1
meas tran last_access when v(acc)=$&half rise=16
meas tran idle_before max v(acc) from=0 to=0.24u
meas tran idle_after max v(acc) from=1.83u to=1.96u
meas tran ladder min v(lad_en) from=0.25u to=1.85u
meas tran ladder_on when v(lad_en)=$&half rise=1
meas tran read_error_level find v(read_error) at=1.9u
meas tran idd_window avg i(vcore) from=0.25u to=1.85u

* the window holds exactly the 16 accesses, from edge 2 to edge 17, with the ladder on and every read right
if first_access < 250e-9 or first_access > 260e-9 or last_access < 1750e-9 or last_access > 1760e-9
  echo "active: the accesses are not at edges 2 to 17"
  quit 1
end
if idle_before > half or idle_after > half
  echo "active: an access outside edges 2 to 17"
  quit 1
end
* the ladder turns on in the first nanoseconds of the run, so vref has two clocks before the first access
if ladder_on > 100e-9 or ladder < half
  echo "active: the ladder was off in the window"
  quit 1
end
if read_error_level < 0 or read_error_level > half
  echo "active: a read returned a wrong bit"
  quit 1
end
if idd_window >= 0
  echo "active: the current measure failed"
  quit 1
end

* 16 whole clock periods, from edge 2 to edge 18
let idd_ua = -1e6 * idd_window
print idd_ua
.endc
.end
