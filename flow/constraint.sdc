# RTC encoder constraints

source /opt/signoff/sdc.tcl

set clk_period 20.0
set inputs [get_ports {code[*] rtc_en rtz_en test_en test_sel[*]}]
set outputs [get_ports {unit_on[*] bin_on[*] rtz_on}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Hold every net, the clock tree's too, to Liberty's fanout limit
set_max_fanout 8 [current_design]

# Count port delays from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# Give the microcontroller's registers and wires 30% of the period. The least
# delay is a fast register's clock to output alone, so hold is judged tight.
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# The latch drivers' masters close at CLK falling. Settle the outputs 1 ns
# before that edge, which leaves the latch its setup time and the wire to it.
set_output_delay {*}$outside -clock_fall -max 1.0 $outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $outputs

# Reset is released while CLK is held, as the DAC's benches do, so its release
# meets no clock edge. Bound the reset tree to half a period instead, with no
# hold check. The zero input delay only marks the port as constrained.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
