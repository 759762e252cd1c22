# ------------------------------------------------------------------------------
# constraint.sdc  Timing of the pulse sequencer at 200 kHz
# ------------------------------------------------------------------------------

current_design ona_seq

# Clock
set period 5000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port environment
set inputs  [get_ports {RST_N RUN}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Port budgets
set_input_delay  -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay  -min 0.0                    -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0                    -clock clk $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
