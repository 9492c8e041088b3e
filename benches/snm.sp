* hold static noise margin of bitcell10t
.include ../build/xschem/bitcell10t.spice

* supplies
vdd vdd 0 {vdd}
vsweep sweep 0 0

* two copies of the cell, each with one storage node forced by the sweep
* through the node name that ngspice gives it after expansion
xleft  wbl1 wblb1 0 vdd 0 vdd vdd 0 bitcell10t
xright wbl2 wblb2 0 vdd 0 vdd vdd 0 bitcell10t
vforce_q  xleft.q  sweep 0
vforce_qb xright.qb sweep 0

* idle write lines high, read port idle
vwbl1 wbl1 0 {vdd}
vwblb1 wblb1 0 {vdd}
vwbl2 wbl2 0 {vdd}
vwblb2 wblb2 0 {vdd}

.csparam supply={vdd}

.control
set num_threads=1
dc vsweep 0 $&supply 0.005
wrdata snm.dat v(xleft.qb) v(xright.q)
.endc
.end
