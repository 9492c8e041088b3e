* array column

* 16 cells, read bitline precharge, write driver and sense latch. Write lines stay high when idle.
.subckt column d wen pchb son sonb tl tlc vref q
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddp vdd vss

* cells
xcell0 wbl wblb wwl0 rbl rwl0 rwlb0 vdd vss bitcell10t
xcell1 wbl wblb wwl1 rbl rwl1 rwlb1 vdd vss bitcell10t
xcell2 wbl wblb wwl2 rbl rwl2 rwlb2 vdd vss bitcell10t
xcell3 wbl wblb wwl3 rbl rwl3 rwlb3 vdd vss bitcell10t
xcell4 wbl wblb wwl4 rbl rwl4 rwlb4 vdd vss bitcell10t
xcell5 wbl wblb wwl5 rbl rwl5 rwlb5 vdd vss bitcell10t
xcell6 wbl wblb wwl6 rbl rwl6 rwlb6 vdd vss bitcell10t
xcell7 wbl wblb wwl7 rbl rwl7 rwlb7 vdd vss bitcell10t
xcell8 wbl wblb wwl8 rbl rwl8 rwlb8 vdd vss bitcell10t
xcell9 wbl wblb wwl9 rbl rwl9 rwlb9 vdd vss bitcell10t
xcell10 wbl wblb wwl10 rbl rwl10 rwlb10 vdd vss bitcell10t
xcell11 wbl wblb wwl11 rbl rwl11 rwlb11 vdd vss bitcell10t
xcell12 wbl wblb wwl12 rbl rwl12 rwlb12 vdd vss bitcell10t
xcell13 wbl wblb wwl13 rbl rwl13 rwlb13 vdd vss bitcell10t
xcell14 wbl wblb wwl14 rbl rwl14 rwlb14 vdd vss bitcell10t
xcell15 wbl wblb wwl15 rbl rwl15 rwlb15 vdd vss bitcell10t

* periphery: the precharge on vdd keeps rbl high in sleep; write driver and latch on the gated rail vddp
xprecharge pchb rbl vdd rbl_precharge
xwrite d wen wbl wblb vddp vss write_driver
xsense rbl vref son sonb tl tlc q vddp vss sense_latch

* wire estimates: 16 cells at 3.5 um plus 10 um to the periphery, metal 2 at 0.2 fF/um, 13 fF; the read
* bitline runs on across the first tier of latches (17.9 um) to its latch, or past it, so that every column's
* and the replica's bitline is alike: 84 um, 17 fF
cwire_rbl rbl vss 17f
cwire_wbl wbl vss 13f
cwire_wblb wblb vss 13f
.ends column
