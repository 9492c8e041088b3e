v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver, one row} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=sel}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=wlen_r}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=wlen_w}
C {opin.sym} 0 -200 0 0 {name=p4 lab=rwl}
C {opin.sym} 0 -180 0 0 {name=p5 lab=rwlb}
C {opin.sym} 0 -160 0 0 {name=p6 lab=wwl}
C {iopin.sym} 0 -140 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p8 lab=vss}
T {Read: rwl = sel & wlen_r; nr = NOT(sel & wlen_r) is already the foot rwlb logically.} 0 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=nr}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=wlen_r}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MNRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l9 lab=sel}
C {lab_pin.sym} 220 110 0 1 {name=l10 lab=nr}
C {lab_pin.sym} 220 140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l12 lab=nrmid}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l13 lab=wlen_r}
C {lab_pin.sym} 420 110 0 1 {name=l14 lab=nrmid}
C {lab_pin.sym} 420 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l16 lab=vss}
T {rwl: 16 read gates (W0.5/L2, about 8 fF each) + 50 fF wire = about 190 fF;
6 um PMOS: 0.53 ns rise (10-90 %) at ss_cold} 600 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPRWL W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 720 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l20 lab=rwl}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=MNRWL W=3 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 140 0 0 {name=l21 lab=nr}
C {lab_pin.sym} 720 110 0 1 {name=l22 lab=rwl}
C {lab_pin.sym} 720 140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 170 0 1 {name=l24 lab=vss}
T {second path to the foot driver keeps its large gate off rwl} 900 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPR2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=nr}
C {lab_pin.sym} 1020 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l28 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MNR2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 1020 110 0 1 {name=l30 lab=r}
C {lab_pin.sym} 1020 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 170 0 1 {name=l32 lab=vss}
T {Foot rwlb: sinks 16 read currents (16 x 9 uA at ss_cold) with <= 20 mV, so <= 140 Ohm.
NMOS 16 um in 4 fingers: 9 mV at ss_cold with 16 ones; room for the wire. The PMOS only restores the line.} 1200 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPFOOT W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l33 lab=r}
C {lab_pin.sym} 1320 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l36 lab=rwlb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=MNFOOT W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 140 0 0 {name=l37 lab=r}
C {lab_pin.sym} 1320 110 0 1 {name=l38 lab=rwlb}
C {lab_pin.sym} 1320 140 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 170 0 1 {name=l40 lab=vss}
T {Write: wwl = sel & wlen_w; 32 access gates + 25 fF wire, about 45 fF; 0.34 ns rise at ss_cold} 0 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l41 lab=sel}
C {lab_pin.sym} 220 270 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l44 lab=nw}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=wlen_w}
C {lab_pin.sym} 420 270 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l48 lab=nw}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MNWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 440 0 0 {name=l49 lab=sel}
C {lab_pin.sym} 220 410 0 1 {name=l50 lab=nw}
C {lab_pin.sym} 220 440 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=l52 lab=nwmid}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MNWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=l53 lab=wlen_w}
C {lab_pin.sym} 420 410 0 1 {name=l54 lab=nwmid}
C {lab_pin.sym} 420 440 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 470 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MPWWL W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l57 lab=nw}
C {lab_pin.sym} 720 270 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l60 lab=wwl}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MNWWL W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 440 0 0 {name=l61 lab=nw}
C {lab_pin.sym} 720 410 0 1 {name=l62 lab=wwl}
C {lab_pin.sym} 720 440 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 470 0 1 {name=l64 lab=vss}
