* tp_noc: NOR-latch non-overlap core with phase drivers

.subckt tp_noc CK VB S1 S2 PHI1 PHI2 VDD VSS

xclockbar CK CKB VDD VSS tp_inv

* latch gates and drivers
xgate1 CK late2 gate1 VDD VSS tp_nor2
xdrive1 gate1 PHI1 VDD VSS tp_drv
xgate2 CKB late1 gate2 VDD VSS tp_nor2
xdrive2 gate2 PHI2 VDD VSS tp_drv

* The lines take the loaded phase nodes, so the driver delays sit inside the
* latch loop and a phase can rise only after the other has really fallen.
xline1 PHI1 late1 VB S1 S2 VDD VSS tp_dline
xline2 PHI2 late2 VB S1 S2 VDD VSS tp_dline

.ends
