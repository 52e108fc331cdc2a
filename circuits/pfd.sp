.subckt pfd ref fb en ckin up dn vdd vss

* arming on a falling ckin edge
* A kit flop takes en on a rising edge and has the high half of the cycle to settle. The falling edge
* then arms through a fast stage like the detector flops, so reset is released about 150 ps after that
* edge at ss, well before the next compared edge even with a short line at the fast preset.
xsync ckin vdd en vss vss vdd vdd enabled sky130_fd_sc_hd__dfrtp_1 $ kit flop, cleared at once while en is low
xmdisarmn disarm enabled vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
xmdisarmp disarm enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmckinbarn ckinbar ckin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocks the arming stage
xmckinbarp ckinbar ckin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocks the arming stage
xmarmprecharge armcharge disarm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the precharge while disarmed
xmarmclockp armfirst ckinbar armcharge vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges while ckin is high
xmarmclear armfirst disarm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears at once when en falls
xmarmsetp armbar armfirst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores armbar once cleared
xmarmclockn armbar ckinbar armstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the falling ckin edge
xmarmsetn armstack armfirst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmarmclockn
xmarmoutn armed armbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the reset gate
xmarmoutp armed armbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset gate

* up flop, set by fb
* Each flop is a true single-phase stage with its input tied high. Reset pulls the first node low and
* blocks its precharge, so an edge that arrives during reset, or a clock still high at the release, sets
* nothing until that clock has been low again. From the later edge to the release the loop takes about
* 410 ps at tt and 530 ps at ss, under half the shortest period.
xmupprecharge upcharge reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks the precharge during reset
xmupclockp upfirst fb upcharge vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges while fb is low
xmupclear upfirst reset vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears the first node
xmupsetp upbar upfirst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores upbar once cleared
xmupclockn upbar fb upstack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast set on the fb edge
xmupsetn upstack upfirst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xmupclockn
xmupoutn up upbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pump input and the reset gate
xmupoutp up upbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* dn flop, set by ref, the mirror of the up flop
xmdnprecharge dncharge reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the up flop
xmdnclockp dnfirst ref dncharge vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the up flop
xmdnclear dnfirst reset vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches the up flop
xmdnsetp dnbar dnfirst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the up flop
xmdnclockn dnbar ref dnstack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the up flop
xmdnsetn dnstack dnfirst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the up flop
xmdnoutn dn dnbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the up flop
xmdnoutp dn dnbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the up flop

* reset, up and dn together or not armed
xmbothna bothbar up bothmid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, wider for a fast fall
xmbothnb bothmid dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
xmbothpa bothbar up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads up and dn alike
xmbothpb bothbar dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads up and dn alike
xmresetna reset bothbar resetmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, releases reset
xmresetnb resetmid armed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xmresetpa reset bothbar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ asserts reset fast into 3 um of gate and 20 um of wire
xmresetpb reset armed vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds reset until armed


cw_enabled enabled vss 1f $ wire load, 6 um of met1
cw_disarm disarm vss 1f $ wire load, 6 um of met1
cw_ckinbar ckinbar vss 1f $ wire load, 6 um of met1
cw_armfirst armfirst vss 1f $ wire load, 5 um of met1
cw_armbar armbar vss 1f $ wire load, 5 um of met1
cw_armed armed vss 2f $ wire load, 12 um of met1
cw_upfirst upfirst vss 1f $ wire load, 5 um of met1
cw_dnfirst dnfirst vss 1f $ wire load, 5 um of met1
cw_upbar upbar vss 1f $ wire load, 5 um of met1
cw_dnbar dnbar vss 1f $ wire load, 5 um of met1
cw_bothbar bothbar vss 1f $ wire load, 6 um of met1
cw_reset reset vss 3f $ wire load, 20 um of met1 to both flops
cw_up up vss 4f $ wire load, 30 um of met1 to the pump
cw_dn dn vss 4f $ wire load, 30 um of met1 to the pump
.ends pfd
