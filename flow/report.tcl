# Slack or power of the routed controller at one library, for flow/run.sh

foreach name {RESULTS LIBERTY SDC TASK} {
  if { ![info exists ::env($name)] } {
    error "report.tcl needs $name"
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

proc worst_path { delay } {
  set ends [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no $delay path was timed"
  }
  set end [lindex $ends 0]
  return [list [get_property $end slack] \
    [get_full_name [get_property $end startpoint]] \
    [get_full_name [get_property $end endpoint]]]
}

if { $::env(TASK) == "timing" } {
  # An unconstrained endpoint would leave its slack out of the worst.
  check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -no_clock \
    -multiple_clock -loops -generated_clocks > $::env(CHECKS)
  if { [file size $::env(CHECKS)] > 0 } {
    error "check_setup found unconstrained or unclocked points, see $::env(CHECKS)"
  }
  foreach {delay check} {max setup min hold} {
    lassign [worst_path $delay] slack from to
    puts [format "%s_slack_ns %.4f from %s to %s" $check $slack $from $to]
    report_checks -path_delay $delay -format full_clock_expanded -digits 3 \
      >> $::env(PATHS)
  }
} elseif { $::env(TASK) == "power" } {
  read_vcd -scope activity_tb/dut $::env(VCD)
  report_power -digits 4 >> $::env(PATHS)
  set power [sta::design_power [sta::cmd_scene]]
  if { [llength $power] < 4 } {
    error "no power figures"
  }
  lassign $power internal switching leakage total
  puts [format "total_w %.6e leakage_w %.6e" $total $leakage]
} else {
  error "unknown TASK $::env(TASK)"
}
