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
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
# The tester drives FASTCNT from the CLK edge that it also sends, 2 to 10 ns
# after it. SEL, FAST and HOLD drive the ladder and R3 switches, which are
# given the last 10 ns of the cycle to settle.
set_input_delay  -max 10.0 -clock clk [get_ports {fastcnt[*]}]
set_input_delay  -min  2.0 -clock clk [get_ports {fastcnt[*]}]
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]

# asynchronous inputs
# GAIN, TEST and RSTN have no timing to CLK. The zero input delay only makes
# them startpoints, so that a path which misses a synchroniser is timed and
# reported. Their legal paths are false: into the first synchroniser stages
# (gain_s1 and the TEST catcher test_seen), into the flops' clear pins, whose
# release needs no timing because every other flop has its reset value at D
# then, and through the reset decode of SEL and HOLD = TEST to the outputs.
set async_inputs [get_ports {gain[*] test rstn}]
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -from [get_ports {gain[*]}] -to [get_pins {gain_s1*/D}]
set_false_path -from [get_ports test]      -to [get_pins {test_seen*/RESET_B}]
set_false_path -from [get_ports rstn]      -to [get_pins {*/RESET_B}]
set_false_path -from $async_inputs         -to [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
