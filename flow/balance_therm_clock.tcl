# therm_staged (clk_ctrl) reaches the therm registers (clk_therm) one input cycle after clk_ctrl,
# which leaves little more than the flops' own delay and setup at the slow corner. The tree builder
# balances each clock on its own, so clk_therm is delayed at its root by kit clock buffers until it
# reaches the earliest therm register no sooner than clk_ctrl reaches the latest flop that feeds
# therm. The arrivals taken are the late ones, which are those of the slow corner.

set delay_cell sky130_fd_sc_hd__clkbuf_2
set most_buffers 8

proc therm_clock_skew {} {
  set capture [all_registers -clock clk_therm -clock_pins]
  set launch [get_fanin -to [all_registers -clock clk_therm -data_pins] -flat -startpoints_only]
  if { [llength $capture] == 0 || [llength $launch] == 0 } {
    error "balance_therm_clock.tcl: no therm registers or none feeding them"
  }

  set launch_latest {}
  foreach pin $launch {
    lappend launch_latest [get_property $pin arrival_max_rise]
  }
  set capture_earliest {}
  foreach pin $capture {
    lappend capture_earliest [get_property $pin arrival_max_rise]
  }

  set offset [sta::time_sta_ui [expr { [lindex [[get_clocks clk_therm] waveform] 0]
                                      - [lindex [[get_clocks clk_ctrl] waveform] 0] }]]
  return [expr { [tcl::mathfunc::max {*}$launch_latest] + $offset - [tcl::mathfunc::min {*}$capture_earliest] }]
}

estimate_parasitics -placement
set skew [therm_clock_skew]
puts [format "clk_therm early at the therm registers by %.3f ns" $skew]

set added 0
while { $skew > 0.0 } {
  if { $added == $most_buffers } {
    error "balance_therm_clock.tcl: $added buffers leave clk_therm [format %.3f $skew] ns early"
  }
  insert_buffer -net clk_therm -buffer_cell $delay_cell -buffer_name therm_clock_delay_$added \
    -net_name therm_clock_$added
  incr added
  detailed_placement
  estimate_parasitics -placement
  set skew [therm_clock_skew]
}
puts [format "clk_therm delayed by %d buffers, now late by %.3f ns" $added [expr { -$skew }]]
