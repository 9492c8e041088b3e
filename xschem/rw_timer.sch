v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read and write timer} 0 -560 0 0 0.5 0.5 {}
T {t_dec: four long-L inverters, acc to acc_dly. Plain CMOS like the decoder gates, so it slows with them;
L 1.15: t_dec 2.5 ns at tt, 6.2 ns at ss_cold, so acc to wordline is 7.2 ns there (limit 8).
Only the rising edge matters: en = acc & acc_dly falls with acc.} 140 -230 0 0 0.15 0.15 {}
T {enable and the wordline enables: they fall first, two gates after acc falls} 990 -240 0 0 0.15 0.15 {}
T {wl_dummy sensed and held: the long-L middle stage (L 1) keeps wld on for a margin
after the dummy wordline has fallen. A read's wordlines close at sae, so its precharge waits for acc:
pchb falls 33 to 40 ns after the row; after a write wen falls 6.6 to 11.6 ns after wwl, as the dummy
wordline falls slowly (wl_driver's MNRWL) (timer_order at tt, ss_cold and fs_cold).} 140 820 0 0 0.15 0.15 {}
T {wen = wr & (en | wld): on with the wordline enable, off after the dummy wordline has fallen} 780 735 0 0 0.15 0.15 {}
T {pchb = acc | wld: off at once on acc, on again only after the dummy wordline has fallen.
Output stage drives 17 precharge gates and 25 fF of wire.} 780 1285 0 0 0.15 0.15 {}
T {t_s: a replica read stack (two W0.5/L2 NMOS,
as in the cell) discharges sdel from VDD when wl_dummy rises,
so t_s slows with the NMOS as the read current does.
sdel is precharged while wl_dummy is low, from kp. MPKA (gate sae) and MPKB
(gate acc), W 1 each, feed kp: once sae has risen and while acc is high neither
conducts, so sdel and sae hold after the read wordline and the dummy wordline
have closed at sae; acc's fall lets sdel recharge and ends sae.
With acc held low (a bench driving wl_dummy alone) MPKB keeps kp at VDD.} 140 1620 0 0 0.15 0.15 {}
T {keeper: an always-on long PMOS (W 0.42 L 2) against
the replica stack. A strong PMOS slows the discharge of sdel
and lengthens t_s where the bitline's slew is smallest (fs),
a weak one shortens it where the slew is largest (sf):
the swing's spread between fs_cold and sf_cold falls
from 1.52 to 1.43. It draws current only while wl_dummy is high.
It takes kp too, so it stops once sae has risen.} 140 2290 0 0 0.15 0.15 {}
T {t_s setting: MOS load on sdel, W 1.25 x L 1.
Wider W = longer t_s = more RBL swing.
With the keeper and the faster sae path: swing at the sense instant
624, 526, 617, 444 and 643 mV at tt, ss_cold, sf_cold, fs_cold and ff_hot
(margin bench, schematic, no mismatch), inside the 400 to 656 mV window
at 1.4 V (notes/sense_instant_tracking.md).
Retune this one device after any change to the dummy row.} 700 2170 0 0 0.15 0.15 {}
T {detector: PMOS W 2 over NMOS W 1 raises the trip point, and the sae gate (W 2) and driver (W 6 / 2, for
17 latches and 16 fF) are sized up, so that less of the sense delay is gate delay, which grows with a slow
PMOS while the read current grows with a fast NMOS (sf_cold against fs_cold)} 960 1780 0 0 0.15 0.15 {}
T {wlen_r = NOR(wlen_r_b, sae): the read wordline enable ends a few gates
after sae, so the read bitlines stop near their sensed level instead of
discharging to 0 V, and the stored 1 of a read cell is never left at a
0 V read port while its wordline falls (the read port's coupling drove it
to 2.2 V). The latches have sampled at sae, and sae holds until acc falls.
MPWLR and MPWLRS in series, W 4 each: the rising edge of the W 2 inverter.} 1990 -330 0 0 0.15 0.15 {}
N 40 0 100 0 {}
N 100 0 180 0 {}
N 100 0 100 -260 {}
N 100 -260 960 -260 {}
N 960 -260 960 -60 {}
N 220 -60 250 -60 {}
N 220 -90 220 -120 {}
N 220 60 250 60 {}
N 220 90 220 120 {}
N 180 -60 180 60 {}
N 220 -30 220 30 {}
N 420 -60 450 -60 {}
N 420 -90 420 -120 {}
N 420 60 450 60 {}
N 420 90 420 120 {}
N 380 -60 380 60 {}
N 420 -30 420 30 {}
N 220 0 380 0 {}
N 620 -60 650 -60 {}
N 620 -90 620 -120 {}
N 620 60 650 60 {}
N 620 90 620 120 {}
N 580 -60 580 60 {}
N 620 -30 620 30 {}
N 420 0 580 0 {}
N 820 -60 850 -60 {}
N 820 -90 820 -120 {}
N 820 60 850 60 {}
N 820 90 820 120 {}
N 780 -60 780 60 {}
N 820 -30 820 30 {}
N 620 0 780 0 {}
N 1020 -60 1050 -60 {}
N 1020 -90 1020 -120 {}
N 1180 -60 1210 -60 {}
N 1180 -90 1180 -120 {}
N 1100 80 1130 80 {}
N 1100 200 1130 200 {}
N 1100 230 1100 260 {}
N 1020 -30 1020 0 {}
N 1180 -30 1180 0 {}
N 1020 0 1180 0 {}
N 1100 50 1100 0 {}
N 1100 110 1100 170 {}
N 960 -60 960 80 {}
N 960 -60 980 -60 {}
N 960 80 1060 80 {}
N 920 -150 920 200 {}
N 920 -150 1120 -150 {}
N 1120 -150 1120 -60 {}
N 1120 -60 1140 -60 {}
N 920 200 1060 200 {}
N 820 0 920 0 {}
N 1360 -60 1390 -60 {}
N 1360 -90 1360 -120 {}
N 1360 60 1390 60 {}
N 1360 90 1360 120 {}
N 1320 -60 1320 60 {}
N 1360 -30 1360 30 {}
N 1180 0 1250 0 {}
N 1250 0 1320 0 {}
N 1620 -60 1650 -60 {}
N 1620 -90 1620 -120 {}
N 1780 -60 1810 -60 {}
N 1780 -90 1780 -120 {}
N 1700 80 1730 80 {}
N 1700 200 1730 200 {}
N 1700 230 1700 260 {}
N 1620 -30 1620 0 {}
N 1780 -30 1780 0 {}
N 1620 0 1780 0 {}
N 1700 50 1700 0 {}
N 1700 110 1700 170 {}
N 1560 -60 1560 80 {}
N 1560 -60 1580 -60 {}
N 1560 80 1660 80 {}
N 1520 -150 1520 200 {}
N 1520 -150 1720 -150 {}
N 1720 -150 1720 -60 {}
N 1720 -60 1740 -60 {}
N 1520 200 1660 200 {}
N 1360 0 1400 0 {}
N 1400 0 1560 0 {}
N 1470 -150 1520 -150 {}
N 1940 -60 1970 -60 {}
N 1940 -90 1940 -150 {}
N 1940 60 1970 60 {}
N 1940 90 1940 120 {}
N 1900 -60 1900 60 {}
N 1940 -30 1940 30 {}
N 1780 0 1900 0 {}
N 1940 0 2140 0 {}
N 2140 0 2180 0 {}
N 1620 460 1650 460 {}
N 1620 430 1620 400 {}
N 1780 460 1810 460 {}
N 1780 430 1780 400 {}
N 1700 600 1730 600 {}
N 1700 720 1730 720 {}
N 1700 750 1700 780 {}
N 1620 490 1620 520 {}
N 1780 490 1780 520 {}
N 1620 520 1780 520 {}
N 1700 570 1700 520 {}
N 1700 630 1700 690 {}
N 1560 460 1560 600 {}
N 1560 460 1580 460 {}
N 1560 600 1660 600 {}
N 1520 370 1520 720 {}
N 1520 370 1720 370 {}
N 1720 370 1720 460 {}
N 1720 460 1740 460 {}
N 1520 720 1660 720 {}
N 1400 0 1400 520 {}
N 1400 520 1560 520 {}
N 1470 370 1520 370 {}
N 1940 460 1970 460 {}
N 1940 430 1940 400 {}
N 1940 580 1970 580 {}
N 1940 610 1940 640 {}
N 1900 460 1900 580 {}
N 1940 490 1940 550 {}
N 1780 520 1900 520 {}
N 1940 520 2040 520 {}
N 40 1000 100 1000 {}
N 100 1000 180 1000 {}
N 220 940 250 940 {}
N 220 910 220 880 {}
N 220 1060 250 1060 {}
N 220 1090 220 1120 {}
N 180 940 180 1060 {}
N 220 970 220 1030 {}
N 420 940 450 940 {}
N 420 910 420 880 {}
N 420 1060 450 1060 {}
N 420 1090 420 1120 {}
N 380 940 380 1060 {}
N 420 970 420 1030 {}
N 220 1000 380 1000 {}
N 620 940 650 940 {}
N 620 910 620 880 {}
N 620 1060 650 1060 {}
N 620 1090 620 1120 {}
N 580 940 580 1060 {}
N 620 970 620 1030 {}
N 420 1000 500 1000 {}
N 500 1000 580 1000 {}
N 820 940 850 940 {}
N 820 910 820 880 {}
N 980 940 1010 940 {}
N 980 910 980 880 {}
N 900 1080 930 1080 {}
N 900 1200 930 1200 {}
N 900 1230 900 1260 {}
N 820 970 820 1000 {}
N 980 970 980 1000 {}
N 820 1000 980 1000 {}
N 900 1050 900 1000 {}
N 900 1110 900 1170 {}
N 760 940 760 1080 {}
N 760 940 780 940 {}
N 760 1080 860 1080 {}
N 720 850 720 1200 {}
N 720 850 920 850 {}
N 920 850 920 940 {}
N 920 940 940 940 {}
N 720 1200 860 1200 {}
N 620 1000 720 1000 {}
N 1250 0 1250 700 {}
N 1250 700 760 700 {}
N 760 700 760 940 {}
N 1180 940 1210 940 {}
N 1180 910 1180 880 {}
N 1340 940 1370 940 {}
N 1340 910 1340 880 {}
N 1260 1080 1290 1080 {}
N 1260 1200 1290 1200 {}
N 1260 1230 1260 1260 {}
N 1180 970 1180 1000 {}
N 1340 970 1340 1000 {}
N 1180 1000 1340 1000 {}
N 1260 1050 1260 1000 {}
N 1260 1110 1260 1170 {}
N 1120 940 1120 1080 {}
N 1120 940 1140 940 {}
N 1120 1080 1220 1080 {}
N 1080 850 1080 1200 {}
N 1080 850 1280 850 {}
N 1280 850 1280 940 {}
N 1280 940 1300 940 {}
N 1080 1200 1220 1200 {}
N 980 1000 1080 1000 {}
N 1120 940 1120 820 {}
N 1500 940 1530 940 {}
N 1500 910 1500 880 {}
N 1500 1060 1530 1060 {}
N 1500 1090 1500 1120 {}
N 1460 940 1460 1060 {}
N 1500 970 1500 1030 {}
N 1340 1000 1460 1000 {}
N 1500 1000 1600 1000 {}
N 680 1280 710 1280 {}
N 680 1250 680 1220 {}
N 680 1400 710 1400 {}
N 600 1540 630 1540 {}
N 600 1570 600 1600 {}
N 760 1540 790 1540 {}
N 760 1570 760 1600 {}
N 680 1310 680 1370 {}
N 680 1430 680 1480 {}
N 600 1510 600 1480 {}
N 760 1510 760 1480 {}
N 600 1480 760 1480 {}
N 540 1280 540 1540 {}
N 540 1280 640 1280 {}
N 540 1540 560 1540 {}
N 500 1400 500 1650 {}
N 500 1400 640 1400 {}
N 500 1650 700 1650 {}
N 700 1650 700 1540 {}
N 700 1540 720 1540 {}
N 500 1000 500 1400 {}
N 540 1280 540 1240 {}
N 920 1420 950 1420 {}
N 920 1390 920 1360 {}
N 920 1540 950 1540 {}
N 920 1570 920 1600 {}
N 880 1420 880 1540 {}
N 920 1450 920 1510 {}
N 760 1480 880 1480 {}
N 920 1480 1000 1480 {}
N 100 1000 100 2000 {}
N 100 2000 280 2000 {}
N 320 1940 350 1940 {}
N 320 1910 320 1880 {}
N 320 2060 350 2060 {}
N 320 2180 350 2180 {}
N 320 2210 320 2240 {}
N 280 1940 280 2060 {}
N 320 1970 320 2030 {}
N 320 2090 320 2150 {}
N 580 1940 610 1940 {}
N 580 1910 580 1880 {}
N 580 1970 580 2000 {}
N 780 2000 780 2080 {}
N 820 2050 860 2050 {}
N 860 2050 860 2110 {}
N 860 2110 820 2110 {}
N 820 2080 860 2080 {}
N 860 2110 860 2140 {}
N 1060 1940 1090 1940 {}
N 1060 1910 1060 1880 {}
N 1060 2060 1090 2060 {}
N 1060 2090 1060 2120 {}
N 1020 1940 1020 2060 {}
N 1060 1970 1060 2030 {}
N 320 2000 580 2000 {}
N 580 2000 780 2000 {}
N 780 2000 1020 2000 {}
N 1240 1940 1270 1940 {}
N 1240 1910 1240 1880 {}
N 1400 1940 1430 1940 {}
N 1400 1910 1400 1880 {}
N 1320 2080 1350 2080 {}
N 1320 2200 1350 2200 {}
N 1320 2230 1320 2260 {}
N 1240 1970 1240 2000 {}
N 1400 1970 1400 2000 {}
N 1240 2000 1400 2000 {}
N 1320 2050 1320 2000 {}
N 1320 2110 1320 2170 {}
N 1180 1940 1180 2080 {}
N 1180 1940 1200 1940 {}
N 1180 2080 1280 2080 {}
N 1140 1850 1140 2200 {}
N 1140 1850 1340 1850 {}
N 1340 1850 1340 1940 {}
N 1340 1940 1360 1940 {}
N 1140 2200 1280 2200 {}
N 1060 2000 1140 2000 {}
N 1180 1940 1180 1900 {}
N 1580 1940 1610 1940 {}
N 1580 1910 1580 1880 {}
N 1580 2060 1610 2060 {}
N 1580 2090 1580 2120 {}
N 1540 1940 1540 2060 {}
N 1580 1970 1580 2030 {}
N 1400 2000 1540 2000 {}
N 1580 2000 1640 2000 {}
N 1940 -210 1940 -240 {}
N 1940 -180 1970 -180 {}
N 1880 -180 1900 -180 {}
N 2140 30 2140 0 {}
N 2140 90 2140 120 {}
N 2140 60 2170 60 {}
N 2080 60 2100 60 {}
N 320 1880 380 1880 {}
N 380 1880 580 1880 {}
N 380 1850 380 1880 {}
N 580 1850 580 1880 {}
N 380 1790 380 1760 {}
N 580 1790 580 1760 {}
N 380 1820 410 1820 {}
N 580 1820 610 1820 {}
N 310 1820 340 1820 {}
N 510 1820 540 1820 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=acc}
C {ipin.sym} 1470 -150 0 0 {name=p2 lab=rd}
C {ipin.sym} 1470 370 0 0 {name=p3 lab=wr}
C {ipin.sym} 40 1000 0 0 {name=p4 lab=wl_dummy}
C {opin.sym} 1000 1480 0 0 {name=p5 lab=pchb}
C {opin.sym} 2180 0 0 0 {name=p6 lab=wlen_r}
C {opin.sym} 2040 520 0 0 {name=p7 lab=wlen_w}
C {opin.sym} 1640 2000 0 0 {name=p8 lab=sae}
C {opin.sym} 1600 1000 0 0 {name=p9 lab=wen}
C {iopin.sym} 40 -440 0 0 {name=p10 lab=vdd}
C {iopin.sym} 40 -410 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPDEC1 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNDEC1 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPDEC2 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNDEC2 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPDEC3 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNDEC3 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MPDEC4 W=0.84 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MNDEC4 W=0.42 L=1.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MPENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -60 0 0 {name=MPENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 80 0 0 {name=MNENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MNENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -60 0 0 {name=MPEN W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=MNEN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=MPWLRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -60 0 0 {name=MPWLRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 80 0 0 {name=MNWLRA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MNWLRB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -60 0 0 {name=MPWLR W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 60 0 0 {name=MNWLR W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 460 0 0 {name=MPWLWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 460 0 0 {name=MPWLWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MNWLWA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MNWLWB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 460 0 0 {name=MPWLW W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 580 0 0 {name=MNWLW W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 940 0 0 {name=MPWLD1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MNWLD1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 940 0 0 {name=MPWLD2 W=0.84 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1060 0 0 {name=MNWLD2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 940 0 0 {name=MPWLD3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1060 0 0 {name=MNWLD3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 1280 0 0 {name=MPPCA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 1400 0 0 {name=MPPCB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1540 0 0 {name=MNPCA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1540 0 0 {name=MNPCB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 1420 0 0 {name=MPPC W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1540 0 0 {name=MNPC W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 940 0 0 {name=MPHOLDA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 940 0 0 {name=MPHOLDB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1080 0 0 {name=MNHOLDA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MNHOLDB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 940 0 0 {name=MPWENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 940 0 0 {name=MPWENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1080 0 0 {name=MNWENA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1200 0 0 {name=MNWENB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 940 0 0 {name=MPWEN W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1060 0 0 {name=MNWEN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 1940 0 0 {name=MPS W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2060 0 0 {name=MNS1 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2180 0 0 {name=MNS2 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 2080 0 0 {name=MCS W=1.25 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1940 0 0 {name=MPSDET W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2060 0 0 {name=MNSDET W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1940 0 0 {name=MPSAEA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1940 0 0 {name=MPSAEB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2080 0 0 {name=MNSAEA W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2200 0 0 {name=MNSAEB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1940 0 0 {name=MPSAE W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2060 0 0 {name=MNSAE W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1940 0 0 {name=MPK W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 250 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 450 -60 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 450 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 350 0 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 650 -60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 650 60 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 550 0 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 850 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 820 -120 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 850 60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 750 0 0 0 {name=l19 lab=d3}
C {lab_pin.sym} 1050 -60 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1020 -120 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1210 -60 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1180 -120 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1130 80 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1130 200 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1100 260 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 1100 140 0 0 {name=l27 lab=enmid}
C {lab_wire.sym} 905 0 0 0 {name=l28 lab=acc_dly}
C {lab_pin.sym} 1390 -60 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1360 -120 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1390 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1360 120 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 1240 0 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1650 -60 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 -120 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1810 -60 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1780 -120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1730 80 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1730 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l40 lab=vss}
C {lab_wire.sym} 1700 140 0 0 {name=l41 lab=wlrmid}
C {lab_wire.sym} 1500 0 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1970 -60 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1970 60 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1940 120 0 1 {name=l46 lab=vss}
C {lab_wire.sym} 1880 0 0 0 {name=l47 lab=wlen_r_b}
C {lab_pin.sym} 1650 460 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1810 460 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1780 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1730 600 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1730 720 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1700 780 0 1 {name=l54 lab=vss}
C {lab_wire.sym} 1700 660 0 0 {name=l55 lab=wlwmid}
C {lab_pin.sym} 1970 460 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1940 400 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1970 580 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1940 640 0 1 {name=l59 lab=vss}
C {lab_wire.sym} 1880 520 0 0 {name=l60 lab=wlen_w_b}
C {lab_pin.sym} 250 940 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 220 880 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 250 1060 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 220 1120 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 450 940 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 420 880 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 450 1060 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 420 1120 0 1 {name=l68 lab=vss}
C {lab_wire.sym} 350 1000 0 0 {name=l69 lab=wldb}
C {lab_pin.sym} 650 940 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 620 880 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 650 1060 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 620 1120 0 1 {name=l73 lab=vss}
C {lab_wire.sym} 490 1000 0 0 {name=l74 lab=wld}
C {lab_pin.sym} 850 940 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 820 880 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1010 940 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 980 880 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 930 1080 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 930 1200 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 900 1260 0 1 {name=l81 lab=vss}
C {lab_wire.sym} 900 1140 0 0 {name=l82 lab=holdmid}
C {lab_wire.sym} 712 1000 0 0 {name=l83 lab=wldb_late}
C {lab_pin.sym} 1210 940 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1180 880 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1370 940 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1340 880 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1290 1080 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1290 1200 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1260 1260 0 1 {name=l90 lab=vss}
C {lab_wire.sym} 1260 1140 0 0 {name=l91 lab=wenmid}
C {lab_wire.sym} 1060 1000 0 0 {name=l92 lab=hold}
C {lab_pin.sym} 1120 820 0 0 {name=l93 lab=wr}
C {lab_pin.sym} 1530 940 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1500 880 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1530 1060 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1500 1120 0 1 {name=l97 lab=vss}
C {lab_wire.sym} 1440 1000 0 0 {name=l98 lab=wen_b}
C {lab_pin.sym} 710 1280 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 680 1220 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 710 1400 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 630 1540 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 600 1600 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 790 1540 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 760 1600 0 1 {name=l105 lab=vss}
C {lab_wire.sym} 680 1340 0 0 {name=l106 lab=pcmid}
C {lab_pin.sym} 540 1240 0 0 {name=l107 lab=acc}
C {lab_pin.sym} 950 1420 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 920 1360 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 950 1540 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 920 1600 0 1 {name=l111 lab=vss}
C {lab_wire.sym} 860 1480 0 0 {name=l112 lab=pchb_b}
C {lab_pin.sym} 350 1940 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 350 2060 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 350 2180 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 320 2240 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 280 2180 0 0 {name=l118 lab=vdd}
C {lab_wire.sym} 320 2120 0 0 {name=l119 lab=s1}
C {lab_pin.sym} 610 1940 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 540 1940 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 860 2140 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1090 1940 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1060 1880 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1090 2060 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1060 2120 0 1 {name=l127 lab=vss}
C {lab_wire.sym} 460 2000 0 0 {name=l128 lab=sdel}
C {lab_pin.sym} 1270 1940 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1240 1880 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1430 1940 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1400 1880 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1350 2080 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1350 2200 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1320 2260 0 1 {name=l135 lab=vss}
C {lab_wire.sym} 1320 2140 0 0 {name=l136 lab=saemid}
C {lab_wire.sym} 1110 2000 0 0 {name=l137 lab=sdet}
C {lab_pin.sym} 1180 1900 0 0 {name=l138 lab=rd}
C {lab_pin.sym} 1610 1940 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1580 1880 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1610 2060 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1580 2120 0 1 {name=l142 lab=vss}
C {lab_wire.sym} 1500 2000 0 0 {name=l143 lab=sae_b}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -180 0 0 {name=MPWLRS W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 60 0 0 {name=MNWLRS W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 1820 0 0 {name=MPKA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 1820 0 0 {name=MPKB W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -240 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1970 -180 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1880 -180 0 0 {name=l152 lab=sae}
C {lab_pin.sym} 2140 120 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2170 60 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2080 60 0 0 {name=l155 lab=sae}
C {lab_pin.sym} 380 1760 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 580 1760 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 410 1820 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 610 1820 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 310 1820 0 0 {name=l160 lab=sae}
C {lab_pin.sym} 510 1820 0 0 {name=l161 lab=acc}
C {lab_wire.sym} 470 1880 0 0 {name=l162 lab=kp}
C {lab_wire.sym} 1940 -120 0 0 {name=l163 lab=wlrs}
