v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder inverter} 0 -420 0 0 0.5 0.5 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=a}
C {opin.sym} 0 -240 0 0 {name=p2 lab=y}
C {iopin.sym} 0 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=vss}
T {PMOS twice the NMOS for equal edges. One size serves the address, predecode and select lines
(2 to 4 NAND inputs) and the row enables (16 NAND inputs).} 0 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 110 0 1 {name=l6 lab=y}
C {lab_pin.sym} 220 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l8 lab=vss}
