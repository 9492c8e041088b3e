v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense timer} 180 -1160 0 0 0.5 0.5 {}
T {The switch and tail phases of every sense latch on vref, made once, so that all latches
open their switches on the same edges. son (switches on) = nor(sae, tld); tl (tail and resets)
= nor(saeb, sond). sae rise: son falls, sonb rises, then tl rises two gates later; sae fall:
tl falls first, and son returns two inverters and a NOR later, once every latch's x, y and cs
are reset. tlc, tl two inverters late, drives the latches' compensation capacitors, so that
they lift the gates as the pair draws its charge. Loads, 17 latches and 80 um of line each:
son 34 NMOS switch gates (0.84/0.15), about 60 fF; sonb 34 lvt PMOS switch gates (0.42/0.35),
about 65 fF; tl 17 tails and 68 resets, about 130 fF; tlc 34 MIMs of 2.8 fF, about 110 fF.} 180 -1110 0 0 0.2 0.2 {}
T {son: NMOS 2 um, falls in about 60 ps at tt into 60 fF} 480 -430 0 0 0.15 0.15 {}
T {sonb: PMOS 6 um, rises with son's fall} 740 -430 0 0 0.15 0.15 {}
T {tl: series PMOS 12 um each into 130 fF; the tail turns on
about 0.3 ns after sae at tt} 1080 -420 0 0 0.15 0.15 {}
N 320 -660 350 -660 {}
N 320 -690 320 -720 {}
N 320 -540 350 -540 {}
N 320 -510 320 -480 {}
N 280 -660 280 -540 {}
N 320 -630 320 -570 {}
N 520 -750 550 -750 {}
N 520 -780 520 -810 {}
N 520 -660 550 -660 {}
N 520 -540 550 -540 {}
N 520 -510 520 -480 {}
N 640 -540 670 -540 {}
N 640 -510 640 -480 {}
N 520 -720 520 -690 {}
N 520 -630 520 -570 {}
N 520 -600 640 -600 {}
N 640 -600 640 -570 {}
N 480 -750 460 -750 {}
N 460 -750 460 -540 {}
N 460 -540 480 -540 {}
N 480 -660 440 -660 {}
N 440 -660 440 -450 {}
N 440 -450 600 -450 {}
N 600 -450 600 -540 {}
N 780 -660 810 -660 {}
N 780 -690 780 -720 {}
N 780 -540 810 -540 {}
N 780 -510 780 -480 {}
N 740 -660 740 -540 {}
N 780 -630 780 -570 {}
N 940 -660 970 -660 {}
N 940 -690 940 -720 {}
N 940 -540 970 -540 {}
N 940 -510 940 -480 {}
N 900 -660 900 -540 {}
N 940 -630 940 -570 {}
N 1140 -750 1170 -750 {}
N 1140 -780 1140 -810 {}
N 1140 -660 1170 -660 {}
N 1140 -540 1170 -540 {}
N 1140 -510 1140 -480 {}
N 1260 -540 1290 -540 {}
N 1260 -510 1260 -480 {}
N 1140 -720 1140 -690 {}
N 1140 -630 1140 -570 {}
N 1140 -600 1260 -600 {}
N 1260 -600 1260 -570 {}
N 1100 -750 1080 -750 {}
N 1080 -750 1080 -540 {}
N 1080 -540 1100 -540 {}
N 1100 -660 1060 -660 {}
N 1060 -660 1060 -450 {}
N 1060 -450 1220 -450 {}
N 1220 -450 1220 -540 {}
N 1400 -660 1430 -660 {}
N 1400 -690 1400 -720 {}
N 1400 -540 1430 -540 {}
N 1400 -510 1400 -480 {}
N 1360 -660 1360 -540 {}
N 1400 -630 1400 -570 {}
N 1560 -660 1590 -660 {}
N 1560 -690 1560 -720 {}
N 1560 -540 1590 -540 {}
N 1560 -510 1560 -480 {}
N 1520 -660 1520 -540 {}
N 1560 -630 1560 -570 {}
N 180 -600 280 -600 {}
N 230 -600 230 -420 {}
N 230 -420 460 -420 {}
N 460 -420 460 -540 {}
N 320 -600 360 -600 {}
N 360 -600 360 -850 {}
N 360 -850 1080 -850 {}
N 1080 -850 1080 -750 {}
N 640 -600 690 -600 {}
N 690 -600 740 -600 {}
N 780 -600 840 -600 {}
N 840 -600 900 -600 {}
N 940 -600 1060 -600 {}
N 1260 -600 1320 -600 {}
N 1320 -600 1360 -600 {}
N 1400 -600 1520 -600 {}
N 1560 -600 1600 -600 {}
N 1600 -600 1600 -890 {}
N 1600 -890 440 -890 {}
N 440 -890 440 -660 {}
N 690 -600 690 -440 {}
N 840 -600 840 -440 {}
N 1320 -600 1320 -440 {}
C {ipin.sym} 180 -600 0 0 {name=p1 lab=sae}
C {opin.sym} 690 -440 0 0 {name=p2 lab=son}
C {opin.sym} 840 -440 0 0 {name=p3 lab=sonb}
C {opin.sym} 1320 -440 0 0 {name=p4 lab=tl}
N 1460 -280 1460 -220 {}
N 1460 -220 1460 -160 {}
N 1500 -250 1500 -220 {}
N 1500 -220 1500 -190 {}
N 1500 -310 1500 -340 {}
N 1500 -280 1530 -280 {}
N 1500 -160 1530 -160 {}
N 1500 -130 1500 -100 {}
N 1620 -280 1620 -220 {}
N 1620 -220 1620 -160 {}
N 1660 -250 1660 -220 {}
N 1660 -220 1660 -190 {}
N 1660 -310 1660 -340 {}
N 1660 -280 1690 -280 {}
N 1660 -160 1690 -160 {}
N 1660 -130 1660 -100 {}
N 1320 -440 1320 -220 {}
N 1320 -220 1460 -220 {}
N 1500 -220 1620 -220 {}
N 1660 -220 1760 -220 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -280 0 0 {name=MPC1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -160 0 0 {name=MNC1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -340 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1530 -280 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1530 -160 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1500 -100 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -280 0 0 {name=MPC2 W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -160 0 0 {name=MNC2 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -340 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1690 -280 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1690 -160 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1660 -100 0 1 {name=l108 lab=vss}
C {opin.sym} 1760 -220 0 0 {name=p7 lab=tlc}
T {tlc: tl two inverters late, for the latches' compensation
capacitors (34 x 2.8 fF and the line, about 110 fF)} 1480 -60 0 0 0.15 0.15 {}
C {iopin.sym} 180 -960 0 0 {name=p5 lab=vdd}
C {iopin.sym} 180 -930 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -660 0 0 {name=MPE W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -660 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -720 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 350 -540 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -480 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -750 0 0 {name=MPSA W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -660 0 0 {name=MPSB W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=MNSA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -540 0 0 {name=MNSB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 550 -750 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 -810 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 550 -660 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 550 -540 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 520 -480 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 670 -540 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 640 -480 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 -660 0 0 {name=MPS W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -540 0 0 {name=MNS W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 -660 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 780 -720 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 810 -540 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 -480 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -660 0 0 {name=MPD W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -540 0 0 {name=MND W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -660 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 940 -720 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 970 -540 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 940 -480 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -750 0 0 {name=MPTA W=12 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -660 0 0 {name=MPTB W=12 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -540 0 0 {name=MNTA W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -540 0 0 {name=MNTB W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -750 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1140 -810 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1170 -660 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1170 -540 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1140 -480 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1290 -540 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1260 -480 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -660 0 0 {name=MPL W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -540 0 0 {name=MNL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -660 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1400 -720 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1430 -540 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1400 -480 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -660 0 0 {name=MPM W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -540 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1590 -660 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 -720 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1590 -540 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1560 -480 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 700 -850 0 0 {name=l35 lab=saeb}
C {lab_wire.sym} 1000 -600 0 0 {name=l38 lab=sond}
C {lab_wire.sym} 520 -705 0 0 {name=l39 lab=son1}
C {lab_wire.sym} 1140 -705 0 0 {name=l40 lab=tl1}
C {lab_wire.sym} 1460 -600 0 0 {name=l42 lab=tlb}
C {lab_wire.sym} 1000 -890 0 0 {name=l43 lab=tld}
