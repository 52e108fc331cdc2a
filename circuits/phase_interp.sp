.include phase_mux.sp
.include mixer_dac.sp
.include phase_mixer.sp

.subckt phase_interp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ even0 even1 even2 even3 even4 even5 odd0 odd1 odd2 odd3 odd4 odd5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 nbias mixp mixn vdd vss

* each mux input pair takes a phase and its complement, so a select picks one of six
xmuxeven ph0 ph6 ph2 ph8 ph4 ph10 ph6 ph0 ph8 ph2 ph10 ph4
+ even0 even1 even2 even3 even4 even5 evp evn nbias vdd vss phase_mux
xmuxodd ph1 ph7 ph3 ph9 ph5 ph11 ph7 ph1 ph9 ph3 ph11 ph5
+ odd0 odd1 odd2 odd3 odd4 odd5 odp odn nbias vdd vss phase_mux

* weights and mixing
xdac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ieven iodd nbias vdd vss mixer_dac
xmixer evp evn odp odn ieven iodd mixp mixn vdd vss phase_mixer
.ends phase_interp
