# SAR controller constraints

source /opt/signoff/sdc.tcl

# Clock of 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every corner by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers, loads and the kit's fanout limit
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_max_fanout 8 [current_design]

set outside [at_mean_arrival clk]
set processor_inputs [get_ports {start pd test_mode test_code[*]}]
set shifter_outputs [get_ports {sample dac[*]}]
set processor_outputs [get_ports {code[*] done cmp_raw}]

# Processor inputs
# The processor's own registers launch these on the same clock, and its logic
# takes up to half the cycle.
set_input_delay {*}$outside -max 31.25 $processor_inputs
set_input_delay {*}$outside -min 0.0 $processor_inputs

# Comparator decision
# cmp moves only after the strobe rises on the falling edge: 2 ns for the
# strobe output, 3 ns level shifter, 20 ns comparator and 2 ns down shifter.
set_input_delay {*}$outside -clock_fall -max 27.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports cmp]

# Asynchronous reset
# The two-flop synchroniser takes the release at any time, so rst_n keeps a
# bound of half a cycle and no removal check.
set_input_delay {*}$outside -max 0.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_max_delay 31.25 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DAC bits and sample
# The first half-cycle holds 3 ns level shifter, 12 ns DAC and 8 ns preamp,
# and leaves 7 ns over 1 ns clock to output, so the controller gets 2 ns.
set_output_delay {*}$outside -max 60.5 $shifter_outputs
set_output_delay {*}$outside -min 0.0 $shifter_outputs

# Strobe
# The strobe leaves on both clock edges, from the XOR of a falling-edge and a
# rising-edge flop, so its 2 ns budget is a bound from either register. The
# output delays are zero because the bound counts them in.
set_output_delay {*}$outside -max 0.0 [get_ports strobe]
set_output_delay {*}$outside -min 0.0 [get_ports strobe]
set_output_delay {*}$outside -clock_fall -add_delay -max 0.0 [get_ports strobe]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [get_ports strobe]
set_max_delay 2.0 -ignore_clock_latency -to [get_ports strobe]

# Result to the processor
# The processor captures on the next rising edge and keeps half the cycle for
# its own logic.
set_output_delay {*}$outside -max 31.25 $processor_outputs
set_output_delay {*}$outside -min 0.0 $processor_outputs

# Power-down feedthrough
# pd passes straight through to its level shifter, and the bias takes
# microseconds to follow, so pd_out only has to arrive within the cycle.
set_output_delay {*}$outside -max 20.0 [get_ports pd_out]
set_output_delay {*}$outside -min 0.0 [get_ports pd_out]
