# ola_logic timing: the register on tck, the tuner on fref
current_design ola_logic
source /opt/signoff/sdc.tcl

# tck at 50 MHz, twice the testbench's rate, and fref at the radio's 32 MHz
set period 20.0
set fref_period 31.25
create_clock -name tck -period $period [get_ports tck]
create_clock -name fref -period $fref_period [get_ports fref]
set_clock_uncertainty -setup 0.25 [get_clocks {tck fref}]
set_clock_uncertainty -hold 0.1 [get_clocks {tck fref}]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
# trim drives the switch gates of every trim array, as bw5 does those of the capacitor banks.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [get_ports {tdo tune_done}]
set_load 1.0 [get_ports {bw5 trim[*]}]
set_load 0.2 [get_ports {g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off}]
set_load 0.2 [get_ports {rst charge trial[*]}]

set outside [at_mean_arrival tck]
set tuner_side [at_mean_arrival fref]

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
set decode {bw5 g0 g1 g2 g3 tap1 tap2 tap3 tap4 tap5 tap6 bus_off trim[*]}
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports $decode]
set_output_delay {*}$outside -min 0.0 [get_ports $decode]

# comparator
# The replica's comparator decides within 10 ns of the rising fref edge and holds
# its latch until the next one. The tuner takes it on the falling edge, so the
# delay counts from the rising edge and the half period is the budget.
set_input_delay {*}$tuner_side -max 10.0 [get_ports above]
set_input_delay {*}$tuner_side -min 1.0 [get_ports above]

# replica switches and the code
# rst, charge and the trial bus drive the replica's switch gates, and the tuned code
# reaches the trim arrays through the register's select. Each gets half an fref
# period, and the switches the other half.
set replica {rst charge trial[*]}
set_output_delay {*}$tuner_side -max [expr {$fref_period / 2}] [get_ports $replica]
set_output_delay {*}$tuner_side -min 0.0 [get_ports $replica]
set_output_delay {*}$tuner_side -max [expr {$fref_period / 2}] -add_delay [get_ports {trim[*]}]
set_output_delay {*}$tuner_side -min 0.0 -add_delay [get_ports {trim[*]}]

# The radio reads tune_done in its own time, so it gets the same half period only
# to keep its path bounded.
set_output_delay {*}$tuner_side -max [expr {$fref_period / 2}] [get_ports tune_done]
set_output_delay {*}$tuner_side -min 0.0 [get_ports tune_done]

# asynchronous inputs
# The tester releases trst_n with tck stopped, so its release is not timed against
# tck. It gets the tester's input budget only so that no input is left without a
# delay, and its paths to the register resets are bounded at half a period
# instead, with no hold check.
set_input_delay {*}$outside -max 5.0 [get_ports trst_n]
set_input_delay {*}$outside -min 1.0 [get_ports trst_n]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports trst_n]
set_false_path -hold -from [get_ports trst_n]

# tune and rst_n come from the radio at any phase of fref and each meets two
# synchronising flops. They are bounded at half an fref period in the same way.
set_input_delay {*}$tuner_side -max 5.0 [get_ports {tune rst_n}]
set_input_delay {*}$tuner_side -min 1.0 [get_ports {tune rst_n}]
set_max_delay [expr {$fref_period / 2}] -ignore_clock_latency -from [get_ports {tune rst_n}]
set_false_path -hold -from [get_ports {tune rst_n}]

# clock crossings
# The update edge loads the tuned code into the shift register, and the tuned
# code reaches trim, which also carries a tck budget. The tester reads the code
# only after tune_done, when it is still, so these fref to tck paths are bounded at
# one tck period, output budget included, with no hold check.
set_max_delay $period -ignore_clock_latency -from [get_clocks fref] -to [get_clocks tck]
set_false_path -hold -from [get_clocks fref] -to [get_clocks tck]

# The update register reaches the fref domain only at the trim outputs, whose tck
# budget is set above.
set_false_path -from [get_clocks tck] -to [get_clocks fref]
