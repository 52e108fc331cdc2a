.subckt delay_stage inp inn outp outn vbp vbn band1 band0 vdd vss tail=13
xinputp outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum l for speed, w keeps the switched-on side under 0.1 V at the fast end of the window
xinputn outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinputp
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w={tail} l=0.5 ad={0.29*tail} as={0.29*tail} pd={2*tail+0.58} ps={2*tail+0.58} $ l=0.5 for output resistance; with the servo's w=1 sink tail the 14 um that keeps vbn below the replica amplifier's limit at the fast end when hot

* symmetric loads
xdiodep outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.1 l=0.35 ad=1.19 as=1.19 pd=8.78 ps=8.78 $ lvt at minimum l for the flattest delay curve, w puts 800 MHz in mid-window of band 1 at tt
xbiasp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.1 l=0.35 ad=1.19 as=1.19 pd=8.78 ps=8.78 $ equal to the diode for a symmetric load curve
xdioden outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.1 l=0.35 ad=1.19 as=1.19 pd=8.78 ps=8.78 $ matches xdiodep
xbiasn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.1 l=0.35 ad=1.19 as=1.19 pd=8.78 ps=8.78 $ matches xbiasp

* band loads
xbandp outp band1 band0 vss band_cap
xbandn outn band1 band0 vss band_cap

cw_outp outp vss 2f $ wire load, 12 um of met1 inside the stage
cw_outn outn vss 2f $ wire load, 12 um of met1 inside the stage
cw_tail tail vss 1f $ wire load, 6 um of met1
.ends delay_stage
