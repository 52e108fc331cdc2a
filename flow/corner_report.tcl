# one corner a session, as sign-off reads it
foreach name {FLOW_REPORT_LIBERTY FLOW_REPORT_ODB FLOW_REPORT_SPEF FLOW_REPORT_SDC FLOW_REPORT_MODE} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "corner_report.tcl: $name is not set"
  }
}

read_liberty $::env(FLOW_REPORT_LIBERTY)
read_db $::env(FLOW_REPORT_ODB)

read_sdc $::env(FLOW_REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_REPORT_SPEF)

set_cmd_units -time ns

if { $::env(FLOW_REPORT_MODE) eq "timing" } {
  puts "section setup"
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
  puts "section hold"
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
  puts "section slack"
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_tns -digits 4
} else {
  if { ![info exists ::env(FLOW_REPORT_VCD)] || ![file isfile $::env(FLOW_REPORT_VCD)] } {
    error "corner_report.tcl: FLOW_REPORT_VCD does not name a VCD file"
  }

  # vectorless, with late changing on every second update and the other inputs held
  set_power_activity -input -activity 0.0
  set_power_activity -input_ports [get_ports late] -activity 0.5
  puts "section power_vectorless"
  report_power -digits 6

  # activity of the gate-level simulation in lock
  read_vcd -scope power_tb/dut $::env(FLOW_REPORT_VCD)
  puts "section annotation"
  report_activity_annotation
  puts "section power"
  report_power -digits 6

  puts "section size"
  set cells 0
  set area 0.0
  foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if { [string match "*__fill_*" [$master getName]] || [string match "*__tapvpwrvgnd_*" [$master getName]]
         || [string match "*__decap_*" [$master getName]] } {
      continue
    }
    incr cells
    set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
  }
  puts "cells $cells"
  puts "flops [llength [all_registers -edge_triggered]]"
  puts [format "area_um2 %.1f" $area]
}
puts "section end"
