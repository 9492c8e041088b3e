* replica column

* Cell 0 is the one calibration reads. Cells 1 to 15 have their write lines crossed, so one write
* leaves them holding the opposite of cell 0; they are never read (read line low, read foot high).
.subckt replica_column drep wen pchb son sonb tl tlc vref qr wwl_rep rwl_rep rwlb_rep vddp vdd vss

* cells
xcell0 wbl wblb wwl_rep rbl rwl_rep rwlb_rep vdd vss bitcell10t
xcell1 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell2 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell3 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell4 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell5 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell6 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell7 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell8 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell9 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell10 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell11 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell12 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell13 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell14 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t
xcell15 wblb wbl wwl_rep rbl vss vdd vdd vss bitcell10t

* periphery: the precharge on vdd keeps rbl high in sleep; write driver and latch on the gated rail vddp
xprecharge pchb rbl vdd rbl_precharge
xwrite drep wen wbl wblb vddp vss write_driver_x16
xsense rbl vref son sonb tl tlc qr vddp vss sense_latch

* wire estimates, as in the array column
cwire_rbl rbl vss 17f
cwire_wbl wbl vss 13f
cwire_wblb wblb vss 13f
.ends replica_column
