.subckt tspc_div8 clk out q1 q2 vdd vss

* first divide-by-2
xm1_1 x1 state1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ d side of the input stack
xm1_2 a1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the d device, series pair
xm1_3 a1 state1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single nfet against two series pfets
xm1_4 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges b within half a 900 MHz cycle
xm1_5 b1 a1 y1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluates b in the clock high phase
xm1_6 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock foot, equal to xm1_5
xm1_7 state1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ output pull-up, drives d and the buffer
xm1_8 state1 b1 z1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, 2x an inverter nfet
xm1_9 z1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock foot of the output stage
xm1_10 clock2 state1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives the next clock, about 8 fF
xm1_11 clock2 state1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x the nfet for equal edges
xm1_12 q1 clock2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about an inv_2, drives a few cell inputs
xm1_13 q1 clock2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the nfet for equal edges

* second divide-by-2
xm2_1 x2 state2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_2 a2 clock2 x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_3 a2 state2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
xm2_4 b2 clock2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_5 b2 a2 y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_6 y2 clock2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_7 state2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as stage 1
xm2_8 state2 b2 z2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_9 z2 clock2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_10 clock3 state2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as stage 1
xm2_11 clock3 state2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as stage 1
xm2_12 q2 clock3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm2_13 q2 clock3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1

* third divide-by-2
xm3_1 x3 state3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_2 a3 clock3 x3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_3 a3 state3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as stage 1
xm3_4 b3 clock3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_5 b3 a3 y3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_6 y3 clock3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_7 state3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as stage 1
xm3_8 state3 b3 z3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_9 z3 clock3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_10 tap3 state3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as stage 1
xm3_11 tap3 state3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as stage 1
xm3_12 out tap3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as stage 1
xm3_13 out tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1

* wire loads
cw_clk clk vss 1f $ wire load, 8 um of met1 from the pin
cw_a1 a1 vss 0.3f $ wire load, 2 um of met1
cw_x1 x1 vss 0.1f $ wire load, within the stack
cw_b1 b1 vss 0.3f $ wire load, 2 um of met1
cw_y1 y1 vss 0.1f $ wire load, within the stack
cw_z1 z1 vss 0.1f $ wire load, within the stack
cw_state1 state1 vss 0.6f $ wire load, 4 um of met1 back to d
cw_clock2 clock2 vss 1f $ wire load, 8 um of met1 to the next stage
cw_q1 q1 vss 2f $ wire load, 15 um of met1 to the pin
cw_a2 a2 vss 0.3f $ wire load, 2 um of met1
cw_x2 x2 vss 0.1f $ wire load, within the stack
cw_b2 b2 vss 0.3f $ wire load, 2 um of met1
cw_y2 y2 vss 0.1f $ wire load, within the stack
cw_z2 z2 vss 0.1f $ wire load, within the stack
cw_state2 state2 vss 0.6f $ wire load, 4 um of met1 back to d
cw_clock3 clock3 vss 1f $ wire load, 8 um of met1 to the next stage
cw_q2 q2 vss 2f $ wire load, 15 um of met1 to the pin
cw_a3 a3 vss 0.3f $ wire load, 2 um of met1
cw_x3 x3 vss 0.1f $ wire load, within the stack
cw_b3 b3 vss 0.3f $ wire load, 2 um of met1
cw_y3 y3 vss 0.1f $ wire load, within the stack
cw_z3 z3 vss 0.1f $ wire load, within the stack
cw_state3 state3 vss 0.6f $ wire load, 4 um of met1 back to d
cw_tap3 tap3 vss 0.3f $ wire load, 2 um of met1
cw_out out vss 2f $ wire load, 15 um of met1 to the pin
.ends tspc_div8
