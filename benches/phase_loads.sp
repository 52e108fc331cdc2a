* stand-in for the two phase_mux inputs on each phase node, for benches without the muxes

.subckt phase_loads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd vss
xstage1muxp vdd ph0 stage1muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage1muxn vdd ph6 stage1muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage1muxtail stage1muxsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage1muxswapp vdd ph6 stage1muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage1muxswapn vdd ph0 stage1muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage1muxswaptail stage1muxswapsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage2muxp vdd ph1 stage2muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage2muxn vdd ph7 stage2muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage2muxtail stage2muxsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage2muxswapp vdd ph7 stage2muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage2muxswapn vdd ph1 stage2muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage2muxswaptail stage2muxswapsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage3muxp vdd ph2 stage3muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage3muxn vdd ph8 stage3muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage3muxtail stage3muxsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage3muxswapp vdd ph8 stage3muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage3muxswapn vdd ph2 stage3muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage3muxswaptail stage3muxswapsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage4muxp vdd ph3 stage4muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage4muxn vdd ph9 stage4muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage4muxtail stage4muxsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage4muxswapp vdd ph9 stage4muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage4muxswapn vdd ph3 stage4muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage4muxswaptail stage4muxswapsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage5muxp vdd ph4 stage5muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage5muxn vdd ph10 stage5muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage5muxtail stage5muxsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage5muxswapp vdd ph10 stage5muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage5muxswapn vdd ph4 stage5muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage5muxswaptail stage5muxswapsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage6muxp vdd ph5 stage6muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage6muxn vdd ph11 stage6muxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage6muxtail stage6muxsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstage6muxswapp vdd ph11 stage6muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage6muxswapn vdd ph5 stage6muxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstage6muxswaptail stage6muxswapsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
cw_stage1muxsource stage1muxsource vss 0.5f $ wire load, 3 um of met1
cw_stage2muxsource stage2muxsource vss 0.5f $ wire load, 3 um of met1
cw_stage3muxsource stage3muxsource vss 0.5f $ wire load, 3 um of met1
cw_stage4muxsource stage4muxsource vss 0.5f $ wire load, 3 um of met1
cw_stage5muxsource stage5muxsource vss 0.5f $ wire load, 3 um of met1
cw_stage6muxsource stage6muxsource vss 0.5f $ wire load, 3 um of met1
cw_stage1muxswapsource stage1muxswapsource vss 0.5f $ wire load, 3 um of met1
cw_stage2muxswapsource stage2muxswapsource vss 0.5f $ wire load, 3 um of met1
cw_stage3muxswapsource stage3muxswapsource vss 0.5f $ wire load, 3 um of met1
cw_stage4muxswapsource stage4muxswapsource vss 0.5f $ wire load, 3 um of met1
cw_stage5muxswapsource stage5muxswapsource vss 0.5f $ wire load, 3 um of met1
cw_stage6muxswapsource stage6muxswapsource vss 0.5f $ wire load, 3 um of met1
.ends
