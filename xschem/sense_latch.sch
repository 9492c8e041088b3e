v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense latch} 0 -680 0 0 0.5 0.5 {}
T {q = 1 when inp < inn. Both inputs are sampled alike: while son is high, inp onto vp and inn onto vn.
son low: the switches open, then tl turns the tail on; tl low: the tail turns off and the resets
restore x, y and cs before the switches close, so the input pair returns its charge to vp and vn.} 0 -630 0 0 0.2 0.2 {}
T {son, sonb and tl come from sense_timer, shared by every latch on vref, so all
switches open on the same edges: sae rise opens the switches, then tl starts the tail;
sae fall stops the tail, and the switches close once x, y and cs are reset.
A latch of its own timing opened its switches a few ps off its neighbours' and took
part of their kick on vref as offset (notes/sense_latch_shared_timing.md).} 300 -530 0 0 0.15 0.15 {}
T {switches, matched on both inputs: the PMOS (lvt) passes the upper half of the supply,
the NMOS (lvt) the lower; the PMOS well sits on its sampled node, so no body effect at 0.7 V
and no forward bias while on. PMOS 0.42/0.35, the least lvt device: with 0.84 um the
17 latches kicked vref twice as far as their bitlines and offset followed it. NMOS lvt:
a standard one at 0.75 V left vp 50 mV off its line 3 ns after a read at sf_cold.} 120 -160 0 0 0.15 0.15 {}
T {sample capacitors: 2.1 x 2.1 um MIM, about 10 fF each. With the gates they hold
both inputs while the pair turns on, so its charge moves vp and vn alike and reaches
neither vref nor the bitline. vref sees 21 to 25 fF a latch while sae is low.} 320 540 0 0 0.15 0.15 {}
T {compensation: 1 x 1 um MIM, about 2.8 fF, from each sampled node to tlc, tl two
inverters late. tlc rising lifts both gates while the pair draws its channel charge from them.
Without it the gates fell 93 mV at ss_cold, 0.8 V, and did not decide in 30 ns; on tl itself
they rose 0.19 V before the pair drew, to 1.99 V at a 1.8 V input, past the models' 1.95 V.} 320 620 0 0 0.15 0.15 {}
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
T {NOR SR latch: q = nor(r, qb), qb = nor(set, q); both inputs low while tl is low,
so q holds through the reset. Sized to drive buf_2 and 20 fF of wire.} 1660 -290 0 0 0.15 0.15 {}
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
N 690 -440 690 -250 {}
N 690 -250 60 -250 {}
N 60 -250 60 285 {}
N 60 285 240 285 {}
N 840 -440 840 -230 {}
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
N 1320 -440 1320 -200 {}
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
N 560 265 500 265 {}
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
C {ipin.sym} 0 -540 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -510 0 0 {name=p2 lab=inn}
C {ipin.sym} 690 -440 0 0 {name=p3 lab=son}
C {ipin.sym} 840 -440 0 0 {name=p7 lab=sonb}
C {ipin.sym} 1320 -440 0 0 {name=p8 lab=tl}
C {ipin.sym} 500 265 0 0 {name=p9 lab=tlc}
C {opin.sym} 2080 -20 0 0 {name=p4 lab=q}
C {iopin.sym} 0 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -450 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 10 3 1 {name=MSPP W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 250 3 0 {name=MSNP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 320 3 1 {name=MSNN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 540 3 0 {name=MSPN W=0.42 L=0.35 nf=1 mult=1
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
