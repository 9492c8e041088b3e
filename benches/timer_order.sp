* timer order: decoder, timer, one row of 16 cells and the rest of columns 0 and 15; a read of row 5, then a write of row 9, with the address late
.include ../build/xschem/bitcell10t.spice
.include ../build/xschem/dec_nand2.spice
.include ../build/xschem/dec_inv.spice
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/rw_timer.spice
.include ../build/xschem/rbl_precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/sense_timer.spice
.include ../spice/row_decoder.sp

* supply
vdd vdd 0 {vdd}

* inputs through 1 k, 0.5 ns edges; a clock edge at 10 ns (read row 5) and at 110 ns (write row 9)
* acc high 10-60 ns and 110-160 ns. The logic's registered outputs (address, rd, wr, data) reach the core's pins
* after acc, whose edge comes from the clock gate: in the routed logic (make flow) by up to 2.4 ns at the slow
* corner and 0.4 ns at the fast one. The bench gives them 2.4 ns at every corner (askew): the address moves from
* row 0 to row 5 (a0, a2 rise) after the first edge and from row 5 to row 9 (a2 falls, a3 rises) after the
* second, so the rows left behind, 0 and 5, show whether a wordline opens before the new address is decoded.
* rd is high from the start, as after a read of row 0: the read timer starts from acc alone, with the address
* still on its way (the harder case; in a first read rd comes as late as the address).
.param tr=0.5n
.param askew=2.4n
vacc acc_src 0 pwl(0 0 10n 0 '10n+tr' {vdd} 60n {vdd} '60n+tr' 0 110n 0 '110n+tr' {vdd} 160n {vdd} '160n+tr' 0)
racc acc_src acc 1k
va0 a0_src 0 pwl(0 0 '10n+askew' 0 '10n+askew+tr' {vdd})
ra0 a0_src a0 1k
ra1 a1 0 1k
va2 a2_src 0 pwl(0 0 '10n+askew' 0 '10n+askew+tr' {vdd} '110n+askew' {vdd} '110n+askew+tr' 0)
ra2 a2_src a2 1k
va3 a3_src 0 pwl(0 0 '110n+askew' 0 '110n+askew+tr' {vdd})
ra3 a3_src a3 1k
rrep rep 0 1k
vrd rd_src 0 pwl(0 {vdd} '110n+askew' {vdd} '110n+askew+tr' 0)
rrd rd_src rd 1k
vwr wr_src 0 pwl(0 0 '110n+askew' 0 '110n+askew+tr' {vdd})
rwr wr_src wr 1k
* write data 0 into row 9, whose cells in columns 0 and 15 hold ones; row 5, left behind, holds ones too
rd_data d 0 1k

* the periphery's header pair, the gated rail and the precharge clamp, as in yarrow_core; awake, so slp and
* hold are low, each through 1 k like the other inputs
rslp slp 0 1k
rhold hold 0 1k
xhdr_main vddp hold vdd vdd sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xhdr_trickle vddp slp vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_pchb pchb hold 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cwire_vddp vddp 0 30f
cwire_hold hold 0 40f

* decoder and timer
xdec a0 a1 a2 a3 rep wlen_r wlen_w
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_rep rwlb_rep wwl_rep wl_dummy hold vddp vdd 0 row_decoder
xtim acc rd wr wl_dummy pchb wlen_r wlen_w sae wen vddp 0 rw_timer
xstim sae son sonb tl tlc vddp 0 sense_timer

* row 5: 16 cells holding ones
xc0 wbl0 wblb0 wwl5 rbl0 rwl5 rwlb5 vdd 0 bitcell10t
xc1 wbl1 wblb1 wwl5 rbl1 rwl5 rwlb5 vdd 0 bitcell10t
xc2 wbl2 wblb2 wwl5 rbl2 rwl5 rwlb5 vdd 0 bitcell10t
xc3 wbl3 wblb3 wwl5 rbl3 rwl5 rwlb5 vdd 0 bitcell10t
xc4 wbl4 wblb4 wwl5 rbl4 rwl5 rwlb5 vdd 0 bitcell10t
xc5 wbl5 wblb5 wwl5 rbl5 rwl5 rwlb5 vdd 0 bitcell10t
xc6 wbl6 wblb6 wwl5 rbl6 rwl5 rwlb5 vdd 0 bitcell10t
xc7 wbl7 wblb7 wwl5 rbl7 rwl5 rwlb5 vdd 0 bitcell10t
xc8 wbl8 wblb8 wwl5 rbl8 rwl5 rwlb5 vdd 0 bitcell10t
xc9 wbl9 wblb9 wwl5 rbl9 rwl5 rwlb5 vdd 0 bitcell10t
xc10 wbl10 wblb10 wwl5 rbl10 rwl5 rwlb5 vdd 0 bitcell10t
xc11 wbl11 wblb11 wwl5 rbl11 rwl5 rwlb5 vdd 0 bitcell10t
xc12 wbl12 wblb12 wwl5 rbl12 rwl5 rwlb5 vdd 0 bitcell10t
xc13 wbl13 wblb13 wwl5 rbl13 rwl5 rwlb5 vdd 0 bitcell10t
xc14 wbl14 wblb14 wwl5 rbl14 rwl5 rwlb5 vdd 0 bitcell10t
xc15 wbl15 wblb15 wwl5 rbl15 rwl5 rwlb5 vdd 0 bitcell10t
.ic v(xc0.q)={vdd} v(xc1.q)={vdd} v(xc2.q)={vdd} v(xc3.q)={vdd} v(xc4.q)={vdd} v(xc5.q)={vdd} v(xc6.q)={vdd} v(xc7.q)={vdd}
.ic v(xc8.q)={vdd} v(xc9.q)={vdd} v(xc10.q)={vdd} v(xc11.q)={vdd} v(xc12.q)={vdd} v(xc13.q)={vdd} v(xc14.q)={vdd} v(xc15.q)={vdd}
.ic v(xc0.qb)=0 v(xc1.qb)=0 v(xc2.qb)=0 v(xc3.qb)=0 v(xc4.qb)=0 v(xc5.qb)=0 v(xc6.qb)=0 v(xc7.qb)=0 v(xc8.qb)=0 v(xc9.qb)=0 v(xc10.qb)=0 v(xc11.qb)=0 v(xc12.qb)=0 v(xc13.qb)=0 v(xc14.qb)=0 v(xc15.qb)=0

* columns: precharge, write driver and the wires of column (16 cells at 3.5 um plus 10 um to the
* periphery, metal 2 at 0.2 fF/um: 13 fF on WBL and WBLB; RBL 18 um more across the first tier of latches,
* 17 fF), plain capacitors
xpc0 pchb rbl0 vdd rbl_precharge
xwd0 d wen wbl0 wblb0 vddp 0 write_driver
crbl0 rbl0 0 17f
cwbl0 wbl0 0 13f
cwblb0 wblb0 0 13f
xpc1 pchb rbl1 vdd rbl_precharge
xwd1 d wen wbl1 wblb1 vddp 0 write_driver
crbl1 rbl1 0 17f
cwbl1 wbl1 0 13f
cwblb1 wblb1 0 13f
xpc2 pchb rbl2 vdd rbl_precharge
xwd2 d wen wbl2 wblb2 vddp 0 write_driver
crbl2 rbl2 0 17f
cwbl2 wbl2 0 13f
cwblb2 wblb2 0 13f
xpc3 pchb rbl3 vdd rbl_precharge
xwd3 d wen wbl3 wblb3 vddp 0 write_driver
crbl3 rbl3 0 17f
cwbl3 wbl3 0 13f
cwblb3 wblb3 0 13f
xpc4 pchb rbl4 vdd rbl_precharge
xwd4 d wen wbl4 wblb4 vddp 0 write_driver
crbl4 rbl4 0 17f
cwbl4 wbl4 0 13f
cwblb4 wblb4 0 13f
xpc5 pchb rbl5 vdd rbl_precharge
xwd5 d wen wbl5 wblb5 vddp 0 write_driver
crbl5 rbl5 0 17f
cwbl5 wbl5 0 13f
cwblb5 wblb5 0 13f
xpc6 pchb rbl6 vdd rbl_precharge
xwd6 d wen wbl6 wblb6 vddp 0 write_driver
crbl6 rbl6 0 17f
cwbl6 wbl6 0 13f
cwblb6 wblb6 0 13f
xpc7 pchb rbl7 vdd rbl_precharge
xwd7 d wen wbl7 wblb7 vddp 0 write_driver
crbl7 rbl7 0 17f
cwbl7 wbl7 0 13f
cwblb7 wblb7 0 13f
xpc8 pchb rbl8 vdd rbl_precharge
xwd8 d wen wbl8 wblb8 vddp 0 write_driver
crbl8 rbl8 0 17f
cwbl8 wbl8 0 13f
cwblb8 wblb8 0 13f
xpc9 pchb rbl9 vdd rbl_precharge
xwd9 d wen wbl9 wblb9 vddp 0 write_driver
crbl9 rbl9 0 17f
cwbl9 wbl9 0 13f
cwblb9 wblb9 0 13f
xpc10 pchb rbl10 vdd rbl_precharge
xwd10 d wen wbl10 wblb10 vddp 0 write_driver
crbl10 rbl10 0 17f
cwbl10 wbl10 0 13f
cwblb10 wblb10 0 13f
xpc11 pchb rbl11 vdd rbl_precharge
xwd11 d wen wbl11 wblb11 vddp 0 write_driver
crbl11 rbl11 0 17f
cwbl11 wbl11 0 13f
cwblb11 wblb11 0 13f
xpc12 pchb rbl12 vdd rbl_precharge
xwd12 d wen wbl12 wblb12 vddp 0 write_driver
crbl12 rbl12 0 17f
cwbl12 wbl12 0 13f
cwblb12 wblb12 0 13f
xpc13 pchb rbl13 vdd rbl_precharge
xwd13 d wen wbl13 wblb13 vddp 0 write_driver
crbl13 rbl13 0 17f
cwbl13 wbl13 0 13f
cwblb13 wblb13 0 13f
xpc14 pchb rbl14 vdd rbl_precharge
xwd14 d wen wbl14 wblb14 vddp 0 write_driver
crbl14 rbl14 0 17f
cwbl14 wbl14 0 13f
cwblb14 wblb14 0 13f
xpc15 pchb rbl15 vdd rbl_precharge
xwd15 d wen wbl15 wblb15 vddp 0 write_driver
crbl15 rbl15 0 17f
cwbl15 wbl15 0 13f
cwblb15 wblb15 0 13f
* columns 0 and 15, whose bitlines the bench measures, carry the rest of a column: the 15 cells of the other
* rows, on their own rows' wordlines from the decoder (each holds the opposite of its neighbour; the read port
* loads RBL the same whatever it holds), and the column's sense latch, comparing against vref
xc0r0 wbl0 wblb0 wwl0 rbl0 rwl0 rwlb0 vdd 0 bitcell10t
xc0r1 wbl0 wblb0 wwl1 rbl0 rwl1 rwlb1 vdd 0 bitcell10t
xc0r2 wbl0 wblb0 wwl2 rbl0 rwl2 rwlb2 vdd 0 bitcell10t
xc0r3 wbl0 wblb0 wwl3 rbl0 rwl3 rwlb3 vdd 0 bitcell10t
xc0r4 wbl0 wblb0 wwl4 rbl0 rwl4 rwlb4 vdd 0 bitcell10t
xc0r6 wbl0 wblb0 wwl6 rbl0 rwl6 rwlb6 vdd 0 bitcell10t
xc0r7 wbl0 wblb0 wwl7 rbl0 rwl7 rwlb7 vdd 0 bitcell10t
xc0r8 wbl0 wblb0 wwl8 rbl0 rwl8 rwlb8 vdd 0 bitcell10t
xc0r9 wbl0 wblb0 wwl9 rbl0 rwl9 rwlb9 vdd 0 bitcell10t
xc0r10 wbl0 wblb0 wwl10 rbl0 rwl10 rwlb10 vdd 0 bitcell10t
xc0r11 wbl0 wblb0 wwl11 rbl0 rwl11 rwlb11 vdd 0 bitcell10t
xc0r12 wbl0 wblb0 wwl12 rbl0 rwl12 rwlb12 vdd 0 bitcell10t
xc0r13 wbl0 wblb0 wwl13 rbl0 rwl13 rwlb13 vdd 0 bitcell10t
xc0r14 wbl0 wblb0 wwl14 rbl0 rwl14 rwlb14 vdd 0 bitcell10t
xc0r15 wbl0 wblb0 wwl15 rbl0 rwl15 rwlb15 vdd 0 bitcell10t
xsense0 rbl0 vref son sonb tl tlc q0 vddp 0 sense_latch
xc15r0 wbl15 wblb15 wwl0 rbl15 rwl0 rwlb0 vdd 0 bitcell10t
xc15r1 wbl15 wblb15 wwl1 rbl15 rwl1 rwlb1 vdd 0 bitcell10t
xc15r2 wbl15 wblb15 wwl2 rbl15 rwl2 rwlb2 vdd 0 bitcell10t
xc15r3 wbl15 wblb15 wwl3 rbl15 rwl3 rwlb3 vdd 0 bitcell10t
xc15r4 wbl15 wblb15 wwl4 rbl15 rwl4 rwlb4 vdd 0 bitcell10t
xc15r6 wbl15 wblb15 wwl6 rbl15 rwl6 rwlb6 vdd 0 bitcell10t
xc15r7 wbl15 wblb15 wwl7 rbl15 rwl7 rwlb7 vdd 0 bitcell10t
xc15r8 wbl15 wblb15 wwl8 rbl15 rwl8 rwlb8 vdd 0 bitcell10t
xc15r9 wbl15 wblb15 wwl9 rbl15 rwl9 rwlb9 vdd 0 bitcell10t
xc15r10 wbl15 wblb15 wwl10 rbl15 rwl10 rwlb10 vdd 0 bitcell10t
xc15r11 wbl15 wblb15 wwl11 rbl15 rwl11 rwlb11 vdd 0 bitcell10t
xc15r12 wbl15 wblb15 wwl12 rbl15 rwl12 rwlb12 vdd 0 bitcell10t
xc15r13 wbl15 wblb15 wwl13 rbl15 rwl13 rwlb13 vdd 0 bitcell10t
xc15r14 wbl15 wblb15 wwl14 rbl15 rwl14 rwlb14 vdd 0 bitcell10t
xc15r15 wbl15 wblb15 wwl15 rbl15 rwl15 rwlb15 vdd 0 bitcell10t
xsense15 rbl15 vref son sonb tl tlc q15 vddp 0 sense_latch
* the ic of the other rows' cells: alternate rows hold 1 and 0
.ic v(xc0r0.q)=0 v(xc0r0.qb)={vdd} v(xc0r1.q)={vdd} v(xc0r1.qb)=0 v(xc0r2.q)=0 v(xc0r2.qb)={vdd} v(xc0r3.q)={vdd} v(xc0r3.qb)=0
.ic v(xc0r4.q)=0 v(xc0r4.qb)={vdd} v(xc0r6.q)=0 v(xc0r6.qb)={vdd} v(xc0r7.q)={vdd} v(xc0r7.qb)=0 v(xc0r8.q)=0 v(xc0r8.qb)={vdd}
.ic v(xc0r9.q)={vdd} v(xc0r9.qb)=0 v(xc0r10.q)=0 v(xc0r10.qb)={vdd} v(xc0r11.q)={vdd} v(xc0r11.qb)=0 v(xc0r12.q)=0 v(xc0r12.qb)={vdd}
.ic v(xc0r13.q)={vdd} v(xc0r13.qb)=0 v(xc0r14.q)=0 v(xc0r14.qb)={vdd} v(xc0r15.q)={vdd} v(xc0r15.qb)=0 v(xc15r0.q)=0 v(xc15r0.qb)={vdd}
.ic v(xc15r1.q)={vdd} v(xc15r1.qb)=0 v(xc15r2.q)=0 v(xc15r2.qb)={vdd} v(xc15r3.q)={vdd} v(xc15r3.qb)=0 v(xc15r4.q)=0 v(xc15r4.qb)={vdd}
.ic v(xc15r6.q)=0 v(xc15r6.qb)={vdd} v(xc15r7.q)={vdd} v(xc15r7.qb)=0 v(xc15r8.q)=0 v(xc15r8.qb)={vdd} v(xc15r9.q)={vdd} v(xc15r9.qb)=0
.ic v(xc15r10.q)=0 v(xc15r10.qb)={vdd} v(xc15r11.q)={vdd} v(xc15r11.qb)=0 v(xc15r12.q)=0 v(xc15r12.qb)={vdd} v(xc15r13.q)={vdd} v(xc15r13.qb)=0
.ic v(xc15r14.q)=0 v(xc15r14.qb)={vdd} v(xc15r15.q)={vdd} v(xc15r15.qb)=0
* vref: a calibrated code of 20 (VDD/2 + 20 VDD/64) through the tree's output resistance, about 5 k. While they
* sample, the 15 other latches hang their vn side on it: the 2.1 x 2.1 um MIM sample capacitor (about 10.4 fF at
* 2 fF/um2 and 0.19 fF/um of edge) and the 1 x 1 um tail-coupling one (2.8 fF), 13.2 fF each, and the drawn
* latch's vn and inn wiring (5.34 and 2.22 fF), 20.8 fF each, 312 fF; and the line outside the cells to the
* tree, 18 fF, as in yarrow_core
vvref vref_src 0 {vdd * 52 / 64}
rvref vref_src vref 5k
cvref vref 0 330f
* the latches' outputs: the output drivers' inputs, a gate each, 2 fF
cq0 q0 0 2f
cq15 q15 0 2f

* the replica column: its precharge and RBL
xpcrep pchb rbl_rep vdd rbl_precharge
crblrep rbl_rep 0 13f
* sae runs from the timer to sense_timer beside it, about 10 um (2 fF, as in yarrow_core). son, sonb, tl and
* tlc: two latches are here; the other 15 each hang their switches' gates, tail, resets and compensation
* capacitors on them (son two 0.84/0.15 NMOS gates, about 2.6 fF; sonb two 0.42/0.35 lvt PMOS gates, about
* 3.0 fF; tl the 1/0.5 tail and four 0.42/0.15 resets, about 7.5 fF; tlc two 2.76 fF MIMs, 5.5 fF) and the
* line's stretch in each drawn latch (its extraction: son 2.9, sonb 2.3, tl 5.82, tlc 3.11 fF), and each line
* runs 23 um outside the cells (5 fF, as in yarrow_core): son 15 x 5.5 + 5 = 87.5 fF, sonb 15 x 5.3 + 5 =
* 84.5 fF, tl 15 x 13.32 + 5 = 204.8 fF, tlc 15 x 8.61 + 5 = 134.2 fF;
* wen and pchb: their 16 drivers and precharges are here, so their wires alone, as in yarrow_core
csae sae 0 2f
cson son 0 87.5f
csonb sonb 0 84.5f
ctl tl 0 204.8f
ctlc tlc 0 134.2f
cwen wen 0 16f
cpchb pchb 0 16f

.csparam vhalf={vdd/2}
.csparam supply={vdd}
.save acc wlen_r wlen_w wl_dummy sae pchb wen xtim.sdel xtim.sdet xtim.sae_b rwl5 rwlb5 wwl5 rbl0 rbl15 wbl0 xc0.q xc15.q xc0r9.q xc15r9.q wwl9
.save rwl0 rwlb0 wwl0 rwl1 rwlb1 wwl1 rwl2 rwlb2 wwl2 rwl3 rwlb3 wwl3 rwl4 rwlb4 wwl4 rwl5 rwlb5 wwl5 rwl6 rwlb6 wwl6 rwl7 rwlb7 wwl7 rwl8 rwlb8 wwl8 rwl9 rwlb9 wwl9 rwl10 rwlb10 wwl10 rwl11 rwlb11 wwl11 rwl12 rwlb12 wwl12 rwl13 rwlb13 wwl13 rwl14 rwlb14 wwl14 rwl15 rwlb15 wwl15 vdd
.control
set num_threads=1
tran 20p 200n
* read access
meas tran t_acc_r when v(acc)=$&vhalf rise=1
meas tran t_wlen_r when v(wlen_r)=$&vhalf rise=1
meas tran t_rwl_rise when v(rwl5)=$&vhalf rise=1
meas tran t_dum_rise when v(wl_dummy)=$&vhalf rise=1
meas tran t_sae_rise when v(sae)=$&vhalf rise=1
meas tran rbl_at_sae find v(rbl0) when v(sae)=$&vhalf rise=1
* the sense delay's parts: the replica stack's discharge, the detector, the sae gate and driver
meas tran t_sdel_fall when v(xtim.sdel)=$&vhalf fall=1
meas tran t_sdet_rise when v(xtim.sdet)=$&vhalf rise=1
meas tran t_saeb_fall when v(xtim.sae_b)=$&vhalf fall=1
meas tran rbl15_at_sae find v(rbl15) when v(sae)=$&vhalf rise=1
meas tran t_rwl_fall when v(rwl5)=$&vhalf fall=1
meas tran t_pchb_fall_r when v(pchb)=$&vhalf fall=1
meas tran t_dum_fall when v(wl_dummy)=$&vhalf fall=1
meas tran t_sae_fall when v(sae)=$&vhalf fall=1

* write access
meas tran t_acc_w when v(acc)=$&vhalf rise=2
meas tran t_wlen_w when v(wlen_w)=$&vhalf rise=1
meas tran t_wwl_rise when v(wwl9)=$&vhalf rise=1
meas tran t_wwl_fall when v(wwl9)=$&vhalf fall=1
meas tran t_pchb_fall_w when v(pchb)=$&vhalf fall=2
meas tran t_wen_fall when v(wen)=$&vhalf fall=1
meas tran t_q0_flip when v(xc0r9.q)=$&vhalf fall=1
meas tran q0_end find v(xc0r9.q) at=195n
meas tran q15_end find v(xc15r9.q) at=195n
* row 5, read in the first access and left behind by the second, keeps its ones
meas tran kept0_end find v(xc0.q) at=195n
meas tran kept15_end find v(xc15.q) at=195n
let t_dec_ns = (t_wlen_r - t_acc_r) * 1e9
let t_dec_w_ns = (t_wlen_w - t_acc_w) * 1e9
let acc_to_rwl_ns = (t_rwl_rise - t_acc_r) * 1e9
let acc_to_wwl_ns = (t_wwl_rise - t_acc_w) * 1e9
let t_s_ns = (t_sae_rise - t_dum_rise) * 1e9
let rwl_to_sae_ns = (t_sae_rise - t_rwl_rise) * 1e9
let dummy_to_sdel_ns = (t_sdel_fall - t_dum_rise) * 1e9
let sdel_to_sdet_ns = (t_sdet_rise - t_sdel_fall) * 1e9
let sdet_to_sae_ns = (t_sae_rise - t_sdet_rise) * 1e9
let swing_mv = ($&supply - rbl_at_sae) * 1e3
let swing15_mv = ($&supply - rbl15_at_sae) * 1e3
let rbl_margin_mv = (rbl_at_sae - $&supply * 34 / 64) * 1e3
let rwl_fall_to_pchb_fall_ns = (t_pchb_fall_r - t_rwl_fall) * 1e9
let rwl_fall_to_dummy_fall_ns = (t_dum_fall - t_rwl_fall) * 1e9
let rwl_fall_to_sae_fall_ns = (t_sae_fall - t_rwl_fall) * 1e9
let wwl_fall_to_pchb_fall_ns = (t_pchb_fall_w - t_wwl_fall) * 1e9
let wwl_fall_to_wen_fall_ns = (t_wen_fall - t_wwl_fall) * 1e9
let wwl_rise_to_flip_ns = (t_q0_flip - t_wwl_rise) * 1e9
let written = (q0_end lt $&vhalf) + (q15_end lt $&vhalf)
let row5_kept = (kept0_end gt $&vhalf) + (kept15_end gt $&vhalf)
* wordlines of the wrong rows while the late address is decoded: the highest of every other row's rwl (and
* foot rwlb's dip) in the read access and every other row's wwl in the write access, from acc's edge to 40 ns
* after it
let wr = (time ge 10n) * (time le 50n)
let ww = (time ge 110n) * (time le 150n)
let wrong_rwl_mv = 0
let wrong_wwl_mv = 0
let row = 0
while row < 16
  if row ne 5
    let wrong_rwl_mv = max(wrong_rwl_mv, 1000 * vecmax(v(rwl{$&row}) * wr))
    let wrong_rwl_mv = max(wrong_rwl_mv, 1000 * vecmax((v(vdd) - v(rwlb{$&row})) * wr))
  end
  if row ne 9
    let wrong_wwl_mv = max(wrong_wwl_mv, 1000 * vecmax(v(wwl{$&row}) * ww))
  end
  let row = row + 1
end
print t_dec_ns t_dec_w_ns acc_to_rwl_ns acc_to_wwl_ns t_s_ns rwl_to_sae_ns swing_mv swing15_mv rbl_margin_mv
print rwl_fall_to_dummy_fall_ns rwl_fall_to_pchb_fall_ns rwl_fall_to_sae_fall_ns wwl_fall_to_pchb_fall_ns wwl_fall_to_wen_fall_ns
print wwl_rise_to_flip_ns written row5_kept wrong_rwl_mv wrong_wwl_mv
print dummy_to_sdel_ns sdel_to_sdet_ns sdet_to_sae_ns
.endc
.end
