# Timing constraints for sumac_cal
set period 20.0
set core_ports [get_ports {core_addr[*] core_we core_ce core_replica_d code[*]}]
set external_inputs [get_ports {addr[*] we ce}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# External inputs arrive 3 ns before the rising edge and hold for 0.5 ns after it
set_input_delay -clock clk -max [expr {$period - 3.0}] $external_inputs
set_input_delay -clock clk -min 0.5 $external_inputs

# Replica read data is valid 5 ns after the edge that starts the read, and the sense latch holds it
# until at least 1 ns after the next edge.
set_input_delay -clock clk -max 5.0 [get_ports replica_q]
set_input_delay -clock clk -min 1.0 [get_ports replica_q]

# The core's input latches close on the rising edge. The latch testbench (signoff sim
# signoff/sumac.toml latch, on the schematic) gave a setup of 0.40 ns at ss and a hold of 0.00 ns
# at ff from the CLK pin, and these delays add 0.1 ns to each.
set_output_delay -clock clk -max 0.5 $core_ports
set_output_delay -clock clk -min -0.1 $core_ports

# READY and CAL_FAIL leave the macro
set_output_delay -clock clk -max 5.0 [get_ports {ready cal_fail}]
set_output_delay -clock clk -min 0.0 [get_ports {ready cal_fail}]

# RST_N is asserted asynchronously and released through the two-stage synchroniser
set_false_path -from [get_ports rst_n]
