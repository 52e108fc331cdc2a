.subckt dll_core ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vctrl
+ band1 band0 preset pfd_en clk_ctrl hi lo quarter nbias vdd vss

* bias
xbias nbias vdd vss bias_gen
xreplica vctrl vbp vbn vdd vss replica_bias

* line
xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 nbias preset vdd vss delay_line

* core loop
xpfd ref fb pfd_en ckin_p up dn vdd vss pfd
xpump up dn vctrl nbias vdd vss charge_pump
xfilter vctrl preset vdd vss loop_filter
xwindow vctrl clk_ctrl hi lo quarter vdd vss vctrl_window

cw_vbp vbp vss 15f $ wire load, 120 um of met2 along the line
cw_vbn vbn vss 15f $ wire load, 120 um of met2 along the line
cw_ref ref vss 3f $ wire load, 20 um to the pfd
cw_fb fb vss 3f $ wire load, 20 um to the pfd
cw_up up vss 2f $ wire load, pfd to pump
cw_dn dn vss 2f $ wire load, pfd to pump
cw_vctrl vctrl vss 10f $ wire load, filter to replica bias and window
cw_nbias nbias vss 20f $ wire load, bias distribution across the core
.ends
