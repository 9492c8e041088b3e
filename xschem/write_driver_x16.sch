v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver for the 16 replica cells} 0 -420 0 0 0.5 0.5 {}
T {data complement} 160 -160 0 0 0.15 0.15 {}
T {pull = wen & data via NAND and inverter, then one large inverter a line, so no series NMOS on the line.} 540 150 0 0 0.15 0.15 {}
T {The low line sinks the currents of 16 cells at once (R2). NMOS 16 um in 4 fingers:
all 16 flip in 0.28 ns at fs_cold, line at 37 mV when wwl reaches 90 %. PMOS 4 um holds it high when idle.} 820 -190 0 0 0.15 0.15 {}
N 220 -60 250 -60 {}
N 220 -90 220 -120 {}
N 220 60 250 60 {}
N 220 90 220 120 {}
N 180 -60 180 60 {}
N 220 -30 220 30 {}
N 40 0 180 0 {}
N 220 0 300 0 {}
N 420 -60 450 -60 {}
N 420 -90 420 -120 {}
N 580 -60 610 -60 {}
N 580 -90 580 -120 {}
N 500 80 530 80 {}
N 500 200 530 200 {}
N 500 230 500 260 {}
N 420 -30 420 0 {}
N 580 -30 580 0 {}
N 500 0 500 50 {}
N 500 110 500 170 {}
N 300 0 300 -150 {}
N 300 -150 520 -150 {}
N 520 -150 520 -60 {}
N 520 -60 540 -60 {}
N 300 0 300 200 {}
N 300 200 460 200 {}
N 360 -210 360 -60 {}
N 360 -60 380 -60 {}
N 360 -60 360 80 {}
N 360 80 460 80 {}
N 420 0 680 0 {}
N 720 -60 750 -60 {}
N 720 -90 720 -120 {}
N 720 60 750 60 {}
N 720 90 720 120 {}
N 680 -60 680 60 {}
N 720 -30 720 30 {}
N 720 0 860 0 {}
N 900 -60 930 -60 {}
N 900 -90 900 -120 {}
N 900 60 930 60 {}
N 900 90 900 120 {}
N 860 -60 860 60 {}
N 900 -30 900 30 {}
N 900 0 1020 0 {}
N 1420 -60 1450 -60 {}
N 1420 -90 1420 -120 {}
N 1580 -60 1610 -60 {}
N 1580 -90 1580 -120 {}
N 1500 80 1530 80 {}
N 1500 200 1530 200 {}
N 1500 230 1500 260 {}
N 1420 -30 1420 0 {}
N 1580 -30 1580 0 {}
N 1500 0 1500 50 {}
N 1500 110 1500 170 {}
N 120 0 120 280 {}
N 120 280 1300 280 {}
N 1300 280 1300 -150 {}
N 1300 200 1460 200 {}
N 1300 -150 1520 -150 {}
N 1520 -150 1520 -60 {}
N 1520 -60 1540 -60 {}
N 40 -210 1360 -210 {}
N 1360 -210 1360 -60 {}
N 1360 -60 1380 -60 {}
N 1360 -60 1360 80 {}
N 1360 80 1460 80 {}
N 1420 0 1680 0 {}
N 1720 -60 1750 -60 {}
N 1720 -90 1720 -120 {}
N 1720 60 1750 60 {}
N 1720 90 1720 120 {}
N 1680 -60 1680 60 {}
N 1720 -30 1720 30 {}
N 1720 0 1860 0 {}
N 1900 -60 1930 -60 {}
N 1900 -90 1900 -120 {}
N 1900 60 1930 60 {}
N 1900 90 1900 120 {}
N 1860 -60 1860 60 {}
N 1900 -30 1900 30 {}
N 1900 0 2020 0 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=d}
C {ipin.sym} 40 -210 0 0 {name=p2 lab=wen}
C {iopin.sym} 1020 0 0 0 {name=p3 lab=wbl}
C {iopin.sym} 2020 0 0 0 {name=p4 lab=wblb}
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
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=MNLA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNLB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MPL W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MNL W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MPRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -60 0 0 {name=MPRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 80 0 0 {name=MNRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MNRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -60 0 0 {name=MPR W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=MNR W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -60 0 0 {name=MPWBL W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=MNWBL W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -60 0 0 {name=MPWBLB W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 60 0 0 {name=MNWBLB W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 250 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 260 0 0 0 {name=l5 lab=db}
C {lab_pin.sym} 450 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 610 -60 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 580 -120 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 530 80 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 530 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 500 140 0 0 {name=l13 lab=lmid}
C {lab_wire.sym} 630 0 0 0 {name=l14 lab=lb}
C {lab_pin.sym} 750 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 720 -120 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 750 60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 830 0 0 0 {name=l19 lab=pull_wbl}
C {lab_pin.sym} 930 -60 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 900 -120 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 930 60 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 900 120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1450 -60 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1420 -120 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1610 -60 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1580 -120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1530 80 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1530 200 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1500 260 0 1 {name=l30 lab=vss}
C {lab_wire.sym} 1500 140 0 0 {name=l31 lab=rmid}
C {lab_wire.sym} 1630 0 0 0 {name=l32 lab=rb}
C {lab_pin.sym} 1750 -60 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1720 -120 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1750 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1720 120 0 1 {name=l36 lab=vss}
C {lab_wire.sym} 1830 0 0 0 {name=l37 lab=pull_wblb}
C {lab_pin.sym} 1930 -60 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1900 -120 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1930 60 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1900 120 0 1 {name=l41 lab=vss}
