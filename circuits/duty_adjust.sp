.subckt duty_adjust inp inn outp outn fall rise nbias vdd vss
* correction bias
* Current drawn from fall speeds the falling crossing of outp - outn and current drawn from rise the
* rising one. The fixed part keeps the slower edge moving when the servo steers its whole sink away.
xfallload fall fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and wide, so fall stays near 1 V and the servo's sink pair keeps its drain headroom at ss
xriseload rise rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xfallload
xfallfixed fall nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 3.3 uA, the slower edge's floor; a quarter of the servo's half sink gives about 155 ps of range at tt
xrisefixed rise nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xfallfixed
xfallcopy fallbias fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a quarter of xfallload, to save standing current
xrisecopy risebias rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches xfallcopy
xfalldiode fallbias fallbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ equal to the copy, so the footer's width alone sets its share of the load's current
xrisediode risebias risebias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches xfalldiode

* p side
* The starving devices sit at the rails and the switches at slowp, because a current source at slowp
* drags its large gate charge along with the node and kicks its bias at every edge.
xheaderp headerp fall vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 times xfallload, about 40 uA at the null for about 155 ps of range at tt
xswitchupp slowp inp headerp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small for little charge on slowp, still well above the starved current
xswitchdownp slowp inp footerp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xfooterp footerp risebias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ 0.7 of the header's current; at equal current slowp falls to the buffer's threshold about 45 ps sooner than slown rises at ss
xbufferpn outp slowp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its gate is most of slowp's load
xbufferpp outp slowp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* n side
xheadern headern rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xheaderp
xswitchupn slown inn headern vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xswitchupp
xswitchdownn slown inn footern vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xswitchdownp
xfootern footern fallbias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ matches xfooterp
xbuffernn outn slown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xbufferpn
xbuffernp outn slown vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xbufferpp

cw_fall fall vss 1f $ wire load, 6 um of met1
cw_rise rise vss 1f $ wire load, 6 um of met1
cw_fallbias fallbias vss 1f $ wire load, 6 um of met1
cw_risebias risebias vss 1f $ wire load, 6 um of met1
cw_headerp headerp vss 0.5f $ wire load, 3 um of met1
cw_footerp footerp vss 0.5f $ wire load, 3 um of met1
cw_headern headern vss 0.5f $ wire load, 3 um of met1
cw_footern footern vss 0.5f $ wire load, 3 um of met1
cw_slowp slowp vss 1f $ wire load, 6 um of met1
cw_slown slown vss 1f $ wire load, 6 um of met1
cw_outp outp vss 0.5f $ wire load, 3 um of met1 to the block edge
cw_outn outn vss 0.5f $ wire load, 3 um of met1 to the block edge
.ends duty_adjust
