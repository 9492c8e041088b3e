* sense latch input offset by a slow ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/sense_latch.spice
.param vdd=1.8
.temp 27
.option num_threads=1
.param vcm={vdd-0.3} span=0.025 tramp=10u

* supply
vdd vdd 0 {vdd}

* sae at 10 MHz from a CMOS edge: 0.5 ns edges through 1 k, 30 ns high
vsae saes 0 pulse(0 {vdd} 50n 0.5n 0.5n 30n 100n)
rsae saes sae 1k

* bitline: ramp up then down by 2 span, 0.5 mV a clock, through 200 k into 35 fF
vinp inps 0 pwl(0 {vcm-span} 20n {vcm-span} {20n+tramp} {vcm+span} {20n+2*tramp} {vcm-span})
rinp inps inp 200k
cinp inp 0 35f

* vref line: string and tree about 30 k, 17 latches and wire about 0.45 pF
vref refs 0 {vcm}
rref refs vref 30k
cref vref 0 0.45p

* latch, its buffer and 10 fF of wire
xdut inp vref sae q vdd 0 sense_latch
xbuf q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
cq q 0 10f
.ic v(xdut.qb)=0 v(q)={vdd}

.control
set num_threads=1
save v(vdd) v(q) v(inps) v(vref)
tran 0.1n 20.1u
let half = v(vdd)[0]/2

* q falls as inp rises past the trip point, and rises on the way down
let tup = -1
let tdn = -1
meas tran tup when v(q)=$&half fall=1
meas tran tdn when v(q)=$&half rise=1
if tup lt 0 or tdn lt 0
  echo "trip point not found in the ramp"
  quit 1
end
meas tran vup find v(inps) at=tup
meas tran vdn find v(inps) at=tdn
meas tran vr find v(vref) at=tup
let offset_up_mv = (vup - vr)*1000
let offset_down_mv = (vdn - vr)*1000
let offset_mv = (offset_up_mv + offset_down_mv)/2
print offset_up_mv offset_down_mv offset_mv
.endc
.end
