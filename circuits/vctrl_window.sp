.subckt vctrl_window vctrl clk hi lo quarter vdd vss

* ladder, 64 units of 28 mV at tt
xrladder1 vss ladder1 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ about 2.1 kohm, 64 in series draw 13 uA
xrladder2 ladder1 ladder2 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder3 ladder2 ladder3 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder4 ladder3 ladder4 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder5 ladder4 ladder5 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder6 ladder5 ladder6 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder7 ladder6 ladder7 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder8 ladder7 ladder8 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder9 ladder8 ladder9 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder10 ladder9 ladder10 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder11 ladder10 ladder11 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder12 ladder11 ladder12 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder13 ladder12 ladder13 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder14 ladder13 ladder14 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder15 ladder14 ladder15 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder16 ladder15 ladder16 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder17 ladder16 ladder17 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder18 ladder17 ladder18 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder19 ladder18 ladder19 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder20 ladder19 ref_fast vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder21 ref_fast ladder21 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder22 ladder21 ladder22 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder23 ladder22 ladder23 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder24 ladder23 ladder24 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder25 ladder24 ladder25 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder26 ladder25 ladder26 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder27 ladder26 ladder27 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder28 ladder27 ladder28 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder29 ladder28 ref_quarter vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder30 ref_quarter ladder30 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder31 ladder30 ladder31 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder32 ladder31 ref_slow vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder33 ref_slow ladder33 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder34 ladder33 ladder34 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder35 ladder34 ladder35 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder36 ladder35 ladder36 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder37 ladder36 ladder37 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder38 ladder37 ladder38 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder39 ladder38 ladder39 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder40 ladder39 ladder40 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder41 ladder40 ladder41 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder42 ladder41 ladder42 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder43 ladder42 ladder43 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder44 ladder43 ladder44 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder45 ladder44 ladder45 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder46 ladder45 ladder46 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder47 ladder46 ladder47 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder48 ladder47 ladder48 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder49 ladder48 ladder49 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder50 ladder49 ladder50 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder51 ladder50 ladder51 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder52 ladder51 ladder52 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder53 ladder52 ladder53 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder54 ladder53 ladder54 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder55 ladder54 ladder55 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder56 ladder55 ladder56 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder57 ladder56 ladder57 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder58 ladder57 ladder58 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder59 ladder58 ladder59 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder60 ladder59 ladder60 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder61 ladder60 ladder61 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder62 ladder61 ladder62 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder63 ladder62 ladder63 vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xrladder64 ladder63 vdd vss sky130_fd_pr__res_high_po w=1 l=5.5 $ unit
xcfast ref_fast vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, equal to xcsense so both inputs take the same kickback at each decision
xcquarter ref_quarter vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, as xcfast
xcslow ref_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, as xcfast

* vctrl input filter
* The comparators kick a few fC each onto their inputs at every clock edge. This RC keeps that charge off
* the loop filter, where it rippled the line by 15 ps, and gives the vctrl side the same 0.1 pF as each tap.
* The capacitor is kept at 0.1 pF because the pump charges it through the resistor during acquisition. At 0.5 pF
* it took up to half the pump charge of a start-up and left a slow tail after lock.
xrsense vctrl sense vss sky130_fd_pr__res_high_po w=0.35 l=110 $ about 105 kohm, 10 ns with xcsense, short against the 32 control clocks before a read
xcsense sense vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, matches the tap capacitors

* clock
xmclkinvn clkbar clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three tails and twelve reset gates
xmclkinvp clkbar clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the nfet

* The a side of each comparator rises when the filtered vctrl is below its reference.
* slow comparator
xmslowtail slow_tail clkbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, on while clk is high
xmslowinputa slow_xa sense slow_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pair works from 0.4 to 1.2 V, small to limit kickback, offset about 10 mV
xmslowinputb slow_xb ref_slow slow_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the a side
xmslowlatchpa slow_outa slow_outb slow_xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair
xmslowlatchpb slow_outb slow_outa slow_xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair
xmslowlatchna slow_outa slow_outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
xmslowlatchnb slow_outb slow_outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
xmslowresetouta slow_outa clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
xmslowresetoutb slow_outb clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
xmslowresetxa slow_xa clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
xmslowresetxb slow_xb clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
* slow set-reset latch
xmslownorqp1 slow_q_stack slow_outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 latch
xmslownorqp2 slow_q slow_qbar slow_q_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 latch
xmslownorqn1 slow_q slow_outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 latch
xmslownorqn2 slow_q slow_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 latch
xmslownorbp1 slow_qbar_stack slow_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 latch
xmslownorbp2 slow_qbar slow_q slow_qbar_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor2 latch
xmslownorbn1 slow_qbar slow_outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 latch
xmslownorbn2 slow_qbar slow_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor2 latch
xmslowoutn hi slow_qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter, drives a kit flop input
xmslowoutp hi slow_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter

* fast comparator
xmfasttail fast_tail clkbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the slow comparator
xmfastinputa fast_xa sense fast_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastinputb fast_xb ref_fast fast_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastlatchpa fast_outa fast_outb fast_xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastlatchpb fast_outb fast_outa fast_xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastlatchna fast_outa fast_outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the slow comparator
xmfastlatchnb fast_outb fast_outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the slow comparator
xmfastresetouta fast_outa clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmfastresetoutb fast_outb clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmfastresetxa fast_xa clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmfastresetxb fast_xb clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
* fast set-reset latch
xmfastnorqp1 fast_q_stack fast_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastnorqp2 fast_q fast_qbar fast_q_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastnorqn1 fast_q fast_outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmfastnorqn2 fast_q fast_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmfastnorbp1 fast_qbar_stack fast_outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastnorbp2 fast_qbar fast_q fast_qbar_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmfastnorbn1 fast_qbar fast_outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmfastnorbn2 fast_qbar fast_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmfastoutn lo fast_qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the slow comparator
xmfastoutp lo fast_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator

* quarter comparator
xmquartertail quarter_tail clkbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the slow comparator
xmquarterinputa quarter_xa sense quarter_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarterinputb quarter_xb ref_quarter quarter_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarterlatchpa quarter_outa quarter_outb quarter_xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarterlatchpb quarter_outb quarter_outa quarter_xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarterlatchna quarter_outa quarter_outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the slow comparator
xmquarterlatchnb quarter_outb quarter_outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the slow comparator
xmquarterresetouta quarter_outa clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmquarterresetoutb quarter_outb clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmquarterresetxa quarter_xa clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmquarterresetxb quarter_xb clkbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
* quarter set-reset latch, wired as the slow one, so quarter is set on the slow side of its tap
xmquarternorqp1 quarter_q_stack quarter_outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarternorqp2 quarter_q quarter_qbar quarter_q_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarternorqn1 quarter_q quarter_outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmquarternorqn2 quarter_q quarter_qbar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmquarternorbp1 quarter_qbar_stack quarter_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarternorbp2 quarter_qbar quarter_q quarter_qbar_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator
xmquarternorbn1 quarter_qbar quarter_outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmquarternorbn2 quarter_qbar quarter_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the slow comparator
xmquarteroutn quarter quarter_qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the slow comparator
xmquarteroutp quarter quarter_qbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slow comparator

cw_clkbar clkbar vss 6f $ wire load, 40 um of met1 to three comparators
cw_ref_fast ref_fast vss 2f $ wire load, 12 um of met1
cw_ref_quarter ref_quarter vss 2f $ wire load, 12 um of met1
cw_ref_slow ref_slow vss 2f $ wire load, 12 um of met1
cw_vctrl vctrl vss 1f $ wire load, 5 um of met1
cw_sense sense vss 4f $ wire load, 25 um of met1 to three comparators
cw_slow_tail slow_tail vss 1f $ wire load, inside the comparator
cw_slow_xa slow_xa vss 1f $ wire load, inside the comparator
cw_slow_xb slow_xb vss 1f $ wire load, inside the comparator
cw_slow_outa slow_outa vss 1f $ wire load, inside the comparator
cw_slow_outb slow_outb vss 1f $ wire load, inside the comparator
cw_slow_q slow_q vss 1f $ wire load, inside the comparator
cw_slow_qbar slow_qbar vss 1f $ wire load, inside the comparator
cw_slow_q_stack slow_q_stack vss 0.5f $ wire load, inside the comparator
cw_slow_qbar_stack slow_qbar_stack vss 0.5f $ wire load, inside the comparator
cw_fast_tail fast_tail vss 1f $ wire load, inside the comparator
cw_fast_xa fast_xa vss 1f $ wire load, inside the comparator
cw_fast_xb fast_xb vss 1f $ wire load, inside the comparator
cw_fast_outa fast_outa vss 1f $ wire load, inside the comparator
cw_fast_outb fast_outb vss 1f $ wire load, inside the comparator
cw_fast_q fast_q vss 1f $ wire load, inside the comparator
cw_fast_qbar fast_qbar vss 1f $ wire load, inside the comparator
cw_fast_q_stack fast_q_stack vss 0.5f $ wire load, inside the comparator
cw_fast_qbar_stack fast_qbar_stack vss 0.5f $ wire load, inside the comparator
cw_quarter_tail quarter_tail vss 1f $ wire load, inside the comparator
cw_quarter_xa quarter_xa vss 1f $ wire load, inside the comparator
cw_quarter_xb quarter_xb vss 1f $ wire load, inside the comparator
cw_quarter_outa quarter_outa vss 1f $ wire load, inside the comparator
cw_quarter_outb quarter_outb vss 1f $ wire load, inside the comparator
cw_quarter_q quarter_q vss 1f $ wire load, inside the comparator
cw_quarter_qbar quarter_qbar vss 1f $ wire load, inside the comparator
cw_quarter_q_stack quarter_q_stack vss 0.5f $ wire load, inside the comparator
cw_quarter_qbar_stack quarter_qbar_stack vss 0.5f $ wire load, inside the comparator
cw_hi hi vss 2f $ wire load, 15 um of met1
cw_lo lo vss 2f $ wire load, 15 um of met1
cw_quarter quarter vss 2f $ wire load, 15 um of met1
.ends vctrl_window
