.subckt duty_servo sensep sensen sinkp sinkn sinkbias nbias preset vdd vss sink=1 proportional=1
* limiter
* The limiter reads only the sign of sensep - sensen, so its averaged drains carry the crossing duty and not
* the stage's levels, which the correction current itself moves.
xlimitp limitn sensep limitsource vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 1.2 um2, about 2.3 ps of high time sigma; 0.3 um2 doubles that, 2 um2 slows the line 4 %
xlimitn limitp sensen limitsource vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ matches xlimitp
xlimittail limitsource nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 10 uA, so the 45 kohm loads keep the drain pole near 11 ns
* High_po and not xhigh_po: the kit's xhigh_po model turns negative a few hundred volts across it, which
* gives the operating point a false solution that held servos at a rail.
xloadp limitp vdd vss sky130_fd_pr__res_high_po_1p41 l=195 $ about 45 kohm, 275 um2 for 0.18 % between the pair, 0.05 % of duty
xloadn limitn vdd vss sky130_fd_pr__res_high_po_1p41 l=195 $ matches xloadp

* preamplifier
* proportional scales the preamplifier's loads with the integrator's capacitor and zero resistor. At 0.5 the
* integral gain stays and the proportional path, most of it through the mirror diode, falls by half or more.
* The input servo needs it, because the adjuster moves the duty about six times as far per millivolt as a
* stage's sink, and at full scale it still rang 45 cycles after release at ss.
xpreampp preampn limitp preamptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for 0.8 mV, under 1 ps; its gates set the drain pole
xpreampn preampp limitn preamptail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpreampp
xpreamptail preamptail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 5.6 uA, for a gain near 7 that divides the integrator's offset
xpreloadp preampp vdd vss sky130_fd_pr__res_high_po_0p35 l={150*proportional} $ about 150 kohm, gain with a pole near 4 ns
xpreloadn preampn vdd vss sky130_fd_pr__res_high_po_0p35 l={150*proportional} $ matches xpreloadp

* integrator
xsensep mirror preampp sensetail vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ strong inversion, linear to about 0.3 V so a large error ramps instead of slewing
xsensen control preampn sensetail vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsensep
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps mirror near 1.05 V, above the sense pair's source
xmirrorout control mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmirror
xsensetail sensetail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2.7 uA, sets the integrator's gain
* The resistor sits on the ground side of the capacitor, so the node between them stays near 0 V.
xint control integral sky130_fd_pr__cap_mim_m3_1 w={10.3*sqrt(proportional)} l={10.3*sqrt(proportional)} $ about 220 fF; smaller rang the seven servos in series, larger slewed under mismatch
xzero integral vss vss sky130_fd_pr__res_high_po_0p35 l={55*proportional} $ about 55 kohm, a zero on the limiter drains' pole; twice this rang the seven servos

* correction pair
xsinkp sinkp control sinksource vss sky130_fd_pr__nfet_01v8_lvt w={1.4*sink} l=0.5 ad={0.41*sink} as={0.41*sink} pd={2.8*sink+0.58} ps={2.8*sink+0.58} $ lvt, so its source leaves the tail in saturation
xsinkn sinkn mirror sinksource vss sky130_fd_pr__nfet_01v8_lvt w={1.4*sink} l=0.5 ad={0.41*sink} as={0.41*sink} pd={2.8*sink+0.58} ps={2.8*sink+0.58} $ matches xsinkp
xsinktail sinksource sinkbias vss vss sky130_fd_pr__nfet_01v8 w={sink} l=0.5 ad={0.29*sink} as={0.29*sink} pd={2*sink+0.58} ps={2*sink+0.58} $ on vbn a fourteenth of the stage's tail budget, about 15 ps of duty at 800 MHz when fully steered

* reset
* Preset holds the correction at zero and both amplifier inputs equal, so that release starts the loop
* without a step.
xresetinvn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xresetinvp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
xresetlimit limitp presetb limitn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos for nodes near 1.6 V; wide, so 10 uA leaves under 3 mV across it
xresetpreamp preampp presetb preampn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos for nodes near 1.4 V
xreset control presetb mirror vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, for the least charge on control at release

cw_limitp limitp vss 2f $ wire load, 12 um of met1
cw_limitn limitn vss 2f $ wire load, 12 um of met1
cw_limitsource limitsource vss 0.5f $ wire load, 3 um of met1
cw_preampp preampp vss 1f $ wire load, 6 um of met1
cw_preampn preampn vss 1f $ wire load, 6 um of met1
cw_control control vss 1f $ wire load, 6 um of met1
cw_mirror mirror vss 1f $ wire load, 6 um of met1
cw_integral integral vss 0.5f $ wire load, 3 um of met1
cw_sinksource sinksource vss 0.5f $ wire load, 3 um of met1
cw_presetb presetb vss 0.5f $ wire load, 3 um of met1
.ends duty_servo
