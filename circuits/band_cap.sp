.subckt band_cap node band1 band0 vss
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 8.8 fF, twice the low bit for binary steps
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron about 1.2k, keeps ron*c near 15 ps
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF, about 12% of the stage load
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the high-bit switch, same ron*c
cw_plate1 plate1 vss 0.5f $ wire load, 3 um of met1
cw_plate0 plate0 vss 0.5f $ wire load, 3 um of met1
.ends band_cap
