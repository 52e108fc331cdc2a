.subckt bbpd clk inp inn ckin late vdd vss

* reference drivers
* Each reference input reaches the pair through a twentieth of the replica's output stage into a kit capacitor,
* so the reference edges at the pair follow fb's edge rate over process, temperature and the capacitor corner.
* The pair takes them crossed so the polarity holds. The capacitor sets the flip point at zero skew.
xm21 inp_low inp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a twentieth of the replica's output nfet
xm22 inp_low inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ a twentieth of the replica's output pfet
xm23 inn_low inn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xm21
xm24 inn_low inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xm22
xc21 inp_low vss sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ with the pair gate, wire and junctions about 10 fF, the delay that matches the sampling point
xc23 inn_low vss sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ matches xc21

* strongarm
xm1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regular vt at l=0.25, whose turn-on on the slow fb edge follows temperature as the reference drivers do
xm2 dp inn_low tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on the reference drivers, vth mismatch near 0.3 ps at the crossing slope
xm3 dn inp_low tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm2
xm4 outn outp dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch gain over output load
xm5 outp outn dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm4
xm6 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pull-up, holds the winning side
xm7 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm6
xm20 dp vdd dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the low side falling once its input turns off, shortens resolution

* precharge
xm8 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within half a cycle
xm9 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xm8
xm10 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears memory on the pair drains
xm11 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xm10

* sr latch
* Inverters give outp and outn the same load whatever the latch holds. Driven directly, the nand inputs
* loaded the two sides unequally by state and the flip point moved with the previous decision.
xm30 set outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light, equal load on both outputs
xm31 set outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the nfet
xm32 reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xm30
xm33 reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xm31
xm12 decision reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor, clears on reset
xm13 decision decision_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal to xm12
xm14 decision reset set_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series, 4x the nfet
xm15 set_stack decision_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as xm14
xm16 decision_low set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xm12
xm17 decision_low decision vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xm13
xm18 decision_low set reset_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ mirror of xm14
xm19 reset_stack decision vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ mirror of xm15

* retiming on the falling input edge
xinv ckin vss vss vdd vdd ckin_low sky130_fd_sc_hd__inv_1
xflop ckin_low decision vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1

* wire loads
cw_clk clk vss 2f $ wire load, 15 um of met1 to the tail and precharge gates
cw_inp inp vss 1f $ wire load, 8 um of met1 from the pin
cw_inn inn vss 1f $ wire load, 8 um of met1 from the pin
cw_ckin ckin vss 0.5f $ wire load, 4 um of met1 from the pin
cw_inp_low inp_low vss 0.5f $ wire load, 3 um of met1 to the pair
cw_inn_low inn_low vss 0.5f $ wire load, 3 um of met1 to the pair
cw_tail tail vss 0.3f $ wire load, 2 um of met1
cw_dp dp vss 0.3f $ wire load, 2 um of met1
cw_dn dn vss 0.3f $ wire load, 2 um of met1
cw_outp outp vss 0.8f $ wire load, 5 um of met1
cw_outn outn vss 0.8f $ wire load, 5 um of met1
cw_set_node set vss 0.3f $ wire load, 2 um of met1
cw_reset_node reset vss 0.3f $ wire load, 2 um of met1
cw_set set_stack vss 0.1f $ wire load, within the cell
cw_reset reset_stack vss 0.1f $ wire load, within the cell
cw_decision decision vss 1f $ wire load, 6 um of met1 to the flop
cw_decision_low decision_low vss 0.6f $ wire load, 4 um of met1
cw_ckin_low ckin_low vss 0.5f $ wire load, 3 um of met1
cw_late late vss 2f $ wire load, 15 um of met1 to the pin
.ends bbpd
