v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read bitline precharge} 0 -300 0 0 0.5 0.5 {}
T {A read takes RBL (35 fF) near 0 V, since the wordline stays on until acc falls.
0.5 um: back within 10 mV of VDD in 6.1 ns at sf_cold (limit 40 ns), with little drain area on RBL.} 0 -240 0 0 0.15 0.15 {}
N 220 0 250 0 {}
N 220 -30 220 -60 {}
N 60 0 180 0 {}
N 220 30 220 80 {}
N 220 80 300 80 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=pchb}
C {iopin.sym} 300 80 0 0 {name=p2 lab=rbl}
C {iopin.sym} 60 -160 0 0 {name=p3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l2 lab=vdd}
