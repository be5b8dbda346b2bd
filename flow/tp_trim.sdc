# tp_trim: the ring clock CK and REFCLK, asynchronous to each other
current_design tp_trim

# CK is near 1 MHz and at most about 3 MHz at the fastest code and corner: timed at 20 MHz
set ring_period 50.0
# REFCLK is 32.768 kHz (30.5 us): timed at 10 MHz
set ref_period 100.0

create_clock -name clk_ring -period $ring_period [get_ports clk_ring]
create_clock -name clk_ref  -period $ref_period  [get_ports clk_ref]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Every crossing goes through a two-flop synchroniser (reset release, window request,
# acknowledge, start, enable), or is the ring count read by the reference side only
# while the handshake holds it still, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ring] -group [get_clocks clk_ref]

# Ports against REFCLK: 20% of its period at most, 0 at least. rst_n, start and ens
# are asynchronous and synchronised inside; code, done and err come from clk_ref flops.
set inputs  [get_ports {rst_n start ens}]
set outputs [all_outputs]
set_input_delay  -clock clk_ref -max [expr {0.2 * $ref_period}] $inputs
set_input_delay  -clock clk_ref -min 0.0 $inputs
set_output_delay -clock clk_ref -max [expr {0.2 * $ref_period}] $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
