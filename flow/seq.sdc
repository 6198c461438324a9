# -----------------------------------------------------------------------------
# seq.sdc  timing constraints of the sequencer
# -----------------------------------------------------------------------------

current_design seq

# tester clock, 25 MHz
set clk_name   tck
set clk_period 40.0
set io_share   0.2

create_clock -name $clk_name -period $clk_period [get_ports tck]
set_clock_uncertainty 0.25 [get_clocks $clk_name]

# tester and analog pins
# TEST, PD, INLO and INHI pass through two-flop synchronisers, and TRST_N is
# an asynchronous reset, but all of them are still timed against TCK with a
# fifth of the period, so the flow keeps their first flops close to the pins.
set_input_delay  [expr {$clk_period * $io_share}] -clock $clk_name \
  [get_ports {trst_n test pd inlo inhi}]
set_output_delay [expr {$clk_period * $io_share}] -clock $clk_name [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
