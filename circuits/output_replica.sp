.subckt output_replica in trim3 trim2 trim1 trim0 fb vdd vss

* taper
xm1n s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about an inv_1, small load on the converter
xm1p s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2.2x the nfet for equal edges
xm2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout about 2.5
xm2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 2.3x the nfet for equal edges
xm3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.04 pd=4.18 ps=8.36 $ fanout about 3, also drives the trim bank
xm3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ 2.2x the nfet for equal edges
xm4n fb s3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2 $ half of the buffer's last stage into half its load, the same edges at half the current
xm4p fb s3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ half of the buffer's last stage, the same finger width
xm4spn spare s3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2 $ other half on s3, so s3 carries the buffer's gate load and its Miller share
xm4spp spare s3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ other half on s3

* trim bank
* Units on = 8 + code, so code 0 keeps the sign group on. output_buffer holds the same bank at code 0.
* Transmission gates sit on the s3 side, so an off unit floats between the rails with both devices off.
xc0a b0 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit, about 2.8 ps at tt on s3
xc1a b1 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc1b b1 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc2a b2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc2b b2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc2c b2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc2d b2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3a b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3b b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3c b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3d b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3e b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3f b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3g b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xc3h b3 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ unit
xs0n s3 trim0_high b0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with the pfet about 2.5 kohm, small against the s3 edge
xs0p s3 trim0_low b0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal to the nfet, passes the top of the swing
xs1n s3 trim1_high b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its units
xs1p s3 trim1_low b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its units
xs2n s3 trim2_high b2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ scaled with its units
xs2p s3 trim2_low b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ scaled with its units
xs3n s3 trim3_low b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ scaled with its units, on for codes 0 to 7
xs3p s3 trim3_high b3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ scaled with its units

* switch drive
* Each switch gate is held by a local inverter, so the gate bounce from s3 is the same here and in output_buffer.
xd0an trim0_low trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the pfet switch gate against s3 coupling
xd0ap trim0_low trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the nfet
xd0bn trim0_high trim0_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the nfet switch gate against s3 coupling
xd0bp trim0_high trim0_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the nfet
xd1an trim1_low trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ scaled with the switch it holds
xd1ap trim1_low trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x the nfet
xd1bn trim1_high trim1_low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ scaled with the switch it holds
xd1bp trim1_high trim1_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x the nfet
xd2an trim2_low trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ scaled with the switch it holds
xd2ap trim2_low trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88 $ 2x the nfet
xd2bn trim2_high trim2_low vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ scaled with the switch it holds
xd2bp trim2_high trim2_low vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88 $ 2x the nfet
xd3an trim3_low trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ scaled with the switch it holds
xd3ap trim3_low trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.974 as=1.46 pd=7.88 ps=11.8 $ 2x the nfet
xd3bn trim3_high trim3_low vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ scaled with the switch it holds
xd3bp trim3_high trim3_low vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=4 ad=0.974 as=1.46 pd=7.88 ps=11.8 $ 2x the nfet

* load copy
* The bbpd clock pin hangs on fb and is part of the 50 fF, so no stage follows the copy and fb is the equivalent of out.
xcl fb vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 $ about 50 fF less the bbpd clock pin and the fb wire, sized so out less fb stays that of the full-size copy at tt, ss and ff

* wire loads
cw_in in vss 0.5f $ wire load, 4 um of met1 from the pin
cw_s1 s1 vss 0.5f $ wire load, 4 um of met1
cw_s2 s2 vss 1f $ wire load, 6 um of met1
cw_s3 s3 vss 3f $ wire load, 20 um of met1 over the bank
cw_b0 b0 vss 0.2f $ wire load, 1 um of met1
cw_b1 b1 vss 0.3f $ wire load, 2 um of met1
cw_b2 b2 vss 0.5f $ wire load, 3 um of met1
cw_b3 b3 vss 0.8f $ wire load, 5 um of met1
cw_fb fb vss 3f $ wire load, 20 um of met2 to the bbpd
cw_spare spare vss 0.5f $ wire load, 3 um of met1, the spare half's drains
cw_trim0_low trim0_low vss 0.5f $ wire load, 4 um of met1
cw_trim0_high trim0_high vss 0.5f $ wire load, 4 um of met1
cw_trim1_low trim1_low vss 0.5f $ wire load, 4 um of met1
cw_trim1_high trim1_high vss 0.5f $ wire load, 4 um of met1
cw_trim2_low trim2_low vss 0.5f $ wire load, 4 um of met1
cw_trim2_high trim2_high vss 0.5f $ wire load, 4 um of met1
cw_trim3_low trim3_low vss 0.5f $ wire load, 4 um of met1
cw_trim3_high trim3_high vss 0.5f $ wire load, 4 um of met1
.ends output_replica
