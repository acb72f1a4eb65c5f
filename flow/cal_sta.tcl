# Sign-off timing of the routed druhm_cal_search at one corner

foreach name {CAL_STA_CORNER CAL_STA_LIBS CAL_STA_ODB CAL_STA_SPEF CAL_STA_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach path [concat $::env(CAL_STA_LIBS) \
                [list $::env(CAL_STA_ODB) $::env(CAL_STA_SPEF) $::env(CAL_STA_SDC)]] {
  if {![file isfile $path]} {
    error "missing $path"
  }
}
set corner $::env(CAL_STA_CORNER)

# design, one corner a session
foreach lib $::env(CAL_STA_LIBS) {
  read_liberty $lib
}
read_db $::env(CAL_STA_ODB)
read_sdc $::env(CAL_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_STA_SPEF)

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# reports
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# figures
puts [format "cal_sta setup %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "cal_sta hold %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts "cal_sta end"
