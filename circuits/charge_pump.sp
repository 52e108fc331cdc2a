.subckt charge_pump up dn vctrl nbias vdd vss

* switch drivers
* Both sides use the same complementary driver with aligned crossings, so up and dn deliver equal charge for
* equal pulses. The last stage is skewed so that each switch pair overlaps instead of opening a gap, because a gap
* charges the large source node and dumps that charge onto vctrl.
xmupinputn up_inverted up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the only load on up
xmupinputp up_inverted up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the only load on up
xmuptruepren up_true_stage up_inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true path, second inversion
xmuptrueprep up_true_stage up_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ true path, second inversion
xmuppassn up_inverted vdd up_complement_stage vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, delays the complement by one inverter
xmuppassp up_inverted vss up_complement_stage vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate
xmuplatchan up_complement_stage up_true_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair aligns the crossings
xmuplatchap up_complement_stage up_true_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair
xmuplatchbn up_true_stage up_complement_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair
xmuplatchbp up_true_stage up_complement_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair
xmupcompn upbar up_true_stage vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed to fall fast, so the pfet pair overlaps
xmupcompp upbar up_true_stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, so the pfet switch turns off late
xmuptruen up_true up_complement_stage vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed to fall fast, so the pfet pair overlaps
xmuptruep up_true up_complement_stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up, so the pfet switch turns off late
xmdninputn dn_inverted dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the only load on dn
xmdninputp dn_inverted dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the only load on dn
xmdntruepren dn_true_stage dn_inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true path, second inversion
xmdntrueprep dn_true_stage dn_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ true path, second inversion
xmdnpassn dn_inverted vdd dn_complement_stage vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, delays the complement by one inverter
xmdnpassp dn_inverted vss dn_complement_stage vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate
xmdnlatchan dn_complement_stage dn_true_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair aligns the crossings
xmdnlatchap dn_complement_stage dn_true_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair
xmdnlatchbn dn_true_stage dn_complement_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair
xmdnlatchbp dn_true_stage dn_complement_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled pair
xmdncompn dnbar dn_true_stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-down, so the nfet switch turns off late
xmdncompp dnbar dn_true_stage vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed to rise fast, so the nfet pair overlaps
xmdntruen dn_true dn_complement_stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-down, so the nfet switch turns off late
xmdntruep dn_true dn_complement_stage vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed to rise fast, so the nfet pair overlaps

* local references
xmref source_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ copy of the bias diode, 5% wider because its drain sits 0.3 V below nbias; feeds both sides so they share its error
xmsourcegate source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ l=2 for output resistance, wide for headroom at 1.15 V
xmpcopy sink_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 50 uA into the sink reference
xmsinkgate sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l=4 for output resistance: the sink's drain follows vctrl, and at l=2 the sink gave 1.5 uA less than up at the ss lock point (design notes, Core start-up at ss and 45%)

* current sources
xmsource up_source source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=2 ad=11.1 as=11.1 pd=77 ps=77 $ twice xmsourcegate, 100 uA
xmsink dn_sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=5.6 as=5.6 pd=36 ps=36 $ twice xmsinkgate, 100 uA; at l=4 the core's static error at ss and 45% duty is 7.8 ps against 12.0 at l=2 (core start-up bench)

* steering switches
xmupout vctrl upbar up_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 20 mV drop at 100 uA, kept at the 250 uA size so the switching overlap stays as tuned
xmupdummy dummy up_true up_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmupout
xmdnout vctrl dn_true dn_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 20 mV drop at 100 uA, kept at the 250 uA size as xmupout
xmdndummy dummy dnbar dn_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmdnout

* dummy follower
xmtail tail source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 50 uA tail
xmina stage_out vctrl tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt so the pair still works with its gates at 1.2 V
xminb stage_diode dummy tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmina
xmloada stage_out stage_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 25 uA
xmloadb stage_diode stage_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 25 uA
xmdrive dummy stage_out vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.0 as=2.0 pd=15 ps=15 $ six times the load for 150 uA at zero systematic offset
xmpullup dummy source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=3 ad=16.3 as=16.3 pd=113 ps=113 $ 150 uA, must exceed the 100 uA it sources while up is on
xcmiller stage_out dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF miller, about 300 MHz unity gain
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, limits the dummy step when only one side switches

cw_upbar upbar vss 2f $ wire load, 12 um of met1
cw_up_true up_true vss 2f $ wire load, 12 um of met1
cw_dnbar dnbar vss 2f $ wire load, 12 um of met1
cw_dn_true dn_true vss 2f $ wire load, 12 um of met1
cw_up_inverted up_inverted vss 1f $ wire load, 6 um of met1
cw_up_true_stage up_true_stage vss 1f $ wire load, 6 um of met1
cw_up_complement_stage up_complement_stage vss 1f $ wire load, 6 um of met1
cw_dn_inverted dn_inverted vss 1f $ wire load, 6 um of met1
cw_dn_true_stage dn_true_stage vss 1f $ wire load, 6 um of met1
cw_dn_complement_stage dn_complement_stage vss 1f $ wire load, 6 um of met1
cw_source_gate source_gate vss 4f $ wire load, 30 um of met1
cw_sink_gate sink_gate vss 2f $ wire load, 12 um of met1
cw_up_source up_source vss 2f $ wire load, 10 um of met1
cw_dn_sink dn_sink vss 2f $ wire load, 10 um of met1
cw_vctrl vctrl vss 3f $ wire load, 20 um of met1
cw_dummy dummy vss 4f $ wire load, 30 um of met1
cw_tail tail vss 1f $ wire load, 8 um of met1
cw_stage_out stage_out vss 2f $ wire load, 12 um of met1
cw_stage_diode stage_diode vss 1f $ wire load, 8 um of met1
.ends charge_pump
