* tp_ring: eleven delay cells in a ring, gated by PD, CK buffered from stage 11

.subckt tp_ring VB PD CK VDD VSS

* PD high holds stage 1's input high, so the ring stops with every IN at a
* rail and no cell left with IN low and X high
xgate n11 PD gate VDD VSS tp_nor2
xgateb gate n0 VDD VSS tp_inv

x1 n0 n1 VB VDD VSS tp_cell
x2 n1 n2 VB VDD VSS tp_cell
x3 n2 n3 VB VDD VSS tp_cell
x4 n3 n4 VB VDD VSS tp_cell
x5 n4 n5 VB VDD VSS tp_cell
x6 n5 n6 VB VDD VSS tp_cell
x7 n6 n7 VB VDD VSS tp_cell
x8 n7 n8 VB VDD VSS tp_cell
x9 n8 n9 VB VDD VSS tp_cell
x10 n9 n10 VB VDD VSS tp_cell
x11 n10 n11 VB VDD VSS tp_cell

* tap inverter on every stage so that all stages see the same load
xt1 n1 d1 VDD VSS tp_inv
xt2 n2 d2 VDD VSS tp_inv
xt3 n3 d3 VDD VSS tp_inv
xt4 n4 d4 VDD VSS tp_inv
xt5 n5 d5 VDD VSS tp_inv
xt6 n6 d6 VDD VSS tp_inv
xt7 n7 d7 VDD VSS tp_inv
xt8 n8 d8 VDD VSS tp_inv
xt9 n9 d9 VDD VSS tp_inv
xt10 n10 d10 VDD VSS tp_inv
xt11 n11 ckb VDD VSS tp_inv
xbuf ckb CK VDD VSS tp_inv
.ends tp_ring
