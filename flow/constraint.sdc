# Controller constraints

current_design controller

# Tester strobe
# A tester steps its digital channels at 100 MHz at most. The period is set at
# 5 ns, twice that rate, for margin, and the startup testbench strobes at 5 ns
# to keep its transistor-level run short. The four-wire testbench strobes at 100 ns.
set strobe_period 5.0
set io_fraction 0.2
create_clock -name strobe -period $strobe_period [get_ports STROBE]

# Drivers and loads
# Inputs come from the tester through a pad buffer. Each plate select carries
# 0.13 pF of wire in the extracted core and 0.03 pF of gates; 0.115 pF of that
# wire faces the two neighbouring selects, and a Gray step moves one of them the
# other way, so it is counted twice. The port selects carry 0.1 pF of wire and
# 0.03 pF of gates; HOLD_N and RUN drive NAND2 and counter inputs nearby.
set data_inputs [get_ports {TEST RESET_N}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.28 [get_ports {PLATE_SEL[*]}]
set_load 0.13 [get_ports {PORT_SEL[*]}]
set_load 0.03 [get_ports {HOLD_N[*] RUN}]

# Port timing against STROBE
# TEST and RESET_N clear the index through the register's reset pin, so they are
# timed for recovery and removal against STROBE (path group asynchronous).
set_input_delay [expr {$strobe_period * $io_fraction}] -clock strobe $data_inputs
set_output_delay [expr {$strobe_period * $io_fraction}] -clock strobe [all_outputs]

# Start path to the counter
# RESET_N and TEST reach RUN through one gate and an output buffer. The counter's
# start load is timed against RUN arriving about 0.23 ns after the pin edge, and a
# later RUN costs a clock period of start latency at slow_cold, so this path gets
# 0.4 ns at the slow corner on top of the port delays.
set run_budget 0.4
set_max_delay [expr {2 * $strobe_period * $io_fraction + $run_budget}] -from $data_inputs -to [get_ports RUN]

# Derate 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
