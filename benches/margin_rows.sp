* rows of the margin bench: the read row's driver, the replica row and the dummy row

* The gates of row_decoder that a read or write of one fixed row passes: the replica select on the enables,
* the selected row's wl_driver (its address decode is static, so sel is high), the replica row and the dummy
* row that times the sense. The 15 drivers and load gates that the full decoder hangs on each enable are their
* gate loads here: one nfet and one pfet of W 1 L 0.15 each (the enable input of a wl_driver or dec_nand2),
* made m=15 since a load's mismatch does not matter.
.subckt margin_rows rep wlen_r wlen_w rwl rwlb wwl rwl_rep rwlb_rep wwl_rep wl_dummy hold vddp vdd vss

* replica select on the enables
xrepbar rep repb vddp vss dec_inv
xnenr_array wlen_r repb enr_array_b vddp vss dec_nand2
xienr_array enr_array_b enr_array vddp vss dec_inv
xnenr_rep wlen_r rep enr_rep_b vddp vss dec_nand2
xienr_rep enr_rep_b enr_rep vddp vss dec_inv
xnenw_array wlen_w repb enw_array_b vddp vss dec_nand2
xienw_array enw_array_b enw_array vddp vss dec_inv
xnenw_rep wlen_w rep enw_rep_b vddp vss dec_nand2
xienw_rep enw_rep_b enw_rep vddp vss dec_inv

* the 15 other enable inputs on each enable
xload_enr_array_n vss enr_array vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_enr_array_p vdd enr_array vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_enw_array_n vss enw_array vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_enw_array_p vdd enw_array vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_enr_rep_n vss enr_rep vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_enr_rep_p vdd enr_rep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_enw_rep_n vss enw_rep vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_enw_rep_p vdd enw_rep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15

* selected row
xdrv vdd enr_array enw_array rwl rwlb wwl hold vddp vdd vss wl_driver

* replica row: its read line carries the gates of 15 more cells holding 1 (read stack W 0.5 L 2 and the
* pull-up W 0.42), so that its edge matches an array row reading 0xFFFF, as in row_decoder
xdrvrep vdd enr_rep enw_rep rwl_rep rwlb_rep wwl_rep hold vddp vdd vss wl_driver
xgrep_n vss rwl_rep vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ mult=15 m=15
xgrep_p vdd rwl_rep vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ mult=15 m=15

* dummy row: on for reads and writes, through as many gates as a row; its enable carries 15 more inputs
xdumr wlen_r wlen_r_b vddp vss dec_inv
xdumw wlen_w wlen_w_b vddp vss dec_inv
xdumen wlen_r_b wlen_w_b dummy_en vddp vss dec_nand2
xload_dummy_en_n vss dummy_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xload_dummy_en_p vdd dummy_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
xdrvdum vdd dummy_en vss wl_dummy dummy_rwlb dummy_wwl hold vddp vdd vss wl_driver
* its load: 16 cells holding 1, the heaviest read line, so it falls last
xgdum_n vss wl_dummy vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ mult=16 m=16
xgdum_p vdd wl_dummy vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ mult=16 m=16

* row wires, once each: an array row and the dummy row cross 17 columns of 4.5 um plus 5 um to the driver,
* about 80 um of metal 1 at 0.2 fF/um, 16 fF; wwl_rep runs along the replica column's 16 cells, 16 fF as in
* yarrow_core; rwl_rep and rwlb_rep carry 15 dummy cell loads and run across the 17 columns like an
* array row, so that their edges match one: 16 fF each, as in yarrow_core
cwire_rwl rwl vss 16f
cwire_rwlb rwlb vss 16f
cwire_wwl wwl vss 16f
cwire_wl_dummy wl_dummy vss 16f
cwire_wwl_rep wwl_rep vss 16f
cwire_rwl_rep rwl_rep vss 16f
cwire_rwlb_rep rwlb_rep vss 16f
.ends margin_rows
