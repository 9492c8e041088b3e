* sleep devices
vdd vdd 0 {vdd}
vdrop vdrop 0 {vdd-0.05}
* today's read foot, off
vfoot vfoot_d 0 {vdd}
xfoot vfoot_d 0 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
* hvt header 1 um, off and on
vh1 h1 0 {vdd}
xh1 0 h1 h1 h1 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vh2 h2 0 {vdd}
xh2 vdrop 0 h2 h2 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vs1 s1 0 {vdd}
xs1 0 s1 s1 s1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vs2 s2 0 {vdd}
xs2 vdrop 0 s2 s2 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn1 n1 0 {vdd}
xn1 n1 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn2 n2 0 0.05
xn2 n2 vdd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl1 l1 0 {vdd}
xl1 l1 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* proposed header, main (W 400) and trickle (W 8) both on, drain held 50 mV under vdd: R_on = 50 mV / current
vhon hon 0 {vdd}
xhon_main vdrop 0 hon hon sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xhon_trickle vdrop 0 hon hon sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
* the same pair off at full drain-source voltage
vhoff hoff 0 {vdd}
xhoff_main 0 hoff hoff hoff sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xhoff_trickle 0 hoff hoff hoff sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.control
set num_threads=1
op
let foot16_off_na = -i(vfoot)*1e9
let hvt_off_na_um = -i(vh1)*1e9
let hvt_on_ua_um = -i(vh2)*1e6
let svt_off_na_um = -i(vs1)*1e9
let svt_on_ua_um = -i(vs2)*1e6
let n_off_na_um = -i(vn1)*1e9
let n_on_ua_um = -i(vn2)*1e6
let nl05_off_na_um = -i(vl1)*1e9
let header_ron_ohm = 0.05/(-i(vhon))
let header_off_na = -i(vhoff)*1e9
print header_ron_ohm header_off_na
print foot16_off_na hvt_off_na_um hvt_on_ua_um svt_off_na_um svt_on_ua_um n_off_na_um n_on_ua_um nl05_off_na_um
.endc
.end
