current_design pudvane_selftest

# Test-mode clock
create_clock -name clk -period 8.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [get_ports dac_code*]
set_load 0.02 [get_ports {code* done}]

# Decision from the SR latch
# The latch is clocked from the same clk pin, so its delay counts from the port's edge.
# 1.0 ns is the latch's clock-to-output limit. Its least delay is 0.169 ns, dout falling at
# ff, 1.98 V, -40 C with 1.2 V across its inputs, extracted, with a flop and 10 fF on dout
# (make tcq-ss-cold, commit 4e13f09). Hold takes 0.1 ns, to leave room for a lighter load.
set_input_delay -clock clk -max 1.0 [get_ports dout]
set_input_delay -clock clk -min 0.1 [get_ports dout]

# Asynchronous inputs
# test_en only reaches the first flop of its synchroniser. rst_n may release at any
# time, because while the synchronised test_en is low every flop's next state equals
# its reset state. Both keep a one-period bound and no hold check.
set_input_delay -clock clk 0 [get_ports {test_en rst_n}]
set_max_delay 8.0 -from [get_ports {test_en rst_n}]
set_false_path -hold -from [get_ports {test_en rst_n}]

# trim is a static strap that reaches dac_code through the mux alone
set_false_path -from [get_ports trim*]

# Trim DAC
# The code only has to reach the DAC's gates within the clock, because the search lets
# the preamp settle for four clocks after each change. The DAC is not clocked.
set_output_delay -clock clk -max 1.0 [get_ports dac_code*]
set_output_delay -clock clk -min 0.0 [get_ports dac_code*]

# Tester reads code and done, strobing at mid-period
set_output_delay -clock clk -max 4.0 [get_ports {code* done}]
set_output_delay -clock clk -min 0.0 [get_ports {code* done}]
