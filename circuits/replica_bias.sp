.subckt replica_bias vctrl vbp vbn vdd vss
xlink vctrl vbp vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2 kohm, with the load gates a 0.3 ns filter that keeps gate kickback off the loop filter

* quarter-size replica of one stage
xreplicadiode replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35 ad=0.3 as=0.3 pd=2.64 ps=2.64 $ a quarter of the stage load, same l and density
xreplicabias replica vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35 ad=0.3 as=0.3 pd=2.64 ps=2.64 $ a quarter of the stage load
xreplicainput replica vdd replicatail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the switched-on input device
xreplicatail replicatail vbn vss vss sky130_fd_pr__nfet_01v8 w=3.375 l=0.5 ad=0.98 as=0.98 pd=7.33 ps=7.33 $ a quarter of the stage tail and of half the servo's sink tail, which the switched-on side carries at the servo's null

* amplifier, pmos input to take vctrl up to the slow limit of the window
xampreplica ampmirror replica ampsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, wide and long for low offset and a low vgs
xampcontrol vbn vctrl ampsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xampreplica
xmirrordiode ampmirror ampmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=1 for matching
xmirrorout vbn ampmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmirrordiode
xamptail ampsource vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ biased from vbp so the amplifier current tracks the line

* start-up
xkeepalive ampsource vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA that keep the amplifier on when vbp sits near vdd, so vbn=0 cannot hold

cw_replica replica vss 2f $ wire load, 12 um of met1
cw_replicatail replicatail vss 1f $ wire load, 6 um of met1
cw_ampsource ampsource vss 1f $ wire load, 6 um of met1
cw_ampmirror ampmirror vss 1f $ wire load, 6 um of met1
cw_vbn vbn vss 2f $ wire load, 12 um of met1 inside the block
cw_vbp vbp vss 2f $ wire load, 12 um of met1 inside the block
.ends replica_bias
