# pt_ctrl constraints

current_design pt_ctrl

# CLKDIV at 400 MHz, with 100 ps of setup margin for the divider's jitter and supply noise
set period 2500
create_clock -name clkdiv -period $period [get_ports clk]
set_clock_uncertainty -setup 100 [get_clocks clkdiv]
set_clock_uncertainty -hold 20 [get_clocks clkdiv]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register interface, from logic clocked by CLKDIV
set register_inputs [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clkdiv -max [expr {0.2 * $period}] $register_inputs
set_input_delay -clock clkdiv -min 0 $register_inputs
set_output_delay -clock clkdiv -max [expr {0.2 * $period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock clkdiv -min 0 [get_ports {reg_rdata[*]}]

# Controls of the analog blocks
set analog_outputs [get_ports {band[*] icp[*] preset pden even[*] odd[*] weight[*] lock lol cal_fail}]
set_output_delay -clock clkdiv -max [expr {0.2 * $period}] $analog_outputs
set_output_delay -clock clkdiv -min 0 $analog_outputs

# Asynchronous inputs
# Each reaches the first flop of its synchroniser within a fifth of a period, and has no hold check. The
# bound holds the bits of hl close together. The second flop of each synchroniser stays timed as usual.
set async_inputs [get_ports {rst_n ckloss mon hl[*] alive railhi railsr raillo}]
set_input_delay -clock clkdiv 0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs [expr {0.2 * $period}]
set_false_path -hold -from $async_inputs

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
