# Octaphase controller constraints, in the kit's units (ps, fF)
current_design octaphase_ctrl

# The 250 MHz reference
set ref_period 4000
create_clock -name clk -period $ref_period [get_ports clk]

# div2 is the ring halved. The edges bench's headroom point (range 7, band 15, vtune at vdd - 0.15 V, ss with
# passives -20%) reached 7.57 GHz at 0.665 V and 8.47 GHz at 0.735 V, 4.23 GHz or 236 ps at div2, so the
# Johnson counter is timed at 230 ps, a little faster than any ring that the converter can make.
create_clock -name div2 -period 230 [get_ports div2]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The Johnson count crosses into clk through a two-flop sample and changes one bit an edge. The two clocks are
# asynchronous, so the crossing has no hold check, and its bits are held within one div2 period of each other so
# that a sample is always one of two neighbouring states.
set_max_delay 230 -ignore_clock_latency -from [get_clocks div2] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div2] -to [get_clocks clk]

# rst_n is asynchronous to both clocks. Its release is synchronised in the clk domain, and the Johnson counter
# takes it directly (a release inside its recovery window costs one count), so its spread to every register is
# bounded to a quarter period rather than timed to a clock edge.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Register port, driven from the receiver's control logic on the reference: 40% of the period outside
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk -max [expr 0.4 * $ref_period] $register_inputs
set_input_delay -clock clk -min 0 $register_inputs

# Read data is combinational from reg_addr, so with the address's 40% it keeps 20% of the period inside
set_output_delay -clock clk -max [expr 0.4 * $ref_period] [get_ports {reg_rdata[*]}]
set_output_delay -clock clk -min 0 [get_ports {reg_rdata[*]}]

# Codes and enables to the analog blocks, and the status flags: half the period for the route to the switches
# that they drive, which then get four reference cycles to settle before a window is counted
set analog_outputs [get_ports {band[*] range[*] trim[*] ratio[*] sel[*] cp_en preset lock lol cal_fail}]
set_output_delay -clock clk -max [expr 0.5 * $ref_period] $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs

# Drive and load at the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]
