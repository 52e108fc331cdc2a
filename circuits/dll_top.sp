.subckt dll_top ckin_p ckin_n ckref_p ckref_n ckout fb vctrl
+ sel_even0 sel_even1 sel_even2 sel_even3 sel_even4 sel_even5 sel_odd0 sel_odd1 sel_odd2 sel_odd3 sel_odd4 sel_odd5
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 band1 band0 preset pfd_en trim3 trim2 trim1 trim0
+ clk_ctrl clk_therm late_s hi_s lo_s quarter_s vdd vss

* control inputs through kit buffers
xbufeven0 sel_even0 vss vss vdd vdd even0 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufeven1 sel_even1 vss vss vdd vdd even1 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufeven2 sel_even2 vss vss vdd vdd even2 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufeven3 sel_even3 vss vss vdd vdd even3 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufeven4 sel_even4 vss vss vdd vdd even4 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufeven5 sel_even5 vss vss vdd vdd even5 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufodd0 sel_odd0 vss vss vdd vdd odd0 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufodd1 sel_odd1 vss vss vdd vdd odd1 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufodd2 sel_odd2 vss vss vdd vdd odd2 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufodd3 sel_odd3 vss vss vdd vdd odd3 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufodd4 sel_odd4 vss vss vdd vdd odd4 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbufodd5 sel_odd5 vss vss vdd vdd odd5 sky130_fd_sc_hd__buf_2 $ two switch gates and 40 um of wire
xbuftherm0 therm0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm1 therm1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm2 therm2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm3 therm3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm4 therm4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm5 therm5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm6 therm6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm7 therm7 vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm8 therm8 vss vss vdd vdd t8 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm9 therm9 vss vss vdd vdd t9 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm10 therm10 vss vss vdd vdd t10 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm11 therm11 vss vss vdd vdd t11 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm12 therm12 vss vss vdd vdd t12 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm13 therm13 vss vss vdd vdd t13 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm14 therm14 vss vss vdd vdd t14 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbuftherm15 therm15 vss vss vdd vdd t15 sky130_fd_sc_hd__buf_2 $ one steering inverter and 40 um of wire
xbufband1 band1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_4 $ 16 switch gates and 200 um of wire
xbufband0 band0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_4 $ 16 switch gates and 200 um of wire
xbufpreset preset vss vss vdd vdd presetb sky130_fd_sc_hd__buf_2 $ one gate, smallest kit buffer with margin
xbufpfden pfd_en vss vss vdd vdd pfdenb sky130_fd_sc_hd__buf_2 $ one gate, smallest kit buffer with margin
xbuftrim0 trim0 vss vss vdd vdd tr0 sky130_fd_sc_hd__buf_2 $ one local trim inverter
xbuftrim1 trim1 vss vss vdd vdd tr1 sky130_fd_sc_hd__buf_2 $ one local trim inverter
xbuftrim2 trim2 vss vss vdd vdd tr2 sky130_fd_sc_hd__buf_2 $ one local trim inverter
xbuftrim3 trim3 vss vss vdd vdd tr3 sky130_fd_sc_hd__buf_2 $ one local trim inverter

* core
xcore ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vctrl
+ b1 b0 presetb pfdenb clk_ctrl hi lo quarter nbias vdd vss dll_core

* phase selection and mixing
xinterp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ even0 even1 even2 even3 even4 even5 odd0 odd1 odd2 odd3 odd4 odd5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 nbias mixp mixn vdd vss phase_interp
xconvert mixp mixn mixout vdd vss cml_to_cmos

* output and its replica
xbuffer mixout ckout vdd vss output_buffer
xreplica mixout tr3 tr2 tr1 tr0 fb vdd vss output_replica

* detector and divider
xbbpd fb ckref_p ckref_n ckin_p late vdd vss bbpd
xdivider ckin_p div8 q1 q2 vdd vss tspc_div8
xbufclk div8 vss vss vdd vdd clk_ctrl sky130_fd_sc_hd__clkbuf_4 $ logic clock tree root and the window comparators

* sampling flops
xsampleclock q2 div8 vss vss vdd vdd samp sky130_fd_sc_hd__nor2_1 $ rises six input cycles into the control period
xsamplelate samp late vss vss vdd vdd late_s sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, sampled once a control period
xsamplehi samp hi vss vss vdd vdd hi_s sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, sampled once a control period
xsamplelo samp lo vss vss vdd vdd lo_s sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, sampled once a control period
xsamplequarter samp quarter vss vss vdd vdd quarter_s sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, sampled once a control period
xthermclock ckin_p clk_ctrl vss vss vdd vdd clk_therm sky130_fd_sc_hd__dfxtp_1 $ one input cycle after clk_ctrl

* wire loads
cw_mixp mixp vss 3f $ wire load, mixer to converter
cw_mixn mixn vss 3f $ wire load, mixer to converter
cw_mixout mixout vss 5f $ wire load, converter to buffer and replica
cw_fb fb vss 4f $ wire load, replica to detector
cw_late late vss 2f $ wire load, detector to sampling flop
cw_div8 div8 vss 3f $ wire load, divider taps
cw_q1 q1 vss 3f $ wire load, divider taps
cw_q2 q2 vss 3f $ wire load, divider taps
cw_samp samp vss 3f $ wire load, divider taps
cw_even0 even0 vss 4f $ wire load, select line
cw_even1 even1 vss 4f $ wire load, select line
cw_even2 even2 vss 4f $ wire load, select line
cw_even3 even3 vss 4f $ wire load, select line
cw_even4 even4 vss 4f $ wire load, select line
cw_even5 even5 vss 4f $ wire load, select line
cw_odd0 odd0 vss 4f $ wire load, select line
cw_odd1 odd1 vss 4f $ wire load, select line
cw_odd2 odd2 vss 4f $ wire load, select line
cw_odd3 odd3 vss 4f $ wire load, select line
cw_odd4 odd4 vss 4f $ wire load, select line
cw_odd5 odd5 vss 4f $ wire load, select line
cw_t0 t0 vss 4f $ wire load, thermometer line
cw_t1 t1 vss 4f $ wire load, thermometer line
cw_t2 t2 vss 4f $ wire load, thermometer line
cw_t3 t3 vss 4f $ wire load, thermometer line
cw_t4 t4 vss 4f $ wire load, thermometer line
cw_t5 t5 vss 4f $ wire load, thermometer line
cw_t6 t6 vss 4f $ wire load, thermometer line
cw_t7 t7 vss 4f $ wire load, thermometer line
cw_t8 t8 vss 4f $ wire load, thermometer line
cw_t9 t9 vss 4f $ wire load, thermometer line
cw_t10 t10 vss 4f $ wire load, thermometer line
cw_t11 t11 vss 4f $ wire load, thermometer line
cw_t12 t12 vss 4f $ wire load, thermometer line
cw_t13 t13 vss 4f $ wire load, thermometer line
cw_t14 t14 vss 4f $ wire load, thermometer line
cw_t15 t15 vss 4f $ wire load, thermometer line
cw_b1 b1 vss 30f $ wire load, band line along the line
cw_b0 b0 vss 30f $ wire load, band line along the line
cw_tr0 tr0 vss 3f $ wire load, trim line
cw_tr1 tr1 vss 3f $ wire load, trim line
cw_tr2 tr2 vss 3f $ wire load, trim line
cw_tr3 tr3 vss 3f $ wire load, trim line
cw_presetb presetb vss 3f $ wire load
cw_pfdenb pfdenb vss 3f $ wire load
cw_hi hi vss 3f $ wire load
cw_lo lo vss 3f $ wire load
cw_quarter quarter vss 3f $ wire load
cw_nbias nbias vss 20f $ wire load, bias to muxes and dac
.ends
