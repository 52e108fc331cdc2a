.subckt line_converter inp inn out vdd vss
* input pair into precharged drains
* Nothing pulls a drain up while the pair pulls it down, so its fall is timed by the pair and the
* tail alone. A mirror load turns on from cut-off on that edge and gave most of the old offset.
xinputp sensep inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.5 for 4.3 mV threshold sigma with 1 um2 of gate on the phase node
xinputn sensen inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinputp
xtail tail vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gate at vdd, 120 uA mean from the input common mode at tt; l=1.6 for 1.9 mV sigma
xprechargep sensep qbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts sensep above the sense threshold against the tail current once set, still to vdd at ff
xprechargen sensen q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xprechargep

* sense inverters
xsetp set sensep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ times the output edge; 7.6 mV sigma, a lighter sensep than w=6 at about the same offset
xsetn set sensep vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, barely fights xsetp and still clears set within a half period at ss
xresetp reset sensen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsetp
xresetn reset sensen vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xsetn

* nor latch
* With both drains low at power-up, set and reset are high and q and qbar low, which turns both
* precharges on, so the latch cannot stay there.
xqresetn q reset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xqbarsetn
xqholdn q qbar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xqbarsetn
xqresetp qstack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the series pair raises q about 150 ps after qbar falls at ss, well before the next edge
xqholdp q qbar qstack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xqresetp
xqbarsetn qbar set vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ second threshold on the rising edge; l=0.3 for 7.6 mV sigma, half the width of the first sizing for 50 uA less supply
xqbarholdn qbar q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xqbarsetn
xqbarsetp qbarstack set vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xqresetp
xqbarholdp qbar q qbarstack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xqresetp

* output driver
xoutn out qbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two kit inv_1 and 3 fF of wire in 47 ps, 10 to 90%
xoutp out qbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet; its 7.6 mV sigma costs 0.36 ps on the rising edge

cw_sensep sensep vss 1f $ wire load, 6 um of met1
cw_sensen sensen vss 1f $ wire load, 6 um of met1
cw_tail tail vss 0.5f $ wire load, 3 um of met1
cw_set set vss 0.5f $ wire load, 3 um of met1
cw_reset reset vss 0.5f $ wire load, 3 um of met1
cw_q q vss 1f $ wire load, 6 um of met1
cw_qbar qbar vss 1f $ wire load, 6 um of met1
cw_qstack qstack vss 0.2f $ wire load, 1 um of met1
cw_qbarstack qbarstack vss 0.2f $ wire load, 1 um of met1
cw_out out vss 1f $ wire load, 6 um of met1 to the block edge
.ends line_converter
