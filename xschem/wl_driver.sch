v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver, one row, with its sleep clamps} 0 -520 0 0 0.5 0.5 {}
T {nr = NAND(sel, wlen_r), already the foot logically. 1 um each: it drives two inverters' gates.
Every pull-up source on vddp, every well on vdd, so a gated PMOS sees reverse body bias in sleep.} 300 -330 0 0 0.15 0.15 {}
T {rwl: 16 read gates (W0.5/L2, about 8 fF each) + 50 fF wire = about 190 fF;
6 um PMOS on vddp: 0.53 ns rise (10-90 %) at ss_cold, plus 1 to 2 % for the header.
MNRWL W 0.42 L 2, a slow fall: 4 to 6 ns (10-90 %) at tt. Each cell's x keeper (MR3)
then turns on slowly, and the read device's channel under a stored 1 empties slowly.
A W 3 pull-down took rwl down in 0.2 ns: the channel's charge lifted a stored 1 to
2.19 V at tt and the read bitline's last charge drove it to -0.2 V.} 880 -330 0 0 0.15 0.15 {}
T {rwl clamp 1 um on hold: holds rwl low in sleep
and while vddp comes back; VDS 0 when on} 1100 130 0 0 0.15 0.15 {}
T {r: second path to the foot keeps its large gate off rwl (2 um / 1 um).
r clamp 1 um on hold: the foot off and MPFOOT on in sleep} 700 470 0 0 0.15 0.15 {}
T {Foot rwlb: sinks 16 read currents (16 x 9 uA at ss_cold) with <= 20 mV, so <= 140 Ohm.
NMOS 16 um in 4 fingers: 9 mV at ss_cold with 16 ones; no device in series with it.
MPFOOT W 0.42 L 0.3, source on vdd: restores the foot in 2 to 6 ns (10-90 %) at tt,
slowly even with one cell on the line (the replica's row, a word with one 1).
At W 2 it raised the replica's foot in 0.15 ns and its stored 1 to 2.37 V.
It is the keeper that holds rwlb high in sleep.} 1500 390 0 0 0.15 0.15 {}
T {nw = NAND(sel, wlen_w), 1 um each, pull-ups on vddp} 600 980 0 0 0.15 0.15 {}
T {wwl: 32 access gates + 25 fF wire, about 45 fF; 4 um PMOS on vddp: 0.34 ns rise at ss_cold.
wwl clamp 1 um on hold: no write wordline while the write bitlines are unpowered} 880 830 0 0 0.15 0.15 {}
N 40 -210 360 -210 {}
N 120 -210 120 490 {}
N 360 -210 360 -60 {}
N 360 -60 380 -60 {}
N 360 -60 360 80 {}
N 360 80 460 80 {}
N 200 0 300 0 {}
N 300 0 300 -150 {}
N 300 -150 520 -150 {}
N 520 -150 520 -60 {}
N 520 -60 540 -60 {}
N 300 0 300 200 {}
N 300 200 460 200 {}
N 420 -30 420 0 {}
N 580 -30 580 0 {}
N 420 0 840 0 {}
N 500 0 500 50 {}
N 500 110 500 170 {}
N 420 -60 450 -60 {}
N 420 -90 420 -120 {}
N 580 -60 610 -60 {}
N 580 -90 580 -120 {}
N 500 80 530 80 {}
N 500 200 530 200 {}
N 500 230 500 260 {}
N 840 -60 840 390 {}
N 840 -60 880 -60 {}
N 840 60 880 60 {}
N 920 -60 950 -60 {}
N 920 -90 920 -120 {}
N 920 60 950 60 {}
N 920 90 920 120 {}
N 920 -30 920 30 {}
N 920 0 1200 0 {}
N 1140 60 1170 60 {}
N 1140 90 1140 120 {}
N 1140 0 1140 30 {}
N 840 270 880 270 {}
N 840 390 880 390 {}
N 920 270 950 270 {}
N 920 240 920 210 {}
N 920 390 950 390 {}
N 920 420 920 450 {}
N 920 300 920 360 {}
N 920 330 1240 330 {}
N 1140 390 1170 390 {}
N 1140 420 1140 450 {}
N 1140 330 1140 360 {}
N 1240 270 1240 390 {}
N 1240 270 1280 270 {}
N 1240 390 1280 390 {}
N 1320 270 1350 270 {}
N 1320 240 1320 210 {}
N 1320 390 1350 390 {}
N 1320 420 1320 450 {}
N 1320 300 1320 360 {}
N 1320 330 1440 330 {}
N 120 490 360 490 {}
N 360 490 360 640 {}
N 360 640 380 640 {}
N 360 640 360 780 {}
N 360 780 460 780 {}
N 200 700 300 700 {}
N 300 700 300 550 {}
N 300 550 520 550 {}
N 520 550 520 640 {}
N 520 640 540 640 {}
N 300 700 300 900 {}
N 300 900 460 900 {}
N 420 670 420 700 {}
N 580 670 580 700 {}
N 420 700 840 700 {}
N 500 700 500 750 {}
N 500 810 500 870 {}
N 420 640 450 640 {}
N 420 610 420 580 {}
N 580 640 610 640 {}
N 580 610 580 580 {}
N 500 780 530 780 {}
N 500 900 530 900 {}
N 500 930 500 960 {}
N 840 640 840 760 {}
N 840 640 880 640 {}
N 840 760 880 760 {}
N 920 640 950 640 {}
N 920 610 920 580 {}
N 920 760 950 760 {}
N 920 790 920 820 {}
N 920 670 920 730 {}
N 920 700 1200 700 {}
N 1140 760 1170 760 {}
N 1140 790 1140 820 {}
N 1140 700 1140 730 {}
C {ipin.sym} 40 -210 0 0 {name=p1 lab=sel}
C {ipin.sym} 200 0 0 0 {name=p2 lab=wlen_r}
C {ipin.sym} 200 700 0 0 {name=p3 lab=wlen_w}
C {opin.sym} 1200 0 0 0 {name=p4 lab=rwl}
C {opin.sym} 1440 330 0 0 {name=p5 lab=rwlb}
C {opin.sym} 1200 700 0 0 {name=p6 lab=wwl}
C {ipin.sym} 40 -420 0 0 {name=p7 lab=hold}
C {iopin.sym} 40 -390 0 0 {name=p8 lab=vddp}
C {iopin.sym} 40 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} 40 -330 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l2 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MPRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 580 -120 0 1 {name=l4 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=MNRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 80 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MPRWL W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 950 -60 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 920 -120 0 1 {name=l9 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MNRWL W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 950 60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 60 0 0 {name=MNCRWL W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 60 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1140 120 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1100 60 0 0 {name=l14 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 900 270 0 0 {name=MPR2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 950 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 210 0 1 {name=l16 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 900 390 0 0 {name=MNR2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 950 390 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 390 0 0 {name=MNCR W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 390 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1140 450 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1100 390 0 0 {name=l21 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 1300 270 0 0 {name=MPFOOT W=0.42 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 270 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1320 210 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 390 0 0 {name=MNFOOT W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 390 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MPWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 640 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 420 580 0 1 {name=l27 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=MPWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 640 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 580 580 0 1 {name=l29 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 480 780 0 0 {name=MNWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 780 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=MNWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 900 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 500 960 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MPWWL W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 950 640 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 580 0 1 {name=l34 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=MNWWL W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 950 760 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 820 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 760 0 0 {name=MNCWWL W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 760 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1140 820 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1100 760 0 0 {name=l39 lab=hold}
