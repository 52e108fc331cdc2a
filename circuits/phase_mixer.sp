.subckt phase_mixer evp evn odp odn ieven iodd outp outn vdd vss

* shared loads
xrp vdd outp vss sky130_fd_pr__res_high_po w=1 l=3.6 $ 1.55 kohm, 0.5 V swing at the full 320 uA
xrn vdd outn vss sky130_fd_pr__res_high_po w=1 l=3.6 $ same as xrp

* even pair
xevenp outn evp ieven vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w=4 steers the full 320 uA; wider pairs make the end steps worse
xevenn outp evn ieven vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xevenp

* odd pair
xoddp outn odp iodd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the even pair
xoddn outp odn iodd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xoddp

* gate-drain neutralization
* A pair without weight still couples its phase into the output through the gate-drain overlap, 2.7 ps of
* output shift at position 0 without these, and the coupling moves when the even mux changes phase at 16.
xneutevp outp evp outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source and drain overlaps of half the pair width equal the pair's gate-drain overlap; stays off with source at the output
xneutevn outn evn outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xneutevp
xneutodp outp odp outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xneutevp
xneutodn outn odn outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xneutevp

* output time constant
* The first step of each interval depends steeply on this capacitor. At ff, 40 fF instead of 72 fF moved
* it from -0.6 to +0.4 LSB, and tt at 600 MHz wants more capacitance, not less.
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF gives about 150 ps with the load resistors, which balances the end steps against the middle
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ same as xcp

.ends phase_mixer
