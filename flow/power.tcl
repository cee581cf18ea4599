read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_ODB)
read_sdc $::env(LOGIC_SDC)

# The SDC's ready clock would price every pin of the tree at two transitions per ready period of
# the SDC, about five times the real rate at 1 MS/s. A virtual clock takes the place of both SDC
# clocks, so that every pin, the tree included, takes its activity from the VCD.
delete_clock [all_clocks]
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

# parts by cell
# With the virtual clock, report_power finds no clock network and puts the tree among the
# combinational cells, so the tree is traced here from the ready port through buffers, inverters
# and the kit's clock gates.
set clock_gate_cells {sg13g2_lgcp_1 sg13g2_slgcp_1}
set registers {}
foreach instance [all_registers -cells] {
  lappend registers [get_full_name $instance]
}
set gates {}
set tree {}
set nets [list [get_nets ready]]
while { [llength $nets] > 0 } {
  set nets [lassign $nets net]
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    set instance [get_cells -of_objects $pin]
    set cell [get_property $instance ref_name]
    set library_cell [lindex [get_lib_cells */$cell] 0]
    if { [lsearch -exact $clock_gate_cells $cell] >= 0 } {
      lappend gates [get_full_name $instance]
    } elseif { [get_property $library_cell is_buffer] || [get_property $library_cell is_inverter] } {
      lappend tree [get_full_name $instance]
    } else {
      continue
    }
    foreach output [get_pins -of_objects $instance -filter "direction == output"] {
      # an output left open, as on a dummy load of the tree, gives the net NULL
      set driven [get_nets -quiet -of_objects $output]
      if { $driven ne "" && $driven ne "NULL" } {
        lappend nets $driven
      }
    }
  }
}

set parts [dict create registers 0.0 clock_gates 0.0 clock_tree 0.0 other 0.0]
foreach instance [get_cells *] {
  set name [get_full_name $instance]
  if { [lsearch -exact $gates $name] >= 0 } {
    set part clock_gates
  } elseif { [lsearch -exact $tree $name] >= 0 } {
    set part clock_tree
  } elseif { [lsearch -exact $registers $name] >= 0 } {
    set part registers
  } else {
    set part other
  }
  dict set parts $part [expr {[dict get $parts $part] + [lindex [sta::instance_power $instance [sta::cmd_scene]] 3]}]
}
puts "clock gates [llength $gates], clock tree cells [llength $tree], registers [llength $registers]"
dict for {part value} $parts {
  puts [format "%s_uw = %.3f" $part [expr {$value * 1e6}]]
}
