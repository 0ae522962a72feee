create_clock -name clk -period 31.2500 [get_ports {in_vec[0]}]
set_propagated_clock [get_clocks {clk}]
set_clock_uncertainty -setup 0.3000 clk
set_load -pin_load 0.1500 [get_ports {out_vec[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
