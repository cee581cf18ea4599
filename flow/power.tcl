read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_ODB)
read_sdc $::env(LOGIC_SDC)

# The SDC clock would price every pin of the tree at two transitions per ready period of the SDC,
# about five times the real rate at 1 MS/s. A virtual clock takes its place, so that every pin,
# the tree included, takes its activity from the VCD.
delete_clock [get_clocks ready]
create_clock -name activity -period 1000

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(POWER_RCX_RULES)
write_spef $::env(POWER_SPEF)
read_spef $::env(POWER_SPEF)

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power
set power [sta::design_power [sta::cmd_scene]]

# the estimate must not move with the period of the virtual clock
create_clock -name activity -period 10
set check [lindex [sta::design_power [sta::cmd_scene]] 3]
if { abs($check - [lindex $power 3]) > 1e-3 * [lindex $power 3] } {
  error "the power moved with the clock period: [lindex $power 3] W and $check W"
}

foreach name {internal switching leakage total} value [lrange $power 0 3] {
  puts [format "%s_uw = %.3f" $name [expr {$value * 1e6}]]
}
