* margin bench: read margin after calibration, and the column latch's input offset

.include ../spice/column.sp
.include ../spice/replica_column.sp
.include ../spice/row_decoder.sp
.include logic_interface.sp

* Reduced core: the decoder, the timer, the replica, the string and the tree as in yarrow_core; column 0 whole;
* columns 1 to 15 as slices holding only rows 3, 5, 10 and 12, where the sequencer writes its four words.

* one column's slice: the cells of rows 3, 5, 10, 12 and the column's periphery
.subckt column_slice d wen pchb sae vref q wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12
+ vdd vss
xcell3 wbl wblb wwl3 rbl rwl3 rwlb3 vdd vss bitcell10t
xcell5 wbl wblb wwl5 rbl rwl5 rwlb5 vdd vss bitcell10t
xcell10 wbl wblb wwl10 rbl rwl10 rwlb10 vdd vss bitcell10t
xcell12 wbl wblb wwl12 rbl rwl12 rwlb12 vdd vss bitcell10t
xprecharge pchb rbl vdd rbl_precharge
xwrite d wen wbl wblb vdd vss write_driver
xsense rbl vref sae q vdd vss sense_latch
* the 12 absent cells and the column wire. One unselected cell loads RBL with 0.34 fF and WBL or WBLB with
* 0.29 fF (tt, 1.2 to 1.8 V, from a ramp on the pin); wire 13 fF as in column.sp.
* RBL 12 x 0.34 + 13 = 17.0 fF; WBL, WBLB 12 x 0.29 + 13 = 16.4 fF. MIM 2 fF/um2, 0.15 um edge growth.
xcrbl rbl vss sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77
xcwbl wbl vss sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcwblb wblb vss sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
.ends column_slice

* supply
vdd vdd 0 {vdd}

* 10 MHz clock and its quarter-period copy, 1 ns edges through 100 ohm; rising edges at 50 ns + n x 100 ns
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100
vclock_q clock_q_source 0 pulse(0 {vdd} 75n 1n 1n 49n 100n)
rclock_q clock_q_source clk_q 100

* logic in the margin sequence (mode 4): reset, calibrate, write and read the four words, then replica reads
* at edges 56 to 106, one a clock, for the offset ramp
xlogic clk clk_q vdd 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qr
+ acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en ready vdd 0 logic_interface

* decoder and timer
xdecoder a0 a1 a2 a3 rep wlen_r wlen_w
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_rep rwlb_rep wwl_rep wl_dummy vdd 0 row_decoder
xtimer acc rd wr wl_dummy pchb wlen_r wlen_w sae wen vdd 0 rw_timer

* column 0, whole
xcolumn0 d0 wen pchb sae vref q0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 column

* columns 1 to 15: rows 3, 5, 10, 12 carry 16 cells each, so a read of 0xFFFF sinks 16 currents into rwlb;
* the other rows' lines carry column 0's cell and their wire only
xslice1 d1 wen pchb sae vref q1 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice2 d2 wen pchb sae vref q2 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice3 d3 wen pchb sae vref q3 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice4 d4 wen pchb sae vref q4 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice5 d5 wen pchb sae vref q5 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice6 d6 wen pchb sae vref q6 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice7 d7 wen pchb sae vref q7 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice8 d8 wen pchb sae vref q8 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice9 d9 wen pchb sae vref q9 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice10 d10 wen pchb sae vref q10 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice11 d11 wen pchb sae vref q11 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice12 d12 wen pchb sae vref q12 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice13 d13 wen pchb sae vref q13 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice14 d14 wen pchb sae vref q14 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice
xslice15 d15 wen pchb sae vref q15 wwl3 wwl5 wwl10 wwl12 rwl3 rwl5 rwl10 rwl12 rwlb3 rwlb5 rwlb10 rwlb12 vdd 0 column_slice

* replica and reference
xreplica drep wen pchb sae vref qr wwl_rep rwl_rep rwlb_rep vdd 0 replica_column
xstring lad_en vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 ref_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 c0 c1 c2 c3 c4 vref vdd 0 ref_tree

* wire estimates as in yarrow_core (a row crosses 17 columns of 4.5 um, metal 1 at 0.2 fF/um: 16 fF), the wire
* being there whether or not the row has cells: MIM 2 fF/um2, 16 fF is 2.68 x 2.68 um, 4 fF 1.26 x 1.26 um
xcwire_wwl0 wwl0 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl1 wwl1 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl2 wwl2 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl3 wwl3 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl4 wwl4 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl5 wwl5 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl6 wwl6 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl7 wwl7 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl8 wwl8 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl9 wwl9 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl10 wwl10 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl11 wwl11 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl12 wwl12 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl13 wwl13 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl14 wwl14 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl15 wwl15 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl0 rwl0 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl1 rwl1 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl2 rwl2 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl3 rwl3 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl4 rwl4 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl5 rwl5 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl6 rwl6 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl7 rwl7 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl8 rwl8 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl9 rwl9 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl10 rwl10 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl11 rwl11 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl12 rwl12 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl13 rwl13 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl14 rwl14 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl15 rwl15 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb0 rwlb0 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb1 rwlb1 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb2 rwlb2 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb3 rwlb3 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb4 rwlb4 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb5 rwlb5 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb6 rwlb6 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb7 rwlb7 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb8 rwlb8 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb9 rwlb9 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb10 rwlb10 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb11 rwlb11 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb12 rwlb12 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb13 rwlb13 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb14 rwlb14 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwlb15 rwlb15 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wwl_rep wwl_rep 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_rwl_rep rwl_rep 0 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xcwire_rwlb_rep rwlb_rep 0 sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26

* control lines along 17 columns, 16 fF each; vref along 17 latches and the tree, 30 fF (3.72 x 3.72 um)
xcwire_pchb pchb 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_sae sae 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_wen wen 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcwire_vref vref 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* Offset ramp: a staircase in series from vref, so ramp = vref + step, 2 mV a step from -50 to +50 mV, one
* step for each offset read at edges 56 to 106; a step changes 30 ns before its edge, while acc is low.
vstep ramp vref pwl(0 -50m 5720n -50m 5721n -48m 5820n -48m 5821n -46m 5920n -46m 5921n -44m 6020n -44m 6021n
+ -42m 6120n -42m 6121n -40m 6220n -40m 6221n -38m 6320n -38m 6321n -36m 6420n -36m 6421n -34m 6520n -34m 6521n
+ -32m 6620n -32m 6621n -30m 6720n -30m 6721n -28m 6820n -28m 6821n -26m 6920n -26m 6921n -24m 7020n -24m 7021n
+ -22m 7120n -22m 7121n -20m 7220n -20m 7221n -18m 7320n -18m 7321n -16m 7420n -16m 7421n -14m 7520n -14m 7521n
+ -12m 7620n -12m 7621n -10m 7720n -10m 7721n -8m 7820n -8m 7821n -6m 7920n -6m 7921n -4m 8020n -4m 8021n -2m
+ 8120n -2m 8121n 0m 8220n 0m 8221n 2m 8320n 2m 8321n 4m 8420n 4m 8421n 6m 8520n 6m 8521n 8m 8620n 8m 8621n 10m
+ 8720n 10m 8721n 12m 8820n 12m 8821n 14m 8920n 14m 8921n 16m 9020n 16m 9021n 18m 9120n 18m 9121n 20m 9220n 20m
+ 9221n 22m 9320n 22m 9321n 24m 9420n 24m 9421n 26m 9520n 26m 9521n 28m 9620n 28m 9621n 30m 9720n 30m 9721n 32m
+ 9820n 32m 9821n 34m 9920n 34m 9921n 36m 10020n 36m 10021n 38m 10120n 38m 10121n 40m 10220n 40m 10221n 42m 10320n
+ 42m 10321n 44m 10420n 44m 10421n 46m 10520n 46m 10521n 48m 10620n 48m 10621n 50m)

* Transmission gate from the ramp to column 0's RBL, on in each offset read from gate_on to gate_off after the
* clock edge: after the precharge is off, and open again before sae rises, so that RBL floats at the decision
* as in a read. The 2/0.15 PMOS carries it at a high vref, the 1/0.15 NMOS at a low one. At tt (seed 1) rbl - vref at
* the sense instants rose by 2 mV a step within 0.7 mV, about 16 mV above the step (the gate's charge as it opens,
* vref's movement); yarrow/margin.py takes rbl - vref at each sense instant, not the step.
.param gate_on=2.5n gate_off=5.5n
vgate_n gate_n_source 0 pulse(0 {vdd} {5650n+gate_on} 0.5n 0.5n {gate_off-gate_on-0.5n} 100n 51)
rgate_n gate_n_source gate_n 1k
vgate_p gate_p_source 0 pulse({vdd} 0 {5650n+gate_on} 0.5n 0.5n {gate_off-gate_on-0.5n} 100n 51)
rgate_p gate_p_source gate_p 1k
xgate_n ramp gate_n xcolumn0.rbl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xgate_p ramp gate_p xcolumn0.rbl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* start state: every array cell 0, the replica as a drep = 1 write leaves it, every latch output 0
.ic v(xcolumn0.xcell0.q)=0 v(xcolumn0.xcell0.qb)={vdd} v(xcolumn0.xcell1.q)=0 v(xcolumn0.xcell1.qb)={vdd}
.ic v(xcolumn0.xcell2.q)=0 v(xcolumn0.xcell2.qb)={vdd} v(xcolumn0.xcell3.q)=0 v(xcolumn0.xcell3.qb)={vdd}
.ic v(xcolumn0.xcell4.q)=0 v(xcolumn0.xcell4.qb)={vdd} v(xcolumn0.xcell5.q)=0 v(xcolumn0.xcell5.qb)={vdd}
.ic v(xcolumn0.xcell6.q)=0 v(xcolumn0.xcell6.qb)={vdd} v(xcolumn0.xcell7.q)=0 v(xcolumn0.xcell7.qb)={vdd}
.ic v(xcolumn0.xcell8.q)=0 v(xcolumn0.xcell8.qb)={vdd} v(xcolumn0.xcell9.q)=0 v(xcolumn0.xcell9.qb)={vdd}
.ic v(xcolumn0.xcell10.q)=0 v(xcolumn0.xcell10.qb)={vdd} v(xcolumn0.xcell11.q)=0 v(xcolumn0.xcell11.qb)={vdd}
.ic v(xcolumn0.xcell12.q)=0 v(xcolumn0.xcell12.qb)={vdd} v(xcolumn0.xcell13.q)=0 v(xcolumn0.xcell13.qb)={vdd}
.ic v(xcolumn0.xcell14.q)=0 v(xcolumn0.xcell14.qb)={vdd} v(xcolumn0.xcell15.q)=0 v(xcolumn0.xcell15.qb)={vdd}
.ic v(xslice1.xcell3.q)=0 v(xslice1.xcell3.qb)={vdd} v(xslice1.xcell5.q)=0 v(xslice1.xcell5.qb)={vdd}
.ic v(xslice1.xcell10.q)=0 v(xslice1.xcell10.qb)={vdd} v(xslice1.xcell12.q)=0 v(xslice1.xcell12.qb)={vdd}
.ic v(xslice2.xcell3.q)=0 v(xslice2.xcell3.qb)={vdd} v(xslice2.xcell5.q)=0 v(xslice2.xcell5.qb)={vdd}
.ic v(xslice2.xcell10.q)=0 v(xslice2.xcell10.qb)={vdd} v(xslice2.xcell12.q)=0 v(xslice2.xcell12.qb)={vdd}
.ic v(xslice3.xcell3.q)=0 v(xslice3.xcell3.qb)={vdd} v(xslice3.xcell5.q)=0 v(xslice3.xcell5.qb)={vdd}
.ic v(xslice3.xcell10.q)=0 v(xslice3.xcell10.qb)={vdd} v(xslice3.xcell12.q)=0 v(xslice3.xcell12.qb)={vdd}
.ic v(xslice4.xcell3.q)=0 v(xslice4.xcell3.qb)={vdd} v(xslice4.xcell5.q)=0 v(xslice4.xcell5.qb)={vdd}
.ic v(xslice4.xcell10.q)=0 v(xslice4.xcell10.qb)={vdd} v(xslice4.xcell12.q)=0 v(xslice4.xcell12.qb)={vdd}
.ic v(xslice5.xcell3.q)=0 v(xslice5.xcell3.qb)={vdd} v(xslice5.xcell5.q)=0 v(xslice5.xcell5.qb)={vdd}
.ic v(xslice5.xcell10.q)=0 v(xslice5.xcell10.qb)={vdd} v(xslice5.xcell12.q)=0 v(xslice5.xcell12.qb)={vdd}
.ic v(xslice6.xcell3.q)=0 v(xslice6.xcell3.qb)={vdd} v(xslice6.xcell5.q)=0 v(xslice6.xcell5.qb)={vdd}
.ic v(xslice6.xcell10.q)=0 v(xslice6.xcell10.qb)={vdd} v(xslice6.xcell12.q)=0 v(xslice6.xcell12.qb)={vdd}
.ic v(xslice7.xcell3.q)=0 v(xslice7.xcell3.qb)={vdd} v(xslice7.xcell5.q)=0 v(xslice7.xcell5.qb)={vdd}
.ic v(xslice7.xcell10.q)=0 v(xslice7.xcell10.qb)={vdd} v(xslice7.xcell12.q)=0 v(xslice7.xcell12.qb)={vdd}
.ic v(xslice8.xcell3.q)=0 v(xslice8.xcell3.qb)={vdd} v(xslice8.xcell5.q)=0 v(xslice8.xcell5.qb)={vdd}
.ic v(xslice8.xcell10.q)=0 v(xslice8.xcell10.qb)={vdd} v(xslice8.xcell12.q)=0 v(xslice8.xcell12.qb)={vdd}
.ic v(xslice9.xcell3.q)=0 v(xslice9.xcell3.qb)={vdd} v(xslice9.xcell5.q)=0 v(xslice9.xcell5.qb)={vdd}
.ic v(xslice9.xcell10.q)=0 v(xslice9.xcell10.qb)={vdd} v(xslice9.xcell12.q)=0 v(xslice9.xcell12.qb)={vdd}
.ic v(xslice10.xcell3.q)=0 v(xslice10.xcell3.qb)={vdd} v(xslice10.xcell5.q)=0 v(xslice10.xcell5.qb)={vdd}
.ic v(xslice10.xcell10.q)=0 v(xslice10.xcell10.qb)={vdd} v(xslice10.xcell12.q)=0 v(xslice10.xcell12.qb)={vdd}
.ic v(xslice11.xcell3.q)=0 v(xslice11.xcell3.qb)={vdd} v(xslice11.xcell5.q)=0 v(xslice11.xcell5.qb)={vdd}
.ic v(xslice11.xcell10.q)=0 v(xslice11.xcell10.qb)={vdd} v(xslice11.xcell12.q)=0 v(xslice11.xcell12.qb)={vdd}
.ic v(xslice12.xcell3.q)=0 v(xslice12.xcell3.qb)={vdd} v(xslice12.xcell5.q)=0 v(xslice12.xcell5.qb)={vdd}
.ic v(xslice12.xcell10.q)=0 v(xslice12.xcell10.qb)={vdd} v(xslice12.xcell12.q)=0 v(xslice12.xcell12.qb)={vdd}
.ic v(xslice13.xcell3.q)=0 v(xslice13.xcell3.qb)={vdd} v(xslice13.xcell5.q)=0 v(xslice13.xcell5.qb)={vdd}
.ic v(xslice13.xcell10.q)=0 v(xslice13.xcell10.qb)={vdd} v(xslice13.xcell12.q)=0 v(xslice13.xcell12.qb)={vdd}
.ic v(xslice14.xcell3.q)=0 v(xslice14.xcell3.qb)={vdd} v(xslice14.xcell5.q)=0 v(xslice14.xcell5.qb)={vdd}
.ic v(xslice14.xcell10.q)=0 v(xslice14.xcell10.qb)={vdd} v(xslice14.xcell12.q)=0 v(xslice14.xcell12.qb)={vdd}
.ic v(xslice15.xcell3.q)=0 v(xslice15.xcell3.qb)={vdd} v(xslice15.xcell5.q)=0 v(xslice15.xcell5.qb)={vdd}
.ic v(xslice15.xcell10.q)=0 v(xslice15.xcell10.qb)={vdd} v(xslice15.xcell12.q)=0 v(xslice15.xcell12.qb)={vdd}
.ic v(xreplica.xcell0.q)={vdd} v(xreplica.xcell0.qb)=0 v(xreplica.xcell1.q)=0 v(xreplica.xcell1.qb)={vdd}
.ic v(xreplica.xcell2.q)=0 v(xreplica.xcell2.qb)={vdd} v(xreplica.xcell3.q)=0 v(xreplica.xcell3.qb)={vdd}
.ic v(xreplica.xcell4.q)=0 v(xreplica.xcell4.qb)={vdd} v(xreplica.xcell5.q)=0 v(xreplica.xcell5.qb)={vdd}
.ic v(xreplica.xcell6.q)=0 v(xreplica.xcell6.qb)={vdd} v(xreplica.xcell7.q)=0 v(xreplica.xcell7.qb)={vdd}
.ic v(xreplica.xcell8.q)=0 v(xreplica.xcell8.qb)={vdd} v(xreplica.xcell9.q)=0 v(xreplica.xcell9.qb)={vdd}
.ic v(xreplica.xcell10.q)=0 v(xreplica.xcell10.qb)={vdd} v(xreplica.xcell11.q)=0 v(xreplica.xcell11.qb)={vdd}
.ic v(xreplica.xcell12.q)=0 v(xreplica.xcell12.qb)={vdd} v(xreplica.xcell13.q)=0 v(xreplica.xcell13.qb)={vdd}
.ic v(xreplica.xcell14.q)=0 v(xreplica.xcell14.qb)={vdd} v(xreplica.xcell15.q)=0 v(xreplica.xcell15.qb)={vdd}
.ic v(q0)=0 v(xcolumn0.xsense.qb)={vdd} v(qr)=0 v(xreplica.xsense.qb)={vdd}
.ic v(q1)=0 v(xslice1.xsense.qb)={vdd} v(q2)=0 v(xslice2.xsense.qb)={vdd} v(q3)=0 v(xslice3.xsense.qb)={vdd}
.ic v(q4)=0 v(xslice4.xsense.qb)={vdd} v(q5)=0 v(xslice5.xsense.qb)={vdd} v(q6)=0 v(xslice6.xsense.qb)={vdd}
.ic v(q7)=0 v(xslice7.xsense.qb)={vdd} v(q8)=0 v(xslice8.xsense.qb)={vdd} v(q9)=0 v(xslice9.xsense.qb)={vdd}
.ic v(q10)=0 v(xslice10.xsense.qb)={vdd} v(q11)=0 v(xslice11.xsense.qb)={vdd} v(q12)=0 v(xslice12.xsense.qb)={vdd}
.ic v(q13)=0 v(xslice13.xsense.qb)={vdd} v(q14)=0 v(xslice14.xsense.qb)={vdd} v(q15)=0 v(xslice15.xsense.qb)={vdd}

* ngspice lowers trtol to 1 when XSPICE devices are present; 7 (its default without them) nearly halves the run
.options klu
.save v(vdd) v(sae) v(xcolumn0.rbl) v(vref) v(q0) v(gate_n) v(gate_p) v(rwl3) v(rwl5) v(rwl10) v(rwl12)
+ v(acc) v(pchb) v(ready) v(c0) v(c1) v(c2) v(c3) v(c4)

.control
set num_threads=1
tran 5n 11.3u
wrdata margin.dat v(vdd) v(sae) v(xcolumn0.rbl) v(vref) v(q0) v(gate_n) v(gate_p)
+ v(rwl3) v(rwl5) v(rwl10) v(rwl12)
rusage time
.endc
.end
