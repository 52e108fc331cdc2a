.subckt band_cap node band1 band0 vss
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92 $ 7.4 fF, band 1 lands where it was before the servos' load joined the fixed load
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 700 ohm, 5 ps with its cap
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43 $ 23.5 fF, band 2 where it was before the servos' load
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.57 as=0.57 pd=4.48 ps=4.48 $ same ron*c as xswitch0

* band 3 only
* Binary caps alone give linear steps, so band 3 would sit only 1.17 times above band 2. A third cap
* closes through two switches in series, which conduct only when both band bits are high.
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=3.51 l=3.51 $ 24.6 fF, band 3 where it was before the servos' load
xswitch3a plate3 band1 stack3 vss sky130_fd_pr__nfet_01v8 w=2.46 l=0.15 ad=0.71 as=0.71 pd=5.38 ps=5.38 $ twice the width of one switch for the series pair
xswitch3b stack3 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.46 l=0.15 ad=0.71 as=0.71 pd=5.38 ps=5.38 $ as xswitch3a

cw_plate0 plate0 vss 0.5f $ wire load, 3 um of met1
cw_plate1 plate1 vss 0.5f $ wire load, 3 um of met1
cw_plate3 plate3 vss 0.5f $ wire load, 3 um of met1
cw_stack3 stack3 vss 0.3f $ wire load, 2 um of met1
.ends band_cap
