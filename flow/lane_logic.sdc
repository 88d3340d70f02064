create_clock -name clk -period 6.4 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the flow reads a copy of this file elsewhere, so its own files are found through the environment
source [file join $::env(LANE_FLOW) derate.tcl]
source [file join $::env(LANE_FLOW) din_delays.tcl]
source /opt/signoff/sdc.tcl

set_load 0.01 [all_outputs]

# The trees launch din on the falling edge of ck156, which is clk at this block's port, so their output
# times count from the clock at the port and the block's own tree latency is left out of them.
set_input_delay -clock clk -min $din_first_ns [get_ports {din[*]}]
set_input_delay -clock clk -max $din_last_ns [get_ports {din[*]}]

set at_registers [at_mean_arrival clk]

# The register port faces the chip's controller, whose registers on clk launch addr, wdata and we
# 0.3 to 2.0 ns after the clock and take rdata 2.0 ns before the next edge, which leaves 2.4 ns for the read.
set_input_delay {*}$at_registers -min 0.3 [get_ports {addr[*] wdata[*] we}]
set_input_delay {*}$at_registers -max 2.0 [get_ports {addr[*] wdata[*] we}]
set_output_delay {*}$at_registers -max 2.0 [get_ports {rdata[*]}]
set_output_delay {*}$at_registers -min -0.1 [get_ports {rdata[*]}]

# The word, its valid flag, the codes and the status go to registers on clk, which need them
# 2.0 ns before the next edge and held for 0.1 ns after it.
set results [get_ports {word[*] word_valid off_code[*] thr_code[*] pi_code[*] status[*]}]
set_output_delay {*}$at_registers -max 2.0 $results
set_output_delay {*}$at_registers -min -0.1 $results

# The reset is asserted asynchronously and released through the two-register synchroniser,
# so only its path into the synchroniser is left untimed.
set_false_path -from [get_ports rst_n]
