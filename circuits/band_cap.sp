.subckt band_cap node band1 band0 vss
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 8.8 fF, band 1 about 2.5% slower than with 7.4 fF, so bands 1 and 2 overlap by a tenth at ff_hot
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.19 as=0.19 pd=1.90 ps=1.90 $ about 580 ohm, 5 ps with its cap
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45 $ 23.8 fF, brings band 2 back within about 1% of where it was once the band 3 switches narrowed
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.98 l=0.15 ad=0.57 as=0.57 pd=4.54 ps=4.54 $ same ron*c as xswitch0

* band 3 only
* Binary caps alone give linear steps, so band 3 would sit only 1.17 times above band 2. A third cap
* closes through two switches in series, which conduct only when both band bits are high.
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13 $ 19.6 fF, band 3 about 3% faster than with 24.6 fF, so bands 2 and 3 overlap by a tenth at ff_hot
xswitch3a plate3 band1 stack3 vss sky130_fd_pr__nfet_01v8 w=1.97 l=0.15 ad=0.57 as=0.57 pd=4.52 ps=4.52 $ twice the width of one switch for the series pair
xswitch3b stack3 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.97 l=0.15 ad=0.57 as=0.57 pd=4.52 ps=4.52 $ as xswitch3a

cw_plate0 plate0 vss 0.5f $ wire load, 3 um of met1
cw_plate1 plate1 vss 0.5f $ wire load, 3 um of met1
cw_plate3 plate3 vss 0.5f $ wire load, 3 um of met1
cw_stack3 stack3 vss 0.3f $ wire load, 2 um of met1
.ends band_cap
