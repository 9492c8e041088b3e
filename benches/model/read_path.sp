* read path of the margin bench, without its logic and its offset source

* Column 0, columns 1 to 15 at the read row, the replica, the timer and rows, the string and tree, on the
* periphery's header pair, exactly as benches/margin.sp instances them, so that the block run and the
* calibration run of the model bench see the margin bench's read path. The deck that includes this file
* supplies vdd, the logic's lines and the start state.
.include spice/column.sp
.include spice/replica_column.sp
.include benches/margin_rows.sp
.include benches/margin_columns.sp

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

