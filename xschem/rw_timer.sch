v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read and write timer} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=acc}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=rd}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=wr}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=wl_dummy}
C {opin.sym} 0 -180 0 0 {name=p5 lab=pchb}
C {opin.sym} 0 -160 0 0 {name=p6 lab=wlen_r}
C {opin.sym} 0 -140 0 0 {name=p7 lab=wlen_w}
C {opin.sym} 0 -120 0 0 {name=p8 lab=sae}
C {opin.sym} 0 -100 0 0 {name=p9 lab=wen}
C {iopin.sym} 0 -80 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 -60 0 0 {name=p11 lab=vss}
T {t_dec: four long-L inverters, acc to acc_dly. Plain CMOS like the decoder gates, so it slows with them;
L 1.15: t_dec 2.5 ns at tt, 6.2 ns at ss_cold, so acc to wordline is 7.2 ns there (limit 8).
Only the rising edge matters: en = acc & acc_dly falls with acc.} 0 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPDEC1 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=acc}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MNDEC1 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l5 lab=acc}
C {lab_pin.sym} 220 110 0 1 {name=l6 lab=d1}
C {lab_pin.sym} 220 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPDEC2 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNDEC2 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 420 110 0 1 {name=l14 lab=d2}
C {lab_pin.sym} 420 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPDEC3 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l20 lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MNDEC3 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 140 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 620 110 0 1 {name=l22 lab=d3}
C {lab_pin.sym} 620 140 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPDEC4 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=d3}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l28 lab=acc_dly}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MNDEC4 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 140 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 820 110 0 1 {name=l30 lab=acc_dly}
C {lab_pin.sym} 820 140 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l32 lab=vss}
T {enable and the wordline enables: they fall first, two gates after acc falls} 1000 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l33 lab=acc}
C {lab_pin.sym} 1120 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l36 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l37 lab=acc_dly}
C {lab_pin.sym} 1320 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l40 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=MNENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 140 0 0 {name=l41 lab=acc}
C {lab_pin.sym} 1120 110 0 1 {name=l42 lab=enb}
C {lab_pin.sym} 1120 140 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 170 0 1 {name=l44 lab=enmid}
C {sky130_fd_pr/nfet_01v8.sym} 1300 140 0 0 {name=MNENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 140 0 0 {name=l45 lab=acc_dly}
C {lab_pin.sym} 1320 110 0 1 {name=l46 lab=enmid}
C {lab_pin.sym} 1320 140 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 170 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPEN W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1520 -30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l52 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=MNEN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 140 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1520 110 0 1 {name=l54 lab=en}
C {lab_pin.sym} 1520 140 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 170 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPWLRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1720 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l60 lab=wlen_r_b}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPWLRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l61 lab=rd}
C {lab_pin.sym} 1920 -30 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l64 lab=wlen_r_b}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=MNWLRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 140 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1720 110 0 1 {name=l66 lab=wlen_r_b}
C {lab_pin.sym} 1720 140 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1720 170 0 1 {name=l68 lab=wlrmid}
C {sky130_fd_pr/nfet_01v8.sym} 1900 140 0 0 {name=MNWLRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 140 0 0 {name=l69 lab=rd}
C {lab_pin.sym} 1920 110 0 1 {name=l70 lab=wlrmid}
C {lab_pin.sym} 1920 140 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1920 170 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPWLR W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l73 lab=wlen_r_b}
C {lab_pin.sym} 2120 -30 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l76 lab=wlen_r}
C {sky130_fd_pr/nfet_01v8.sym} 2100 140 0 0 {name=MNWLR W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 140 0 0 {name=l77 lab=wlen_r_b}
C {lab_pin.sym} 2120 110 0 1 {name=l78 lab=wlen_r}
C {lab_pin.sym} 2120 140 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 170 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPWLWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l81 lab=en}
C {lab_pin.sym} 2320 -30 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l84 lab=wlen_w_b}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPWLWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l85 lab=wr}
C {lab_pin.sym} 2520 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2520 0 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l88 lab=wlen_w_b}
C {sky130_fd_pr/nfet_01v8.sym} 2300 140 0 0 {name=MNWLWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 140 0 0 {name=l89 lab=en}
C {lab_pin.sym} 2320 110 0 1 {name=l90 lab=wlen_w_b}
C {lab_pin.sym} 2320 140 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2320 170 0 1 {name=l92 lab=wlwmid}
C {sky130_fd_pr/nfet_01v8.sym} 2500 140 0 0 {name=MNWLWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 140 0 0 {name=l93 lab=wr}
C {lab_pin.sym} 2520 110 0 1 {name=l94 lab=wlwmid}
C {lab_pin.sym} 2520 140 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2520 170 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MPWLW W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l97 lab=wlen_w_b}
C {lab_pin.sym} 2720 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2720 30 0 1 {name=l100 lab=wlen_w}
C {sky130_fd_pr/nfet_01v8.sym} 2700 140 0 0 {name=MNWLW W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 140 0 0 {name=l101 lab=wlen_w_b}
C {lab_pin.sym} 2720 110 0 1 {name=l102 lab=wlen_w}
C {lab_pin.sym} 2720 140 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2720 170 0 1 {name=l104 lab=vss}
T {wl_dummy sensed and held: the long-L middle stage (L 1) keeps wld on for a margin
after the dummy wordline has fallen: pchb falls 0.53 to 1.1 ns after the row, wen 0.90 to 1.75 ns after wwl.} 0 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPWLD1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l105 lab=wl_dummy}
C {lab_pin.sym} 220 270 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l108 lab=wldb}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MNWLD1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 440 0 0 {name=l109 lab=wl_dummy}
C {lab_pin.sym} 220 410 0 1 {name=l110 lab=wldb}
C {lab_pin.sym} 220 440 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 220 470 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPWLD2 W=0.84 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l113 lab=wldb}
C {lab_pin.sym} 420 270 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l116 lab=wld}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MNWLD2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=l117 lab=wldb}
C {lab_pin.sym} 420 410 0 1 {name=l118 lab=wld}
C {lab_pin.sym} 420 440 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 470 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPWLD3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l121 lab=wld}
C {lab_pin.sym} 620 270 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 620 330 0 1 {name=l124 lab=wldb_late}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MNWLD3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 440 0 0 {name=l125 lab=wld}
C {lab_pin.sym} 620 410 0 1 {name=l126 lab=wldb_late}
C {lab_pin.sym} 620 440 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 620 470 0 1 {name=l128 lab=vss}
T {pchb = acc | wld: off at once on acc, on again only after the dummy wordline has fallen.
Output stage drives 17 precharge gates and 25 fF of wire.} 800 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPPCA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l129 lab=acc}
C {lab_pin.sym} 920 270 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l132 lab=pcmid}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MPPCB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l133 lab=wld}
C {lab_pin.sym} 1120 270 0 1 {name=l134 lab=pcmid}
C {lab_pin.sym} 1120 300 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1120 330 0 1 {name=l136 lab=pchb_b}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MNPCA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 440 0 0 {name=l137 lab=acc}
C {lab_pin.sym} 920 410 0 1 {name=l138 lab=pchb_b}
C {lab_pin.sym} 920 440 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 920 470 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=MNPCB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 440 0 0 {name=l141 lab=wld}
C {lab_pin.sym} 1120 410 0 1 {name=l142 lab=pchb_b}
C {lab_pin.sym} 1120 440 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1120 470 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MPPC W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l145 lab=pchb_b}
C {lab_pin.sym} 1320 270 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1320 330 0 1 {name=l148 lab=pchb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MNPC W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l149 lab=pchb_b}
C {lab_pin.sym} 1320 410 0 1 {name=l150 lab=pchb}
C {lab_pin.sym} 1320 440 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1320 470 0 1 {name=l152 lab=vss}
T {wen = wr & (en | wld): on with the wordline enable, off after the dummy wordline has fallen} 1500 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPHOLDA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 1620 270 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l156 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPHOLDB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l157 lab=wldb_late}
C {lab_pin.sym} 1820 270 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1820 300 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1820 330 0 1 {name=l160 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MNHOLDA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 440 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 1620 410 0 1 {name=l162 lab=hold}
C {lab_pin.sym} 1620 440 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1620 470 0 1 {name=l164 lab=holdmid}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MNHOLDB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 440 0 0 {name=l165 lab=wldb_late}
C {lab_pin.sym} 1820 410 0 1 {name=l166 lab=holdmid}
C {lab_pin.sym} 1820 440 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 470 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPWENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l169 lab=wr}
C {lab_pin.sym} 2020 270 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2020 330 0 1 {name=l172 lab=wen_b}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MPWENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 300 0 0 {name=l173 lab=hold}
C {lab_pin.sym} 2220 270 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 2220 300 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2220 330 0 1 {name=l176 lab=wen_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 440 0 0 {name=MNWENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 440 0 0 {name=l177 lab=wr}
C {lab_pin.sym} 2020 410 0 1 {name=l178 lab=wen_b}
C {lab_pin.sym} 2020 440 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2020 470 0 1 {name=l180 lab=wenmid}
C {sky130_fd_pr/nfet_01v8.sym} 2200 440 0 0 {name=MNWENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 440 0 0 {name=l181 lab=hold}
C {lab_pin.sym} 2220 410 0 1 {name=l182 lab=wenmid}
C {lab_pin.sym} 2220 440 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2220 470 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPWEN W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l185 lab=wen_b}
C {lab_pin.sym} 2420 270 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 2420 300 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2420 330 0 1 {name=l188 lab=wen}
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=MNWEN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 440 0 0 {name=l189 lab=wen_b}
C {lab_pin.sym} 2420 410 0 1 {name=l190 lab=wen}
C {lab_pin.sym} 2420 440 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2420 470 0 1 {name=l192 lab=vss}
T {t_s: a replica read stack (two W0.5/L2 NMOS, as in the cell) discharges sdel from VDD when wl_dummy rises,
so t_s slows with the NMOS as the read current does. sdel is precharged while wl_dummy is low.} 0 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l193 lab=wl_dummy}
C {lab_pin.sym} 220 570 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l196 lab=sdel}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNS1 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l197 lab=wl_dummy}
C {lab_pin.sym} 420 570 0 1 {name=l198 lab=sdel}
C {lab_pin.sym} 420 600 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l200 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 400 740 0 0 {name=MNS2 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 740 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 420 710 0 1 {name=l202 lab=s1}
C {lab_pin.sym} 420 740 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 420 770 0 1 {name=l204 lab=vss}
T {t_s setting: MOS load on sdel, W 1.25 x L 1. Wider W = longer t_s = more RBL swing.
With the keeper and the faster sae path: swing at the sense instant 624, 526, 617, 444 and 643 mV at tt,
ss_cold, sf_cold, fs_cold and ff_hot (margin bench, schematic, no mismatch), inside the 400 to 656 mV window
at 1.4 V (notes/sense_instant_tracking.md). Retune this one device after any change to the dummy row.} 600 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MCS W=1.25 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 600 0 0 {name=l205 lab=sdel}
C {lab_pin.sym} 720 570 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 720 630 0 1 {name=l208 lab=vss}
T {detector: PMOS W 2 over NMOS W 1 raises the trip point, and the sae gate (W 2) and driver (W 6 / 2, for
17 latches and 16 fF) are sized up, so that less of the sense delay is gate delay, which grows with a slow
PMOS while the read current grows with a fast NMOS (sf_cold against fs_cold)} 900 530 0 0 0.15 0.15 {}
T {keeper: an always-on long PMOS (W 0.42 L 2) against the replica stack. A strong PMOS slows the
discharge of sdel and lengthens t_s where the bitline's slew is smallest (fs), a weak one shortens it
where the slew is largest (sf): the swing's spread between fs_cold and sf_cold falls from 1.52 to 1.43.
It draws current only while wl_dummy is high.} 0 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPSDET W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l209 lab=sdel}
C {lab_pin.sym} 920 570 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l212 lab=sdet}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=MNSDET W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 740 0 0 {name=l213 lab=sdel}
C {lab_pin.sym} 920 710 0 1 {name=l214 lab=sdet}
C {lab_pin.sym} 920 740 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 920 770 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MPSAEA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l217 lab=rd}
C {lab_pin.sym} 1120 570 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1120 600 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1120 630 0 1 {name=l220 lab=sae_b}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPSAEB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l221 lab=sdet}
C {lab_pin.sym} 1320 570 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1320 630 0 1 {name=l224 lab=sae_b}
C {sky130_fd_pr/nfet_01v8.sym} 1100 740 0 0 {name=MNSAEA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 740 0 0 {name=l225 lab=rd}
C {lab_pin.sym} 1120 710 0 1 {name=l226 lab=sae_b}
C {lab_pin.sym} 1120 740 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1120 770 0 1 {name=l228 lab=saemid}
C {sky130_fd_pr/nfet_01v8.sym} 1300 740 0 0 {name=MNSAEB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 740 0 0 {name=l229 lab=sdet}
C {lab_pin.sym} 1320 710 0 1 {name=l230 lab=saemid}
C {lab_pin.sym} 1320 740 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1320 770 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPSAE W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l233 lab=sae_b}
C {lab_pin.sym} 1520 570 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l236 lab=sae}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=MNSAE W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 740 0 0 {name=l237 lab=sae_b}
C {lab_pin.sym} 1520 710 0 1 {name=l238 lab=sae}
C {lab_pin.sym} 1520 740 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1520 770 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPK W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=lk1 lab=vss}
C {lab_pin.sym} 220 770 0 1 {name=lk2 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=lk3 lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=lk4 lab=sdel}
