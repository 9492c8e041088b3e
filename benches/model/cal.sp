* model bench: the transistors' calibration, the margin bench's circuit and logic up to the end of calibration

.include header.spice
.include cells.spice
.include benches/model/read_path.sp
* benches/margin_logic.sp with the d_cosim library's path made whole (the bench's driver writes it)
.include model_logic.sp

* supply
vdd vdd 0 {vdd}

* 10 MHz clock, 1 ns edges through 100 ohm; rising edges at 50 ns + n x 100 ns
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100

* logic: reset, then calibration by yarrow_ctrl (benches/margin_seq.sv); the run ends at the edge before the
* sequencer's first word, whatever the calibration found
xlogic clk q0 qr acc rd wr rep d0 d_mid d15 drep c0 c1 c2 c3 c4 lad_en slp hold
+ offset_gate l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 vdd 0 margin_logic

* the margin bench's offset source and gate, off through calibration, for their load on column 0's RBL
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
xgate_enable wl_dummy acc offset_gate 0 0 vdd vdd gate_n sky130_fd_sc_hd__and3b_1
xgate_invert gate_n 0 0 vdd vdd gate_p sky130_fd_sc_hd__inv_1
xgate_n r9 gate_n xcolumn0.rbl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgate_p r9 gate_p xcolumn0.rbl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* start state of the margin bench: array cells 0, the replica as a drep = 1 write leaves it, latch outputs 0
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

.options klu bypass=1
.save v(vdd) v(clk) v(acc) v(rep) v(rd) v(wr) v(sae) v(qr) v(c0) v(c1) v(c2) v(c3) v(c4) v(rwl_rep)
+ v(xreplica.rbl) v(vref)

.control
set num_threads=1
tran 5n 3.6u
wrdata model_cal.dat v(vdd) v(clk) v(acc) v(rep) v(rd) v(wr) v(sae) v(qr) v(c0) v(c1) v(c2) v(c3) v(c4) v(rwl_rep)
+ v(xreplica.rbl) v(vref)
rusage all
.endc
.end
