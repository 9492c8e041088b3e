* yarrow core

.include column.sp
.include replica_column.sp
.include row_decoder.sp

.subckt yarrow_core acc a0 a1 a2 a3 rd wr rep
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ drep c0 c1 c2 c3 c4 lad_en slp hold
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qr vdd vss

* Sleep state (slp and hold high). The periphery's pull-ups run from vddp, which two headers of
* pfet_01v8_hvt feed from vdd: the kit's pfet_01v8 leaks about 900 times its nfet_01v8 at ff_hot, the hvt
* device about 650 times less than the pfet_01v8. The cells, the precharge, the reference and the drivers'
* read-foot pull-ups stay on vdd. Leaving sleep, slp falls a clock before hold: vddp comes up through the
* small device with every line clamped, and the large one turns on only once vddp is up.
* main header: 400 um in 80 fingers of 5 um; 20.8 ohm at ss_cold, 21.2 at sf_cold (50 mV drop), 1.8 nA off at
* ff_hot; gate on hold, about 0.7 pF, so the logic drives hold with a buf_8
xhdr_main vddp hold vdd vdd sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
* trickle header: 8 um in 2 fingers, about 1.1 kohm at ss_cold; charges vddp in the clock before hold falls
* and keeps the wake-up rush to a few mA
xhdr_trickle vddp slp vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* precharge clamp 1 um on hold: pchb low in sleep, so the precharge (on vdd) holds every read bitline high
xclamp_pchb pchb hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
* latch output clamps 0.42 um on hold: the unpowered latches' outputs held at 0 V for the logic's input buffers
xclamp_q0 q0 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q1 q1 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q2 q2 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q3 q3 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q4 q4 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q5 q5 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q6 q6 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q7 q7 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q8 q8 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q9 q9 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q10 q10 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q11 q11 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q12 q12 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q13 q13 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q14 q14 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_q15 q15 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_qr qr hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* row decoder and timer (on vddp)
xdecoder a0 a1 a2 a3 rep wlen_r wlen_w
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_rep rwlb_rep wwl_rep wl_dummy hold vddp vdd vss row_decoder
xtimer acc rd wr wl_dummy pchb wlen_r wlen_w sae wen vddp vss rw_timer
* the sense latches' switch and tail phases, made once for all 17 (on vddp)
xsense_timer sae son sonb tl tlc vddp vss sense_timer

* array
xcolumn0 d0 wen pchb son sonb tl tlc vref q0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn1 d1 wen pchb son sonb tl tlc vref q1
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn2 d2 wen pchb son sonb tl tlc vref q2
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn3 d3 wen pchb son sonb tl tlc vref q3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn4 d4 wen pchb son sonb tl tlc vref q4
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn5 d5 wen pchb son sonb tl tlc vref q5
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn6 d6 wen pchb son sonb tl tlc vref q6
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn7 d7 wen pchb son sonb tl tlc vref q7
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn8 d8 wen pchb son sonb tl tlc vref q8
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn9 d9 wen pchb son sonb tl tlc vref q9
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn10 d10 wen pchb son sonb tl tlc vref q10
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn11 d11 wen pchb son sonb tl tlc vref q11
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn12 d12 wen pchb son sonb tl tlc vref q12
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn13 d13 wen pchb son sonb tl tlc vref q13
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn14 d14 wen pchb son sonb tl tlc vref q14
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column
xcolumn15 d15 wen pchb son sonb tl tlc vref q15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss column

* replica
xreplica drep wen pchb son sonb tl tlc vref qr wwl_rep rwl_rep rwlb_rep vddp vdd vss replica_column

* reference
xstring lad_en vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ref_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 c0 c1 c2 c3 c4 vref vdd vss ref_tree

* wire estimates: a row crosses 17 columns of 4.5 um, metal 1 at 0.2 fF/um
cwire_wwl0 wwl0 vss 16f
cwire_wwl1 wwl1 vss 16f
cwire_wwl2 wwl2 vss 16f
cwire_wwl3 wwl3 vss 16f
cwire_wwl4 wwl4 vss 16f
cwire_wwl5 wwl5 vss 16f
cwire_wwl6 wwl6 vss 16f
cwire_wwl7 wwl7 vss 16f
cwire_wwl8 wwl8 vss 16f
cwire_wwl9 wwl9 vss 16f
cwire_wwl10 wwl10 vss 16f
cwire_wwl11 wwl11 vss 16f
cwire_wwl12 wwl12 vss 16f
cwire_wwl13 wwl13 vss 16f
cwire_wwl14 wwl14 vss 16f
cwire_wwl15 wwl15 vss 16f
cwire_rwl0 rwl0 vss 16f
cwire_rwl1 rwl1 vss 16f
cwire_rwl2 rwl2 vss 16f
cwire_rwl3 rwl3 vss 16f
cwire_rwl4 rwl4 vss 16f
cwire_rwl5 rwl5 vss 16f
cwire_rwl6 rwl6 vss 16f
cwire_rwl7 rwl7 vss 16f
cwire_rwl8 rwl8 vss 16f
cwire_rwl9 rwl9 vss 16f
cwire_rwl10 rwl10 vss 16f
cwire_rwl11 rwl11 vss 16f
cwire_rwl12 rwl12 vss 16f
cwire_rwl13 rwl13 vss 16f
cwire_rwl14 rwl14 vss 16f
cwire_rwl15 rwl15 vss 16f
cwire_rwlb0 rwlb0 vss 16f
cwire_rwlb1 rwlb1 vss 16f
cwire_rwlb2 rwlb2 vss 16f
cwire_rwlb3 rwlb3 vss 16f
cwire_rwlb4 rwlb4 vss 16f
cwire_rwlb5 rwlb5 vss 16f
cwire_rwlb6 rwlb6 vss 16f
cwire_rwlb7 rwlb7 vss 16f
cwire_rwlb8 rwlb8 vss 16f
cwire_rwlb9 rwlb9 vss 16f
cwire_rwlb10 rwlb10 vss 16f
cwire_rwlb11 rwlb11 vss 16f
cwire_rwlb12 rwlb12 vss 16f
cwire_rwlb13 rwlb13 vss 16f
cwire_rwlb14 rwlb14 vss 16f
cwire_rwlb15 rwlb15 vss 16f
cwire_wwl_rep wwl_rep vss 16f
* the replica row and the dummy row run across the 17 columns like an array row, so that their
* edges match one: the same 16 fF each
cwire_rwl_rep rwl_rep vss 16f
cwire_rwlb_rep rwlb_rep vss 16f
cwire_wl_dummy wl_dummy vss 16f

* wire estimates at 0.2 fF/um: pchb and wen along 17 columns, 80 um, 16 fF; sae from rw_timer to
* sense_timer beside it, 10 um, 2 fF. The latches' shared lines (son, sonb, tl, tlc and vref) cross each
* drawn latch, whose extraction carries them along the two tiers; outside the cells they run 5 um from the
* timer and 18 um between the tiers, 23 um, 5 fF, and vref 70 um more to the tree, 18 fF.
cwire_pchb pchb vss 16f
cwire_sae sae vss 2f
cwire_son son vss 5f
cwire_sonb sonb vss 5f
cwire_tl tl vss 5f
cwire_tlc tlc vss 5f
cwire_wen wen vss 16f
cwire_vref vref vss 18f
* the gated rail along the decoder (18 rows of 3.5 um) and the column periphery (17 x 4.5 um), metal 2 at
* 0.2 fF/um, counted once; hold to the header, the 54 driver clamps and the 18 clamps at the latches
cwire_vddp vddp vss 30f
cwire_hold hold vss 40f
cwire_slp slp vss 5f
.ends yarrow_core
