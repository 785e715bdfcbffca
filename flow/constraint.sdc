current_design range_ctrl

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# CLK arrives through 200 ohm with 1 ns edges
set_input_transition 1.0 [all_inputs]

# rst_n and range_i are asynchronous and enter through two-stage synchronisers. The input delay times the
# wires to the first stages, which would otherwise go unconstrained.
set_input_delay 10.0 -clock clk [get_ports {rst_n range_i}]

# outputs feed the clock generator, the drivers and the clamp shifters through kit buffers
set_output_delay 10.0 -clock clk [get_ports {ck en_main en_full pre}]
set_load 0.03 [get_ports ck]
set_load 0.05 [get_ports en_main]
set_load 0.06 [get_ports en_full]
set_load 0.04 [get_ports pre]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
