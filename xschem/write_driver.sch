v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver, one column} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=d}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=wen}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=wbl}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=wblb}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=vss}
T {data complement} 0 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPD W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MND W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l5 lab=d}
C {lab_pin.sym} 220 110 0 1 {name=l6 lab=db}
C {lab_pin.sym} 220 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l8 lab=vss}
T {wbl = NAND(wen, db), wblb = NAND(wen, d): wen = 0 holds both lines high through the PMOS.
Series NMOS 2 um each: a row of cells flips 0.65 ns after wwl at fs_cold; PMOS 1 um each hold the lines.} 400 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPLA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=wen}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=wbl}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPLB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=db}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=wbl}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNLA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l17 lab=wen}
C {lab_pin.sym} 420 110 0 1 {name=l18 lab=wbl}
C {lab_pin.sym} 420 140 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l20 lab=lmid}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MNLB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l21 lab=db}
C {lab_pin.sym} 620 110 0 1 {name=l22 lab=lmid}
C {lab_pin.sym} 620 140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=wen}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l28 lab=wblb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=d}
C {lab_pin.sym} 1020 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l32 lab=wblb}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MNRA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l33 lab=wen}
C {lab_pin.sym} 820 110 0 1 {name=l34 lab=wblb}
C {lab_pin.sym} 820 140 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l36 lab=rmid}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MNRB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 140 0 0 {name=l37 lab=d}
C {lab_pin.sym} 1020 110 0 1 {name=l38 lab=rmid}
C {lab_pin.sym} 1020 140 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 170 0 1 {name=l40 lab=vss}
