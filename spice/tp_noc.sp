* tp_noc: NOR-latch non-overlap core with phase gate and drivers

.subckt tp_noc CK ENS VB S1 S2 PHI1 PHI2 VDD VSS

xclockbar CK CKB VDD VSS tp_inv

* phase gate
* stop1 (CK or not ENS) and stop2 (CKB or not ENS) hold the latch gates low
* while ENS is low. ENS moves just after a CK rise, while PHI1 is already held
* by CK and before PHI2's line has let it rise, so a phase is whole or absent.
xensbar ENS ENSB VDD VSS tp_inv
xgo1 CK ENSB go1 VDD VSS tp_nor2
xstop1 go1 stop1 VDD VSS tp_inv
xgo2 CKB ENSB go2 VDD VSS tp_nor2
xstop2 go2 stop2 VDD VSS tp_inv

* latch gates and drivers
xgate1 stop1 late2 gate1 VDD VSS tp_nor2
xdrive1 gate1 PHI1 VDD VSS tp_drv
xgate2 stop2 late1 gate2 VDD VSS tp_nor2
xdrive2 gate2 PHI2 VDD VSS tp_drv

* The lines take the loaded phase nodes, so the driver delays sit inside the
* latch loop and a phase can rise only after the other has really fallen.
xline1 PHI1 late1 VB S1 S2 VDD VSS tp_dline
xline2 PHI2 late2 VB S1 S2 VDD VSS tp_dline

.ends
