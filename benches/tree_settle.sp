* settling of vref after a code step
.include ../build/xschem/ref_string.spice
.include ../build/xschem/ref_tree.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/sense_timer.spice
.option num_threads=1

* supply and string
vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xstring en vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ref_string

* code bits from logic: 1 k source, 0.5 ns edges; codes 0 31 0 15 16 15 0 16 31 16, 200 ns each
vb0 bs0 0 pwl(0 0 20n {0} 20.5n {vdd} 220n {vdd} 220.5n {0} 420n {0} 420.5n {vdd} 620n {vdd} 620.5n {0} 820n {0} 820.5n {vdd}
+ 1020n {vdd} 1020.5n {0} 1420n {0} 1420.5n {vdd} 1620n {vdd} 1620.5n {0})
rb0 bs0 b0 1k
vb1 bs1 0 pwl(0 0 20n {0} 20.5n {vdd} 220n {vdd} 220.5n {0} 420n {0} 420.5n {vdd} 620n {vdd} 620.5n {0} 820n {0} 820.5n {vdd}
+ 1020n {vdd} 1020.5n {0} 1420n {0} 1420.5n {vdd} 1620n {vdd} 1620.5n {0})
rb1 bs1 b1 1k
vb2 bs2 0 pwl(0 0 20n {0} 20.5n {vdd} 220n {vdd} 220.5n {0} 420n {0} 420.5n {vdd} 620n {vdd} 620.5n {0} 820n {0} 820.5n {vdd}
+ 1020n {vdd} 1020.5n {0} 1420n {0} 1420.5n {vdd} 1620n {vdd} 1620.5n {0})
rb2 bs2 b2 1k
vb3 bs3 0 pwl(0 0 20n {0} 20.5n {vdd} 220n {vdd} 220.5n {0} 420n {0} 420.5n {vdd} 620n {vdd} 620.5n {0} 820n {0} 820.5n {vdd}
+ 1020n {vdd} 1020.5n {0} 1420n {0} 1420.5n {vdd} 1620n {vdd} 1620.5n {0})
rb3 bs3 b3 1k
vb4 bs4 0 pwl(0 0 20n {0} 20.5n {vdd} 220n {vdd} 220.5n {0} 420n {0} 420.5n {0} 620n {0} 620.5n {vdd} 820n {vdd} 820.5n {0}
+ 1220n {0} 1220.5n {vdd})
rb4 bs4 b4 1k
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 b0 b1 b2 b3 b4 vref vdd 0 ref_tree

* vref wire: about 250 um past 17 latches at 0.12 fF per um
cwire vref 0 30f

* the 17 sense latches in reset (sae low), their bitline precharged
vsae saes 0 0
rsae saes sae 1k
xstim sae son sonb tl tlc vdd 0 sense_timer
vrbl rbls 0 {vdd}
rrbl rbls rbl 1k
crbl rbl 0 35f
xl0 rbl vref son sonb tl tlc q0 vdd 0 sense_latch
xb0 q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__buf_2
xl1 rbl vref son sonb tl tlc q1 vdd 0 sense_latch
xb1 q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__buf_2
xl2 rbl vref son sonb tl tlc q2 vdd 0 sense_latch
xb2 q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__buf_2
xl3 rbl vref son sonb tl tlc q3 vdd 0 sense_latch
xb3 q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__buf_2
xl4 rbl vref son sonb tl tlc q4 vdd 0 sense_latch
xb4 q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__buf_2
xl5 rbl vref son sonb tl tlc q5 vdd 0 sense_latch
xb5 q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__buf_2
xl6 rbl vref son sonb tl tlc q6 vdd 0 sense_latch
xb6 q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__buf_2
xl7 rbl vref son sonb tl tlc q7 vdd 0 sense_latch
xb7 q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__buf_2
xl8 rbl vref son sonb tl tlc q8 vdd 0 sense_latch
xb8 q8 0 0 vdd vdd qb8 sky130_fd_sc_hd__buf_2
xl9 rbl vref son sonb tl tlc q9 vdd 0 sense_latch
xb9 q9 0 0 vdd vdd qb9 sky130_fd_sc_hd__buf_2
xl10 rbl vref son sonb tl tlc q10 vdd 0 sense_latch
xb10 q10 0 0 vdd vdd qb10 sky130_fd_sc_hd__buf_2
xl11 rbl vref son sonb tl tlc q11 vdd 0 sense_latch
xb11 q11 0 0 vdd vdd qb11 sky130_fd_sc_hd__buf_2
xl12 rbl vref son sonb tl tlc q12 vdd 0 sense_latch
xb12 q12 0 0 vdd vdd qb12 sky130_fd_sc_hd__buf_2
xl13 rbl vref son sonb tl tlc q13 vdd 0 sense_latch
xb13 q13 0 0 vdd vdd qb13 sky130_fd_sc_hd__buf_2
xl14 rbl vref son sonb tl tlc q14 vdd 0 sense_latch
xb14 q14 0 0 vdd vdd qb14 sky130_fd_sc_hd__buf_2
xl15 rbl vref son sonb tl tlc q15 vdd 0 sense_latch
xb15 q15 0 0 vdd vdd qb15 sky130_fd_sc_hd__buf_2
xl16 rbl vref son sonb tl tlc q16 vdd 0 sense_latch
xb16 q16 0 0 vdd vdd qb16 sky130_fd_sc_hd__buf_2
.ic v(xl0.qb)=0 v(xl1.qb)=0 v(xl2.qb)=0 v(xl3.qb)=0 v(xl4.qb)=0 v(xl5.qb)=0 v(xl6.qb)=0 v(xl7.qb)=0 v(xl8.qb)=0 v(xl9.qb)=0 v(xl10.qb)=0 v(xl11.qb)=0 v(xl12.qb)=0 v(xl13.qb)=0 v(xl14.qb)=0 v(xl15.qb)=0 v(xl16.qb)=0

.control
set num_threads=1
save v(vdd) v(vref) v(t0) v(t15) v(t16) v(t31)
tran 0.1n 1820n
let lsb = v(vdd)[0]/64

* settling to a quarter LSB after each step, from the code edge
* up 0 31
meas tran fin0 find v(t31) at=219n
let e0 = abs(v(vref) - fin0)/lsb
let tq0 = -1
meas tran ee0 find e0 at=219n
meas tran tq0 when e0=0.25 cross=last from=20n to=219n
let settle_up_0_31_ns = tq0 gt 0 ? (tq0 - 20e-9)*1e9 : (ee0 gt 0.25 ? 1000 : 0)
* down 31 0
meas tran fin1 find v(t0) at=419n
let e1 = abs(v(vref) - fin1)/lsb
let tq1 = -1
meas tran ee1 find e1 at=419n
meas tran tq1 when e1=0.25 cross=last from=220n to=419n
let settle_down_31_0_ns = tq1 gt 0 ? (tq1 - 220e-9)*1e9 : (ee1 gt 0.25 ? 1000 : 0)
* up 0 15
meas tran fin2 find v(t15) at=619n
let e2 = abs(v(vref) - fin2)/lsb
let tq2 = -1
meas tran ee2 find e2 at=619n
meas tran tq2 when e2=0.25 cross=last from=420n to=619n
let settle_up_0_15_ns = tq2 gt 0 ? (tq2 - 420e-9)*1e9 : (ee2 gt 0.25 ? 1000 : 0)
* up 15 16
meas tran fin3 find v(t16) at=819n
let e3 = abs(v(vref) - fin3)/lsb
let tq3 = -1
meas tran ee3 find e3 at=819n
meas tran tq3 when e3=0.25 cross=last from=620n to=819n
let settle_up_15_16_ns = tq3 gt 0 ? (tq3 - 620e-9)*1e9 : (ee3 gt 0.25 ? 1000 : 0)
* down 16 15
meas tran fin4 find v(t15) at=1019n
let e4 = abs(v(vref) - fin4)/lsb
let tq4 = -1
meas tran ee4 find e4 at=1019n
meas tran tq4 when e4=0.25 cross=last from=820n to=1019n
let settle_down_16_15_ns = tq4 gt 0 ? (tq4 - 820e-9)*1e9 : (ee4 gt 0.25 ? 1000 : 0)

* up 0 16: the largest rising step of calibration (the f0 search starts at 16 after a zero check)
meas tran fin5 find v(t16) at=1419n
let e5 = abs(v(vref) - fin5)/lsb
let tq5 = -1
meas tran ee5 find e5 at=1419n
meas tran tq5 when e5=0.25 cross=last from=1220n to=1419n
let settle_up_0_16_ns = tq5 gt 0 ? (tq5 - 1220e-9)*1e9 : (ee5 gt 0.25 ? 1000 : 0)
* down 31 16: the largest falling step of calibration (the f0 search's last trial to the final code)
meas tran fin6 find v(t16) at=1819n
let e6 = abs(v(vref) - fin6)/lsb
let tq6 = -1
meas tran ee6 find e6 at=1819n
meas tran tq6 when e6=0.25 cross=last from=1620n to=1819n
let settle_down_31_16_ns = tq6 gt 0 ? (tq6 - 1620e-9)*1e9 : (ee6 gt 0.25 ? 1000 : 0)

* a step that never reaches the band prints 1000
print settle_up_0_31_ns settle_down_31_0_ns settle_up_0_15_ns settle_up_15_16_ns settle_down_16_15_ns
print settle_up_0_16_ns settle_down_31_16_ns
.endc
.end
