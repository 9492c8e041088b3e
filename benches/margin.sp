* margin bench: read margin after calibration, and the column latch's input offset

.include ../spice/column.sp
.include ../spice/replica_column.sp
.include margin_rows.sp
.include margin_columns.sp
.include margin_logic.sp

* supply
vdd vdd 0 {vdd}

* 10 MHz clock, 1 ns edges through 100 ohm; rising edges at 50 ns + n x 100 ns
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100

* logic: reset, calibration by yarrow_ctrl, the two words, then the offset search (benches/margin_seq.sv)
xlogic clk q0 qr acc rd wr rep d0 d_mid d15 drep c0 c1 c2 c3 c4 lad_en slp hold
+ offset_gate l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 vdd 0 margin_logic

* the periphery's header pair and gated rail as in yarrow_core, slp and hold from the logic: the timer, the
* latches, the write drivers and the row drivers' pull-ups see the header's resistance as in the macro; the
* precharge clamp and the latch output clamps of the bench's two latches
xhdr_main vddp hold vdd vdd sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xhdr_trickle vddp slp vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_pchb pchb hold 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q0 q0 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_qr qr hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cwire_vddp vddp 0 30f
cwire_hold hold 0 40f

* timer and rows; row 5 is the read row
xtimer acc rd wr wl_dummy pchb wlen_r wlen_w sae wen vddp 0 rw_timer
xrows rep wlen_r wlen_w rwl rwlb wwl rwl_rep rwlb_rep wwl_rep wl_dummy hold vddp vdd 0 margin_rows

* column 0 whole; the lines of its 15 idle rows sit where their drivers hold them
xcolumn0 d0 wen pchb son sonb tl tlc vref q0
+ 0 0 0 0 0 wwl 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd rwlb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vddp vdd 0 column

* the latches' switch and tail phases for all 17, as in yarrow_core
xsense_timer sae son sonb tl tlc vddp 0 sense_timer

* columns 1 to 15 at the read row: 1 to 14 as one group, since they hold the same bit in both words
xcolumns1to14 d_mid wen pchb son sonb tl tlc vref wwl rwl rwlb vddp vdd 0 margin_column_group n=14
xcolumn15 d15 wen pchb son sonb tl tlc vref wwl rwl rwlb vddp vdd 0 margin_column_group n=1

* replica and reference
xreplica drep wen pchb son sonb tl tlc vref qr wwl_rep rwl_rep rwlb_rep vddp vdd 0 replica_column
xstring lad_en vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ref_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 c0 c1 c2 c3 c4 vref vdd 0 ref_tree

* Wires, once each as in yarrow_core, at 0.2 fF/um: pchb and wen along 17 columns, 80 um, 16 fF; sae from
* rw_timer to sense_timer, 10 um, 2 fF; the latches' shared lines outside the drawn cells (from the timer and
* between the two tiers), 23 um, 5 fF, and vref 70 um more to the tree, 18 fF. Along the latches they are in
* the drawn latches' extraction, and in the column group's copies of it (margin_columns.sp).
cwire_pchb pchb 0 16f
cwire_sae sae 0 2f
cwire_son son 0 5f
cwire_sonb sonb 0 5f
cwire_tl tl 0 5f
cwire_tlc tlc 0 5f
cwire_wen wen 0 16f
cwire_vref vref 0 18f

* Offset source, an instrument of the bench and no part of the macro: a 10-bit R-2R ladder on the sequencer's
* code, VDD x code / 1024, 2 k out, held by 2 pF against the bitline's charge. The sequencer centres it on the
* calibrated tap and searches 63 units either side. The latch decides on RBL as it stands at the sense instant,
* so the gate's charge injection and the source's error fall out of the measured offset.
rdac_end r0 0 4k
rdac_bit0 l0 r0 4k
rdac_ladder0 r0 r1 2k
rdac_bit1 l1 r1 4k
rdac_ladder1 r1 r2 2k
rdac_bit2 l2 r2 4k
rdac_ladder2 r2 r3 2k
rdac_bit3 l3 r3 4k
rdac_ladder3 r3 r4 2k
rdac_bit4 l4 r4 4k
rdac_ladder4 r4 r5 2k
rdac_bit5 l5 r5 4k
rdac_ladder5 r5 r6 2k
rdac_bit6 l6 r6 4k
rdac_ladder6 r6 r7 2k
rdac_bit7 l7 r7 4k
rdac_ladder7 r7 r8 2k
rdac_bit8 l8 r8 4k
rdac_ladder8 r8 r9 2k
rdac_bit9 l9 r9 4k
coffset r9 0 2p

* Gate from the source to column 0's RBL, on in an offset read from acc's rise until the dummy wordline rises,
* so that RBL floats from there to the sense instant as in a read; sae keeps it off once the timer has closed
* the wordlines after the sense instant, until acc falls. The 2/0.15 PMOS carries it at a high vref,
* the 1/0.15 NMOS at a low one; their junctions add about 1.5 fF to column 0's RBL in every read.
xgate_enable wl_dummy sae acc offset_gate 0 0 vdd vdd gate_n sky130_fd_sc_hd__and4bb_1
xgate_invert gate_n 0 0 vdd vdd gate_p sky130_fd_sc_hd__inv_1
xgate_n r9 gate_n xcolumn0.rbl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgate_p r9 gate_p xcolumn0.rbl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* start state: array cells 0, the replica as a drep = 1 write leaves it, every latch output 0
.ic v(xcolumn0.xcell0.q)=0 v(xcolumn0.xcell0.qb)={vdd} v(xcolumn0.xcell1.q)=0 v(xcolumn0.xcell1.qb)={vdd}
.ic v(xcolumn0.xcell2.q)=0 v(xcolumn0.xcell2.qb)={vdd} v(xcolumn0.xcell3.q)=0 v(xcolumn0.xcell3.qb)={vdd}
.ic v(xcolumn0.xcell4.q)=0 v(xcolumn0.xcell4.qb)={vdd} v(xcolumn0.xcell5.q)=0 v(xcolumn0.xcell5.qb)={vdd}
.ic v(xcolumn0.xcell6.q)=0 v(xcolumn0.xcell6.qb)={vdd} v(xcolumn0.xcell7.q)=0 v(xcolumn0.xcell7.qb)={vdd}
.ic v(xcolumn0.xcell8.q)=0 v(xcolumn0.xcell8.qb)={vdd} v(xcolumn0.xcell9.q)=0 v(xcolumn0.xcell9.qb)={vdd}
.ic v(xcolumn0.xcell10.q)=0 v(xcolumn0.xcell10.qb)={vdd} v(xcolumn0.xcell11.q)=0 v(xcolumn0.xcell11.qb)={vdd}
.ic v(xcolumn0.xcell12.q)=0 v(xcolumn0.xcell12.qb)={vdd} v(xcolumn0.xcell13.q)=0 v(xcolumn0.xcell13.qb)={vdd}
.ic v(xcolumn0.xcell14.q)=0 v(xcolumn0.xcell14.qb)={vdd} v(xcolumn0.xcell15.q)=0 v(xcolumn0.xcell15.qb)={vdd}
.ic v(xcolumns1to14.q)=0 v(xcolumns1to14.qb)={vdd} v(xcolumn15.q)=0 v(xcolumn15.qb)={vdd}
.ic v(xreplica.xcell0.q)={vdd} v(xreplica.xcell0.qb)=0 v(xreplica.xcell1.q)=0 v(xreplica.xcell1.qb)={vdd}
.ic v(xreplica.xcell2.q)=0 v(xreplica.xcell2.qb)={vdd} v(xreplica.xcell3.q)=0 v(xreplica.xcell3.qb)={vdd}
.ic v(xreplica.xcell4.q)=0 v(xreplica.xcell4.qb)={vdd} v(xreplica.xcell5.q)=0 v(xreplica.xcell5.qb)={vdd}
.ic v(xreplica.xcell6.q)=0 v(xreplica.xcell6.qb)={vdd} v(xreplica.xcell7.q)=0 v(xreplica.xcell7.qb)={vdd}
.ic v(xreplica.xcell8.q)=0 v(xreplica.xcell8.qb)={vdd} v(xreplica.xcell9.q)=0 v(xreplica.xcell9.qb)={vdd}
.ic v(xreplica.xcell10.q)=0 v(xreplica.xcell10.qb)={vdd} v(xreplica.xcell11.q)=0 v(xreplica.xcell11.qb)={vdd}
.ic v(xreplica.xcell12.q)=0 v(xreplica.xcell12.qb)={vdd} v(xreplica.xcell13.q)=0 v(xreplica.xcell13.qb)={vdd}
.ic v(xreplica.xcell14.q)=0 v(xreplica.xcell14.qb)={vdd} v(xreplica.xcell15.q)=0 v(xreplica.xcell15.qb)={vdd}
.ic v(q0)=0 v(xcolumn0.xsense.qb)={vdd} v(qr)=0 v(xreplica.xsense.qb)={vdd}

* bypass: a device whose terminal voltages moved less than the tolerances keeps its last evaluation; the
* time steps stay as they are (notes/macro_bench_time.md, notes/ci_schedule.md)
.options klu bypass=1
* the read row's stored nodes (column 0, the group of columns 1 to 14, column 15): yarrow.margin fails the
* bench if any read leaves a cell on the other side of VDD/2 or a stored 1 above 1.95 V, and prints the lowest
* and highest 1 and the highest 0 a read leaves; the same for the replica's read cell (cell 0), which
* calibration reads about a dozen times under the replica row's wordline and foot; and the replica's read
* bitline, for the lowest bitline level; and the clock, whose falling edge after an offset read's sense instant
* is where the sequencer samples q0 and where yarrow.margin reads the decision
.save v(vdd) v(sae) v(xcolumn0.rbl) v(vref) v(q0) v(gate_n) v(gate_p) v(rwl) v(xcolumn0.xcell5.q) v(xcolumns1to14.q) v(xcolumn15.q) v(xreplica.rbl) v(rwl_rep) v(xreplica.xcell0.q) v(clk)

.control
set num_threads=1
tran 5n 4.86u
wrdata margin.dat v(vdd) v(sae) v(xcolumn0.rbl) v(vref) v(q0) v(gate_n) v(gate_p) v(rwl) v(xcolumn0.xcell5.q) v(xcolumns1to14.q) v(xcolumn15.q) v(xreplica.rbl) v(rwl_rep) v(xreplica.xcell0.q) v(clk)
rusage all
.endc
.end

