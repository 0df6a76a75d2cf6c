# Trim engine constraints

current_design tine_trim

# CLK of the macro at 107.87 kHz
set period 9270
create_clock -name clk -period $period [get_ports clk]

# Inputs and outputs, a fifth of the period each. start and amp_hi are asynchronous and reach
# two-flop synchronisers; the delay only keeps their first stage timed.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
