v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense latch} 0 -1160 0 0 0.5 0.5 {}
T {q = 1 when inp < inn. Both inputs are sampled alike: while sae is low, inp onto vp and inn onto vn.
sae high: the switches open, then the tail turns on; sae low: the tail turns off and the resets
restore x, y and cs before the switches close, so the input pair returns its charge to vp and vn.} 0 -1110 0 0 0.2 0.2 {}
T {phases: son (switches on) = nor(sae, tld); tl (tail and resets) = nor(saeb, sond).
sae rise: the switches open, then tl rises two gates later (ss_cold: son 0.23 ns, tl 0.72 ns after sae).
sae fall: tl falls first; son returns two inverters and a NOR later, once x, y and cs are reset.
The tl NOR drives the tail, four resets and the compensation capacitors.} 300 -1010 0 0 0.15 0.15 {}
T {switches, matched on both inputs: the PMOS (lvt) passes the upper half of the supply,
the NMOS the lower; the PMOS well sits on its sampled node, so no body effect at 0.7 V
and no forward bias while on. 0.84 um keeps the charge they move small.} 120 -160 0 0 0.15 0.15 {}
T {sample capacitors: 2.1 x 2.1 um MIM, about 10 fF each. With the gates they hold
both inputs while the pair turns on, so its charge moves vp and vn alike and reaches
neither vref nor the bitline. vref sees 21 to 25 fF a latch while sae is low.} 320 540 0 0 0.15 0.15 {}
T {compensation: 1 x 1 um MIM, about 2.6 fF, from each sampled node to tl. tl rising lifts
both gates while the pair draws its channel charge from them. Without it the gates
(2.4/0.5 pair) fell 93 mV at ss_cold, 0.8 V, to the threshold: no decision in 30 ns.} 320 620 0 0 0.15 0.15 {}
T {input pair: 3.6/0.5, sigma dVt of the pair 4.2 mV by the kit mismatch model
(with its geometry factor); it reaches the input at 0.95} 780 470 0 0 0.15 0.15 {}
T {tail: 1/0.5; a 4/0.15 tail did not lower the offset (four samples)
and was slower at ss_cold, 1.3 V (6.1 against 5.3 ns)} 1040 290 0 0 0.15 0.15 {}
T {cross-coupled NMOS 3/0.5: a 10 mV shift on one gate moved the trip point 6.5 mV
(1.5/0.3, tt), so it needs nearly the pair area: 4.7 mV x 0.65 = 3.1 mV.
PMOS 2/0.15, short for speed: the same shift on a 1.5/0.3 PMOS moved it under 1 mV.} 760 -330 0 0 0.15 0.15 {}
T {resets: minimum size; they restore outa, outb, x and y to VDD} 700 -280 0 0 0.15 0.15 {}
T {skewed inverters: strong NMOS, weak PMOS, so the common dip of outa and
outb early in a decision does not reach the SR latch} 1440 -330 0 0 0.15 0.15 {}
T {NOR SR latch: q = nor(r, qb), qb = nor(set, q); both inputs low while sae is low,
so q holds through the reset. Sized to drive buf_2 and 20 fF of wire.} 1660 -290 0 0 0.15 0.15 {}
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
N 210 30 210 230 {}
N 210 130 190 130 {}
N 210 340 210 520 {}
N 210 430 190 430 {}
N 270 30 270 230 {}
N 270 340 270 520 {}
N 240 30 240 60 {}
N 240 60 270 60 {}
N 240 520 240 490 {}
N 240 490 270 490 {}
N 240 230 240 200 {}
N 240 340 240 370 {}
N 240 270 240 300 {}
N 690 -600 690 -250 {}
N 690 -250 60 -250 {}
N 60 -250 60 285 {}
N 60 285 240 285 {}
N 840 -600 840 -230 {}
N 840 -230 90 -230 {}
N 90 -230 90 -30 {}
N 90 -30 240 -30 {}
N 240 -30 240 -10 {}
N 90 -30 90 580 {}
N 90 580 240 580 {}
N 240 580 240 560 {}
N 400 190 400 210 {}
N 400 460 400 480 {}
N 270 130 400 130 {}
N 400 130 560 130 {}
N 560 130 860 130 {}
N 270 400 400 400 {}
N 400 400 560 400 {}
N 560 400 1160 400 {}
N 1160 400 1160 130 {}
N 1160 130 1140 130 {}
N 900 -100 870 -100 {}
N 900 -130 900 -160 {}
N 1100 -100 1130 -100 {}
N 1100 -130 1100 -160 {}
N 720 -100 750 -100 {}
N 720 -130 720 -160 {}
N 1280 -100 1250 -100 {}
N 1280 -130 1280 -160 {}
N 720 60 750 60 {}
N 720 30 720 0 {}
N 1280 60 1250 60 {}
N 1280 30 1280 0 {}
N 900 130 930 130 {}
N 1100 130 1070 130 {}
N 900 40 870 40 {}
N 1100 40 1130 40 {}
N 1000 260 1030 260 {}
N 1000 290 1000 320 {}
N 900 -70 900 10 {}
N 1100 -70 1100 10 {}
N 940 -100 940 40 {}
N 1060 -100 1060 40 {}
N 900 -40 1060 -40 {}
N 1100 -20 940 -20 {}
N 900 70 900 100 {}
N 1100 70 1100 100 {}
N 900 160 900 200 {}
N 900 200 1000 200 {}
N 1000 200 1100 200 {}
N 1100 200 1100 160 {}
N 1000 200 1000 230 {}
N 720 -70 720 -50 {}
N 720 -50 900 -50 {}
N 720 90 900 90 {}
N 1280 -70 1280 -50 {}
N 1280 -50 1100 -50 {}
N 1280 90 1100 90 {}
N 1320 -600 1320 -200 {}
N 640 -200 1320 -200 {}
N 1320 -200 1340 -200 {}
N 640 -200 640 -100 {}
N 640 -100 640 60 {}
N 640 60 640 340 {}
N 640 -100 680 -100 {}
N 640 60 680 60 {}
N 1340 -200 1340 -100 {}
N 1340 -100 1340 60 {}
N 1340 60 1320 60 {}
N 1340 -100 1320 -100 {}
N 560 190 560 340 {}
N 560 340 640 340 {}
N 640 340 940 340 {}
N 940 340 940 260 {}
N 940 260 960 260 {}
N 1520 -100 1550 -100 {}
N 1520 -130 1520 -160 {}
N 1520 200 1550 200 {}
N 1520 170 1520 140 {}
N 1520 20 1550 20 {}
N 1520 50 1520 80 {}
N 1520 320 1550 320 {}
N 1520 350 1520 380 {}
N 1480 -100 1480 20 {}
N 1520 -70 1520 -10 {}
N 1480 200 1480 320 {}
N 1520 230 1520 290 {}
N 1060 -100 1060 -180 {}
N 1060 -180 1480 -180 {}
N 1480 -180 1480 -100 {}
N 1280 -50 1440 -50 {}
N 1440 -50 1440 200 {}
N 1440 200 1480 200 {}
N 1520 -40 1620 -40 {}
N 1520 260 1620 260 {}
N 1720 -160 1750 -160 {}
N 1720 -190 1720 -220 {}
N 1720 200 1750 200 {}
N 1720 170 1720 140 {}
N 1720 -70 1690 -70 {}
N 1720 290 1690 290 {}
N 1720 30 1750 30 {}
N 1720 60 1720 90 {}
N 1900 30 1870 30 {}
N 1900 60 1900 90 {}
N 1720 390 1750 390 {}
N 1720 420 1720 450 {}
N 1900 390 1870 390 {}
N 1900 420 1900 450 {}
N 1720 -130 1720 -100 {}
N 1720 -40 1720 0 {}
N 1720 -20 1900 -20 {}
N 1900 -20 1900 0 {}
N 1720 230 1720 260 {}
N 1720 320 1720 360 {}
N 1720 340 1900 340 {}
N 1900 340 1900 360 {}
N 1620 -40 1620 -160 {}
N 1620 -160 1680 -160 {}
N 1620 -40 1620 30 {}
N 1620 30 1680 30 {}
N 1620 260 1620 200 {}
N 1620 200 1680 200 {}
N 1620 260 1620 390 {}
N 1620 390 1680 390 {}
N 1900 -20 2000 -20 {}
N 2000 -20 2000 290 {}
N 2000 290 2000 390 {}
N 2000 390 1940 390 {}
N 2000 290 1760 290 {}
N 1900 340 1960 340 {}
N 1960 340 1960 30 {}
N 1960 30 1960 -70 {}
N 1960 -70 1760 -70 {}
N 1960 30 1940 30 {}
N 2000 -20 2080 -20 {}
C {ipin.sym} 0 -1020 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -990 0 0 {name=p2 lab=inn}
C {ipin.sym} 180 -600 0 0 {name=p3 lab=sae}
C {opin.sym} 2080 -20 0 0 {name=p4 lab=q}
C {iopin.sym} 0 -960 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -930 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -660 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -660 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -720 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 350 -540 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 320 -480 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -750 0 0 {name=MPSA W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -660 0 0 {name=MPSB W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=MNSA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -540 0 0 {name=MNSB W=0.42 L=0.15 nf=1 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -660 0 0 {name=MPS W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -540 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 -660 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 780 -720 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 810 -540 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 780 -480 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -660 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -540 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -660 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 940 -720 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 970 -540 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 940 -480 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -750 0 0 {name=MPTA W=3.36 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -660 0 0 {name=MPTB W=3.36 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -540 0 0 {name=MNTA W=1.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -540 0 0 {name=MNTB W=1.0 L=0.15 nf=1 mult=1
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
C {lab_wire.sym} 710 -600 0 0 {name=l36 lab=son}
C {lab_wire.sym} 870 -600 0 0 {name=l37 lab=sonb}
C {lab_wire.sym} 1000 -600 0 0 {name=l38 lab=sond}
C {lab_wire.sym} 520 -705 0 0 {name=l39 lab=son1}
C {lab_wire.sym} 1140 -705 0 0 {name=l40 lab=tl1}
C {lab_wire.sym} 1290 -600 0 0 {name=l41 lab=tl}
C {lab_wire.sym} 1460 -600 0 0 {name=l42 lab=tlb}
C {lab_wire.sym} 1000 -890 0 0 {name=l43 lab=tld}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 10 3 1 {name=MSPP W=0.84 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 250 3 0 {name=MSNP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 320 3 1 {name=MSNN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 540 3 0 {name=MSPN W=0.84 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 190 130 0 0 {name=l44 lab=inp}
C {lab_pin.sym} 190 430 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 240 200 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 240 370 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 160 0 0 {name=CP W=2.1 L=2.1 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 430 0 0 {name=CN W=2.1 L=2.1 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 160 0 0 {name=CCP W=1.0 L=1.0 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 370 2 0 {name=CCN W=1.0 L=1.0 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 400 210 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 400 480 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 330 130 0 0 {name=l50 lab=vp}
C {lab_wire.sym} 330 400 0 0 {name=l51 lab=vn}
C {sky130_fd_pr/nfet_01v8.sym} 880 130 0 0 {name=MIP W=3.6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 130 0 1 {name=MIN W=3.6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 260 0 0 {name=MT W=1.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 40 0 1 {name=MLA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 40 0 0 {name=MLB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -100 0 1 {name=MPA W=2.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -100 0 0 {name=MPB W=2.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 1 {name=MR2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 60 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 1 {name=MR4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -100 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 900 -160 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1130 -100 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1100 -160 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 750 -100 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 720 -160 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1250 -100 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1280 -160 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 750 60 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1250 60 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 930 130 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1070 130 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 870 40 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1130 40 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1030 260 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1000 320 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 980 -40 0 0 {name=l70 lab=outa}
C {lab_wire.sym} 1020 -20 0 0 {name=l71 lab=outb}
C {lab_wire.sym} 900 85 0 0 {name=l72 lab=x}
C {lab_wire.sym} 1100 85 0 0 {name=l73 lab=y}
C {lab_wire.sym} 950 200 0 0 {name=l74 lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MPIA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=MNIA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPIB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MNIB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1550 -100 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 -160 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1550 200 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 140 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1550 20 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 80 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1550 320 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1520 380 0 1 {name=l82 lab=vss}
C {lab_wire.sym} 1570 -40 0 0 {name=l83 lab=r}
C {lab_wire.sym} 1570 260 0 0 {name=l84 lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=MPQ1 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -70 0 1 {name=MPQ2 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 30 0 0 {name=MNQ1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 30 0 1 {name=MNQ2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 290 0 1 {name=MPB2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 390 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 390 0 1 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1750 -160 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1720 -220 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1750 200 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1720 140 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1690 -70 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1690 290 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1750 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1720 90 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1870 30 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1900 90 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1750 390 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1720 450 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1870 390 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1900 450 0 0 {name=l98 lab=vss}
C {lab_wire.sym} 1720 -115 0 0 {name=l99 lab=q1}
C {lab_wire.sym} 1720 245 0 0 {name=l100 lab=qb1}
C {lab_wire.sym} 1930 340 0 0 {name=l101 lab=qb}
