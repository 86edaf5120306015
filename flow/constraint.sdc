# dsm_ctrl constraints
current_design dsm_ctrl

# clock
# The platform reads ABC's clock period from the line "set clk_period", so the name must stay.
set clk_period 1953.125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_input_transition 0.2 [get_ports clk]
set_input_transition 0.5 [get_ports q]
set_input_transition 1.0 [get_ports {rst_n pd}]
set_load 0.01 [get_ports {bs valid}]

# q settles a few ns after the rising edge and is taken on the falling edge.
set_input_delay -clock clk -max 10.0 [get_ports q]
set_input_delay -clock clk -min 1.0 [get_ports q]

# The consumer samples bs and valid on the rising edge, half a period after they
# change. The 20 ns cover its setup time and the wire to it, and -1 ns its hold time.
set_output_delay -clock clk -max 20.0 [get_ports {bs valid}]
set_output_delay -clock clk -min -1.0 [get_ports {bs valid}]

# rst_n is asserted and released with no relation to clk, so the max delay replaces
# the recovery check and only keeps the reset net short, and removal is not checked.
# A release at any phase is safe because only edges[0] and bs then load a value other
# than their reset value. The input delay only gives check_setup a clock for rst_n.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd is asynchronous too. It reaches the clock gate's enable and, with rst_n, the
# flip-flops' reset. The chip holds rst_n low whenever pd is high and for 80 us
# after it falls, so a late decision of the gate's latch at either edge of pd
# meets flip-flops held in reset. As for rst_n, the max delay keeps the net short.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
