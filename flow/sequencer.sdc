set clk_period 31.25
set half_period [expr {$clk_period / 2}]

set clock_port [get_ports {in_vec[0]}]
set reset_port [get_ports {in_vec[1]}]
set decision_port [get_ports {in_vec[2]}]
set static_ports [get_ports {in_vec[3] in_vec[4] in_vec[5] in_vec[6] in_vec[7] in_vec[8] in_vec[9] in_vec[10] in_vec[11] in_vec[12] in_vec[13] in_vec[14]}]

# bench clock
# Registers on the rising and on the falling edge feed each other and the phase gates, so paths
# between the two edges, and from either edge to an output, get half a period (15.625 ns). They are
# timed from the clock's own waveform with no exception. The setup uncertainty covers the bench
# clock's jitter and duty-cycle error, which shorten those half-period paths.
create_clock -name clk -period $clk_period -waveform [list 0 $half_period] $clock_port
set_clock_uncertainty -setup 0.3 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# rst, chop and chopb drive the most gate, 6.2 um2 of thin oxide each, about 0.13 pF with 30 fF of wire
set_load 0.15 [all_outputs]

# Outputs drive switch gates and level shifters, whose non-overlaps are whole half ticks. Every
# output must settle within 3 ns of the clock edge at the clock pin, rising or falling, which
# leaves at least 12.6 ns of each half tick to the analog side.
set output_budget 3.0
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$half_period - $output_budget}] $outputs
set_output_delay -clock clk -min 0 $outputs
set_output_delay -clock clk -clock_fall -max [expr {$half_period - $output_budget}] $outputs -add_delay
set_output_delay -clock clk -clock_fall -min 0 $outputs -add_delay

# The comparator is clocked by cmp, which rises on the clock's rising edge at tick 14. It is given
# that tick to decide and resolves no sooner than 1 ns after the edge. The logic reads the decision
# at the rising edge of tick 0, two ticks after cmp's edge, so setup is checked two cycles on and
# hold at the launching edge.
set_input_delay -clock clk -max $clk_period $decision_port
set_input_delay -clock clk -min 1.0 $decision_port
set_multicycle_path -setup 2 -from $decision_port
set_multicycle_path -hold 1 -from $decision_port

# The benches release reset a quarter tick after a falling edge. Recovery and removal are
# checked against both edges.
set_input_delay -clock clk -clock_fall [expr {$clk_period / 4}] $reset_port
# Reset asserts asynchronously, and the outputs take their reset values with no clock edge
# to meet, so its paths to the outputs are not timed.
set_false_path -from $reset_port -to $outputs

# The trim codes and fb_en are static while the logic runs. They are given a tick from the
# pin to any register or output, and no hold check.
set_input_delay -clock clk 0 $static_ports
set_max_delay $clk_period -ignore_clock_latency -from $static_ports
set_false_path -hold -from $static_ports
