* the other columns of the margin bench, at the read row

* Columns 1 to 15 are here by what they hang on the shared lines. Each keeps its cell on the read row (so the
* row's read foot carries the current of every 1 in the word, and the cell's q dips with the foot as in a real
* read), its read bitline with precharge, its write driver, and the front end of its sense latch: the sampling
* switches, capacitors and input pair, which is what the latch hangs on vref and on its bitline.
* Columns 1 to 14 hold the same bit in both words, so they are one group of n = 14: every device is the leaf's
* at m = n, which is n such columns side by side (the kit scales each device's mismatch by its mult). Sizes are
* those of bitcell10t, rbl_precharge, write_driver and sense_latch; tests/test_margin.py checks them.
.subckt margin_column_group d wen pchb son sonb tl tlc vref wwl rwl rwlb vddp vdd vss n=1

* cell
xmpl q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmpr qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmnl q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmnr qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmal wbl wwl q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmar wblb wwl qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmr2 rbl rwl x vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 mult={n} m={n}
xmr1 x q rwlb vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 mult={n} m={n}
xmr3 x rwl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmr4 x q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}

* precharge
xmp rbl pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 mult={n} m={n}

* write driver, on the gated rail vddp as in column
xmpd db d vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult={n} m={n}
xmnd db d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult={n} m={n}
xmpla wbl wen vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult={n} m={n}
xmplb wbl db vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult={n} m={n}
xmnla wbl wen lmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult={n} m={n}
xmnlb lmid db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult={n} m={n}
xmpra wblb wen vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult={n} m={n}
xmprb wblb d vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult={n} m={n}
xmnra wblb wen rmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult={n} m={n}
xmnrb rmid d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult={n} m={n}

* latch front end: sampling switches, sample and tail-coupling capacitors, input pair, tail and its resets
xmspp vp sonb rbl vp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmsnp rbl son vp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 mult={n} m={n}
xmspn vn sonb vref vn sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmsnn vref son vn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 mult={n} m={n}
xcp vp vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 mult={n} m={n}
xcn vn vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 mult={n} m={n}
xccp vp tlc sky130_fd_pr__cap_mim_m3_1 W=1.0 L=1.0 mult={n} m={n}
xccn vn tlc sky130_fd_pr__cap_mim_m3_1 W=1.0 L=1.0 mult={n} m={n}
xmip x_in vp cs vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 mult={n} m={n}
xmin y_in vn cs vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 mult={n} m={n}
xmt cs tl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult={n} m={n}
xmr3_in x_in tl vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
xmr4_in y_in tl vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 mult={n} m={n}
* the output resets' gates, the rest of the latch's load on tl
xmr12 vddp tl vddp vddp sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 mult={2*n} m={2*n}

* Each column's wire, as in column: 16 cells at 3.5 um plus 10 um to the periphery, 66 um of metal 2 at
* 0.2 fF/um, 13 fF, and RBL 18 um more across the first tier of latches, 17 fF. With its 15 other cells,
* n times: RBL 17 + 15 x 0.34 = 22.1 fF, WBL and WBLB 13 + 15 x 0.29 = 17.4 fF (a cell's load on its pin at
* tt, 1.2 to 1.8 V, from a ramp on the pin).
cload_rbl rbl vss {n*22.1f}
cload_wbl wbl vss {n*17.4f}
cload_wblb wblb vss {n*17.4f}

* The drawn latch's wiring, n times, so that these front ends load their bitlines, vref and the shared lines
* as the drawn latches of column 0 and the replica do. From its extraction (capacitance only, signoff extract
* signoff/sense_core.toml sense_latch, of layout/sense_core.tcl): each net's total as one capacitor to vss,
* except vp to inp and vn to inn, which stand between the two nets: the closed switch joins them while the
* latch samples, so to vss they would load the bitline and vref with a charge they do not carry. The lines
* son, sonb, tl, tlc and inn are the latch's stretch of them (9 um).
* vp 5.38 fF in all, 0.18 of it to inp; vn 5.34, 0.19 to inn
cwire_vp vp vss {n*5.20f}
cwire_vp_rbl vp rbl {n*0.18f}
cwire_vn vn vss {n*5.15f}
cwire_vn_vref vn vref {n*0.19f}
* inp 0.82 fF less 0.18 to vp; inn (vref's line in the cell) 2.22 less 0.19 to vn
cwire_rbl rbl vss {n*0.64f}
cwire_vref vref vss {n*2.03f}
* the shared timing lines' stretch in the cell
cwire_son son vss {n*2.90f}
cwire_sonb sonb vss {n*2.30f}
cwire_tl tl vss {n*5.82f}
cwire_tlc tlc vss {n*3.11f}
* the pair's drains and source
cwire_x x_in vss {n*2.90f}
cwire_y y_in vss {n*2.92f}
cwire_cs cs vss {n*1.52f}
.ends margin_column_group
