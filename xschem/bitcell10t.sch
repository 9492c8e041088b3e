v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10T bitcell} 0 -520 0 0 0.5 0.5 {}
T {Write core: every size near minimum. Reads never pass through the access devices,
so the pull-down needs no ratio to them; the pull-up only has to lose to the access
device at fs_cold (weak NMOS, strong PMOS, 1.4 V).} 0 -470 0 0 0.2 0.2 {}
T {Read port: rbl - access (rwl) - x - data (q) - rwlb, the row's read foot.
x is held at VDD by MR3 in every unselected cell and by MR4 when q = 0, so an
unselected cell's leakage onto rbl does not depend on its data.} 700 -470 0 0 0.2 0.2 {}
T {pull-up: minimum W, L 0.15} 200 -300 0 0 0.15 0.15 {}
T {pull-down: minimum W; hold only} 200 30 0 0 0.15 0.15 {}
T {write access: minimum; the whole
row is written, no half-select} 120 -230 0 0 0.15 0.15 {}
T {read access and data: 0.5/2 each, 1 um2 of gate for matching (sigma Vth near 5 mV);
17 uA at tt, 9 uA at ss_cold, so RBL slews about 0.25 V/ns at ss_cold into 35 fF} 700 -330 0 0 0.15 0.15 {}
T {x keepers: minimum;
they only hold x at VDD} 660 -260 0 0 0.15 0.15 {}
N 280 -160 250 -160 {}
N 280 -190 280 -220 {}
N 460 -160 490 -160 {}
N 460 -190 460 -220 {}
N 880 -120 910 -120 {}
N 880 -150 880 -180 {}
N 720 -120 750 -120 {}
N 720 -150 720 -180 {}
N 280 -40 250 -40 {}
N 280 -10 280 20 {}
N 460 -40 490 -40 {}
N 460 -10 460 20 {}
N 1020 -120 1050 -120 {}
N 1020 0 1050 0 {}
N 180 -100 180 -80 {}
N 540 -80 540 -60 {}
N 280 -130 280 -70 {}
N 210 -100 280 -100 {}
N 280 -100 420 -100 {}
N 420 -160 420 -40 {}
N 420 -40 420 100 {}
N 420 100 660 100 {}
N 660 100 660 -120 {}
N 660 -120 680 -120 {}
N 660 100 960 100 {}
N 960 100 960 0 {}
N 960 0 980 0 {}
N 460 -130 460 -70 {}
N 510 -80 460 -80 {}
N 460 -80 320 -80 {}
N 320 -160 320 -40 {}
N 60 -260 540 -260 {}
N 180 -260 180 -140 {}
N 540 -260 540 -120 {}
N 100 60 100 -100 {}
N 100 -100 150 -100 {}
N 620 60 620 -80 {}
N 620 -80 570 -80 {}
N 1020 -240 1020 -150 {}
N 1020 -90 1020 -30 {}
N 720 -90 720 -60 {}
N 720 -60 1020 -60 {}
N 880 -90 880 -60 {}
N 760 -200 960 -200 {}
N 960 -200 960 -120 {}
N 960 -120 980 -120 {}
N 840 -200 840 -120 {}
N 1020 30 1020 60 {}
N 1020 60 1060 60 {}
C {iopin.sym} 100 60 0 0 {name=p1 lab=wbl}
C {iopin.sym} 620 60 0 0 {name=p2 lab=wblb}
C {ipin.sym} 60 -260 0 0 {name=p3 lab=wwl}
C {iopin.sym} 1020 -240 0 0 {name=p4 lab=rbl}
C {ipin.sym} 760 -200 0 0 {name=p5 lab=rwl}
C {iopin.sym} 1060 60 0 0 {name=p6 lab=rwlb}
C {iopin.sym} 0 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -330 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 1 {name=MPL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -160 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 1 {name=MNL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -40 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -120 3 1 {name=MAL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -100 1 0 {name=MAR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=MR2 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MR1 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -120 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -160 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -220 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 490 -160 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 460 -220 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 910 -120 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 880 -180 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 750 -120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 -180 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 250 -40 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 490 -40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 460 20 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1050 -120 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1050 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 180 -80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 -60 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 600 100 0 0 {name=l17 lab=q}
C {lab_wire.sym} 490 -80 0 0 {name=l18 lab=qb}
C {lab_wire.sym} 950 -60 0 0 {name=l19 lab=x}
