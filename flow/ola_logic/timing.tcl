# routed register and tuner timed at the slow and fast corners
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

# The kit's own max and min OpenRCX rules, one extraction for each corner
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.max.calibre
write_spef $results/7_slow.spef
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.min.calibre
write_spef $results/7_fast.spef
read_spef -corner slow $results/7_slow.spef
read_spef -corner fast $results/7_fast.spef

set ::clock_tree_built 1
read_sdc $::env(OLA_LOGIC_SDC)

# Each report that may be empty when clean is written between a header and an
# end line, so that a missing or cut report reads as such.
proc write_section {path header text footer} {
    set handle [open $path w]
    puts $handle $header
    puts -nonewline $handle $text
    puts $handle $footer
    close $handle
}

# reports
sta::redirect_string_begin
check_setup -verbose
write_section $reports/7_check_setup.rpt "check_setup -verbose" [sta::redirect_string_end] "end of check_setup"
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 5 -fields {slew cap input_pins} \
        -digits 3 > $reports/7_setup_$corner.rpt
    report_checks -corner $corner -path_delay min -group_path_count 5 -fields {slew cap input_pins} \
        -digits 3 > $reports/7_hold_$corner.rpt
}
report_worst_slack -max -digits 3 > $reports/7_worst_slack.rpt
report_worst_slack -min -digits 3 >> $reports/7_worst_slack.rpt
# The violator list goes first, because OpenSTA's fanout count crashes when it is
# the first check of a session to run.
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set violators [sta::redirect_string_end]
set counts "max slew violations [sta::max_slew_violation_count]\n"
append counts "max capacitance violations [sta::max_capacitance_violation_count]\n"
append counts "max fanout violations [sta::max_fanout_violation_count]\n"
write_section $reports/7_electrical.rpt "electrical checks" "${counts}violators\n$violators" "end of electrical checks"
