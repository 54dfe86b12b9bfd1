# Timing constraints of the search logic (timbrel_cal), times in ns.
current_design timbrel_cal

# 10 MHz calibration clock.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % derate on every cell and net delay: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# CMP: the comparator decides on CLK's falling edge and is settled >= 45 ns before the rising edge that samples
# it, i.e. at most 5 ns after the falling edge; it moves no earlier than 0.2 ns after that edge.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports cmp]

# EN, POR_N, RANGE and CAP are asynchronous pins: EN and POR_N (the power-on reset) clear the search directly
# (their release passes two flops), RANGE and CAP pass two flops. No timing relation to CLK exists to check.
set_false_path -from [get_ports {en por_n range_i cap_i[*]}]

# CODE and DONE drive dbuf inputs (hv inverters, about 5 fF with their wire); the tail DAC settles within the
# trial's 300 ns, so 20 ns of the cycle is ample for them.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
