.subckt delay_line ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 nbias preset vdd vss
* duty adjuster
* The input's duty error is taken out here, on CMOS edges, so the input stage and the ref converter
* carry no servo offset.
xadjust ckin_p ckin_n adjustedp adjustedn adjustfall adjustrise nbias vdd vss duty_adjust

* input stage and six stages
xinput gatep gaten startp startn vbp vbn band1 band0 vdd vss delay_stage
xstage1 startp startn ph0 ph6 vbp vbn band1 band0 vdd vss delay_stage
xstage2 ph0 ph6 ph1 ph7 vbp vbn band1 band0 vdd vss delay_stage
xstage3 ph1 ph7 ph2 ph8 vbp vbn band1 band0 vdd vss delay_stage
xstage4 ph2 ph8 ph3 ph9 vbp vbn band1 band0 vdd vss delay_stage
xstage5 ph3 ph9 ph4 ph10 vbp vbn band1 band0 vdd vss delay_stage
xstage6 ph4 ph10 ph5 ph11 vbp vbn band1 band0 vdd vss delay_stage

* input stage drive
* A rail-to-rail step switches the input stage at once, so startp and startn crossed 50 mV below the
* crossing of a stage driven by a stage, and the ref converter ran 10 ps slower than the fb one at ss.
* The dividers give the gates about the levels of a phase node, and with the gates an edge about as
* slow as a stage's, so the input stage switches as the others do, whatever the edge that drives it.
xdividep adjustedp gatep vss sky130_fd_pr__res_high_po_0p35 l=30 $ about 31 kohm; with xliftp about 18 kohm at the gates, which matched the converter delays at tt, ss and ff
xdividen adjustedn gaten vss sky130_fd_pr__res_high_po_0p35 l=30 $ matches xdividep
xliftp gatep vdd vss sky130_fd_pr__res_high_po_0p35 l=43 $ about 44 kohm, low level 0.41 vdd as on a phase node, 24 uA from vdd on the low side
xliftn gaten vdd vss sky130_fd_pr__res_high_po_0p35 l=43 $ matches xliftp

* input stage sinks
* Each output of the input stage sinks the half of a servo's sink that a servoed stage's output carries at
* the null. With the tail alone the idle output rose to the load's zero-current level and the ref converter
* ran 3 to 5 ps ahead of the fb converter.
xstartsinkp startp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half of the servo's w=1 sink tail
xstartsinkn startn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches xstartsinkp

* duty-cycle servos
* The input servo steers the adjuster from a sink on nbias, so its range in ps does not follow the line's
* lock point.
xservo0 startp startn adjustfall adjustrise nbias nbias preset vdd vss duty_servo sink=1.4 proportional=0.5
xservo1 ph0 ph6 ph0 ph6 vbn nbias preset vdd vss duty_servo
xservo2 ph1 ph7 ph1 ph7 vbn nbias preset vdd vss duty_servo
xservo3 ph2 ph8 ph2 ph8 vbn nbias preset vdd vss duty_servo
xservo4 ph3 ph9 ph3 ph9 vbn nbias preset vdd vss duty_servo
xservo5 ph4 ph10 ph4 ph10 vbn nbias preset vdd vss duty_servo
xservo6 ph5 ph11 ph5 ph11 vbn nbias preset vdd vss duty_servo

* converters
xref startp startn ref vdd vss line_converter
xfb ph11 ph5 fb vdd vss line_converter
* equal inverter inputs on ref and fb, so the two converters see the same load
xrefload refload ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ kit inv_1 input
xrefloadp refload ref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit inv_1 input
xfbload fbload fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ twin of xrefload
xfbloadp fbload fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xrefloadp

* mux input loads
* the input stage drives no mux, so two idle pairs with their tails off stand in for the two
* phase_mux input gates that every other stage output drives
xstartmuxp vdd startp startmuxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstartmuxn vdd startn startmuxsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstartmuxtail startmuxsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input
xstartmuxswapp vdd startn startmuxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstartmuxswapn vdd startp startmuxswapsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input pair size
xstartmuxswaptail startmuxswapsource vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch held off, as in an unselected input

* converter input loads
* stages 1 to 5 get the input pair of a line_converter so every stage sees what the input stage and stage 6 drive
xstage1convp vdd ph0 stage1convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage1convn vdd ph6 stage1convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage1convtail stage1convsource vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ tail held off, the size of the line_converter tail
xstage2convp vdd ph1 stage2convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage2convn vdd ph7 stage2convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage2convtail stage2convsource vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ tail held off, the size of the line_converter tail
xstage3convp vdd ph2 stage3convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage3convn vdd ph8 stage3convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage3convtail stage3convsource vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ tail held off, the size of the line_converter tail
xstage4convp vdd ph3 stage4convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage4convn vdd ph9 stage4convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage4convtail stage4convsource vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ tail held off, the size of the line_converter tail
xstage5convp vdd ph4 stage5convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage5convn vdd ph10 stage5convsource vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line_converter input pair size
xstage5convtail stage5convsource vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ tail held off, the size of the line_converter tail

* converter miller trim
* the live converter input on the input stage and stage 6 loads more than idle gates, so stages 1 to 5 get a small kit cap
xtrim0 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim2 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim3 ph3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim4 ph4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim6 ph6 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim7 ph7 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim8 ph8 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim9 ph9 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess
xtrim10 ph10 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF, the measured stage 6 excess

* dummy stage
* A quarter-size stage gives stage 6 the input load of a next stage at a quarter of its current. Its
* outputs carry a quarter of a phase node's load, so they swing at the same rate and the pair's Miller
* charge matches that of a real next stage.
xdummyinputp dummyn ph5 dummytail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the input pair of a stage, full size for the same gate load
xdummyinputn dummyp ph11 dummytail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xdummyinputp
xdummytail dummytail vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ a quarter of the stage's tail budget
xdummydiodep dummyp dummyp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35 ad=0.3 as=0.3 pd=2.64 ps=2.64 $ a quarter of the stage load
xdummybiasp dummyp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35 ad=0.3 as=0.3 pd=2.64 ps=2.64 $ a quarter of the stage load
xdummydioden dummyn dummyn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35 ad=0.3 as=0.3 pd=2.64 ps=2.64 $ a quarter of the stage load
xdummybiasn dummyn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.35 ad=0.3 as=0.3 pd=2.64 ps=2.64 $ a quarter of the stage load
xdummycapp dummyp vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ 5 fF, brings the output to a quarter of a phase node load
xdummycapn dummyn vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ as xdummycapp

cw_adjustedp adjustedp vss 1f $ wire load, 6 um of met1 to the input stage
cw_adjustedn adjustedn vss 1f $ wire load, 6 um of met1 to the input stage
cw_gatep gatep vss 1f $ wire load, 6 um of met1
cw_gaten gaten vss 1f $ wire load, 6 um of met1
cw_adjustfall adjustfall vss 2f $ wire load, 12 um of met1 from the input servo
cw_adjustrise adjustrise vss 2f $ wire load, 12 um of met1 from the input servo
cw_startp startp vss 6f $ wire load, 40 um of met2 to the muxes
cw_startn startn vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph0 ph0 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph1 ph1 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph2 ph2 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph3 ph3 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph4 ph4 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph5 ph5 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph6 ph6 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph7 ph7 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph8 ph8 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph9 ph9 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph10 ph10 vss 6f $ wire load, 40 um of met2 to the muxes
cw_ph11 ph11 vss 6f $ wire load, 40 um of met2 to the muxes
cw_dummyp dummyp vss 1f $ wire load, 6 um of met1 inside the dummy
cw_dummyn dummyn vss 1f $ wire load, 6 um of met1 inside the dummy
cw_dummytail dummytail vss 1f $ wire load, 6 um of met1
cw_ref ref vss 3f $ wire load, 20 um of met2 to the pfd
cw_refload refload vss 0.5f $ wire load, 3 um of met1
cw_fbload fbload vss 0.5f $ wire load, 3 um of met1
cw_fb fb vss 3f $ wire load, 20 um of met2 to the pfd
cw_vbp vbp vss 15f $ wire load, 100 um of met2 along the line
cw_vbn vbn vss 15f $ wire load, 100 um of met2 along the line
cw_band1 band1 vss 15f $ wire load, 100 um of met2 along the line
cw_band0 band0 vss 15f $ wire load, 100 um of met2 along the line
cw_nbias nbias vss 15f $ wire load, 100 um of met2 along the line
cw_preset preset vss 15f $ wire load, 100 um of met2 along the line
cw_startmuxsource startmuxsource vss 0.5f $ wire load, 3 um of met1
cw_startmuxswapsource startmuxswapsource vss 0.5f $ wire load, 3 um of met1
cw_stage1convsource stage1convsource vss 0.5f $ wire load, 3 um of met1
cw_stage2convsource stage2convsource vss 0.5f $ wire load, 3 um of met1
cw_stage3convsource stage3convsource vss 0.5f $ wire load, 3 um of met1
cw_stage4convsource stage4convsource vss 0.5f $ wire load, 3 um of met1
cw_stage5convsource stage5convsource vss 0.5f $ wire load, 3 um of met1
.ends delay_line
