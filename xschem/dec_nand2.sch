v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder NAND2} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=a}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=b}
C {opin.sym} 0 -220 0 0 {name=p3 lab=y}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=vss}
T {Series NMOS at 1 um: the pull-down of two in series
matches one 1 um PMOS (electron mobility about 2.5x).} 0 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=b}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l9 lab=a}
C {lab_pin.sym} 220 110 0 1 {name=l10 lab=y}
C {lab_pin.sym} 220 140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l12 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l13 lab=b}
C {lab_pin.sym} 420 110 0 1 {name=l14 lab=mid}
C {lab_pin.sym} 420 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l16 lab=vss}
