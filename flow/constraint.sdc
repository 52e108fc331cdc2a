set period 10.0
set input_cycle 1.25

# clocks
create_clock -name clk_ctrl -period $period [get_ports clk_ctrl]

# clk_therm is clk_ctrl retimed by one input cycle. The shortest input cycle (1.25 ns at 800 MHz)
# leaves therm_staged the least time to reach the therm registers, so that offset is used.
create_clock -name clk_therm -period $period -waveform [list $input_cycle [expr {$input_cycle + $period / 2}]] \
  [get_ports clk_therm]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set analog_inputs [get_ports {late vc_hi vc_lo vc_quarter}]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set analog_outputs [get_ports {sel_even[*] sel_odd[*] band[*] preset pfd_en trim[*]}]
set therm_outputs [get_ports {therm[*]}]
set register_outputs [get_ports {reg_rdata[*] lock settled}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk_ctrl]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports clk_therm]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $analog_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $register_inputs [get_ports rst_n]]

set_load 0.02 [concat $analog_outputs $therm_outputs]
set_load 0.01 $register_outputs

# sampled analog inputs
# Port delays count from the clock ports, not from the mean arrival at the registers, because the
# sampling flops and the analog loads are timed from the divider, outside this block's clock tree.
# The kit flops sample late, hi, lo and quarter on samp, six input cycles into the control period.
# Their clock-to-output delay is 0.81 ns in the slow Liberty (0.22 ns clock slew, 13 fF), 0.85 ns with
# the 5% late derate, so the decision reaches dll_ctrl 8.35 ns after clk_ctrl and has 1.65 ns left
# ahead of this block's own clock latency.
set sample_time [expr {6 * $input_cycle}]
set sample_clock_to_q 0.85
set_input_delay -clock clk_ctrl -max [expr {$sample_time + $sample_clock_to_q}] $analog_inputs
set_input_delay -clock clk_ctrl -min $sample_time $analog_inputs

# register port
# The register bus comes from flops on clk_ctrl, so it carries their slow clock-to-output delay and
# its wire. A manual code load runs through the counter and the decoder in the same cycle.
set_input_delay -clock clk_ctrl -max 1.5 $register_inputs
set_input_delay -clock clk_ctrl -min 0.0 $register_inputs
set_output_delay -clock clk_ctrl -max [expr {0.3 * $period}] $register_outputs
set_output_delay -clock clk_ctrl -min 0.0 $register_outputs

# codes to the analog
# Codes must settle within four input cycles of clk_ctrl. 0.5 ns of that is left for the kit buffer
# and its wire at the analog, and therm starts one input cycle late on clk_therm.
set buffer_allowance 0.5
set_output_delay -clock clk_ctrl -max [expr {$period - 4 * $input_cycle + $buffer_allowance}] $analog_outputs
set_output_delay -clock clk_ctrl -min 0.0 $analog_outputs
set_output_delay -clock clk_therm -max [expr {$period - 3 * $input_cycle + $buffer_allowance}] $therm_outputs
set_output_delay -clock clk_therm -min 0.0 $therm_outputs

# asynchronous reset
# rst_n is asserted at any time and released through reset_sync, so it keeps a bound on its delay
# and no removal check.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
