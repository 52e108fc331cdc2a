.subckt band_cap node band1 band0 vss
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 13.5 fF, about a third of the fixed stage load for the band 0 to 1 step
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 400 ohm, 5 ps with its cap
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 $ 29 fF, 0.78 of the fixed load so band 2 is 1.33 squared
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ same ron*c as xswitch0

* band 3 only
* Binary caps alone give linear steps, so band 3 would sit only 1.17 times above band 2. A third cap
* closes through two switches in series, which conduct only when both band bits are high.
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 16 fF, makes the band 2 to 3 step 1.33
xswitch3a plate3 band1 stack3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ twice the width of one switch for the series pair
xswitch3b stack3 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ as xswitch3a

cw_plate0 plate0 vss 0.5f $ wire load, 3 um of met1
cw_plate1 plate1 vss 0.5f $ wire load, 3 um of met1
cw_plate3 plate3 vss 0.5f $ wire load, 3 um of met1
cw_stack3 stack3 vss 0.3f $ wire load, 2 um of met1
.ends band_cap
