v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder inverter} 0 -300 0 0 0.5 0.5 {}
T {PMOS twice the NMOS for equal edges. One size serves the address, predecode and select lines
(2 to 4 NAND inputs) and the row enables (16 NAND inputs).} 320 -80 0 0 0.15 0.15 {}
N 40 0 180 0 {}
N 180 -60 180 60 {}
N 220 -30 220 30 {}
N 220 0 400 0 {}
N 220 -60 250 -60 {}
N 220 -90 220 -120 {}
N 220 60 250 60 {}
N 220 90 220 120 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=a}
C {opin.sym} 400 0 0 0 {name=p2 lab=y}
C {iopin.sym} 40 -210 0 0 {name=p3 lab=vdd}
C {iopin.sym} 40 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 250 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vss}
