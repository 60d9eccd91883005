# ola_testreg timing
current_design ola_testreg
source /opt/signoff/sdc.tcl

# tck at 50 MHz, twice the testbench's rate
set period 20.0
create_clock -name tck -period $period [get_ports tck]
set_clock_uncertainty -setup 0.25 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [get_ports tdo]
set_load 1.0 [get_ports bw5]
set_load 0.2 [get_ports {g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off}]

set outside [at_mean_arrival tck]

# tester ports
# A tester on a probe card launches tdi and tld 1 to 5 ns after its own tck edge
# (edge placement accuracy plus probe and trace skew).
set_input_delay {*}$outside -max 5.0 [get_ports {tdi tld}]
set_input_delay {*}$outside -min 1.0 [get_ports {tdi tld}]

# The tester strobes tdo 4 ns ahead of its next tck edge and needs it held 1 ns after.
set_output_delay {*}$outside -max 4.0 [get_ports tdo]
set_output_delay {*}$outside -min -1.0 [get_ports tdo]

# static settings
# bw_sel and gain are held by the radio while the tester works, so they get the
# tester's budget only to keep their paths to the decode bounded.
set_input_delay {*}$outside -max 5.0 [get_ports {bw_sel gain[0] gain[1]}]
set_input_delay {*}$outside -min 1.0 [get_ports {bw_sel gain[0] gain[1]}]

# The decode outputs only drive analog switch gates, which must settle within the
# cycle after an update. Half the period is left to the switches themselves.
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports {bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off}]
set_output_delay {*}$outside -min 0.0 [get_ports {bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off}]

# asynchronous reset
# The tester releases trst_n with tck stopped, so its release is not timed against
# tck. It gets the tester's input budget only so that no input is left without a
# delay, and its paths to the register resets are bounded at half a period
# instead, with no hold check.
set_input_delay {*}$outside -max 5.0 [get_ports trst_n]
set_input_delay {*}$outside -min 1.0 [get_ports trst_n]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports trst_n]
set_false_path -hold -from [get_ports trst_n]
