# invref_tctl: EN, TEST and SEL to the enables of the test mux and the power-down switches
current_design invref_tctl

# The decoder has no clock. A virtual clock of the tester times the
# input-to-output paths, so none of them is left unconstrained.
set clk_period 10.0
create_clock -name tester -period $clk_period

# tester pins and the gates of the test mux (the copy gate's PMOS is the largest)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

set_input_delay -clock tester -max 2.0 [all_inputs]
set_input_delay -clock tester -min 0.5 [all_inputs]
set_output_delay -clock tester -max 2.0 [all_outputs]
set_output_delay -clock tester -min 0.0 [all_outputs]

# 5 % on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
