* decoder: every address raises exactly its own row (read: rwl and rwlb; write: wwl), every other row stays still
* Figures from the schematic netlists (no block is drawn yet); the row lines are checked, not the cells.
.include ../build/xschem/bitcell10t.spice
.include ../build/xschem/dec_nand2.spice
.include ../build/xschem/dec_inv.spice
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/rw_timer.spice
.include ../build/xschem/rbl_precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/write_driver_x16.spice
.include ../spice/row_decoder.sp

* supply
vdd vdd 0 {vdd}

* 32 accesses of 40 ns from 10 ns: address k is read (access 2k), then written (access 2k+1).
* Every input through 1 k with 0.5 ns edges; address, rd and wr change at the edge where acc rises, as the
* logic's flops change them, so the decoder settles inside the timer's t_dec. acc is high 20 ns of 40.
.param tr=0.5n
vacc acc_src 0 pulse(0 {vdd} 10n {tr} {tr} '20n-tr' 40n)
racc acc_src acc 1k
vrd rd_src 0 pulse(0 {vdd} 10n {tr} {tr} '40n-tr' 80n)
rrd rd_src rd 1k
vwr wr_src 0 pulse(0 {vdd} 50n {tr} {tr} '40n-tr' 80n)
rwr wr_src wr 1k
va0 a0_src 0 pulse(0 {vdd} 90n {tr} {tr} '80n-tr' 160n)
ra0 a0_src a0 1k
va1 a1_src 0 pulse(0 {vdd} 170n {tr} {tr} '160n-tr' 320n)
ra1 a1_src a1 1k
va2 a2_src 0 pulse(0 {vdd} 330n {tr} {tr} '320n-tr' 640n)
ra2 a2_src a2 1k
va3 a3_src 0 pulse(0 {vdd} 650n {tr} {tr} '640n-tr' 1280n)
ra3 a3_src a3 1k
rrep rep 0 1k
* write data 1 into rows that hold 1: the rows are loaded, and no cell flips
vd d_src 0 {vdd}
rd_data d_src d 1k
vdrep drep_src 0 {vdd}
rdrep drep_src drep 1k

* the periphery's header pair, the gated rail and the precharge clamp, as in yarrow_core; awake, so slp and
* hold are low, each through 1 k like the other inputs
rslp slp 0 1k
rhold hold 0 1k
xhdr_main vddp hold vdd vdd sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xhdr_trickle vddp slp vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xclamp_pchb pchb hold 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cwire_vddp vddp 0 30f
cwire_hold hold 0 40f

* decoder and timer, as in yarrow_core
xdec a0 a1 a2 a3 rep wlen_r wlen_w
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_rep rwlb_rep wwl_rep wl_dummy hold vddp vdd 0 row_decoder
xtim acc rd wr wl_dummy pchb wlen_r wlen_w sae wen vddp 0 rw_timer

* each row: its 16 cells, all holding 1 (every read foot sinks a read current), as one cell with m=16;
* the 16 columns' bitlines likewise merged. No mismatch in this bench, so m= stands for 16 equal cells.
xcell0 wbl wblb wwl0 rbl rwl0 rwlb0 vdd 0 bitcell10t m=16
xcell1 wbl wblb wwl1 rbl rwl1 rwlb1 vdd 0 bitcell10t m=16
xcell2 wbl wblb wwl2 rbl rwl2 rwlb2 vdd 0 bitcell10t m=16
xcell3 wbl wblb wwl3 rbl rwl3 rwlb3 vdd 0 bitcell10t m=16
xcell4 wbl wblb wwl4 rbl rwl4 rwlb4 vdd 0 bitcell10t m=16
xcell5 wbl wblb wwl5 rbl rwl5 rwlb5 vdd 0 bitcell10t m=16
xcell6 wbl wblb wwl6 rbl rwl6 rwlb6 vdd 0 bitcell10t m=16
xcell7 wbl wblb wwl7 rbl rwl7 rwlb7 vdd 0 bitcell10t m=16
xcell8 wbl wblb wwl8 rbl rwl8 rwlb8 vdd 0 bitcell10t m=16
xcell9 wbl wblb wwl9 rbl rwl9 rwlb9 vdd 0 bitcell10t m=16
xcell10 wbl wblb wwl10 rbl rwl10 rwlb10 vdd 0 bitcell10t m=16
xcell11 wbl wblb wwl11 rbl rwl11 rwlb11 vdd 0 bitcell10t m=16
xcell12 wbl wblb wwl12 rbl rwl12 rwlb12 vdd 0 bitcell10t m=16
xcell13 wbl wblb wwl13 rbl rwl13 rwlb13 vdd 0 bitcell10t m=16
xcell14 wbl wblb wwl14 rbl rwl14 rwlb14 vdd 0 bitcell10t m=16
xcell15 wbl wblb wwl15 rbl rwl15 rwlb15 vdd 0 bitcell10t m=16
.ic v(xcell0.q)={vdd} v(xcell1.q)={vdd} v(xcell2.q)={vdd} v(xcell3.q)={vdd} v(xcell4.q)={vdd} v(xcell5.q)={vdd}
.ic v(xcell6.q)={vdd} v(xcell7.q)={vdd} v(xcell8.q)={vdd} v(xcell9.q)={vdd} v(xcell10.q)={vdd} v(xcell11.q)={vdd}
.ic v(xcell12.q)={vdd} v(xcell13.q)={vdd} v(xcell14.q)={vdd} v(xcell15.q)={vdd}
.ic v(xcell0.qb)=0 v(xcell1.qb)=0 v(xcell2.qb)=0 v(xcell3.qb)=0 v(xcell4.qb)=0 v(xcell5.qb)=0 v(xcell6.qb)=0
.ic v(xcell7.qb)=0 v(xcell8.qb)=0 v(xcell9.qb)=0 v(xcell10.qb)=0 v(xcell11.qb)=0 v(xcell12.qb)=0
.ic v(xcell13.qb)=0 v(xcell14.qb)=0 v(xcell15.qb)=0

* the wordlines' wires, as in yarrow_core: a row crosses 17 columns, 16 fF each line
cwire_wwl0 wwl0 0 16f
cwire_wwl1 wwl1 0 16f
cwire_wwl2 wwl2 0 16f
cwire_wwl3 wwl3 0 16f
cwire_wwl4 wwl4 0 16f
cwire_wwl5 wwl5 0 16f
cwire_wwl6 wwl6 0 16f
cwire_wwl7 wwl7 0 16f
cwire_wwl8 wwl8 0 16f
cwire_wwl9 wwl9 0 16f
cwire_wwl10 wwl10 0 16f
cwire_wwl11 wwl11 0 16f
cwire_wwl12 wwl12 0 16f
cwire_wwl13 wwl13 0 16f
cwire_wwl14 wwl14 0 16f
cwire_wwl15 wwl15 0 16f
cwire_rwl0 rwl0 0 16f
cwire_rwl1 rwl1 0 16f
cwire_rwl2 rwl2 0 16f
cwire_rwl3 rwl3 0 16f
cwire_rwl4 rwl4 0 16f
cwire_rwl5 rwl5 0 16f
cwire_rwl6 rwl6 0 16f
cwire_rwl7 rwl7 0 16f
cwire_rwl8 rwl8 0 16f
cwire_rwl9 rwl9 0 16f
cwire_rwl10 rwl10 0 16f
cwire_rwl11 rwl11 0 16f
cwire_rwl12 rwl12 0 16f
cwire_rwl13 rwl13 0 16f
cwire_rwl14 rwl14 0 16f
cwire_rwl15 rwl15 0 16f
cwire_rwlb0 rwlb0 0 16f
cwire_rwlb1 rwlb1 0 16f
cwire_rwlb2 rwlb2 0 16f
cwire_rwlb3 rwlb3 0 16f
cwire_rwlb4 rwlb4 0 16f
cwire_rwlb5 rwlb5 0 16f
cwire_rwlb6 rwlb6 0 16f
cwire_rwlb7 rwlb7 0 16f
cwire_rwlb8 rwlb8 0 16f
cwire_rwlb9 rwlb9 0 16f
cwire_rwlb10 rwlb10 0 16f
cwire_rwlb11 rwlb11 0 16f
cwire_rwlb12 rwlb12 0 16f
cwire_rwlb13 rwlb13 0 16f
cwire_rwlb14 rwlb14 0 16f
cwire_rwlb15 rwlb15 0 16f

* the replica row (never addressed here: it must stay still too) with its cells, as in replica_column:
* cell 0 on all three lines, cells 1 to 15 on wwl_rep alone with their write lines crossed
xrcell0 wbl_rep wblb_rep wwl_rep rbl_rep rwl_rep rwlb_rep vdd 0 bitcell10t
xrcells wblb_rep wbl_rep wwl_rep rbl_rep 0 vdd vdd 0 bitcell10t m=15
.ic v(xrcell0.q)={vdd} v(xrcell0.qb)=0 v(xrcells.q)=0 v(xrcells.qb)={vdd}
cwire_wwl_rep wwl_rep 0 16f
cwire_rwl_rep rwl_rep 0 16f
cwire_rwlb_rep rwlb_rep 0 16f
cwire_wl_dummy wl_dummy 0 16f

* columns: 16 precharges and write drivers on the merged lines; the wires of 16 columns (13 fF each)
xpc pchb rbl vdd rbl_precharge m=16
xwd d wen wbl wblb vddp 0 write_driver m=16
crbl rbl 0 208f
cwbl wbl 0 208f
cwblb wblb 0 208f
* the replica column's precharge and write driver
xpcrep pchb rbl_rep vdd rbl_precharge
xwdrep drep wen wbl_rep wblb_rep vddp 0 write_driver_x16
crblrep rbl_rep 0 13f
cwblrep wbl_rep 0 13f
cwblbrep wblb_rep 0 13f
* control wires as in yarrow_core; sae has no latch here: 17 latch inputs (about 2 fF each) and its wire
cwire_pchb pchb 0 16f
cwire_wen wen 0 16f
csae sae 0 50f

.csparam vhalf={vdd/2}
.csparam supply={vdd}
.save acc wlen_r wlen_w wl_dummy rwl_rep rwlb_rep wwl_rep
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
.control
set num_threads=1
tran 0.4n 1290n
* Access i (0 to 31) owns the window from its clock edge to the next. In it, a line "moves" if it crosses
* VDD/2: rwl and wwl rise, rwlb falls. Read of k: only rwl k and rwlb k move; write of k: only wwl k.
* A row is wrong in a window if any of its three lines does other than that; the replica row must not
* move at all. Peaks of the lines that must stay still, less their idle level, give the worst disturbance.
let vh = $&vhalf
let vs = $&supply
let wrong_rows = 0
let worst_still_mv = 0
let acc_to_rwl_ns = 0
let acc_to_wwl_ns = 0
let acc_i = 0
while acc_i < 32
  let t1 = 10n + 40n * acc_i
  let t2 = t1 + 40n
  let win = (time ge t1) * (time lt t2)
  let k = floor(acc_i / 2)
  let is_read = (acc_i - 2 * k) eq 0
  let row = 0
  while row < 16
    let sel = row eq k
    let ew = (sel * (1 - is_read)) gt 0
    let er = (sel * is_read) gt 0
    let pk_rwl = vecmax(v(rwl{$&row}) * win)
    let pk_wwl = vecmax(v(wwl{$&row}) * win)
    let dip_rwlb = vs - vecmin(v(rwlb{$&row}) * win + vs * (1 - win))
    let mr = pk_rwl gt vh
    let mb = dip_rwlb gt vh
    let mw = pk_wwl gt vh
    let bad = (mr ne er) + (mb ne er) + (mw ne ew)
    if bad > 0
      let wrong_rows = wrong_rows + 1
      echo "wrong row $&row in access $&acc_i (read $&is_read): rwl $&mr rwlb $&mb wwl $&mw"
    end
    if er eq 0
      let worst_still_mv = max(worst_still_mv, max(pk_rwl, dip_rwlb) * 1000)
    end
    if ew eq 0
      let worst_still_mv = max(worst_still_mv, pk_wwl * 1000)
    end
    let row = row + 1
  end
  * strobe to wordline: acc's rise to the addressed line's (the timer's t_dec, the decoder and the driver);
  * a failed measure voids the run
  unlet t_acc_wl
  if is_read
    meas tran t_acc_wl trig v(acc) val=$&vhalf rise=1 td=$&t1 targ v(rwl{$&k}) val=$&vhalf rise=1 td=$&t1
    let acc_to_rwl_ns = max(acc_to_rwl_ns, t_acc_wl * 1e9)
  else
    meas tran t_acc_wl trig v(acc) val=$&vhalf rise=1 td=$&t1 targ v(wwl{$&k}) val=$&vhalf rise=1 td=$&t1
    let acc_to_wwl_ns = max(acc_to_wwl_ns, t_acc_wl * 1e9)
  end
  let pk_rep = max(max(vecmax(v(rwl_rep) * win), vecmax(v(wwl_rep) * win)), vs - vecmin(v(rwlb_rep) * win + vs * (1 - win)))
  if pk_rep > vh
    let wrong_rows = wrong_rows + 1
    echo "replica row moved in access $&acc_i"
  end
  let worst_still_mv = max(worst_still_mv, pk_rep * 1000)
  let acc_i = acc_i + 1
end
print wrong_rows worst_still_mv acc_to_rwl_ns acc_to_wwl_ns
* a wrong row voids the run: this measure cannot succeed, and the line after it uses it
if wrong_rows > 0
  meas tran decoder_fault when v(wlen_r)=-1
  let wrong_rows = wrong_rows + decoder_fault
end
.endc
.end
