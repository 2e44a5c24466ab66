set period 20.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
# trim_override and trim_value are static test settings, and the outputs drive
# the analog blocks, so each side gets a plain budget.
set_input_delay $budget -clock clk [get_ports {trim_override trim_value[*]}]
set_output_delay $budget -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# crossing comes from the comparator and meets the synchroniser at any time.
set_false_path -from [get_ports crossing]

# rst_n is released without regard to clk. Apart from the synchroniser, only count[0]
# leaves its reset value on the first edge after release, so a missed recovery
# moves the wait by one clock.
set_false_path -from [get_ports rst_n]
