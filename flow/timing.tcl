# one corner per session, routed database with extracted parasitics
set corner $::env(TIMING_CORNER)
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# the flow has one set of extraction rules, so the RC is scaled by 11% towards each corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
set factor $::env(TIMING_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

report_checks -path_delay max -group_path_count 100 -format end
report_checks -path_delay min -group_path_count 100 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

puts [format "setup_slack_ns_%s = %.4f" $corner [worst_slack -max]]
puts [format "hold_slack_ns_%s = %.4f" $corner [worst_slack -min]]

# cells without the fill
set count 0
set area 0.0
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cell_count_$corner = $count"
puts [format "area_um2_%s = %.1f" $corner $area]
