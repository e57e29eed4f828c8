current_design stovik_logic

# CLOCK
# The STA of the fmax check sets stovik_clock_period before it reads this file.
if {![info exists ::stovik_clock_period]} {
  set ::stovik_clock_period [expr {1000.0 / 2.6}]
}
create_clock -name clk -period $::stovik_clock_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# INPUTS
# D and RST_N come from registers of the host on CLK; the budgets are absolute, so a
# shorter period takes its whole change out of the internal paths.
set host_inputs [get_ports {D[*] RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_input_delay -max 20 -clock clk $host_inputs
set_input_delay -min 0 -clock clk $host_inputs

# OUTPUTS
# Each output drives one cell driver's input inverter.
set_load 0.02 [all_outputs]
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# DERATE
# The flow's own SDC copies lose these; flow/derate.tcl puts them back at each stage.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
