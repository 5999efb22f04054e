# capmon_seq constraints

set clk_period 20
set ring_period 45
set port_share 0.2
set crossing_bound 10

# define the clocks
create_clock -name clk -period $clk_period [get_ports clk]
# The ring's highest frequency over corners is 20.4 MHz, and 45 ns (22.2 MHz)
# adds a 9% margin to it.
create_clock -name ring -period $ring_period [get_ports ring]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports like neighbouring logic
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budget the ports against the mean clock arrival
source /opt/signoff/sdc.tcl
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$port_share * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$port_share * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The clk and ring domains are asynchronous and meet only at two-flop
# synchronisers and the count handshake. Each crossing keeps a bound of half a
# clk period without clock latency, and no hold check. The count is still from
# before the acknowledge leaves the ring domain, and the acknowledge needs at
# least a clk period to pass its synchroniser, so the bound leaves the capture safe.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ring] $crossing_bound
set_max_delay -ignore_clock_latency -from [get_clocks ring] -to [get_clocks clk] $crossing_bound
set_false_path -hold -from [get_clocks clk] -to [get_clocks ring]
set_false_path -hold -from [get_clocks ring] -to [get_clocks clk]
