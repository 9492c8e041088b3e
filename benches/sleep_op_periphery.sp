* sleep operating point: the gated periphery, its header and clamps, one column of cells, the reference
.include ../build/xschem/bitcell10t.spice
.include ../build/xschem/dec_nand2.spice
.include ../build/xschem/dec_inv.spice
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/rw_timer.spice
.include ../build/xschem/rbl_precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/write_driver_x16.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/sense_timer.spice
.include ../build/xschem/ref_string.spice
.include ../build/xschem/ref_tree.spice

* row driver in the sleep state: pull-ups on the gated rail, every well and the read-foot pull-up on vdd
.subckt wl_driver_sleep sel wlen_r wlen_w rwl rwlb wwl hold vddp vdd vss
XMPRA nr sel vddp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPRB nr wlen_r vddp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNRA nr sel nrmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNRB nrmid wlen_r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPRWL rwl nr vddp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNRWL rwl nr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPR2 r nr vddp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNR2 r nr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPFOOT rwlb r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNFOOT rwlb r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPWA nw sel vddp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPWB nw wlen_w vddp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNWA nw sel nwmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNWB nwmid wlen_w vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPWWL wwl nw vddp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNWWL wwl nw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* clamps, on while hold is high: the lines and the foot's gate held low
XMCRWL rwl hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMCWWL wwl hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMCR r hold vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends wl_driver_sleep

* row decoder in the sleep state: gates on vddp, drivers as wl_driver_sleep

.subckt row_decoder_sleep a0 a1 a2 a3 rep wlen_r wlen_w
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_rep rwlb_rep wwl_rep wl_dummy hold vddp vdd vss

* address complements
xabar0 a0 a0b vddp vss dec_inv
xabar1 a1 a1b vddp vss dec_inv
xabar2 a2 a2b vddp vss dec_inv
xabar3 a3 a3b vddp vss dec_inv

* predecode a1 a0 and a3 a2, active high
xnp0 a0b a1b p0b vddp vss dec_nand2
xip0 p0b p0 vddp vss dec_inv
xnp1 a0 a1b p1b vddp vss dec_nand2
xip1 p1b p1 vddp vss dec_inv
xnp2 a0b a1 p2b vddp vss dec_nand2
xip2 p2b p2 vddp vss dec_inv
xnp3 a0 a1 p3b vddp vss dec_nand2
xip3 p3b p3 vddp vss dec_inv
xnq0 a2b a3b q0b vddp vss dec_nand2
xiq0 q0b q0 vddp vss dec_inv
xnq1 a2 a3b q1b vddp vss dec_nand2
xiq1 q1b q1 vddp vss dec_inv
xnq2 a2b a3 q2b vddp vss dec_nand2
xiq2 q2b q2 vddp vss dec_inv
xnq3 a2 a3 q3b vddp vss dec_nand2
xiq3 q3b q3 vddp vss dec_inv

* replica select on the enables: the array and the replica see the same two gates
xrepbar rep repb vddp vss dec_inv
xnenr_array wlen_r repb enr_array_b vddp vss dec_nand2
xienr_array enr_array_b enr_array vddp vss dec_inv
xnenr_rep wlen_r rep enr_rep_b vddp vss dec_nand2
xienr_rep enr_rep_b enr_rep vddp vss dec_inv
xnenw_array wlen_w repb enw_array_b vddp vss dec_nand2
xienw_array enw_array_b enw_array vddp vss dec_inv
xnenw_rep wlen_w rep enw_rep_b vddp vss dec_nand2
xienw_rep enw_rep_b enw_rep vddp vss dec_inv

* the replica enables carry the 15 driver inputs an array enable has more
xloadr0 enr_rep vss loadr0 vddp vss dec_nand2
xloadr1 enr_rep vss loadr1 vddp vss dec_nand2
xloadr2 enr_rep vss loadr2 vddp vss dec_nand2
xloadr3 enr_rep vss loadr3 vddp vss dec_nand2
xloadr4 enr_rep vss loadr4 vddp vss dec_nand2
xloadr5 enr_rep vss loadr5 vddp vss dec_nand2
xloadr6 enr_rep vss loadr6 vddp vss dec_nand2
xloadr7 enr_rep vss loadr7 vddp vss dec_nand2
xloadr8 enr_rep vss loadr8 vddp vss dec_nand2
xloadr9 enr_rep vss loadr9 vddp vss dec_nand2
xloadr10 enr_rep vss loadr10 vddp vss dec_nand2
xloadr11 enr_rep vss loadr11 vddp vss dec_nand2
xloadr12 enr_rep vss loadr12 vddp vss dec_nand2
xloadr13 enr_rep vss loadr13 vddp vss dec_nand2
xloadr14 enr_rep vss loadr14 vddp vss dec_nand2
xloadw0 enw_rep vss loadw0 vddp vss dec_nand2
xloadw1 enw_rep vss loadw1 vddp vss dec_nand2
xloadw2 enw_rep vss loadw2 vddp vss dec_nand2
xloadw3 enw_rep vss loadw3 vddp vss dec_nand2
xloadw4 enw_rep vss loadw4 vddp vss dec_nand2
xloadw5 enw_rep vss loadw5 vddp vss dec_nand2
xloadw6 enw_rep vss loadw6 vddp vss dec_nand2
xloadw7 enw_rep vss loadw7 vddp vss dec_nand2
xloadw8 enw_rep vss loadw8 vddp vss dec_nand2
xloadw9 enw_rep vss loadw9 vddp vss dec_nand2
xloadw10 enw_rep vss loadw10 vddp vss dec_nand2
xloadw11 enw_rep vss loadw11 vddp vss dec_nand2
xloadw12 enw_rep vss loadw12 vddp vss dec_nand2
xloadw13 enw_rep vss loadw13 vddp vss dec_nand2
xloadw14 enw_rep vss loadw14 vddp vss dec_nand2

* row select and drivers
xnsel0 p0 q0 sel0b vddp vss dec_nand2
xisel0 sel0b sel0 vddp vss dec_inv
xdrv0 sel0 enr_array enw_array rwl0 rwlb0 wwl0 hold vddp vdd vss wl_driver_sleep
xnsel1 p1 q0 sel1b vddp vss dec_nand2
xisel1 sel1b sel1 vddp vss dec_inv
xdrv1 sel1 enr_array enw_array rwl1 rwlb1 wwl1 hold vddp vdd vss wl_driver_sleep
xnsel2 p2 q0 sel2b vddp vss dec_nand2
xisel2 sel2b sel2 vddp vss dec_inv
xdrv2 sel2 enr_array enw_array rwl2 rwlb2 wwl2 hold vddp vdd vss wl_driver_sleep
xnsel3 p3 q0 sel3b vddp vss dec_nand2
xisel3 sel3b sel3 vddp vss dec_inv
xdrv3 sel3 enr_array enw_array rwl3 rwlb3 wwl3 hold vddp vdd vss wl_driver_sleep
xnsel4 p0 q1 sel4b vddp vss dec_nand2
xisel4 sel4b sel4 vddp vss dec_inv
xdrv4 sel4 enr_array enw_array rwl4 rwlb4 wwl4 hold vddp vdd vss wl_driver_sleep
xnsel5 p1 q1 sel5b vddp vss dec_nand2
xisel5 sel5b sel5 vddp vss dec_inv
xdrv5 sel5 enr_array enw_array rwl5 rwlb5 wwl5 hold vddp vdd vss wl_driver_sleep
xnsel6 p2 q1 sel6b vddp vss dec_nand2
xisel6 sel6b sel6 vddp vss dec_inv
xdrv6 sel6 enr_array enw_array rwl6 rwlb6 wwl6 hold vddp vdd vss wl_driver_sleep
xnsel7 p3 q1 sel7b vddp vss dec_nand2
xisel7 sel7b sel7 vddp vss dec_inv
xdrv7 sel7 enr_array enw_array rwl7 rwlb7 wwl7 hold vddp vdd vss wl_driver_sleep
xnsel8 p0 q2 sel8b vddp vss dec_nand2
xisel8 sel8b sel8 vddp vss dec_inv
xdrv8 sel8 enr_array enw_array rwl8 rwlb8 wwl8 hold vddp vdd vss wl_driver_sleep
xnsel9 p1 q2 sel9b vddp vss dec_nand2
xisel9 sel9b sel9 vddp vss dec_inv
xdrv9 sel9 enr_array enw_array rwl9 rwlb9 wwl9 hold vddp vdd vss wl_driver_sleep
xnsel10 p2 q2 sel10b vddp vss dec_nand2
xisel10 sel10b sel10 vddp vss dec_inv
xdrv10 sel10 enr_array enw_array rwl10 rwlb10 wwl10 hold vddp vdd vss wl_driver_sleep
xnsel11 p3 q2 sel11b vddp vss dec_nand2
xisel11 sel11b sel11 vddp vss dec_inv
xdrv11 sel11 enr_array enw_array rwl11 rwlb11 wwl11 hold vddp vdd vss wl_driver_sleep
xnsel12 p0 q3 sel12b vddp vss dec_nand2
xisel12 sel12b sel12 vddp vss dec_inv
xdrv12 sel12 enr_array enw_array rwl12 rwlb12 wwl12 hold vddp vdd vss wl_driver_sleep
xnsel13 p1 q3 sel13b vddp vss dec_nand2
xisel13 sel13b sel13 vddp vss dec_inv
xdrv13 sel13 enr_array enw_array rwl13 rwlb13 wwl13 hold vddp vdd vss wl_driver_sleep
xnsel14 p2 q3 sel14b vddp vss dec_nand2
xisel14 sel14b sel14 vddp vss dec_inv
xdrv14 sel14 enr_array enw_array rwl14 rwlb14 wwl14 hold vddp vdd vss wl_driver_sleep
xnsel15 p3 q3 sel15b vddp vss dec_nand2
xisel15 sel15b sel15 vddp vss dec_inv
xdrv15 sel15 enr_array enw_array rwl15 rwlb15 wwl15 hold vddp vdd vss wl_driver_sleep

* the wordlines' wires are counted once, as plain capacitors in yarrow_core, the level that owns them

* replica row: one read cell and 16 write cells outside; its read line gets the
* gates of 15 more cells holding 1 (W0.5/L2 NMOS inverted, W0.42 PMOS) and the same wire,
* so that its edge matches an array row reading 0xFFFF
xdrvrep vdd enr_rep enw_rep rwl_rep rwlb_rep wwl_rep hold vddp vdd vss wl_driver_sleep
xgrep_n vss rwl_rep vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 mult=15 m=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xgrep_p vdd rwl_rep vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=15 m=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* dummy row: on for reads and writes, through the same number of gates as a row
xdumr wlen_r wlen_r_b vddp vss dec_inv
xdumw wlen_w wlen_w_b vddp vss dec_inv
xdumen wlen_r_b wlen_w_b dummy_en vddp vss dec_nand2
* dummy_en carries the 15 driver inputs more that an array enable has, so the dummy row
* rises and falls after every array row
xloadd0 dummy_en vss loadd0 vddp vss dec_nand2
xloadd1 dummy_en vss loadd1 vddp vss dec_nand2
xloadd2 dummy_en vss loadd2 vddp vss dec_nand2
xloadd3 dummy_en vss loadd3 vddp vss dec_nand2
xloadd4 dummy_en vss loadd4 vddp vss dec_nand2
xloadd5 dummy_en vss loadd5 vddp vss dec_nand2
xloadd6 dummy_en vss loadd6 vddp vss dec_nand2
xloadd7 dummy_en vss loadd7 vddp vss dec_nand2
xloadd8 dummy_en vss loadd8 vddp vss dec_nand2
xloadd9 dummy_en vss loadd9 vddp vss dec_nand2
xloadd10 dummy_en vss loadd10 vddp vss dec_nand2
xloadd11 dummy_en vss loadd11 vddp vss dec_nand2
xloadd12 dummy_en vss loadd12 vddp vss dec_nand2
xloadd13 dummy_en vss loadd13 vddp vss dec_nand2
xloadd14 dummy_en vss loadd14 vddp vss dec_nand2
xdrvdum vdd dummy_en vss wl_dummy dummy_rwlb dummy_wwl hold vddp vdd vss wl_driver_sleep
* its load: 16 cells holding 1, the heaviest read line, so it falls last
xgdum_n vss wl_dummy vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 mult=16 m=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xgdum_p vdd wl_dummy vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=16 m=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
* its wire, as an array row's, is counted in yarrow_core
.ends row_decoder_sleep


* supplies, one source a group so that each group's current can be read
vcells vdd_cells 0 {vdd}
vaon vdd_aon 0 {vdd}
vhdr vdd_hdr 0 {vdd}
vref vdd_ref 0 {vdd}
vlogic vdd_logic 0 {vdd}

* sleep controls from the logic through 1 k: slp and hold high
vslp slp_src 0 {vdd}
rslp slp_src slp 1k
vhold hold_src 0 {vdd}
rhold hold_src hold 1k

* header: the main device follows hold, the trickle device follows slp

xhdr_main vddp hold vdd_hdr vdd_hdr sky130_fd_pr__pfet_01v8_hvt W=400 L=0.15 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xhdr_trickle vddp slp vdd_hdr vdd_hdr sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* logic outputs at their sleep levels, through 1 k (params: the state the last access left)
.param a0v=0 a1v=0 a2v=0 a3v=0 rdv=0 wrv=0 repv=0 dv=0 drepv=0 c4v=1
vacc acc_src 0 0
racc acc_src acc 1k
va0 a0_src 0 {a0v*vdd}
ra0 a0_src a0 1k
va1 a1_src 0 {a1v*vdd}
ra1 a1_src a1 1k
va2 a2_src 0 {a2v*vdd}
ra2 a2_src a2 1k
va3 a3_src 0 {a3v*vdd}
ra3 a3_src a3 1k
vrd rd_src 0 {rdv*vdd}
rrd rd_src rd 1k
vwr wr_src 0 {wrv*vdd}
rwr wr_src wr 1k
vrep rep_src 0 {repv*vdd}
rrep rep_src rep 1k
vdrep drep_src 0 {drepv*vdd}
rdrep drep_src drep 1k
vd d_src 0 {dv*vdd}
rd0 d_src d0 1k
rd1 d1 0 1k
rd2 d_src d2 1k
rd3 d3 0 1k
rd4 d_src d4 1k
rd5 d5 0 1k
rd6 d_src d6 1k
rd7 d7 0 1k
rd8 d_src d8 1k
rd9 d9 0 1k
rd10 d_src d10 1k
rd11 d11 0 1k
rd12 d_src d12 1k
rd13 d13 0 1k
rd14 d_src d14 1k
rd15 d15 0 1k
vc4 c4_src 0 {c4v*vdd}
rc4 c4_src c4 1k
rc0 c0 0 1k
rc1 c1 0 1k
rc2 c2 0 1k
rc3 c3 0 1k
rlad lad_en 0 1k

* timer and decoder on the gated rail
xtimer acc rd wr wl_dummy pchb wlen_r wlen_w sae wen vddp 0 rw_timer
xsense_timer sae son sonb tl tlc vddp 0 sense_timer
xdecoder a0 a1 a2 a3 rep wlen_r wlen_w
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_rep rwlb_rep wwl_rep wl_dummy hold vddp vdd_aon 0 row_decoder_sleep

* precharge clamp: pchb held low, so the precharge on vdd keeps every read bitline high
xclamp_pchb pchb hold 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* column periphery: precharge on vdd, write driver and latch on the gated rail, latch output clamped
xpre0 pchb rbl0 vdd_aon rbl_precharge
xwrite0 d0 wen wbl0 wblb0 vddp 0 write_driver
xsense0 rbl0 vref son sonb tl tlc q0 vddp 0 sense_latch
xclamp_q0 q0 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre1 pchb rbl1 vdd_aon rbl_precharge
xwrite1 d1 wen wbl1 wblb1 vddp 0 write_driver
xsense1 rbl1 vref son sonb tl tlc q1 vddp 0 sense_latch
xclamp_q1 q1 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre2 pchb rbl2 vdd_aon rbl_precharge
xwrite2 d2 wen wbl2 wblb2 vddp 0 write_driver
xsense2 rbl2 vref son sonb tl tlc q2 vddp 0 sense_latch
xclamp_q2 q2 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre3 pchb rbl3 vdd_aon rbl_precharge
xwrite3 d3 wen wbl3 wblb3 vddp 0 write_driver
xsense3 rbl3 vref son sonb tl tlc q3 vddp 0 sense_latch
xclamp_q3 q3 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre4 pchb rbl4 vdd_aon rbl_precharge
xwrite4 d4 wen wbl4 wblb4 vddp 0 write_driver
xsense4 rbl4 vref son sonb tl tlc q4 vddp 0 sense_latch
xclamp_q4 q4 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre5 pchb rbl5 vdd_aon rbl_precharge
xwrite5 d5 wen wbl5 wblb5 vddp 0 write_driver
xsense5 rbl5 vref son sonb tl tlc q5 vddp 0 sense_latch
xclamp_q5 q5 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre6 pchb rbl6 vdd_aon rbl_precharge
xwrite6 d6 wen wbl6 wblb6 vddp 0 write_driver
xsense6 rbl6 vref son sonb tl tlc q6 vddp 0 sense_latch
xclamp_q6 q6 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre7 pchb rbl7 vdd_aon rbl_precharge
xwrite7 d7 wen wbl7 wblb7 vddp 0 write_driver
xsense7 rbl7 vref son sonb tl tlc q7 vddp 0 sense_latch
xclamp_q7 q7 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre8 pchb rbl8 vdd_aon rbl_precharge
xwrite8 d8 wen wbl8 wblb8 vddp 0 write_driver
xsense8 rbl8 vref son sonb tl tlc q8 vddp 0 sense_latch
xclamp_q8 q8 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre9 pchb rbl9 vdd_aon rbl_precharge
xwrite9 d9 wen wbl9 wblb9 vddp 0 write_driver
xsense9 rbl9 vref son sonb tl tlc q9 vddp 0 sense_latch
xclamp_q9 q9 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre10 pchb rbl10 vdd_aon rbl_precharge
xwrite10 d10 wen wbl10 wblb10 vddp 0 write_driver
xsense10 rbl10 vref son sonb tl tlc q10 vddp 0 sense_latch
xclamp_q10 q10 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre11 pchb rbl11 vdd_aon rbl_precharge
xwrite11 d11 wen wbl11 wblb11 vddp 0 write_driver
xsense11 rbl11 vref son sonb tl tlc q11 vddp 0 sense_latch
xclamp_q11 q11 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre12 pchb rbl12 vdd_aon rbl_precharge
xwrite12 d12 wen wbl12 wblb12 vddp 0 write_driver
xsense12 rbl12 vref son sonb tl tlc q12 vddp 0 sense_latch
xclamp_q12 q12 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre13 pchb rbl13 vdd_aon rbl_precharge
xwrite13 d13 wen wbl13 wblb13 vddp 0 write_driver
xsense13 rbl13 vref son sonb tl tlc q13 vddp 0 sense_latch
xclamp_q13 q13 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre14 pchb rbl14 vdd_aon rbl_precharge
xwrite14 d14 wen wbl14 wblb14 vddp 0 write_driver
xsense14 rbl14 vref son sonb tl tlc q14 vddp 0 sense_latch
xclamp_q14 q14 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre15 pchb rbl15 vdd_aon rbl_precharge
xwrite15 d15 wen wbl15 wblb15 vddp 0 write_driver
xsense15 rbl15 vref son sonb tl tlc q15 vddp 0 sense_latch
xclamp_q15 q15 hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xpre_rep pchb rbl_rep vdd_aon rbl_precharge
xwrite_rep drep wen wbl_rep wblb_rep vddp 0 write_driver_x16
xsense_rep rbl_rep vref son sonb tl tlc qr vddp 0 sense_latch
xclamp_qr qr hold 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* the latch outputs enter the logic through a kit buffer

xin_q0 q0 0 0 vdd_logic vdd_logic in_q0 sky130_fd_sc_hd__buf_1
xin_q1 q1 0 0 vdd_logic vdd_logic in_q1 sky130_fd_sc_hd__buf_1
xin_q2 q2 0 0 vdd_logic vdd_logic in_q2 sky130_fd_sc_hd__buf_1
xin_q3 q3 0 0 vdd_logic vdd_logic in_q3 sky130_fd_sc_hd__buf_1
xin_q4 q4 0 0 vdd_logic vdd_logic in_q4 sky130_fd_sc_hd__buf_1
xin_q5 q5 0 0 vdd_logic vdd_logic in_q5 sky130_fd_sc_hd__buf_1
xin_q6 q6 0 0 vdd_logic vdd_logic in_q6 sky130_fd_sc_hd__buf_1
xin_q7 q7 0 0 vdd_logic vdd_logic in_q7 sky130_fd_sc_hd__buf_1
xin_q8 q8 0 0 vdd_logic vdd_logic in_q8 sky130_fd_sc_hd__buf_1
xin_q9 q9 0 0 vdd_logic vdd_logic in_q9 sky130_fd_sc_hd__buf_1
xin_q10 q10 0 0 vdd_logic vdd_logic in_q10 sky130_fd_sc_hd__buf_1
xin_q11 q11 0 0 vdd_logic vdd_logic in_q11 sky130_fd_sc_hd__buf_1
xin_q12 q12 0 0 vdd_logic vdd_logic in_q12 sky130_fd_sc_hd__buf_1
xin_q13 q13 0 0 vdd_logic vdd_logic in_q13 sky130_fd_sc_hd__buf_1
xin_q14 q14 0 0 vdd_logic vdd_logic in_q14 sky130_fd_sc_hd__buf_1
xin_q15 q15 0 0 vdd_logic vdd_logic in_q15 sky130_fd_sc_hd__buf_1
xin_qr qr 0 0 vdd_logic vdd_logic in_qr sky130_fd_sc_hd__buf_1

* column 0's cells, checkerboard, on their own supply; a transient from a defined start, since the bistable
* cells' operating point alone lands on their metastable point
xcell0 wbl0 wblb0 wwl0 rbl0 rwl0 rwlb0 vdd_cells 0 bitcell10t
xcell1 wbl0 wblb0 wwl1 rbl0 rwl1 rwlb1 vdd_cells 0 bitcell10t
xcell2 wbl0 wblb0 wwl2 rbl0 rwl2 rwlb2 vdd_cells 0 bitcell10t
xcell3 wbl0 wblb0 wwl3 rbl0 rwl3 rwlb3 vdd_cells 0 bitcell10t
xcell4 wbl0 wblb0 wwl4 rbl0 rwl4 rwlb4 vdd_cells 0 bitcell10t
xcell5 wbl0 wblb0 wwl5 rbl0 rwl5 rwlb5 vdd_cells 0 bitcell10t
xcell6 wbl0 wblb0 wwl6 rbl0 rwl6 rwlb6 vdd_cells 0 bitcell10t
xcell7 wbl0 wblb0 wwl7 rbl0 rwl7 rwlb7 vdd_cells 0 bitcell10t
xcell8 wbl0 wblb0 wwl8 rbl0 rwl8 rwlb8 vdd_cells 0 bitcell10t
xcell9 wbl0 wblb0 wwl9 rbl0 rwl9 rwlb9 vdd_cells 0 bitcell10t
xcell10 wbl0 wblb0 wwl10 rbl0 rwl10 rwlb10 vdd_cells 0 bitcell10t
xcell11 wbl0 wblb0 wwl11 rbl0 rwl11 rwlb11 vdd_cells 0 bitcell10t
xcell12 wbl0 wblb0 wwl12 rbl0 rwl12 rwlb12 vdd_cells 0 bitcell10t
xcell13 wbl0 wblb0 wwl13 rbl0 rwl13 rwlb13 vdd_cells 0 bitcell10t
xcell14 wbl0 wblb0 wwl14 rbl0 rwl14 rwlb14 vdd_cells 0 bitcell10t
xcell15 wbl0 wblb0 wwl15 rbl0 rwl15 rwlb15 vdd_cells 0 bitcell10t
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)=0 v(xcell15.qb)={vdd}

* reference, ladder off, on vdd as today
xstring lad_en vdd_ref 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ref_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 c0 c1 c2 c3 c4 vref vdd_ref 0 ref_tree

.control
set num_threads=1
tran 1n 200n
meas tran ihdr avg i(vhdr) from=150n to=200n
meas tran iaon avg i(vaon) from=150n to=200n
meas tran icells avg i(vcells) from=150n to=200n
meas tran iref avg i(vref) from=150n to=200n
meas tran ictl avg i(vslp) from=150n to=200n
meas tran ictl2 avg i(vhold) from=150n to=200n
let periphery_header_na = -ihdr*1e9
let periphery_always_on_na = -iaon*1e9
let column_cells_na = -icells*1e9
let cells_272_na = column_cells_na*17
let reference_na = -iref*1e9
let control_na = -(ictl+ictl2)*1e9
let total_core_na = periphery_header_na + periphery_always_on_na + cells_272_na + reference_na - control_na
meas tran vddp_v_raw find v(vddp) at=200n
let vddp_v = vddp_v_raw
meas tran rwl0_mv_raw find v(rwl0) at=200n
let rwl0_mv = rwl0_mv_raw*1e3
meas tran wwl0_mv_raw find v(wwl0) at=200n
let wwl0_mv = wwl0_mv_raw*1e3
meas tran rwlb0_v_raw find v(rwlb0) at=200n
let rwlb0_v = rwlb0_v_raw
meas tran foot_gate_mv_raw find v(xdecoder.xdrv0.r) at=200n
let foot_gate_mv = foot_gate_mv_raw*1e3
meas tran pchb_mv_raw find v(pchb) at=200n
let pchb_mv = pchb_mv_raw*1e3
meas tran q0_mv_raw find v(q0) at=200n
let q0_mv = q0_mv_raw*1e3
meas tran rbl0_v_raw find v(rbl0) at=200n
let rbl0_v = rbl0_v_raw
meas tran wbl0_v_raw find v(wbl0) at=200n
let wbl0_v = wbl0_v_raw
meas tran cell0_q_v_raw find v(xcell0.q) at=200n
let cell0_q_v = cell0_q_v_raw
meas tran cell1_q_v_raw find v(xcell1.q) at=200n
let cell1_q_v = cell1_q_v_raw
print periphery_header_na periphery_always_on_na column_cells_na cells_272_na reference_na control_na total_core_na
print vddp_v rwl0_mv wwl0_mv rwlb0_v foot_gate_mv pchb_mv q0_mv rbl0_v wbl0_v cell0_q_v cell1_q_v
.endc
.end
