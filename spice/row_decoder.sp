* row decoder: 2+2 predecode, 16 rows, replica row, dummy row

* Sleep: every gate and every driver pull-up runs from the gated rail vddp; the drivers' wells, their read-foot
* pull-ups and the MOS loads that stand for cells stay on vdd. hold (high in sleep) turns on each driver's
* clamps, which hold rwl, wwl and the foot's gate low while vddp is off and while it comes back.

.subckt row_decoder a0 a1 a2 a3 rep wlen_r wlen_w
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
xdrv0 sel0 enr_array enw_array rwl0 rwlb0 wwl0 hold vddp vdd vss wl_driver
xnsel1 p1 q0 sel1b vddp vss dec_nand2
xisel1 sel1b sel1 vddp vss dec_inv
xdrv1 sel1 enr_array enw_array rwl1 rwlb1 wwl1 hold vddp vdd vss wl_driver
xnsel2 p2 q0 sel2b vddp vss dec_nand2
xisel2 sel2b sel2 vddp vss dec_inv
xdrv2 sel2 enr_array enw_array rwl2 rwlb2 wwl2 hold vddp vdd vss wl_driver
xnsel3 p3 q0 sel3b vddp vss dec_nand2
xisel3 sel3b sel3 vddp vss dec_inv
xdrv3 sel3 enr_array enw_array rwl3 rwlb3 wwl3 hold vddp vdd vss wl_driver
xnsel4 p0 q1 sel4b vddp vss dec_nand2
xisel4 sel4b sel4 vddp vss dec_inv
xdrv4 sel4 enr_array enw_array rwl4 rwlb4 wwl4 hold vddp vdd vss wl_driver
xnsel5 p1 q1 sel5b vddp vss dec_nand2
xisel5 sel5b sel5 vddp vss dec_inv
xdrv5 sel5 enr_array enw_array rwl5 rwlb5 wwl5 hold vddp vdd vss wl_driver
xnsel6 p2 q1 sel6b vddp vss dec_nand2
xisel6 sel6b sel6 vddp vss dec_inv
xdrv6 sel6 enr_array enw_array rwl6 rwlb6 wwl6 hold vddp vdd vss wl_driver
xnsel7 p3 q1 sel7b vddp vss dec_nand2
xisel7 sel7b sel7 vddp vss dec_inv
xdrv7 sel7 enr_array enw_array rwl7 rwlb7 wwl7 hold vddp vdd vss wl_driver
xnsel8 p0 q2 sel8b vddp vss dec_nand2
xisel8 sel8b sel8 vddp vss dec_inv
xdrv8 sel8 enr_array enw_array rwl8 rwlb8 wwl8 hold vddp vdd vss wl_driver
xnsel9 p1 q2 sel9b vddp vss dec_nand2
xisel9 sel9b sel9 vddp vss dec_inv
xdrv9 sel9 enr_array enw_array rwl9 rwlb9 wwl9 hold vddp vdd vss wl_driver
xnsel10 p2 q2 sel10b vddp vss dec_nand2
xisel10 sel10b sel10 vddp vss dec_inv
xdrv10 sel10 enr_array enw_array rwl10 rwlb10 wwl10 hold vddp vdd vss wl_driver
xnsel11 p3 q2 sel11b vddp vss dec_nand2
xisel11 sel11b sel11 vddp vss dec_inv
xdrv11 sel11 enr_array enw_array rwl11 rwlb11 wwl11 hold vddp vdd vss wl_driver
xnsel12 p0 q3 sel12b vddp vss dec_nand2
xisel12 sel12b sel12 vddp vss dec_inv
xdrv12 sel12 enr_array enw_array rwl12 rwlb12 wwl12 hold vddp vdd vss wl_driver
xnsel13 p1 q3 sel13b vddp vss dec_nand2
xisel13 sel13b sel13 vddp vss dec_inv
xdrv13 sel13 enr_array enw_array rwl13 rwlb13 wwl13 hold vddp vdd vss wl_driver
xnsel14 p2 q3 sel14b vddp vss dec_nand2
xisel14 sel14b sel14 vddp vss dec_inv
xdrv14 sel14 enr_array enw_array rwl14 rwlb14 wwl14 hold vddp vdd vss wl_driver
xnsel15 p3 q3 sel15b vddp vss dec_nand2
xisel15 sel15b sel15 vddp vss dec_inv
xdrv15 sel15 enr_array enw_array rwl15 rwlb15 wwl15 hold vddp vdd vss wl_driver

* the wordlines' wires are counted once, as plain capacitors in yarrow_core, the level that owns them

* replica row: one read cell and 16 write cells outside; its read line gets the
* gates of 15 more cells holding 1 (W0.5/L2 NMOS inverted, W0.42 PMOS) and the same wire,
* so that its edge matches an array row reading 0xFFFF
xdrvrep vdd enr_rep enw_rep rwl_rep rwlb_rep wwl_rep hold vddp vdd vss wl_driver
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
xdrvdum vdd dummy_en vss wl_dummy dummy_rwlb dummy_wwl hold vddp vdd vss wl_driver
* its load: 16 cells holding 1, the heaviest read line, so it falls last
xgdum_n vss wl_dummy vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 mult=16 m=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xgdum_p vdd wl_dummy vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=16 m=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
* its wire, as an array row's, is counted in yarrow_core
.ends row_decoder
