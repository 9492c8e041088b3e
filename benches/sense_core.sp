* sense core: the latch decides a read bitline 40 mV above and below vref at codes 4, 16 and 28
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/ref_string.spice
.include ../build/xschem/ref_tree.spice
.include ../build/xschem/rbl_precharge.spice
.include ../build/xschem/sense_latch.spice
.param vdd=1.8
.option num_threads=1

* Timing, at the macro's 10 MHz: a code is set at 20 ns + 220 ns k (k = 0, 1, 2), and 20 ns later the first of
* its two 100 ns read slots starts. In a slot the precharge is on for 10 ns, the bitline then settles to its
* level through the discharge resistor, and sae is high from 50 to 80 ns.
* Bitline levels, set by the control block from the string's taps: 40 mV above vref, then 40 mV below.
.param lv0=0 lv1=0 lv2=0 lv3=0 lv4=0 lv5=0

vdd vdd 0 {vdd}

* logic drivers: inverters of the standard cells (as the controller's outputs), each fed through 1 k with
* 0.5 ns edges; a source gives the complement of the line it drives
.param e=0.5n
* string enable, on from the start
ven_i en_i 0 0
ren_i en_i en_r 1k
xinv_en en_r 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
* code 4 = 00100, 16 = 10000, 28 = 11100 (b4 .. b0); b0 and b1 stay 0
vb0_i b0_i 0 {vdd}
rb0_i b0_i b0_r 1k
xinv_b0 b0_r 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_2
vb1_i b1_i 0 {vdd}
rb1_i b1_i b1_r 1k
xinv_b1 b1_r 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2
vb2_i b2_i 0 pwl(0 0 240n 0 {240n+e} {vdd} 460n {vdd} {460n+e} 0)
rb2_i b2_i b2_r 1k
xinv_b2 b2_r 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
vb3_i b3_i 0 pwl(0 {vdd} 460n {vdd} {460n+e} 0)
rb3_i b3_i b3_r 1k
xinv_b3 b3_r 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
vb4_i b4_i 0 pwl(0 {vdd} 240n {vdd} {240n+e} 0)
rb4_i b4_i b4_r 1k
xinv_b4 b4_r 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2
* precharge low (on) for 10 ns at the start of each slot: slots at 40, 140, 260, 360, 480, 580 ns
vpch_i pch_i 0 pwl(0 0 40n 0 {40n+e} {vdd} 50n {vdd} {50n+e} 0
+ 140n 0 {140n+e} {vdd} 150n {vdd} {150n+e} 0 260n 0 {260n+e} {vdd} 270n {vdd} {270n+e} 0
+ 360n 0 {360n+e} {vdd} 370n {vdd} {370n+e} 0 480n 0 {480n+e} {vdd} 490n {vdd} {490n+e} 0
+ 580n 0 {580n+e} {vdd} 590n {vdd} {590n+e} 0)
rpch_i pch_i pch_r 1k
xinv_pch pch_r 0 0 vdd vdd pchb sky130_fd_sc_hd__inv_2
* sae high from 50 to 80 ns of each slot
vsae_i sae_i 0 pwl(0 {vdd} 90n {vdd} {90n+e} 0 120n 0 {120n+e} {vdd}
+ 190n {vdd} {190n+e} 0 220n 0 {220n+e} {vdd} 310n {vdd} {310n+e} 0 340n 0 {340n+e} {vdd}
+ 410n {vdd} {410n+e} 0 440n 0 {440n+e} {vdd} 530n {vdd} {530n+e} 0 560n 0 {560n+e} {vdd}
+ 630n {vdd} {630n+e} 0 660n 0 {660n+e} {vdd})
rsae_i sae_i sae_r 1k
xinv_sae sae_r 0 0 vdd vdd sae sky130_fd_sc_hd__inv_2

* the sense core, drawn
xstring en vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 ref_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ b0 b1 b2 b3 b4 vref vdd 0 ref_tree
xpre pchb rbl vdd rbl_precharge
xl rbl vref sae q vdd 0 sense_latch

* read bitline: 16 cells and 60 um of wire, about 35 fF as in the column; a read discharges it towards its level
* through 20 k, a read stack's order of resistance; the level changes while the precharge holds the line
crbl rbl 0 35f
vlev lev 0 pwl(0 {lv0} 141n {lv0} {141n+e} {lv1} 261n {lv1} {261n+e} {lv2}
+ 361n {lv2} {361n+e} {lv3} 481n {lv3} {481n+e} {lv4} 581n {lv4} {581n+e} {lv5})
rlev lev rbl 20k

* vref as in the macro: 17 latch inputs and the wire along them. The other 16 inputs are capacitors of the
* input network's size: the schematic latch's inn takes 20.5 fF at 1.2 V and 21.2 fF at 0.9 V with sae low
* (ac, tt: CN 2.1 x 2.1 um MIM about 10.4 fF, CCN 1 x 1 um about 2.8 fF, MIN's gate, the switches'
* junctions), plus about 1 fF of drawn wiring: 22 fF each, 16 x 22 fF = 352 fF.
cin16 vref 0 352f
* the vref wire: about 250 um past 17 latches at 0.12 fF per um
cwire vref 0 30f

* the latch's output drives a buffer of the read port
xbuf q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
.ic v(xl.qb)=0

.control
set num_threads=1
* the string's taps with the code lines still: vref at code k is t k
op
let l0 = v(t4) + 0.04
let l1 = v(t4) - 0.04
let l2 = v(t16) + 0.04
let l3 = v(t16) - 0.04
let l4 = v(t28) + 0.04
let l5 = v(t28) - 0.04
alterparam lv0 = $&l0
alterparam lv1 = $&l1
alterparam lv2 = $&l2
alterparam lv3 = $&l3
alterparam lv4 = $&l4
alterparam lv5 = $&l5
reset
save v(vdd) v(sae) v(q) v(xl.outa) v(xl.outb) v(rbl) v(vref)
tran 0.1n 680n
let half = 0.5 * v(vdd)[0]
* the StrongARM has decided when the first of its outputs falls through half the supply
let omin = (v(xl.outa) + v(xl.outb) - abs(v(xl.outa) - v(xl.outb))) / 2
let wrong_decisions = 0
let decision_ns = 0
let i = 1
while i le 6
  let ts = -1
  meas tran ts when v(sae)=half rise=$&i
  if ts lt 0
    echo "sae edge $&i not found"
    quit 1
  end
  let tend = ts + 28n
  let td = -1
  meas tran td when omin=half fall=1 from=$&ts to=$&tend
  meas tran qv find v(q) at=$&tend
  meas tran rv find v(rbl) at=$&ts
  meas tran vv find v(vref) at=$&ts
  * odd decisions: bitline above vref, q low; even: below, q high
  let want = (i % 2) eq 0
  let got = qv gt half
  if td lt 0
    let wrong_decisions = wrong_decisions + 1
    let decision_ns = 28
    echo "decision $&i: no decision within 28 ns"
  else
    let tdi = (td - ts) * 1e9
    if tdi gt decision_ns
      let decision_ns = tdi
    end
    if want ne got
      let wrong_decisions = wrong_decisions + 1
    end
    echo "decision $&i: rbl - vref $&rv - $&vv V, q $&qv V, $&tdi ns"
  end
  let i = i + 1
end
print wrong_decisions decision_ns
.endc
.end
