# LOAD
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(STOVIK_RESULTS)/6_final.odb
read_spef $::env(STOVIK_RESULTS)/6_final.spef
if {[info exists ::env(STOVIK_CLOCK_PERIOD)]} {
  set ::stovik_clock_period $::env(STOVIK_CLOCK_PERIOD)
}
read_sdc $::env(STOVIK_ROOT)/flow/stovik_logic.sdc
set_propagated_clock [all_clocks]

# CHECKS
foreach corner {slow fast} {
  foreach delay {max min} {
    set paths [find_timing_paths -path_group asynchronous -corner $corner -path_delay $delay]
    if {[llength $paths] == 0} {
      error "no recovery or removal check at the $corner corner"
    }
    set async($corner,$delay) [get_property [lindex $paths 0] slack]
    set worst($corner,$delay) [worst_slack -corner $corner -$delay]
  }
}

report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
report_checks -path_group asynchronous -path_delay min -corner fast
check_setup -verbose
puts "OUTPUT ARRIVALS"
report_checks -to [get_ports {UNARY[*] BINARY[*]}] -path_delay max -corner slow -format end \
  -group_path_count 19 -endpoint_path_count 1
puts "END OUTPUT ARRIVALS"

# FIGURES
foreach corner {slow fast} {
  puts [format "setup_%s_ns = %.4f" $corner $worst($corner,max)]
  puts [format "hold_%s_ns = %.4f" $corner $worst($corner,min)]
  puts [format "recovery_%s_ns = %.4f" $corner $async($corner,max)]
  puts [format "removal_%s_ns = %.4f" $corner $async($corner,min)]
}
puts [format "period_ns = %.4f" $::stovik_clock_period]
puts "antenna_violations = [check_antennas]"
