* tp_clkgen and every block under it, for the whole-circuit benches

.include ../build/netlist/tp_cell.spice
.include ../build/netlist/tp_inv.spice
.include ../build/netlist/tp_nor2.spice
.include ../build/netlist/tp_drv.spice
.include ../build/netlist/tp_mux4.spice
.include ../build/netlist/tp_rstring.spice
.include ../build/netlist/tp_dsw.spice
.include ../build/netlist/tp_opamp.spice
.include ../build/netlist/tp_vrep.spice
.include ../build/netlist/tp_dff.spice
.include ../spice/tp_ring.sp
.include ../spice/tp_dline.sp
.include ../spice/tp_noc.sp
.include ../spice/tp_enable.sp
.include ../spice/tp_dac.sp
.include ../spice/tp_bias.sp
.include ../spice/tp_clkgen.sp
