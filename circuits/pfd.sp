.subckt pfd ref fb en ckin up dn vdd vss

* arming on a falling ckin edge
xarm ckin vdd en vss vss vdd vdd armed sky130_fd_sc_hd__dfrtn_1 $ kit flop, negative edge, cleared while en is low

* detector flops
xupflop fb vdd resetbar vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1 $ kit flop, fb first means the line is fast, so up
xdnflop ref vdd resetbar vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1 $ kit flop, matches xupflop

* reset path
* Two buffers hold reset back until both outputs have reached the pump switches at full swing, which removes the dead zone.
xboth upq dnq vss vss vdd vdd bothbar sky130_fd_sc_hd__nand2_1 $ kit cell
xdelay1 bothbar vss vss vdd vdd bothdelay1 sky130_fd_sc_hd__buf_1 $ kit cell, reset delay
xdelay2 bothdelay1 vss vss vdd vdd bothdelay2 sky130_fd_sc_hd__buf_1 $ kit cell, reset delay
xreset bothdelay2 armed vss vss vdd vdd resetbar sky130_fd_sc_hd__and2_1 $ kit cell, holds reset until armed

* outputs
xupbuffer upq vss vss vdd vdd up sky130_fd_sc_hd__buf_2 $ kit cell, drives the pump input pair
xdnbuffer dnq vss vss vdd vdd dn sky130_fd_sc_hd__buf_2 $ kit cell, matches xupbuffer

cw_armed armed vss 2f $ wire load, 12 um of met1
cw_upq upq vss 2f $ wire load, 12 um of met1
cw_dnq dnq vss 2f $ wire load, 12 um of met1
cw_bothbar bothbar vss 1f $ wire load, 6 um of met1
cw_bothdelay1 bothdelay1 vss 1f $ wire load, 6 um of met1
cw_bothdelay2 bothdelay2 vss 1f $ wire load, 6 um of met1
cw_resetbar resetbar vss 3f $ wire load, 20 um of met1 to both flops
cw_up up vss 4f $ wire load, 30 um of met1 to the pump
cw_dn dn vss 4f $ wire load, 30 um of met1 to the pump
.ends pfd
