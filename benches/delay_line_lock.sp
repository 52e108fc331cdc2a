delay line at lock
.include @HEADER@
.include @NETLIST@
.include @LINE@
.include @CELLS@
.include @LOADS@

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vctrl vctrl 0 @VCTRL@
vband1 band1 0 @BAND1@
vband0 band0 0 @BAND0@

* input clock through kit inverters
vclockp clockp 0 pulse(0 {vdd} 0.1n 30p 30p @HIGH_WIDTH@ @PERIOD@)
vclockn clockn 0 pulse({vdd} 0 0.1n 30p 30p @HIGH_WIDTH@ @PERIOD@)
xdrivep clockn 0 0 vdrive vdrive ckin_p sky130_fd_sc_hd__inv_2
xdriven clockp 0 0 vdrive vdrive ckin_n sky130_fd_sc_hd__inv_2

xbias vctrl vbp vbn vdd 0 replica_bias
xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 vdd 0 delay_line
xmuxloads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd 0 phase_loads

* pfd inputs
xrefload ref 0 0 vdrive vdrive refload sky130_fd_sc_hd__inv_1
xfbload fb 0 0 vdrive vdrive fbload sky130_fd_sc_hd__inv_1

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@
let start = v(xline.startp) - v(xline.startn)
let phase0 = v(ph0) - v(ph6)
let phase1 = v(ph1) - v(ph7)
let phase2 = v(ph2) - v(ph8)
let phase3 = v(ph3) - v(ph9)
let phase4 = v(ph4) - v(ph10)
let phase5 = v(ph5) - v(ph11)
let supply = -i(vdd)
wrdata @OUT@ v(ref) v(fb) start phase0 phase1 phase2 phase3 phase4 phase5 supply
.endc
.end
