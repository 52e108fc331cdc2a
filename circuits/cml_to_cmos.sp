.subckt cml_to_cmos inp inn out vdd vss
* two mirror amplifiers of opposite sense
xapairp amirror inp atail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum l for speed, small w keeps the phase-node load low
xapairn aout inn atail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xapairp
xamirror amirror amirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low vsg, so aout idles high enough to cross the inverter threshold at ss and -40 C
xamirrorout aout amirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xamirror
xatail atail vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vdd, self-biased from the input common mode; l=1 takes a third less current than l=0.5

xbpairp bmirror inn btail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror image of xapairp
xbpairn bout inp btail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror image of xapairn
xbmirror bmirror bmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xamirror
xbmirrorout bout bmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xamirror
xbtail btail vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xatail

* restoring inverters
xainvn ainv aout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum l, sets the threshold with the 3.5 um pfet
xainvp ainv aout vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 3.5 times the nfet lifts the threshold to meet the faster aout rise of the wide mirror over the slower tails, for 50% duty
xbinvn binv bout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xainvn
xbinvp binv bout vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ matches xainvp

* cross-coupled pair
* keeps ainv and binv complementary so both edges cross at the same time and the duty cycle stays near 50%
xcrossan binv ainv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, a third of the restoring inverter
xcrossap binv ainv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak, a third of the restoring inverter
xcrossbn ainv binv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xcrossan
xcrossbp ainv binv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xcrossap

* output driver and its twin
xoutn out ainv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 5 fF in under 30 ps
xoutp out ainv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a mid-supply threshold
xtwinn twin binv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads binv like xoutn loads ainv
xtwinp twin binv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loads binv like xoutp loads ainv
xtwinloadn twinload twin vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ input of a kit inv_1, the same load as out drives
xtwinloadp twinload twin vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input of a kit inv_1

cw_amirror amirror vss 1f $ wire load, 6 um of met1
cw_aout aout vss 1f $ wire load, 6 um of met1
cw_atail atail vss 0.5f $ wire load, 3 um of met1
cw_bmirror bmirror vss 1f $ wire load, 6 um of met1
cw_bout bout vss 1f $ wire load, 6 um of met1
cw_btail btail vss 0.5f $ wire load, 3 um of met1
cw_ainv ainv vss 1.5f $ wire load, 10 um of met1
cw_binv binv vss 1.5f $ wire load, 10 um of met1
cw_out out vss 1f $ wire load, 6 um of met1 to the block edge
cw_twin twin vss 1f $ wire load, matches cw_out
cw_twinload twinload vss 0.5f $ wire load, 3 um of met1
.ends cml_to_cmos
