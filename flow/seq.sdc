# Constraints of the sequencer (rtl/seq.sv). Read by the flow (flow/config.mk) and by the
# figure script (flow/seq_figures.tcl) after routing.
current_design seq

# clk is the output of the kit clock gate outside this block, 10 MHz.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -from_pin CLK -pin GCLK [get_ports clk]

# en: the macro pin through a kit buffer; pwr and fast run to the analog blocks' inputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports en]
set_load 0.05 [get_ports {pwr fast}]

# en is asynchronous to clk: it clears every flop and its release is synchronised by two
# flops (sync1, pwr). At the release every other flop holds its value (its D equals its Q
# while pwr is 0), so no capture edge is timed against en; what must hold is that the
# release reaches every flop long before pwr can rise, two clocks after it reached sync1.
# The bound below keeps it within a tenth of a period, without the clock's latency.
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
# The removal check of an asynchronous release has no edge to hold against.
set_false_path -hold -from [get_ports en]

# The analog blocks sample neither output: the budget keeps each settled within half a
# period of its clock edge.
set_output_delay -max 50 -clock clk [get_ports {pwr fast}]
set_output_delay -min 0 -clock clk [get_ports {pwr fast}]

# 5 % on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
