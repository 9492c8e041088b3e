* replica write: write_driver_x16 and 16 cells on one write wordline, 15 crossed
.include ../build/xschem/bitcell10t.spice
.include ../build/xschem/dec_nand2.spice
.include ../build/xschem/dec_inv.spice
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/rbl_precharge.spice
.include ../build/xschem/write_driver_x16.spice

* supply
vdd vdd 0 {vdd}

* inputs through 1 k, 0.5 ns edges: write d=1 at 10 ns, then d=0 at 110 ns;
* wen rises with the wordline enable and falls 2 ns after it, as the timer orders them
.param tr=0.5n
vwlen_w wlen_w_src 0 pwl(0 0 10n 0 '10n+tr' {vdd} 55n {vdd} '55n+tr' 0 110n 0 '110n+tr' {vdd} 155n {vdd} '155n+tr' 0)
rwlen_w wlen_w_src wlen_w 1k
vwen wen_src 0 pwl(0 0 10n 0 '10n+tr' {vdd} 57n {vdd} '57n+tr' 0 110n 0 '110n+tr' {vdd} 157n {vdd} '157n+tr' 0)
rwen wen_src wen 1k
vd d_src 0 pwl(0 0 5n 0 '5n+tr' {vdd} 105n {vdd} '105n+tr' 0)
rd d_src d 1k

* the periphery's header pair and gated rail as in yarrow_core, awake: slp and hold low through 1 k; the
* write driver and the wordline driver's pull-ups see the header as in the macro
rslp slp 0 1k
rhold hold 0 1k
xhdr_main vddp hold vdd vdd sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xhdr_trickle vddp slp vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cwire_vddp vddp 0 30f
cwire_hold hold 0 40f

* replica wordline: its driver and 16 fF of wire, as in yarrow_core
xdrv vdd 0 wlen_w rwl_idle rwlb_idle wwl_rep hold vddp vdd 0 wl_driver
cwwl wwl_rep 0 16f

* driver and the lines, 13 fF of wire each, as in replica_column
xwd d wen wbl wblb vddp 0 write_driver_x16
cwbl wbl 0 13f
cwblb wblb 0 13f

* 16 cells, read ports idle on a precharged RBL; cell 0 straight, 1 to 15 crossed
xpc 0 rbl vdd rbl_precharge
crbl rbl 0 13f
xc0 wbl wblb wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc1 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc2 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc3 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc4 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc5 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc6 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc7 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc8 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc9 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc10 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc11 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc12 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc13 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc14 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
xc15 wblb wbl wwl_rep rbl 0 vdd vdd 0 bitcell10t
* the opposite state: cell 0 holds 0, the crossed cells hold 1
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

.csparam vhalf={vdd/2}
.csparam v90={0.9*vdd}
.save wwl_rep wbl wblb d wen xc0.q xc1.q xc2.q xc3.q xc4.q xc5.q xc6.q xc7.q xc8.q xc9.q xc10.q xc11.q xc12.q xc13.q xc14.q xc15.q
.control
set num_threads=1
tran 20p 180n
meas tran t_wwl1 when v(wwl_rep)=$&vhalf rise=1
meas tran t_wwl2 when v(wwl_rep)=$&vhalf rise=2
meas tran low1 find v(wblb) when v(wwl_rep)=$&v90 rise=1
meas tran low2 find v(wbl) when v(wwl_rep)=$&v90 rise=2
* count the flips and find the last one, for each write
let flipped1 = 0
let flipped2 = 0
let last1 = 0
let last2 = 0
meas tran q1 find v(xc0.q) at=60n
meas tran q2 find v(xc0.q) at=160n
let flipped1 = flipped1 + (q1 gt $&vhalf)
let flipped2 = flipped2 + (q2 lt $&vhalf)
meas tran tc1 when v(xc0.q)=$&vhalf cross=1
meas tran tc2 when v(xc0.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc1.q) at=60n
meas tran q2 find v(xc1.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc1.q)=$&vhalf cross=1
meas tran tc2 when v(xc1.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc2.q) at=60n
meas tran q2 find v(xc2.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc2.q)=$&vhalf cross=1
meas tran tc2 when v(xc2.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc3.q) at=60n
meas tran q2 find v(xc3.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc3.q)=$&vhalf cross=1
meas tran tc2 when v(xc3.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc4.q) at=60n
meas tran q2 find v(xc4.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc4.q)=$&vhalf cross=1
meas tran tc2 when v(xc4.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc5.q) at=60n
meas tran q2 find v(xc5.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc5.q)=$&vhalf cross=1
meas tran tc2 when v(xc5.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc6.q) at=60n
meas tran q2 find v(xc6.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc6.q)=$&vhalf cross=1
meas tran tc2 when v(xc6.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc7.q) at=60n
meas tran q2 find v(xc7.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc7.q)=$&vhalf cross=1
meas tran tc2 when v(xc7.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc8.q) at=60n
meas tran q2 find v(xc8.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc8.q)=$&vhalf cross=1
meas tran tc2 when v(xc8.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc9.q) at=60n
meas tran q2 find v(xc9.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc9.q)=$&vhalf cross=1
meas tran tc2 when v(xc9.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc10.q) at=60n
meas tran q2 find v(xc10.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc10.q)=$&vhalf cross=1
meas tran tc2 when v(xc10.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc11.q) at=60n
meas tran q2 find v(xc11.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc11.q)=$&vhalf cross=1
meas tran tc2 when v(xc11.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc12.q) at=60n
meas tran q2 find v(xc12.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc12.q)=$&vhalf cross=1
meas tran tc2 when v(xc12.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc13.q) at=60n
meas tran q2 find v(xc13.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc13.q)=$&vhalf cross=1
meas tran tc2 when v(xc13.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc14.q) at=60n
meas tran q2 find v(xc14.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc14.q)=$&vhalf cross=1
meas tran tc2 when v(xc14.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
meas tran q1 find v(xc15.q) at=60n
meas tran q2 find v(xc15.q) at=160n
let flipped1 = flipped1 + (q1 lt $&vhalf)
let flipped2 = flipped2 + (q2 gt $&vhalf)
meas tran tc1 when v(xc15.q)=$&vhalf cross=1
meas tran tc2 when v(xc15.q)=$&vhalf cross=2
if tc1 gt last1
  let last1 = tc1
end
if tc2 gt last2
  let last2 = tc2
end
* both writes must flip all 16 cells; the slower write sets the time;
* low_line_mv is the low line when the wordline reaches 90 %
let flipped_cells = flipped1
if flipped2 lt flipped1
  let flipped_cells = flipped2
end
let write1_ns = (last1 - t_wwl1) * 1e9
let write2_ns = (last2 - t_wwl2) * 1e9
let write_ns = write1_ns
if write2_ns gt write1_ns
  let write_ns = write2_ns
end
let low_line_mv = low1 * 1e3
if low2 gt low1
  let low_line_mv = low2 * 1e3
end
print flipped1 flipped2 write1_ns write2_ns
print flipped_cells write_ns low_line_mv
.endc
.end
