* behavioural stand-in for dll_top, same ports
* ideal lossless lines give the twelve phases of a line locked to half a period, so only the
* peripheral loop and the logic are exercised here

.subckt dll_top_behavioural ckin_p ckin_n ckref_p ckref_n ckout fb vctrl
+ sel_even0 sel_even1 sel_even2 sel_even3 sel_even4 sel_even5
+ sel_odd0 sel_odd1 sel_odd2 sel_odd3 sel_odd4 sel_odd5
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ band1 band0 preset pfd_en trim3 trim2 trim1 trim0
+ clk_ctrl clk_therm late_s hi_s lo_s quarter_s vdd vss
+ params: period=1.25n

* smoothed input edge
rsmooth ckin_p base 1k
csmooth base vss 80f

* twelve phases
.param tstage={period/12}
bdrive p0 vss v=v(base)
rsource0 p0 l0 50
tline0 l0 vss q0 vss z0=50 td={tstage}
rterm0 q0 vss 50
bseg1 p1 vss v=2*v(q0)
rsource1 p1 l1 50
tline1 l1 vss q1 vss z0=50 td={tstage}
rterm1 q1 vss 50
bseg2 p2 vss v=2*v(q1)
rsource2 p2 l2 50
tline2 l2 vss q2 vss z0=50 td={tstage}
rterm2 q2 vss 50
bseg3 p3 vss v=2*v(q2)
rsource3 p3 l3 50
tline3 l3 vss q3 vss z0=50 td={tstage}
rterm3 q3 vss 50
bseg4 p4 vss v=2*v(q3)
rsource4 p4 l4 50
tline4 l4 vss q4 vss z0=50 td={tstage}
rterm4 q4 vss 50
bseg5 p5 vss v=2*v(q4)
rsource5 p5 l5 50
tline5 l5 vss q5 vss z0=50 td={tstage}
rterm5 q5 vss 50
bseg6 p6 vss v=2*v(q5)
rsource6 p6 l6 50
tline6 l6 vss q6 vss z0=50 td={tstage}
rterm6 q6 vss 50
bseg7 p7 vss v=2*v(q6)
rsource7 p7 l7 50
tline7 l7 vss q7 vss z0=50 td={tstage}
rterm7 q7 vss 50
bseg8 p8 vss v=2*v(q7)
rsource8 p8 l8 50
tline8 l8 vss q8 vss z0=50 td={tstage}
rterm8 q8 vss 50
bseg9 p9 vss v=2*v(q8)
rsource9 p9 l9 50
tline9 l9 vss q9 vss z0=50 td={tstage}
rterm9 q9 vss 50
bseg10 p10 vss v=2*v(q9)
rsource10 p10 l10 50
tline10 l10 vss q10 vss z0=50 td={tstage}
rterm10 q10 vss 50
bseg11 p11 vss v=2*v(q10)
rsource11 p11 l11 50
tline11 l11 vss q11 vss z0=50 td={tstage}
rterm11 q11 vss 50

* phase k, full swing
bphase0 a0 vss v=2*v(q0)
bphase1 a1 vss v=2*v(q1)
bphase2 a2 vss v=2*v(q2)
bphase3 a3 vss v=2*v(q3)
bphase4 a4 vss v=2*v(q4)
bphase5 a5 vss v=2*v(q5)
bphase6 a6 vss v=2*v(q6)
bphase7 a7 vss v=2*v(q7)
bphase8 a8 vss v=2*v(q8)
bphase9 a9 vss v=2*v(q9)
bphase10 a10 vss v=2*v(q10)
bphase11 a11 vss v=2*v(q11)

* muxes and mixer
beven even vss v=(v(sel_even0)*v(a0)+v(sel_even1)*v(a2)+v(sel_even2)*v(a4)+v(sel_even3)*v(a6)+v(sel_even4)*v(a8)+v(sel_even5)*v(a10))/v(vdd)
bodd odd vss v=(v(sel_odd0)*v(a1)+v(sel_odd1)*v(a3)+v(sel_odd2)*v(a5)+v(sel_odd3)*v(a7)+v(sel_odd4)*v(a9)+v(sel_odd5)*v(a11))/v(vdd)
bweight weight vss v=(v(therm0)+v(therm1)+v(therm2)+v(therm3)+v(therm4)+v(therm5)+v(therm6)+v(therm7)+v(therm8)+v(therm9)+v(therm10)+v(therm11)+v(therm12)+v(therm13)+v(therm14)+v(therm15))/v(vdd)
bmix mix vss v=(v(weight)*v(odd)+(16-v(weight))*v(even))/16
bout outint vss v=v(vdd)/2*(1+tanh(40*(v(mix)-v(vdd)/2)/v(vdd)))
rout outint ckout 100
rfb outint fb 100
cfb fb vss 20f
vvctrl vctrl vss 0.8

* detector and dividers as event-driven parts
aadc [fb ckref_p ckin_p] [dfb dref dckin] adcb
.model adcb adc_bridge in_low={0.5*1.8} in_high={0.5*1.8} rise_delay=1p fall_delay=1p
asense dref dfb NULL NULL dsense NULL dffb
ainv dckin dckinb invb
.model invb d_inverter rise_delay=10p fall_delay=10p
aretime dsense dckinb NULL NULL dlate NULL dffb
a1 d1b dckin NULL NULL d1 d1b dffb
a2 d2b d1 NULL NULL d2 d2b dffb
a3 d3b d2 NULL NULL d3 d3b dffb
asamp [d2 d3] dsamp norb
.model norb d_nor rise_delay=20p fall_delay=20p
asample dlate dsamp NULL NULL dlates NULL dffb
atherm d3 dckin NULL NULL dtherm NULL dffb
.model dffb d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p
adac [d3 dtherm dlates] [clk_ctrl clk_therm late_s] dacb
.model dacb dac_bridge out_low=0 out_high=1.8 t_rise=30p t_fall=30p
rhi hi_s vss 1k
rlo lo_s vss 1k
rq quarter_s vdd 1k
.ends
