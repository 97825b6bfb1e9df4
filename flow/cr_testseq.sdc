#-------------------------------------------------------------------------------
# cr_testseq.sdc    Timing constraints of the test sequencer
#-------------------------------------------------------------------------------
current_design cr_testseq

#---- Clock ---------------------------------------------------------------------
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

#---- Derates -------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

#---- Ports ---------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The verdicts move only after the strobe, a comparator decision past a clk edge
set_input_delay -max 10.0 -clock clk [get_ports {above_lo below_hi}]
set_input_delay -min  1.0 -clock clk [get_ports {above_lo below_hi}]

set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# test_en and rst_n are asynchronous. A bound of one period keeps the synchroniser
# and the clock gate's enable short; hold means nothing for them.
set_input_delay 0.0 -clock clk [get_ports {test_en rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {test_en rst_n}]
set_false_path -hold -from [get_ports {test_en rst_n}]
