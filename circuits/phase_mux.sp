.subckt phase_mux in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n sel0 sel1 sel2 sel3 sel4 sel5 outp outn nbias vdd vss

* loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=5 $ 2.0 kohm, 0.5 V swing at 250 uA; w=1 for matching between the two sides
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=5 $ same as xrp

* input pairs
xin0p outn in0p source0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail above 0.45 V at the crossing when the phase low level is 0.5 V; w=2 matches the gate load the line assumes
xin0n outp in0n source0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin1p outn in1p source1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin1n outp in1n source1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin2p outn in2p source2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin2n outp in2n source2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin3p outn in3p source3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin3n outp in3n source3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin4p outn in4p source4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin4n outp in4n source4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin5p outn in5p source5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p
xin5n outp in5n source5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xin0p

* select switches
xswitch0 source0 sel0 tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ w=3 drops about 60 mV at 250 uA with sel at vdd
xswitch1 source1 sel1 tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xswitch0
xswitch2 source2 sel2 tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xswitch0
xswitch3 source3 sel3 tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xswitch0
xswitch4 source4 sel4 tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xswitch0
xswitch5 source5 sel5 tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xswitch0

* tail mirror, 5 x 50 uA
xtail0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w=4 l=1 is one 50 uA unit of the nbias diode
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xtail0
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xtail0
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xtail0
xtail4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xtail0

.ends phase_mux
