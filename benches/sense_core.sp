* sense core: the latch decides a read bitline 40 mV above and below vref at codes 4, 16 and 28, read as the macro reads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/ref_string.spice
.include ../build/xschem/ref_tree.spice
.include ../build/xschem/rbl_precharge.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/sense_timer.spice
.include ../build/xschem/bitcell10t.spice
.param vdd=1.8
.option num_threads=1
.options klu bypass=1
* Time-step control, set by each run after its reset: trtol=1 for the discharge run, reltol=1e-4 for the reads.
* The level a read leaves on the line comes within 2 mV of a 0.01 ns run with either (the default's error is up
* to 25 mV), and with reltol=1e-4 it moves by 0.5 mV from run to run as the steps fall differently (1.3 mV with
* trtol=1). Bypass: a device whose terminals moved less than the tolerances keeps its last evaluation, as in the
* margin bench.

* The latch under test reads as in the macro: its bitline is precharged by rbl_precharge, then floats and is
* discharged by a bitcell10t holding 1 through the read port, its wordline and read foot driven by standard cells;
* vref from the drawn string and tree carries it and the 16 other drawn latches, which share its sae and decide
* their own bitlines (eight 1s, eight 0s) at every read, so their kick on vref is the macro's.
* Timing at 10 MHz: six read slots of 100 ns from s1 .. s6, two a code (the bitline 40 mV above vref, then 40 mV
* below). A code is set one clock before its first read, 105 ns before the sense instant, as calibration sets a
* code and reads in the next. In a slot the precharge is off for its first tpc = 50 ns (acc high); the read
* cell's row reads from ta to twoff = 17 ns, the other columns' row from tb to twoff; sae rises at tsae = 20 ns
* and falls at tsoff = 45 ns. The reads end before sae, so that each bitline stands still when the latches
* sample it: the latch samples when its switches open, some 0.3 to 0.7 ns after sae crosses half the supply,
* and a line still falling at the read's 0.37 V/ns (tt) would be some 100 mV lower by then, a shift that
* calibration takes out in the macro and that is no part of this row (note "sense_core bench: a read still
* falling at sae is decided 100 mV lower").
* ta1 .. ta6 and tb1 .. tb6 are found by the control block for each sample; its discharge run moves the slots
* closer and holds sae low (saeon 0) and the other row off (bon 0), with the same sources.
.param e=0.5n
.param s1=10n s2=110n s3=310n s4=410n s5=610n s6=710n
.param c16=225n c28=525n
.param tpc=50n twoff=17n tsae=20n tsoff=45n saeon=1 bon=1
.param ta1=2n ta2=2n ta3=2n ta4=2n ta5=2n ta6=2n
.param tb1=2n tb2=2n tb3=2n tb4=2n tb5=2n tb6=2n

vdd vdd 0 {vdd}

* Logic drivers: inverters of the standard cells (as the controller's and timer's outputs), each fed through 1 k
* with 0.5 ns edges; a source gives the complement of the line it drives.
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
vb2_i b2_i 0 pwl(0 0 {c16} 0 {c16+e} {vdd} {c28} {vdd} {c28+e} 0)
rb2_i b2_i b2_r 1k
xinv_b2 b2_r 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
vb3_i b3_i 0 pwl(0 {vdd} {c28} {vdd} {c28+e} 0)
rb3_i b3_i b3_r 1k
xinv_b3 b3_r 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
vb4_i b4_i 0 pwl(0 {vdd} {c16} {vdd} {c16+e} 0)
rb4_i b4_i b4_r 1k
xinv_b4 b4_r 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2
* precharge off (pchb high) for the first tpc of each slot
vpch_i pch_i 0 pwl(0 {vdd} {s1} {vdd} {s1+e} 0 {s1+tpc} 0 {s1+tpc+e} {vdd} {s2} {vdd} {s2+e} 0 {s2+tpc} 0 {s2+tpc+e} {vdd}
+ {s3} {vdd} {s3+e} 0 {s3+tpc} 0 {s3+tpc+e} {vdd} {s4} {vdd} {s4+e} 0 {s4+tpc} 0 {s4+tpc+e} {vdd} {s5} {vdd}
+ {s5+e} 0 {s5+tpc} 0 {s5+tpc+e} {vdd} {s6} {vdd} {s6+e} 0 {s6+tpc} 0 {s6+tpc+e} {vdd})
rpch_i pch_i pch_r 1k
xinv_pch pch_r 0 0 vdd vdd pchb sky130_fd_sc_hd__inv_2
* read enables: the read cell's row (a) from ta, the other columns' row (b) from tb (bon 0 keeps it off), both
* to twoff
* A read shorter than the edge (twoff - ta < e) turns back before the source reaches 0: the edges keep their
* 0.5 ns slope and meet at ca after the read starts, so the read enable makes a shorter pulse.
.param ca1={min(e,(twoff-ta1+e)/2-1p)} ca2={min(e,(twoff-ta2+e)/2-1p)} ca3={min(e,(twoff-ta3+e)/2-1p)}
.param ca4={min(e,(twoff-ta4+e)/2-1p)} ca5={min(e,(twoff-ta5+e)/2-1p)} ca6={min(e,(twoff-ta6+e)/2-1p)}
vwla_i wla_i 0 pwl(0 {vdd} {s1+ta1} {vdd} {s1+ta1+ca1} {vdd*(1-ca1/e)} {s1+twoff+e-ca1} {vdd*(1-ca1/e)} {s1+twoff+e} {vdd}
+ {s2+ta2} {vdd} {s2+ta2+ca2} {vdd*(1-ca2/e)} {s2+twoff+e-ca2} {vdd*(1-ca2/e)} {s2+twoff+e} {vdd} {s3+ta3} {vdd}
+ {s3+ta3+ca3} {vdd*(1-ca3/e)} {s3+twoff+e-ca3} {vdd*(1-ca3/e)} {s3+twoff+e} {vdd} {s4+ta4} {vdd} {s4+ta4+ca4} {vdd*(1-ca4/e)}
+ {s4+twoff+e-ca4} {vdd*(1-ca4/e)} {s4+twoff+e} {vdd} {s5+ta5} {vdd} {s5+ta5+ca5} {vdd*(1-ca5/e)} {s5+twoff+e-ca5} {vdd*(1-ca5/e)}
+ {s5+twoff+e} {vdd} {s6+ta6} {vdd} {s6+ta6+ca6} {vdd*(1-ca6/e)} {s6+twoff+e-ca6} {vdd*(1-ca6/e)} {s6+twoff+e} {vdd})
rwla_i wla_i wla_r 1k
xinv_wla wla_r 0 0 vdd vdd wlen_a sky130_fd_sc_hd__inv_2
vwlb_i wlb_i 0 pwl(0 {vdd} {s1+tb1} {vdd} {s1+tb1+e} {vdd*(1-bon)} {s1+twoff} {vdd*(1-bon)} {s1+twoff+e} {vdd} {s2+tb2} {vdd}
+ {s2+tb2+e} {vdd*(1-bon)} {s2+twoff} {vdd*(1-bon)} {s2+twoff+e} {vdd} {s3+tb3} {vdd} {s3+tb3+e} {vdd*(1-bon)}
+ {s3+twoff} {vdd*(1-bon)} {s3+twoff+e} {vdd} {s4+tb4} {vdd} {s4+tb4+e} {vdd*(1-bon)} {s4+twoff} {vdd*(1-bon)}
+ {s4+twoff+e} {vdd} {s5+tb5} {vdd} {s5+tb5+e} {vdd*(1-bon)} {s5+twoff} {vdd*(1-bon)} {s5+twoff+e} {vdd}
+ {s6+tb6} {vdd} {s6+tb6+e} {vdd*(1-bon)} {s6+twoff} {vdd*(1-bon)} {s6+twoff+e} {vdd})
rwlb_i wlb_i wlb_r 1k
xinv_wlb wlb_r 0 0 vdd vdd wlen_b sky130_fd_sc_hd__inv_2
* sae from tsae to tsoff of each slot
vsae_i sae_i 0 pwl(0 0 {s1+tsae} 0 {s1+tsae+e} {vdd*saeon} {s1+tsoff} {vdd*saeon} {s1+tsoff+e} 0 {s2+tsae} 0 {s2+tsae+e} {vdd*saeon}
+ {s2+tsoff} {vdd*saeon} {s2+tsoff+e} 0 {s3+tsae} 0 {s3+tsae+e} {vdd*saeon} {s3+tsoff} {vdd*saeon} {s3+tsoff+e} 0
+ {s4+tsae} 0 {s4+tsae+e} {vdd*saeon} {s4+tsoff} {vdd*saeon} {s4+tsoff+e} 0 {s5+tsae} 0 {s5+tsae+e} {vdd*saeon}
+ {s5+tsoff} {vdd*saeon} {s5+tsoff+e} 0 {s6+tsae} 0 {s6+tsae+e} {vdd*saeon} {s6+tsoff} {vdd*saeon} {s6+tsoff+e} 0)
rsae_i sae_i sae_r 1k
xinv_sae sae_r 0 0 vdd vdd saeb sky130_fd_sc_hd__inv_2
* sae's driver as rw_timer's output stage: PMOS W 6, NMOS W 2, into sense_timer beside it
xsae_p sae saeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xsae_n sae saeb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* the latches' switch and tail phases, made once for the 17 as in yarrow_core
xsense_timer sae son sonb tl tlc vdd 0 sense_timer

* Rows: each row's read wordline from a buf_4 and its read foot from an inv_4 on its read enable; the write
* wordlines low. The macro's wl_driver closes a read slowly (its wordline falls in 4 to 6 ns at tt, design review
* H9), which would bend the short reads that place this bench's levels; sharp standard-cell edges let the read's
* width set the level. Row a holds the read cell and, as the replica row in row_decoder, the gates of 15 more
* cells (the read stack's W 0.5 L 2 NMOS and the W 0.42 pull-up); row b holds the other columns' 16 cells.
xrowa_wl wlen_a 0 0 vdd vdd rwla sky130_fd_sc_hd__buf_4
xrowa_foot wlen_a 0 0 vdd vdd rwlba sky130_fd_sc_hd__inv_4
xrowa_gn 0 rwla 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=15 m=15
xrowa_gp vdd rwla vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=15 m=15
xrowb_wl wlen_b 0 0 vdd vdd rwlb sky130_fd_sc_hd__buf_4
xrowb_foot wlen_b 0 0 vdd vdd rwlbb sky130_fd_sc_hd__inv_4
* row wires, as an array row in yarrow_core: 17 columns of 4.5 um and 5 um to the driver, metal 1, 16 fF
cwire_rwla rwla 0 16f
cwire_rwlba rwlba 0 16f
cwire_rwlb rwlb 0 16f
cwire_rwlbb rwlbb 0 16f

* The latch under test and its column: precharge, the read cell holding 1 on row a, the column's 15 other cells
* idle (read wordline low, read foot high, holding 0), the write lines high as the idle write driver holds them,
* and the column's wire, 16 cells at 3.5 um, 10 um to the periphery and 18 um across the first tier of latches
* in metal 2, 17 fF as in column.
xpre pchb rbl vdd rbl_precharge
xcell vdd vdd 0 rbl rwla rwlba vdd 0 bitcell10t
xidle1 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle2 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle3 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle4 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle5 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle6 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle7 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle8 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle9 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle10 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle11 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle12 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle13 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle14 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
xidle15 vdd vdd 0 rbl 0 vdd vdd 0 bitcell10t
cwire_rbl rbl 0 17f
xl rbl vref son sonb tl tlc q vdd 0 sense_latch
xbuf q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2

* The other 16 columns at the read row, each with its own bitline, precharge and drawn latch on vref and the
* timer's lines.
* Their cells on row b hold 1 in the odd columns and 0 in the even ones, so at every read eight bitlines stand
* some 200 mV under vref and eight stay high, and the latches split as a word's do. Each bitline carries its column's wire and
* 15 idle cells as a plain 22.1 fF (17 fF of wire and 15 x 0.34 fF, a cell's load on rbl at tt, 1.2 to 1.8 V).
* Each latch output drives a buffer, as the latch under test's does.
xpre1 pchb rbl1 vdd rbl_precharge
xcell1 vdd vdd 0 rbl1 rwlb rwlbb vdd 0 bitcell10t
cload_rbl1 rbl1 0 22.1f
xl1 rbl1 vref son sonb tl tlc q1 vdd 0 sense_latch
xbuf1 q1 0 0 vdd vdd qbuf1 sky130_fd_sc_hd__buf_2
xpre2 pchb rbl2 vdd rbl_precharge
xcell2 vdd vdd 0 rbl2 rwlb rwlbb vdd 0 bitcell10t
cload_rbl2 rbl2 0 22.1f
xl2 rbl2 vref son sonb tl tlc q2 vdd 0 sense_latch
xbuf2 q2 0 0 vdd vdd qbuf2 sky130_fd_sc_hd__buf_2
xpre3 pchb rbl3 vdd rbl_precharge
xcell3 vdd vdd 0 rbl3 rwlb rwlbb vdd 0 bitcell10t
cload_rbl3 rbl3 0 22.1f
xl3 rbl3 vref son sonb tl tlc q3 vdd 0 sense_latch
xbuf3 q3 0 0 vdd vdd qbuf3 sky130_fd_sc_hd__buf_2
xpre4 pchb rbl4 vdd rbl_precharge
xcell4 vdd vdd 0 rbl4 rwlb rwlbb vdd 0 bitcell10t
cload_rbl4 rbl4 0 22.1f
xl4 rbl4 vref son sonb tl tlc q4 vdd 0 sense_latch
xbuf4 q4 0 0 vdd vdd qbuf4 sky130_fd_sc_hd__buf_2
xpre5 pchb rbl5 vdd rbl_precharge
xcell5 vdd vdd 0 rbl5 rwlb rwlbb vdd 0 bitcell10t
cload_rbl5 rbl5 0 22.1f
xl5 rbl5 vref son sonb tl tlc q5 vdd 0 sense_latch
xbuf5 q5 0 0 vdd vdd qbuf5 sky130_fd_sc_hd__buf_2
xpre6 pchb rbl6 vdd rbl_precharge
xcell6 vdd vdd 0 rbl6 rwlb rwlbb vdd 0 bitcell10t
cload_rbl6 rbl6 0 22.1f
xl6 rbl6 vref son sonb tl tlc q6 vdd 0 sense_latch
xbuf6 q6 0 0 vdd vdd qbuf6 sky130_fd_sc_hd__buf_2
xpre7 pchb rbl7 vdd rbl_precharge
xcell7 vdd vdd 0 rbl7 rwlb rwlbb vdd 0 bitcell10t
cload_rbl7 rbl7 0 22.1f
xl7 rbl7 vref son sonb tl tlc q7 vdd 0 sense_latch
xbuf7 q7 0 0 vdd vdd qbuf7 sky130_fd_sc_hd__buf_2
xpre8 pchb rbl8 vdd rbl_precharge
xcell8 vdd vdd 0 rbl8 rwlb rwlbb vdd 0 bitcell10t
cload_rbl8 rbl8 0 22.1f
xl8 rbl8 vref son sonb tl tlc q8 vdd 0 sense_latch
xbuf8 q8 0 0 vdd vdd qbuf8 sky130_fd_sc_hd__buf_2
xpre9 pchb rbl9 vdd rbl_precharge
xcell9 vdd vdd 0 rbl9 rwlb rwlbb vdd 0 bitcell10t
cload_rbl9 rbl9 0 22.1f
xl9 rbl9 vref son sonb tl tlc q9 vdd 0 sense_latch
xbuf9 q9 0 0 vdd vdd qbuf9 sky130_fd_sc_hd__buf_2
xpre10 pchb rbl10 vdd rbl_precharge
xcell10 vdd vdd 0 rbl10 rwlb rwlbb vdd 0 bitcell10t
cload_rbl10 rbl10 0 22.1f
xl10 rbl10 vref son sonb tl tlc q10 vdd 0 sense_latch
xbuf10 q10 0 0 vdd vdd qbuf10 sky130_fd_sc_hd__buf_2
xpre11 pchb rbl11 vdd rbl_precharge
xcell11 vdd vdd 0 rbl11 rwlb rwlbb vdd 0 bitcell10t
cload_rbl11 rbl11 0 22.1f
xl11 rbl11 vref son sonb tl tlc q11 vdd 0 sense_latch
xbuf11 q11 0 0 vdd vdd qbuf11 sky130_fd_sc_hd__buf_2
xpre12 pchb rbl12 vdd rbl_precharge
xcell12 vdd vdd 0 rbl12 rwlb rwlbb vdd 0 bitcell10t
cload_rbl12 rbl12 0 22.1f
xl12 rbl12 vref son sonb tl tlc q12 vdd 0 sense_latch
xbuf12 q12 0 0 vdd vdd qbuf12 sky130_fd_sc_hd__buf_2
xpre13 pchb rbl13 vdd rbl_precharge
xcell13 vdd vdd 0 rbl13 rwlb rwlbb vdd 0 bitcell10t
cload_rbl13 rbl13 0 22.1f
xl13 rbl13 vref son sonb tl tlc q13 vdd 0 sense_latch
xbuf13 q13 0 0 vdd vdd qbuf13 sky130_fd_sc_hd__buf_2
xpre14 pchb rbl14 vdd rbl_precharge
xcell14 vdd vdd 0 rbl14 rwlb rwlbb vdd 0 bitcell10t
cload_rbl14 rbl14 0 22.1f
xl14 rbl14 vref son sonb tl tlc q14 vdd 0 sense_latch
xbuf14 q14 0 0 vdd vdd qbuf14 sky130_fd_sc_hd__buf_2
xpre15 pchb rbl15 vdd rbl_precharge
xcell15 vdd vdd 0 rbl15 rwlb rwlbb vdd 0 bitcell10t
cload_rbl15 rbl15 0 22.1f
xl15 rbl15 vref son sonb tl tlc q15 vdd 0 sense_latch
xbuf15 q15 0 0 vdd vdd qbuf15 sky130_fd_sc_hd__buf_2
xpre16 pchb rbl16 vdd rbl_precharge
xcell16 vdd vdd 0 rbl16 rwlb rwlbb vdd 0 bitcell10t
cload_rbl16 rbl16 0 22.1f
xl16 rbl16 vref son sonb tl tlc q16 vdd 0 sense_latch
xbuf16 q16 0 0 vdd vdd qbuf16 sky130_fd_sc_hd__buf_2

* the sense core's reference: string and tree, drawn; vref carries the 17 latches, whose extraction holds the line
* along them, and its wire outside the cells (70 um to the tree and 18 um between the tiers, 18 fF as in
* yarrow_core); sae runs 10 um to the timer (2 fF), the timer's lines 23 um outside the cells (5 fF each), pchb
* along the 17 columns (16 fF)
xstring en vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 ref_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ b0 b1 b2 b3 b4 vref vdd 0 ref_tree
cwire_vref vref 0 18f
cwire_sae sae 0 2f
cwire_son son 0 5f
cwire_sonb sonb 0 5f
cwire_tl tl 0 5f
cwire_tlc tlc 0 5f
cwire_pchb pchb 0 16f

* start: the read cell holds 1, the idle cells and row b's even cells 0, its odd cells 1; the latch under test
* holds q high, so each right decision (0, 1, 0, 1, 0, 1) turns it over
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xidle1.q)=0 v(xidle1.qb)={vdd} v(xidle2.q)=0 v(xidle2.qb)={vdd} v(xidle3.q)=0 v(xidle3.qb)={vdd}
.ic v(xidle4.q)=0 v(xidle4.qb)={vdd} v(xidle5.q)=0 v(xidle5.qb)={vdd} v(xidle6.q)=0 v(xidle6.qb)={vdd}
.ic v(xidle7.q)=0 v(xidle7.qb)={vdd} v(xidle8.q)=0 v(xidle8.qb)={vdd} v(xidle9.q)=0 v(xidle9.qb)={vdd}
.ic v(xidle10.q)=0 v(xidle10.qb)={vdd} v(xidle11.q)=0 v(xidle11.qb)={vdd} v(xidle12.q)=0 v(xidle12.qb)={vdd}
.ic v(xidle13.q)=0 v(xidle13.qb)={vdd} v(xidle14.q)=0 v(xidle14.qb)={vdd} v(xidle15.q)=0 v(xidle15.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xcell16.q)=0 v(xcell16.qb)={vdd}
.ic v(q)={vdd}



.control
set num_threads=1
save v(vdd) v(sae) v(q) v(rbl) v(vref) v(t4) v(t16) v(t28) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)

* The vectors kept from run to run live in the constants' plot, which every run's plot sees.
* vr: the taps at codes 4, 16, 28; lev: the read cell's line at each read; wa, wb: the widths of the two rows'
* reads; wk, lk: the discharge run's widths and the levels they left; slope: the level's change with the width
* at each read; wa0, dl0: the first pass's widths and how far each read's level stood from its target.
setplot const
let vr = vector(3)
let lev = vector(6)
let wa = vector(6)
let wb = vector(6)
let wk = vector(6)
let lk = vector(6)
let slope = vector(6)
let dw = vector(6)
let wa0 = vector(6)
let dl0 = vector(6)
let slot = vector(6)
let i = 0
let k = 0
let pass = 0
let wk[0] = 0.6n
let wk[1] = 0.95n
let wk[2] = 1.5n
let wk[3] = 2.4n
let wk[4] = 3.6n
let wk[5] = 5.4n

* Discharge run: six reads of 0.6 to 5.4 ns, each ending at 17 ns as in the reads, in slots 45 ns apart with the
* precharge off for the first 30 ns of each; sae held low, the other row off. A read that ends by the wordline's
* fall leaves the line lower than the read's current alone would: the current that flows while it falls and the
* read device's channel charge take it another 150 to 230 mV down, so the level is found from the width as the
* reads make it. vref at code k is tap k; the line's levels are 40 mV above it and 40 mV below, and the other
* columns' 1s are to stand 200 mV under it, half the macro's swing of at least 400 mV.
alterparam s1 = 10n
alterparam s2 = 55n
alterparam s3 = 100n
alterparam s4 = 145n
alterparam s5 = 190n
alterparam s6 = 235n
alterparam tpc = 30n
alterparam saeon = 0
alterparam bon = 0
let i = 0
while i lt 6
  let k = i + 1
  let a = 17n - wk[i]
  alterparam ta$&k = $&a
  let i = i + 1
end
reset
option trtol=1
tran 2n 255n
let vr[0] = v(t4)[0]
let vr[1] = v(t16)[0]
let vr[2] = v(t28)[0]
let i = 0
while i lt 3
  let lev[2 * i] = vr[i] + 0.04
  let lev[2 * i + 1] = vr[i] - 0.04
  let i = i + 1
end
let i = 0
while i lt 6
  let tm = 10n + 45n * i + 19.5n
  meas tran lv find v(rbl) at=$&tm
  let lk[i] = lv
  let i = i + 1
end
* Each width from the level by the piecewise line through the six, the segment that holds the level or the end
* one nearest it (a segment whose levels differ by under 2 mV, a read too short to move the line, is passed by).
* The slope kept for the correction below is the steeper of that segment's and the next one's: where the
* shortest reads begin to move the line, the level bends down with the width. The other columns' 1s the same
* way, for vref less 200 mV.
let i = 0
while i lt 9
  if i lt 6
    let l = lev[i]
  else
    let l = vr[i - 6] - 0.2
  end
  let k = 0
  let last = 5
  let j = 0
  while j lt 5
    if abs(lk[j] - lk[j + 1]) gt 0.002
      if lk[j + 1] lt l
        if k eq 0
          let k = j + 1
        end
      end
      let last = j + 1
    end
    let j = j + 1
  end
  if k eq 0
    let k = last
  end
  let ds = (lk[k] - lk[k - 1]) / (wk[k] - wk[k - 1])
  let w = wk[k - 1] + (l - lk[k - 1]) / ds
  if i lt 6
    let wa[i] = w
    let slope[i] = ds
    if k lt 5
      let dn = (lk[k + 1] - lk[k]) / (wk[k + 1] - wk[k])
      if dn lt ds
        let slope[i] = dn
      end
    end
  else
    let wb[2 * (i - 6)] = w
    let wb[2 * (i - 6) + 1] = w
  end
  let i = i + 1
end

* The six reads at 10 MHz, two or three times. After a decision a read leaves the line 5 to 20 mV higher than the
* discharge run's slots do (the latch loads its line a little more for some 100 ns after it decided, at the cold
* corners for longer, so that a read's level also moves with the reads before it), and vref at the sense instant
* may differ from its tap. So the first pass is the reads themselves, up to the last sense instant; each width
* is then set right by the slope above, from rbl - vref at that pass's sense instant, and the second pass is
* measured, unless a read still stands more than 3 mV off, when a third pass is set right by the secant through
* the first two passes and measured.
alterparam s1 = 10n
alterparam s2 = 110n
alterparam s3 = 310n
alterparam s4 = 410n
alterparam s5 = 610n
alterparam s6 = 710n
alterparam tpc = 50n
alterparam saeon = 1
alterparam bon = 1
let slot[0] = 10n
let slot[1] = 110n
let slot[2] = 310n
let slot[3] = 410n
let slot[4] = 610n
let slot[5] = 710n
let pass = 0
let more = 1
while more
  if minimum(wa) lt 0.25n
    echo "a level needs a read shorter than the read enable can make"
    quit 1
  end
  if maximum(wa) gt 15n
    echo "a level needs a longer read than the slot gives"
    quit 1
  end
  if maximum(wb) gt 15n
    echo "the other columns' 1s need a longer read than the slot gives"
    quit 1
  end
  let i = 0
  while i lt 6
    let k = i + 1
    let a = 17n - wa[i]
    let b = 17n - wb[i]
    alterparam ta$&k = $&a
    alterparam tb$&k = $&b
    let i = i + 1
  end
  let wns = wa * 1e9
  echo "read widths, pass $&pass: $&wns ns"
  reset
  option reltol=1e-4
  if pass eq 0
    tran 2n 732n
  else
    tran 2n 756n
  end
  let half = 0.5 * v(vdd)[0]
  let worst = 0
  let i = 0
  while i lt 6
    let k = i + 1
    meas tran ts when v(sae)=half rise=$&k
    meas tran rv find v(rbl) at=$&ts
    meas tran vv find v(vref) at=$&ts
    let dl = lev[i] - vr[floor(i / 2)] - rv + vv
    if pass eq 0
      let wa0[i] = wa[i]
      let dl0[i] = dl
    else
      if abs(wa[i] - wa0[i]) gt 2p
        let slope[i] = (dl0[i] - dl) / (wa[i] - wa0[i])
      end
    end
    let dw[i] = dl / slope[i]
    if abs(dl) gt worst
      let worst = abs(dl)
    end
    let i = i + 1
  end
  let more = (pass eq 0) + ((pass eq 1) * (worst gt 0.003))
  if more
    let wa = wa + dw
  end
  let pass = pass + 1
end

* The measured reads
let half = 0.5 * v(vdd)[0]
let wrong_decisions = 0
let decision_ns = 0
let sense_error_mv = 0
let vref_step_mv = 0
let i = 1
while i le 6
  let ts = -1
  meas tran ts when v(sae)=half rise=$&i
  if ts lt 0
    echo "sae edge $&i not found"
    quit 1
  end
  let k = i - 1
  let code = 4 + 12 * floor(k / 2)
  * odd reads: the line above vref, q falls to 0; even: below, q rises to 1
  let want = (i % 2) eq 0
  let sgn = 1 - 2 * want
  let tend = slot[k] + 44n
  meas tran rv find v(rbl) at=$&ts
  meas tran vv find v(vref) at=$&ts
  meas tran q0 find v(q) at=$&ts
  meas tran qv find v(q) at=$&tend
  let tvs = ts + 3n
  meas tran vpk max v(vref) from=$&ts to=$&tvs
  let dv_mv = (rv - vv) * 1000
  let miss_mv = abs(dv_mv - 40 * sgn)
  let step_mv = (vpk - vv) * 1000
  if miss_mv gt sense_error_mv
    let sense_error_mv = miss_mv
  end
  if step_mv gt vref_step_mv
    let vref_step_mv = step_mv
  end
  * the other columns: the odd ones read 1, the even ones 0
  let nright = 0
  let idx = floor(mean(time lt tend) * length(time))
  let j = 1
  while j le 16
    let qn = v(q$&j)[idx]
    if (qn gt half) eq (j % 2)
      let nright = nright + 1
    end
    let j = j + 1
  end
  let got = qv gt half
  let tdi = -1
  * a read that ends wrong counts 24 ns, sae's high time, as its decision time
  if want ne got
    let wrong_decisions = wrong_decisions + 1
    let decision_ns = 24
  else
    if (q0 gt half) ne got
      let td = -1
      if got
        meas tran td when v(q)=half rise=1 from=$&ts
      else
        meas tran td when v(q)=half fall=1 from=$&ts
      end
      let tdi = (td - ts) * 1e9
      if tdi gt decision_ns
        let decision_ns = tdi
      end
    end
  end
  echo "read $&i, code $&code: rbl - vref $&dv_mv mV at the sense instant, q $&qv V, q after sae $&tdi ns, vref step $&step_mv mV, other latches right $&nright of 16"
  if miss_mv gt 5
    echo "read $&i: the line missed its 40 mV by $&miss_mv mV, a bench fault"
    quit 1
  end
  let i = i + 1
end
* the highest and lowest level that rbl, vref, sae and q reach in the reads (the kit's 1.8 V devices hold to 1.95 V)
let hr = vecmax(v(rbl))
let hv = vecmax(v(vref))
let hs = vecmax(v(sae))
let hq = vecmax(v(q))
let lr = vecmin(v(rbl))
let lw = vecmin(v(vref))
let ls = vecmin(v(sae))
let lq = vecmin(v(q))
echo "highest: rbl $&hr V, vref $&hv V, sae $&hs V, q $&hq V. lowest: rbl $&lr V, vref $&lw V, sae $&ls V, q $&lq V"
let highest_v = max(max(hr, hv), max(hs, hq))
let lowest_v = min(min(lr, lw), min(ls, lq))
print wrong_decisions decision_ns sense_error_mv vref_step_mv highest_v lowest_v
rusage all
.endc
.end
