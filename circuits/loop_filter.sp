.subckt loop_filter vctrl preset vdd vss

xcfilter vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF at 2 fF/um2, so with the core's own 0.23 pF vctrl carries 0.4 of its capacitance with the 250 uA pump, in step with the current

* preset switch
xmpresetinvn presetbar preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmpresetinvp presetbar preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xmswitch vctrl preset tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.5 for low leakage while open, about 400 ohm closed
xmenable top presetbar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 60 ohm, a 0.3% error on the tap

* divider, 6 of 20 units below the tap, about 30 mV under the fast limit of the window at tt
* The divider draws its 75 uA only while preset is high, so it can be stiff enough to preset 1 pF within about 20 ns.
* It uses high_po, because the xhigh_po voltage coefficient turns negative far from bias and an operating point once settled there.
xrunit1 top top1 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit of the ladder, about 1.2 kohm
xrunit2 top1 top2 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit3 top2 top3 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit4 top3 top4 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit5 top4 top5 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit6 top5 top6 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit7 top6 top7 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit8 top7 top8 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit9 top8 top9 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit10 top9 top10 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit11 top10 top11 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit12 top11 top12 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit13 top12 top13 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit14 top13 tap vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit15 tap bottom1 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit16 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit17 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit18 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit19 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit
xrunit20 bottom5 vss vss sky130_fd_pr__res_high_po w=1 l=2.5 $ unit

cw_vctrl vctrl vss 8f $ wire load, 50 um of met2 to the pump and the window
cw_presetbar presetbar vss 1f $ wire load, 8 um of met1
cw_tap tap vss 2f $ wire load, 12 um of met1
cw_top top vss 2f $ wire load, 12 um of met1
.ends loop_filter
