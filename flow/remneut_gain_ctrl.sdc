current_design remneut_gain_ctrl

set clk_period 10.0

# CLOCK
# The radar controller's clock at its highest rate.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The controller's lines arrive through the kit's buffer. lowgain drives the step branches'
# gate buffer (sg13g2_buf_4, 4 fF) across about 15 um of wire, and ready the line back to
# the controller.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports lowgain]
set_load 0.01 [get_ports ready]

# ASYNCHRONOUS INPUTS
# lowgain_req, chirp_active and rst_n are asynchronous to clk and each enters a two-flop
# synchroniser, so no setup or hold relation to clk exists. The input delay only gives the
# timer a start point. The wire into the first stage is still bounded to a fifth of the
# period, so that the synchroniser keeps most of the cycle for resolution, and the hold check
# is removed because the capture edge is arbitrary.
set asynchronous_inputs [get_ports {lowgain_req chirp_active rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay [expr {0.2 * $clk_period}] -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# GAIN STATE OUTPUT
# lowgain is sampled by no clock. The analog gate edge is slowed to about 10 ns on purpose,
# and the settling count starts from the clock edge, so its delay is only held to half a period.
set_max_delay [expr {0.5 * $clk_period}] -to [get_ports lowgain]

# READY
# ready goes back to the controller, which samples it on the same clk. The controller's input
# needs 30 percent of the period before its edge, and holds nothing after it.
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]
