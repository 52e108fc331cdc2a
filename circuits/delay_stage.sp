.subckt delay_stage inp inn outp outn vbp vbn band1 band0 vdd vss
xinputp outn inp tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ minimum l for speed, w switches the 0.4 mA fast-end tail with the 1.3 V swing
xinputn outp inn tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ matches xinputp
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ l=0.5 for output resistance, w leaves the input pair room at the fast end

* symmetric loads
xdiodep outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ lvt so a 0.7 V swing still conducts, w sets 0.25 mA near vctrl 0.8 and reaches 800 MHz at ss
xbiasp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ equal to the diode for a symmetric load curve
xdioden outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches xdiodep
xbiasn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches xbiasp

* band loads
xbandp outp band1 band0 vss band_cap
xbandn outn band1 band0 vss band_cap

cw_outp outp vss 2f $ wire load, 12 um of met1 inside the stage
cw_outn outn vss 2f $ wire load, 12 um of met1 inside the stage
cw_tail tail vss 1f $ wire load, 6 um of met1
.ends delay_stage
