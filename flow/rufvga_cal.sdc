# rufvga_cal constraints

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
# cmp_en drives the comparator's enable devices (about 25 um of nfet width), not only a kit inverter.
set_load 0.050 [get_ports cmp_en]

# Comparator decision
# The decision changes only after the falling edge, when the latch evaluates, and it is read on the
# next rising edge, so it is timed from the falling edge.
set_input_delay -clock clk -clock_fall -max 6.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports cmp]

# Reset, gain, through and boost pins of the top
# through and boost are static codes once rst_n is released, but they are timed like gain rather than cut,
# so the boost to bsel decode stays a checked path.
set_input_delay -clock clk -max 5.0 [get_ports {rst_n gain[*] through boost[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n gain[*] through boost[*]}]

# Reset synchroniser
# rst_n rises at any time against clk and reaches only the two synchroniser flops, whose second stage
# absorbs a release that misses the first, so its recovery and removal checks are cut. The synchronised
# reset is launched by clk and keeps its recovery and removal checks at every other register.
set_false_path -from [get_ports rst_n]

# Trial outputs
# The trim DACs and the comparator enable must settle before the comparator latches on the
# falling edge, so the logic gets 4 ns of the period.
set_output_delay -clock clk -max 16.0 [get_ports {trim[*] half eqo_trim[*] eqo_half eql_trim[*] eql_half cmp_en}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] half eqo_trim[*] eqo_half eql_trim[*] eql_half cmp_en}]

# Select and status outputs
set_output_delay -clock clk -max 10.0 [get_ports {sel[*] bsel[*] eq_cal cal_done}]
set_output_delay -clock clk -min 0.0 [get_ports {sel[*] bsel[*] eq_cal cal_done}]
