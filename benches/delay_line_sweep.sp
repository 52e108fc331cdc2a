delay line band sweep
.include @HEADER@
.include @NETLIST@
.include @LINE@
.include @CELLS@
.include @LOADS@

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vctrl vctrl 0 pwl(@VCTRL_PWL@)
vband1 band1 0 pwl(@BAND1_PWL@)
vband0 band0 0 pwl(@BAND0_PWL@)

* input clock through kit inverters
vclockp clockp 0 @CLOCKP@
vclockn clockn 0 @CLOCKN@
xdrivep clockn 0 0 vdrive vdrive ckin_p sky130_fd_sc_hd__inv_2
xdriven clockp 0 0 vdrive vdrive ckin_n sky130_fd_sc_hd__inv_2

* servos held in reset through a kit inverter
vpresetn presetn 0 0
xdrivepreset presetn 0 0 vdrive vdrive preset sky130_fd_sc_hd__inv_2

* servo bias
* The generator has its own supply, so the line's supply figure leaves out a block the core shares.
vreference reference 0 {vdd}
xcurrent nbias reference 0 bias_gen

xbias vctrl vbp vbn vdd 0 replica_bias
xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 nbias preset vdd 0 delay_line
xmuxloads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd 0 phase_loads

* pfd inputs
xrefload ref 0 0 vdrive vdrive refload sky130_fd_sc_hd__inv_1
xfbload fb 0 0 vdrive vdrive fbload sky130_fd_sc_hd__inv_1

* KLU, the sparse direct solver: the same time points and waveforms within 1.3 uV as the default solver, and 5 to 18% less CPU (scratch reruns of CI decks, one at a time)
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only the vectors written, which leaves the waveforms as they were for less CPU
save v(vctrl) v(ref) v(fb) v(ph0)
tran @STEP@ @STOP@
wrdata @OUT@ v(vctrl) v(ref) v(fb) v(ph0)
.endc
.end
