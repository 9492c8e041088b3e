v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder NAND2} 40 -330 0 0 0.5 0.5 {}
T {Series NMOS at 1 um: the pull-down of two in series
matches one 1 um PMOS (electron mobility about 2.5x).} 600 120 0 0 0.15 0.15 {}
N 280 -60 380 -60 {}
N 360 -60 360 80 {}
N 360 80 460 80 {}
N 80 200 460 200 {}
N 160 200 160 -150 {}
N 160 -150 520 -150 {}
N 520 -150 520 -60 {}
N 520 -60 540 -60 {}
N 420 -60 450 -60 {}
N 420 -90 420 -120 {}
N 580 -60 610 -60 {}
N 580 -90 580 -120 {}
N 420 -30 420 0 {}
N 580 -30 580 0 {}
N 420 0 720 0 {}
N 500 0 500 50 {}
N 500 80 530 80 {}
N 500 110 500 170 {}
N 500 200 530 200 {}
N 500 230 500 260 {}
C {ipin.sym} 280 -60 0 0 {name=p1 lab=a}
C {ipin.sym} 80 200 0 0 {name=p2 lab=b}
C {opin.sym} 720 0 0 0 {name=p3 lab=y}
C {iopin.sym} 80 -250 0 0 {name=p4 lab=vdd}
C {iopin.sym} 80 -220 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 610 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 580 -120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 530 80 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 530 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 500 140 0 0 {name=l8 lab=mid}
