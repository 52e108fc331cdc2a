.subckt bias_gen nbias vdd vss

* beta multiplier
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the interface diode, 50 uA at about 0.2 V overdrive
xmgm mirror nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times xmref, sets gm = 1/r
xrgm source vss vss sky130_fd_pr__res_high_po w=1 l=7 $ about 2.5 kohm, sets 50 uA at tt
xmdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so vsg stays near 1.1 V and xmgm keeps 0.4 V of drain headroom at ss
xmfeed nbias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xmdiode

* start-up
xmpull kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 uA standing current
xmsense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xmpull once nbias passes vth
xmkick mirror kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pfet gates down until the core conducts

* decoupling
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds nbias against coupling from the mirrors it feeds

cw_nbias nbias vss 4f $ wire load, 30 um of met1
cw_mirror mirror vss 3f $ wire load, 20 um of met1
cw_source source vss 1f $ wire load, 8 um of met1
cw_kick kick vss 1f $ wire load, 8 um of met1
.ends bias_gen
