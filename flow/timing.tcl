# Sign-off timing of the routed pll_ctrl at the flow's slow, cold and fast corners

read_db $::env(FLOW_ODB)

define_corners slow cold fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner cold $::env(FLOW_COLD_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed nets, the same extraction at every corner
read_spef -corner slow $::env(FLOW_SPEF)
read_spef -corner cold $::env(FLOW_SPEF)
read_spef -corner fast $::env(FLOW_SPEF)

# Constraints as the timer holds them
write_sdc -no_timestamp $::env(FLOW_SDC_BACK)

# Coverage
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Worst slack by corner, over every path group
foreach corner {slow cold fast} {
  foreach {check kind} {setup max hold min} {
    set worst ""
    foreach path [find_timing_paths -path_delay $kind -corner $corner -group_path_count 1] {
      set slack [get_property $path slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst eq "" } {
      puts "worst_slack $check $corner none"
    } else {
      puts [format "worst_slack %s %s %.4f" $check $corner $worst]
    }
  }
}

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay max -corner cold -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# Antennas
check_antennas -verbose
