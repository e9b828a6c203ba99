# EBERING logic timing at the slow corner

set out $::env(STA_OUT)
read_liberty $::env(STA_LIBERTY)
read_verilog $out/ebering_ctrl.v
link_design ebering_ctrl

# clk_sys is FREF inverted, so its low time is FREF's high time, 8 ns at 40/60 duty
create_clock -name clk_sys -period 20 -waveform {0 12} [get_ports clk_sys]

# TDC words settle 1.3 ns after FREF rises, at the falling clk_sys edge
set tdc_words [get_ports {coarse[*] fine[*] count[*]}]
set_input_delay 1.3 -clock clk_sys -clock_fall $tdc_words

# Host launches the register port on clk_sys and takes 30 % of the period
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay 6 -clock clk_sys $register_inputs

# Leave 30 % of the period to the DCO's bit drivers and to the host
set_output_delay 6 -clock clk_sys [all_outputs]

# Reset is asserted asynchronously and released through the synchroniser
set_input_delay 0 -clock clk_sys [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Drive inputs from a small buffer, and load every output like a tracking
# segment's 32 bit drivers (about 25 fF), the largest code load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $tdc_words $register_inputs]
set_load 0.025 [all_outputs]

# Derate every delay by 5 %, late for setup and early for hold
# No wire load model is set, so nets carry pin loads only
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Stop on any unclocked or unconstrained point
if {![check_setup -verbose]} {
    puts stderr "sta: constraints incomplete"
    exit 1
}

# Write the worst paths
report_checks -path_delay max -group_path_count 5 -fields {fanout cap slew} -digits 3 > $out/setup_paths.txt
report_checks -path_delay min -group_path_count 5 -fields {fanout cap slew} -digits 3 > $out/hold_paths.txt
report_check_types -max_slew -max_capacitance -violators > $out/design_rules.txt

# Print the figures
# Read each path at once, since the next search frees it
proc worst_path {group delay} {
    set paths [find_timing_paths -path_group $group -path_delay $delay]
    if {[llength $paths] == 0} {
        puts stderr "sta: no $delay path in group $group"
        exit 1
    }
    set path [lindex $paths 0]
    return [list [get_property $path slack] \
        [get_full_name [get_property $path startpoint]] \
        [get_full_name [get_property $path endpoint]]]
}

lassign [worst_path clk_sys max] setup_slack setup_start setup_end
lassign [worst_path clk_sys min] hold_slack
lassign [worst_path asynchronous max] recovery_slack
lassign [worst_path asynchronous min] removal_slack

set area 0.0
foreach cell [get_cells *] {
    set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]
}

puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts [format "recovery_slack_ns = %.3f" $recovery_slack]
puts [format "removal_slack_ns = %.3f" $removal_slack]
puts "setup_start = $setup_start"
puts "setup_end = $setup_end"
puts "cells = [llength [get_cells *]]"
puts [format "area_um2 = %.0f" $area]
puts "max_slew_violations = [sta::max_slew_violation_count]"
