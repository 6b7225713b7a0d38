# ---------------------------------------------------------------------------
# constraint.sdc  dc_seq at 20 MHz with a 5 % derate
# ---------------------------------------------------------------------------
current_design dc_seq

# clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.1  [get_clocks clk]

# port drive and load
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
# The tester drives GAIN, TEST, FASTCNT and RSTN from the CLK edge that it
# also sends, 2 to 10 ns after it. SEL, FAST and HOLD drive the ladder and R3
# switches, which are given the last 10 ns of the cycle to settle.
set_input_delay  -max 10.0 -clock clk $inputs
set_input_delay  -min  2.0 -clock clk $inputs
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
