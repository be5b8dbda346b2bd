* tp_enable: EN synchroniser, wake count and power-down order

.subckt tp_enable EN CK ENS PD VDD VSS

* synchroniser
xsync1 EN CK PD sync1 sync1b VDD VSS tp_dff
xsync2 sync1 CK PD sync2 sync2b VDD VSS tp_dff

* power-down
* PD falls with EN at once, since the ring is stopped and no CK would come to
* a synchronised wake. It rises only once sync2 has fallen at a CK rise, and
* by then ENS has parked the phases.
xpowerdown EN sync2 request VDD VSS tp_nor2
xpowerdownb request requestb VDD VSS tp_inv
xpowerdownbuf requestb PD VDD VSS tp_inv

* wake count
* A ripple counter of 2^N cycles of CK from PD falling, one stage a doubling.
* DONE takes its clock from the last stage, and once set it stops the count.
* For 32 cycles add xcount4 (D count4b, clock count3b) and clock xdone from count4b.
xclockb CK countclockb VDD VSS tp_inv
xcountclock countclockb done countclock VDD VSS tp_nor2
xcount0 count0b countclock PD count0 count0b VDD VSS tp_dff
xcount1 count1b count0b PD count1 count1b VDD VSS tp_dff
xcount2 count2b count1b PD count2 count2b VDD VSS tp_dff
xcount3 count3b count2b PD count3 count3b VDD VSS tp_dff
xdone VDD count3b PD done doneb VDD VSS tp_dff

* phase enable, sync2 and done
xenable sync2b doneb ENS VDD VSS tp_nor2

.ends tp_enable
