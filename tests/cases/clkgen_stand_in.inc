* Behavioural tp_clkgen for tests of the clock bench's search: CK runs at
* f_top * f_ratio^code with no transistors, and the phases are cut from it.
* The including file sets f_top and f_ratio; f_top = 0 is a stalled ring.

.subckt sky130_fd_pr__cap_mim_m3_1 top bottom W=1 L=1 MF=1
ctop top bottom {2f*W*L*MF}
.ends

* hold the nodes that the bench's initial conditions name
.subckt stand_in_ring VSS
rnode n11 VSS 1k
.ends

.subckt stand_in_enable VSS
rsync1 sync1 VSS 1k
rsync2 sync2 VSS 1k
rdone done VSS 1k
.ends

.subckt tp_clkgen VDD VSS VREF IBIAS EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 S1 S2 PHI1 PHI2 CKO
bcode code VSS v = (v(CODE0) + 2*v(CODE1) + 4*v(CODE2) + 8*v(CODE3) + 16*v(CODE4) + 32*v(CODE5))/max(v(VDD), 0.1)
bwave wave VSS v = sin(6.283185*{f_top}*pow({f_ratio}, floor(v(code) + 0.5))*time)

* CK sits low when the ring is stalled
bck CK VSS v = v(VDD)*(0.5 + 0.5*tanh(20*(v(wave) - 0.1)))
bphi1 PHI1 VSS v = v(VDD)*(0.5 + 0.5*tanh(20*(v(wave) - 0.3)))
bphi2 PHI2 VSS v = v(VDD)*(0.5 + 0.5*tanh(20*(-v(wave) - 0.3)))
bcko CKO VSS v = v(CK)
vvb VB VSS 0.4
xring VSS stand_in_ring
xenable VSS stand_in_enable
.ends
