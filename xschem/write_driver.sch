v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver, one column} 0 -420 0 0 0.5 0.5 {}
T {data complement} 160 -160 0 0 0.15 0.15 {}
T {wbl = NAND(wen, db), wblb = NAND(wen, d): wen = 0 holds both lines high through the PMOS.
Series NMOS 2 um each: a row of cells flips 0.65 ns after wwl at fs_cold; PMOS 1 um each hold the lines.} 360 -330 0 0 0.15 0.15 {}
N 220 -60 250 -60 {}
N 220 -90 220 -120 {}
N 420 -60 450 -60 {}
N 420 -90 420 -120 {}
N 580 -60 610 -60 {}
N 580 -90 580 -120 {}
N 840 -60 870 -60 {}
N 840 -90 840 -120 {}
N 1000 -60 1030 -60 {}
N 1000 -90 1000 -120 {}
N 220 60 250 60 {}
N 220 90 220 120 {}
N 500 200 530 200 {}
N 500 230 500 260 {}
N 920 200 950 200 {}
N 920 230 920 260 {}
N 500 80 530 80 {}
N 920 80 950 80 {}
N 40 0 180 0 {}
N 180 -60 180 60 {}
N 220 -30 220 30 {}
N 220 0 300 0 {}
N 420 -30 420 0 {}
N 420 0 580 0 {}
N 580 -30 580 0 {}
N 580 0 640 0 {}
N 500 0 500 50 {}
N 500 110 500 170 {}
N 300 0 300 200 {}
N 300 200 460 200 {}
N 300 0 300 -150 {}
N 300 -150 520 -150 {}
N 520 -150 520 -60 {}
N 520 -60 540 -60 {}
N 40 -210 780 -210 {}
N 360 -210 360 -60 {}
N 360 -60 380 -60 {}
N 360 -60 360 80 {}
N 360 80 460 80 {}
N 840 -30 840 0 {}
N 840 0 1000 0 {}
N 1000 -30 1000 0 {}
N 1000 0 1060 0 {}
N 920 0 920 50 {}
N 920 110 920 170 {}
N 780 -210 780 -60 {}
N 780 -60 800 -60 {}
N 780 -60 780 80 {}
N 780 80 880 80 {}
N 120 0 120 280 {}
N 120 280 760 280 {}
N 760 280 760 200 {}
N 760 200 880 200 {}
N 760 200 760 -150 {}
N 760 -150 940 -150 {}
N 940 -150 940 -60 {}
N 940 -60 960 -60 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=d}
C {ipin.sym} 40 -210 0 0 {name=p2 lab=wen}
C {iopin.sym} 640 0 0 0 {name=p3 lab=wbl}
C {iopin.sym} 1060 0 0 0 {name=p4 lab=wblb}
C {iopin.sym} 40 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 40 -270 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPD W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MND W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPLA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MPLB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=MNLA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNLB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -60 0 0 {name=MPRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -60 0 0 {name=MPRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MNRA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNRB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 450 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 610 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -120 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 870 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 840 -120 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1030 -60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1000 -120 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 250 60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 530 200 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 950 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 530 80 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 950 80 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 260 0 0 0 {name=l19 lab=db}
C {lab_wire.sym} 500 140 0 0 {name=l20 lab=lmid}
C {lab_wire.sym} 920 140 0 0 {name=l21 lab=rmid}
