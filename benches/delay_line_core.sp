delay line locked by the core
.include @HEADER@
.include @NETLIST@
.include @LINE@
.include @CELLS@
.include @LOADS@

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vband1 band1 0 @BAND1@
vband0 band0 0 @BAND0@

* input clock through kit inverters
vclockp clockp 0 pulse(0 {vdd} 0.1n 30p 30p @HIGH_WIDTH@ @PERIOD@)
vclockn clockn 0 pulse({vdd} 0 0.1n 30p 30p @HIGH_WIDTH@ @PERIOD@)
xdrivep clockn 0 0 vdrive vdrive ckin_p sky130_fd_sc_hd__inv_2
xdriven clockp 0 0 vdrive vdrive ckin_n sky130_fd_sc_hd__inv_2

* servo preset through a kit inverter, high for the first input cycles
vpresetn presetn 0 pulse(0 {vdd} @PRESET_END@ 30p 30p 1 2)
xdrivepreset presetn 0 0 vdrive vdrive preset sky130_fd_sc_hd__inv_2

* detector enable through a kit inverter, high once the servos run
venablen enablen 0 pulse({vdd} 0 @ENABLE@ 30p 30p 1 2)
xdriveenable enablen 0 0 vdrive vdrive en sky130_fd_sc_hd__inv_2

* filter preset held low through a kit inverter, since vctrl starts at the search's estimate
xdrivehold vdrive 0 0 vdrive vdrive filterpreset sky130_fd_sc_hd__inv_2

* servo and pump bias
* The generator has its own supply, so the line's supply figure leaves out a block the core shares.
vreference reference 0 {vdd}
xcurrent nbias reference 0 bias_gen

* line
xbias vctrl vbp vbn vdd 0 replica_bias
xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 nbias preset vdd 0 delay_line
xmuxloads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd 0 phase_loads

* core loop
* The detector, pump and filter have their own supply, so the supply figure stays the line's.
vloop loopsupply 0 {vdd}
xpfd ref fb en ckin_p up dn loopsupply 0 pfd
xpump up dn vctrl nbias loopsupply 0 charge_pump
xfilter vctrl filterpreset loopsupply 0 loop_filter

* wire loads of dll_core
cw_vbp vbp 0 15f $ wire load, 120 um of met2 along the line
cw_vbn vbn 0 15f $ wire load, 120 um of met2 along the line
cw_ref ref 0 3f $ wire load, 20 um to the pfd
cw_fb fb 0 3f $ wire load, 20 um to the pfd
cw_up up 0 2f $ wire load, pfd to pump
cw_dn dn 0 2f $ wire load, pfd to pump
cw_vctrl vctrl 0 10f $ wire load, filter to replica bias and window
cw_nbias nbias 0 20f $ wire load, bias distribution across the core

.ic v(vctrl)=@VCTRL@
* KLU, the sparse direct solver, as in the open-loop lock deck
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only the vectors read below, which leaves the waveforms as they were for about a tenth less CPU
save v(ref) v(fb) v(xline.startp) v(xline.startn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11)
+ vdd#branch v(vctrl) v(en) v(xline.xservo0.control) v(xline.xservo0.mirror) v(xline.xservo1.control) v(xline.xservo1.mirror)
+ v(xline.xservo2.control) v(xline.xservo2.mirror) v(xline.xservo3.control) v(xline.xservo3.mirror) v(xline.xservo4.control)
+ v(xline.xservo4.mirror) v(xline.xservo5.control) v(xline.xservo5.mirror) v(xline.xservo6.control) v(xline.xservo6.mirror)
tran @STEP@ @STOP@
let start = v(xline.startp) - v(xline.startn)
let phase0 = v(ph0) - v(ph6)
let phase1 = v(ph1) - v(ph7)
let phase2 = v(ph2) - v(ph8)
let phase3 = v(ph3) - v(ph9)
let phase4 = v(ph4) - v(ph10)
let phase5 = v(ph5) - v(ph11)
let supply = -i(vdd)
let correction0 = v(xline.xservo0.control) - v(xline.xservo0.mirror)
let correction1 = v(xline.xservo1.control) - v(xline.xservo1.mirror)
let correction2 = v(xline.xservo2.control) - v(xline.xservo2.mirror)
let correction3 = v(xline.xservo3.control) - v(xline.xservo3.mirror)
let correction4 = v(xline.xservo4.control) - v(xline.xservo4.mirror)
let correction5 = v(xline.xservo5.control) - v(xline.xservo5.mirror)
let correction6 = v(xline.xservo6.control) - v(xline.xservo6.mirror)
wrdata @OUT@ v(ref) v(fb) start phase0 phase1 phase2 phase3 phase4 phase5 supply v(vctrl) v(en) correction0 correction1 correction2 correction3 correction4 correction5 correction6
.endc
.end
