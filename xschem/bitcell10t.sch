v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10T bitcell} 0 -420 0 0 0.5 0.5 {}
T {Write core: every size near minimum. Reads never pass through the access devices,
so the pull-down needs no ratio to them; the pull-up only has to lose to the access
device at fs_cold (weak NMOS, strong PMOS, 1.4 V).} 0 -370 0 0 0.2 0.2 {}
T {Read port: rbl - access (rwl) - x - data (q) - rwlb, the row's read foot.
x is held at VDD by MR3 in every unselected cell and by MR4 when q = 0, so an
unselected cell's leakage onto rbl does not depend on its data.} 600 -370 0 0 0.2 0.2 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=wbl}
C {iopin.sym} 0 -240 0 0 {name=p2 lab=wblb}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=wwl}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=rbl}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=rwl}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=rwlb}
C {iopin.sym} 0 -140 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p8 lab=vss}
T {pull-up: minimum W, L 0.15} 140 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=q}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=qb}
T {pull-down: minimum W; hold only} 140 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MNL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 220 110 0 1 {name=l10 lab=q}
C {lab_pin.sym} 220 140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l13 lab=q}
C {lab_pin.sym} 420 110 0 1 {name=l14 lab=qb}
C {lab_pin.sym} 420 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l16 lab=vss}
T {write access: minimum; the whole row is written, no half-select} 140 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MAL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 280 0 0 {name=l17 lab=wwl}
C {lab_pin.sym} 220 250 0 1 {name=l18 lab=wbl}
C {lab_pin.sym} 220 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 310 0 1 {name=l20 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MAR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l21 lab=wwl}
C {lab_pin.sym} 420 250 0 1 {name=l22 lab=wblb}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 310 0 1 {name=l24 lab=qb}
T {read access and data: 0.5/2 each, 1 um2 of gate for matching (sigma Vth near 5 mV);
17 uA at tt, 9 uA at ss_cold, so RBL slews about 0.25 V/ns at ss_cold into 35 fF} 600 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MR2 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l25 lab=rwl}
C {lab_pin.sym} 720 -30 0 1 {name=l26 lab=rbl}
C {lab_pin.sym} 720 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 30 0 1 {name=l28 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=MR1 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 140 0 0 {name=l29 lab=q}
C {lab_pin.sym} 720 110 0 1 {name=l30 lab=x}
C {lab_pin.sym} 720 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 170 0 1 {name=l32 lab=rwlb}
T {x keepers: minimum; they only hold x at VDD} 850 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=rwl}
C {lab_pin.sym} 920 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l36 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 900 140 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 140 0 0 {name=l37 lab=q}
C {lab_pin.sym} 920 110 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 140 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 920 170 0 1 {name=l40 lab=x}
