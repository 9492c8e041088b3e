v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver for the 16 replica cells} 0 -420 0 0 0.5 0.5 {}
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
T {pull = wen & data via NAND and inverter, then one large inverter a line, so no series NMOS on the line.} 400 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPLA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=wen}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=lb}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPLB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=db}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=lb}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNLA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l17 lab=wen}
C {lab_pin.sym} 420 110 0 1 {name=l18 lab=lb}
C {lab_pin.sym} 420 140 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l20 lab=lmid}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MNLB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l21 lab=db}
C {lab_pin.sym} 620 110 0 1 {name=l22 lab=lmid}
C {lab_pin.sym} 620 140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPL W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=lb}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l28 lab=pull_wbl}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MNL W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l29 lab=lb}
C {lab_pin.sym} 820 110 0 1 {name=l30 lab=pull_wbl}
C {lab_pin.sym} 820 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=wen}
C {lab_pin.sym} 420 270 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l36 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=d}
C {lab_pin.sym} 620 270 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 330 0 1 {name=l40 lab=rb}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MNRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=l41 lab=wen}
C {lab_pin.sym} 420 410 0 1 {name=l42 lab=rb}
C {lab_pin.sym} 420 440 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 470 0 1 {name=l44 lab=rmid}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MNRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=l45 lab=d}
C {lab_pin.sym} 620 410 0 1 {name=l46 lab=rmid}
C {lab_pin.sym} 620 440 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 470 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPR W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l49 lab=rb}
C {lab_pin.sym} 820 270 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 330 0 1 {name=l52 lab=pull_wblb}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MNR W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 440 0 0 {name=l53 lab=rb}
C {lab_pin.sym} 820 410 0 1 {name=l54 lab=pull_wblb}
C {lab_pin.sym} 820 440 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 470 0 1 {name=l56 lab=vss}
T {The low line sinks the currents of 16 cells at once (R2). NMOS 16 um in 4 fingers:
all 16 flip in 0.28 ns at fs_cold, line at 37 mV when wwl reaches 90 %. PMOS 4 um holds it high when idle.} 1000 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPWBL W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l57 lab=pull_wbl}
C {lab_pin.sym} 1120 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l60 lab=wbl}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=MNWBL W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 140 0 0 {name=l61 lab=pull_wbl}
C {lab_pin.sym} 1120 110 0 1 {name=l62 lab=wbl}
C {lab_pin.sym} 1120 140 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 170 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MPWBLB W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l65 lab=pull_wblb}
C {lab_pin.sym} 1120 270 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 330 0 1 {name=l68 lab=wblb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=MNWBLB W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 440 0 0 {name=l69 lab=pull_wblb}
C {lab_pin.sym} 1120 410 0 1 {name=l70 lab=wblb}
C {lab_pin.sym} 1120 440 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1120 470 0 1 {name=l72 lab=vss}
