v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense latch} 0 -720 0 0 0.5 0.5 {}
T {q = 1 when inp < inn. Both inputs are sampled alike: while sae is low, inp onto vp and inn onto vn.
sae high: the switches open, then the tail turns on; sae low: the tail turns off and the resets
restore x, y and cs before the switches close, so the input pair returns its charge to vp and vn.} 0 -680 0 0 0.2 0.2 {}
C {ipin.sym} 0 -580 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -540 0 0 {name=p3 lab=sae}
C {opin.sym} 0 -520 0 0 {name=p4 lab=q}
C {iopin.sym} 0 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -480 0 0 {name=p6 lab=vss}
T {phases: son (switches on) = nor(sae, tld); tl (tail and resets) = nor(saeb, sond).
sae rise: the switches open, then tl rises two gates later (ss_cold: son 0.23 ns, tl 0.72 ns after sae).
sae fall: tl falls first; son returns two inverters and a NOR later, once x, y and cs are reset.
The tl NOR drives the tail, four resets and the compensation capacitors.} 200 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -480 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -480 0 0 {name=l1 lab=sae}
C {lab_pin.sym} 280 -510 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 -480 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 280 -450 0 1 {name=l4 lab=saeb}
C {sky130_fd_pr/nfet_01v8.sym} 260 -360 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -360 0 0 {name=l5 lab=sae}
C {lab_pin.sym} 280 -390 0 1 {name=l6 lab=saeb}
C {lab_pin.sym} 280 -360 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 -330 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=MPSA W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l9 lab=sae}
C {lab_pin.sym} 420 -510 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -480 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -450 0 1 {name=l12 lab=son1}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=MPSB W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -360 0 0 {name=l13 lab=tld}
C {lab_pin.sym} 420 -390 0 1 {name=l14 lab=son1}
C {lab_pin.sym} 420 -360 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -330 0 1 {name=l16 lab=son}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=MNSA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l17 lab=sae}
C {lab_pin.sym} 420 -270 0 1 {name=l18 lab=son}
C {lab_pin.sym} 420 -240 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 -210 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -240 0 0 {name=MNSB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -240 0 0 {name=l21 lab=tld}
C {lab_pin.sym} 560 -270 0 1 {name=l22 lab=son}
C {lab_pin.sym} 560 -240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 560 -210 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -480 0 0 {name=MPS W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -480 0 0 {name=l25 lab=son}
C {lab_pin.sym} 700 -510 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 700 -480 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 700 -450 0 1 {name=l28 lab=sonb}
C {sky130_fd_pr/nfet_01v8.sym} 680 -360 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -360 0 0 {name=l29 lab=son}
C {lab_pin.sym} 700 -390 0 1 {name=l30 lab=sonb}
C {lab_pin.sym} 700 -360 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 700 -330 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -480 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -480 0 0 {name=l33 lab=sonb}
C {lab_pin.sym} 840 -510 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 840 -480 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 840 -450 0 1 {name=l36 lab=sond}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -360 0 0 {name=l37 lab=sonb}
C {lab_pin.sym} 840 -390 0 1 {name=l38 lab=sond}
C {lab_pin.sym} 840 -360 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 840 -330 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -480 0 0 {name=MPTA W=3.36 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -480 0 0 {name=l41 lab=saeb}
C {lab_pin.sym} 980 -510 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 980 -480 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 980 -450 0 1 {name=l44 lab=tl1}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=MPTB W=3.36 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -360 0 0 {name=l45 lab=sond}
C {lab_pin.sym} 980 -390 0 1 {name=l46 lab=tl1}
C {lab_pin.sym} 980 -360 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 980 -330 0 1 {name=l48 lab=tl}
C {sky130_fd_pr/nfet_01v8.sym} 960 -240 0 0 {name=MNTA W=1.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -240 0 0 {name=l49 lab=saeb}
C {lab_pin.sym} 980 -270 0 1 {name=l50 lab=tl}
C {lab_pin.sym} 980 -240 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 980 -210 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=MNTB W=1.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -240 0 0 {name=l53 lab=sond}
C {lab_pin.sym} 1120 -270 0 1 {name=l54 lab=tl}
C {lab_pin.sym} 1120 -240 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 -210 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -480 0 0 {name=MPL W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 0 {name=l57 lab=tl}
C {lab_pin.sym} 1260 -510 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1260 -480 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1260 -450 0 1 {name=l60 lab=tlb}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -360 0 0 {name=MNL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -360 0 0 {name=l61 lab=tl}
C {lab_pin.sym} 1260 -390 0 1 {name=l62 lab=tlb}
C {lab_pin.sym} 1260 -360 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1260 -330 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -480 0 0 {name=MPM W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -480 0 0 {name=l65 lab=tlb}
C {lab_pin.sym} 1400 -510 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1400 -480 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1400 -450 0 1 {name=l68 lab=tld}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -360 0 0 {name=MNM W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -360 0 0 {name=l69 lab=tlb}
C {lab_pin.sym} 1400 -390 0 1 {name=l70 lab=tld}
C {lab_pin.sym} 1400 -360 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1400 -330 0 1 {name=l72 lab=vss}
T {switches, matched on both inputs: the PMOS (lvt) passes the upper half of the supply,
the NMOS the lower; the PMOS well sits on its sampled node, so no body effect at 0.7 V
and no forward bias while on. 0.84 um keeps the charge they move small.} 1500 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -480 0 0 {name=MSPP W=0.84 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 -480 0 0 {name=l73 lab=sonb}
C {lab_pin.sym} 1580 -510 0 1 {name=l74 lab=inp}
C {lab_pin.sym} 1580 -480 0 1 {name=l75 lab=vp}
C {lab_pin.sym} 1580 -450 0 1 {name=l76 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -360 0 0 {name=MSNP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -360 0 0 {name=l77 lab=son}
C {lab_pin.sym} 1580 -390 0 1 {name=l78 lab=inp}
C {lab_pin.sym} 1580 -360 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1580 -330 0 1 {name=l80 lab=vp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -480 0 0 {name=MSPN W=0.84 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -480 0 0 {name=l81 lab=sonb}
C {lab_pin.sym} 1720 -510 0 1 {name=l82 lab=inn}
C {lab_pin.sym} 1720 -480 0 1 {name=l83 lab=vn}
C {lab_pin.sym} 1720 -450 0 1 {name=l84 lab=vn}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -360 0 0 {name=MSNN W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -360 0 0 {name=l85 lab=son}
C {lab_pin.sym} 1720 -390 0 1 {name=l86 lab=inn}
C {lab_pin.sym} 1720 -360 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1720 -330 0 1 {name=l88 lab=vn}
T {sample capacitors: 2.1 x 2.1 um MIM, about 10 fF each. With the gates they hold
both inputs while the pair turns on, so its charge moves vp and vn alike and reaches
neither vref nor the bitline. vref sees 21 to 25 fF a latch while sae is low.} 1900 -700 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -440 0 0 {name=CP W=2.1 L=2.1 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 1960 -470 0 1 {name=l89 lab=vp}
C {lab_pin.sym} 1960 -410 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -440 0 0 {name=CN W=2.1 L=2.1 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 2100 -470 0 1 {name=l91 lab=vn}
C {lab_pin.sym} 2100 -410 0 1 {name=l92 lab=vss}
T {compensation: 1 x 1 um MIM, about 2.6 fF, from each sampled node to tl. tl rising lifts
both gates while the pair draws its channel charge from them. Without it the gates
(2.4/0.5 pair) fell 93 mV at ss_cold, 0.8 V, to the threshold: no decision in 30 ns.} 2240 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -440 0 0 {name=CCP W=1.0 L=1.0 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 2300 -470 0 1 {name=l93 lab=vp}
C {lab_pin.sym} 2300 -410 0 1 {name=l94 lab=tl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -440 0 0 {name=CCN W=1.0 L=1.0 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 2440 -470 0 1 {name=l95 lab=vn}
C {lab_pin.sym} 2440 -410 0 1 {name=l96 lab=tl}
T {input pair: 3.6/0.5, sigma dVt of the pair 4.2 mV by the kit mismatch model
(with its geometry factor); it reaches the input at 0.95} 0 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 100 0 0 {name=MIP W=3.6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 100 0 0 {name=l97 lab=vp}
C {lab_pin.sym} 80 70 0 1 {name=l98 lab=x}
C {lab_pin.sym} 80 100 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 80 130 0 1 {name=l100 lab=cs}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MIN W=3.6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l101 lab=vn}
C {lab_pin.sym} 280 70 0 1 {name=l102 lab=y}
C {lab_pin.sym} 280 100 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 130 0 1 {name=l104 lab=cs}
T {tail: 1/0.5; a 4/0.15 tail did not lower the offset (four samples)
and was slower at ss_cold, 1.3 V (6.1 against 5.3 ns)} 0 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 260 0 0 {name=MT W=1.0 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 260 0 0 {name=l105 lab=tl}
C {lab_pin.sym} 180 230 0 1 {name=l106 lab=cs}
C {lab_pin.sym} 180 260 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 180 290 0 1 {name=l108 lab=vss}
T {cross-coupled NMOS 3/0.5: a 10 mV shift on one gate moved the trip point 6.5 mV
(1.5/0.3, tt), so it needs nearly the pair area: 4.7 mV x 0.65 = 3.1 mV.
PMOS 2/0.15, short for speed: the same shift on a 1.5/0.3 PMOS moved it under 1 mV.} 400 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MLA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l109 lab=outb}
C {lab_pin.sym} 480 70 0 1 {name=l110 lab=outa}
C {lab_pin.sym} 480 100 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 480 130 0 1 {name=l112 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 660 100 0 0 {name=MLB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 100 0 0 {name=l113 lab=outa}
C {lab_pin.sym} 680 70 0 1 {name=l114 lab=outb}
C {lab_pin.sym} 680 100 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 680 130 0 1 {name=l116 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 460 -20 0 0 {name=MPA W=2.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -20 0 0 {name=l117 lab=outb}
C {lab_pin.sym} 480 -50 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 480 -20 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 480 10 0 1 {name=l120 lab=outa}
C {sky130_fd_pr/pfet_01v8.sym} 660 -20 0 0 {name=MPB W=2.0 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -20 0 0 {name=l121 lab=outa}
C {lab_pin.sym} 680 -50 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 680 -20 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 680 10 0 1 {name=l124 lab=outb}
T {resets: minimum size; they restore outa, outb, x and y to VDD} 800 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 20 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 20 0 0 {name=l125 lab=tl}
C {lab_pin.sym} 880 -10 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 880 20 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 880 50 0 1 {name=l128 lab=outa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 20 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 20 0 0 {name=l129 lab=tl}
C {lab_pin.sym} 1020 -10 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1020 20 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1020 50 0 1 {name=l132 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 1140 20 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 20 0 0 {name=l133 lab=tl}
C {lab_pin.sym} 1160 -10 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1160 20 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1160 50 0 1 {name=l136 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 1280 20 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 20 0 0 {name=l137 lab=tl}
C {lab_pin.sym} 1300 -10 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1300 20 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1300 50 0 1 {name=l140 lab=y}
T {skewed inverters: strong NMOS, weak PMOS, so the common dip of outa and
outb early in a decision does not reach the SR latch} 0 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 440 0 0 {name=MPIA W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 440 0 0 {name=l141 lab=outa}
C {lab_pin.sym} 80 410 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 80 440 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 80 470 0 1 {name=l144 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 60 560 0 0 {name=MNIA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 560 0 0 {name=l145 lab=outa}
C {lab_pin.sym} 80 530 0 1 {name=l146 lab=r}
C {lab_pin.sym} 80 560 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 80 590 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MPIB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l149 lab=outb}
C {lab_pin.sym} 280 410 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 280 440 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 280 470 0 1 {name=l152 lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 260 560 0 0 {name=MNIB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 560 0 0 {name=l153 lab=outb}
C {lab_pin.sym} 280 530 0 1 {name=l154 lab=set}
C {lab_pin.sym} 280 560 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 280 590 0 1 {name=l156 lab=vss}
T {NOR SR latch: q = nor(r, qb), qb = nor(set, q); both inputs low while sae is low,
so q holds through the reset. Sized to drive buf_2 and 20 fF of wire.} 400 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 440 0 0 {name=MPQ1 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 440 0 0 {name=l157 lab=r}
C {lab_pin.sym} 480 410 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 480 440 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 480 470 0 1 {name=l160 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} 460 560 0 0 {name=MPQ2 W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 560 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 480 530 0 1 {name=l162 lab=q1}
C {lab_pin.sym} 480 560 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 480 590 0 1 {name=l164 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 460 680 0 0 {name=MNQ1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 680 0 0 {name=l165 lab=r}
C {lab_pin.sym} 480 650 0 1 {name=l166 lab=q}
C {lab_pin.sym} 480 680 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 480 710 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=MNQ2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 680 0 0 {name=l169 lab=qb}
C {lab_pin.sym} 620 650 0 1 {name=l170 lab=q}
C {lab_pin.sym} 620 680 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 620 710 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 440 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 440 0 0 {name=l173 lab=set}
C {lab_pin.sym} 780 410 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 780 440 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 780 470 0 1 {name=l176 lab=qb1}
C {sky130_fd_pr/pfet_01v8.sym} 760 560 0 0 {name=MPB2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 560 0 0 {name=l177 lab=q}
C {lab_pin.sym} 780 530 0 1 {name=l178 lab=qb1}
C {lab_pin.sym} 780 560 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 780 590 0 1 {name=l180 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 760 680 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 680 0 0 {name=l181 lab=set}
C {lab_pin.sym} 780 650 0 1 {name=l182 lab=qb}
C {lab_pin.sym} 780 680 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 780 710 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 680 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 680 0 0 {name=l185 lab=q}
C {lab_pin.sym} 920 650 0 1 {name=l186 lab=qb}
C {lab_pin.sym} 920 680 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 920 710 0 1 {name=l188 lab=vss}
