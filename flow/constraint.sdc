# ==============================================================================
# constraint.sdc : housekeeping clock and port budgets of the control logic
# ==============================================================================

# Clock
# The flow reads the period for synthesis from the set clk_period line.
set clk_period 40.0
create_clock -name hk_clk -period $clk_period [get_ports hk_clk]

# Port groups
set host_inputs  [get_ports {psel penable pwrite pprot[*] paddr[*] pwdata[*] pstrb[*]}]
set async_inputs [get_ports {por_n rst_n sample[*] det ref_div vctrl_low vctrl_high cmd_ack wrs_ack}]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# APB inputs and all outputs: 40 % of the period lies outside the block, for
# the host's launch and wires, or for the wires and setup of the host or the
# analog. No credit for the host's clock-to-output, so the APB inputs get
# their hold repaired here.
set_input_delay  -clock hk_clk -max [expr {0.4 * $clk_period}] $host_inputs
set_input_delay  -clock hk_clk -min 0.0                        $host_inputs
set_output_delay -clock hk_clk -max [expr {0.4 * $clk_period}] [all_outputs]
set_output_delay -clock hk_clk -min 0.0                        [all_outputs]

# The analog inputs and the reset arrive at any phase of hk_clk and meet two
# synchroniser stages. Each still has to reach its first stage within one
# period, but a hold check on it means nothing.
set_input_delay -clock hk_clk 0.0 $async_inputs
set_false_path -hold -from $async_inputs

# Derates, both corners
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
