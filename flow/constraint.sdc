current_design unapa28_seq

# CLOCK
# st_osc runs at 30 to 90 MHz over the corners, so the period is its fastest cycle, rounded down.
# The platform takes abc's target from a line 'set clk_period N', so the value stays a literal here.
set clk_period 11.1
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
# Nothing outside captures the outputs on clk (bias enables, switch gate, the tester's read of st_word),
# so zero external delays bound their register paths at one period and give the bounds below a start.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# Each enters a two-flop synchroniser (test_en also clears its own), so no hold check applies.
# One period bounds the way in, which the spare cycle of the settle count covers.
set async_inputs [get_ports {test_en st_start cmp_lo cmp_hi}]
set_false_path -hold -from $async_inputs -to [all_registers]
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs -to [all_registers]

# MODE DECODE
# TX and RX run with st_osc stopped, so the mode pins reach the enables through gates alone.
# A 5 ns bound keeps the decode short against the bias turn-on without a clock.
set mode_inputs [get_ports {tx_en rx_en test_en}]
set_false_path -hold -from $mode_inputs -to [all_outputs]
set_max_delay 5 -from $mode_inputs -to [all_outputs]
