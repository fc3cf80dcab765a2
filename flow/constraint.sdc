# Valgap control logic constraints

current_design valgap_control

# Time the pins against a 50 MHz virtual clock of the 1.2 V logic. EN and TRIM0..4 are
# static, so 30% of the period each way is ample for the logic outside the macro.
set clk_period 20
set io_budget [expr {0.3 * $clk_period}]

create_clock -name virtual_clock -period $clk_period

# Port budgets
set_input_delay -clock virtual_clock -max $io_budget [all_inputs]
set_output_delay -clock virtual_clock -max $io_budget [all_outputs]

# Keep hold in play with a fast launching register and a receiver hold time of 0.1 ns
set_input_delay -clock virtual_clock -min 0.2 [all_inputs]
set_output_delay -clock virtual_clock -min -0.1 [all_outputs]

# Drive from a small buffer, and load with a level shifter input and its wire
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
