.subckt mixer_dac t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ieven iodd nbias vdd vss

* unit 0
xsource0 drain0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 20 uA from the nbias diode (w=4 per 50 uA); l=1 for unit match
xodd0 iodd t0 drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum w keeps the mixer tail capacitance low, about 60 mV drop at 20 uA
xeven0 ieven tb0 drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xodd0
xinvn0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter for the local complement
xinvp0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a centred threshold

* unit 1
xsource1 drain1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd1 iodd t1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven1 ieven tb1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 2
xsource2 drain2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd2 iodd t2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven2 ieven tb2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 3
xsource3 drain3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd3 iodd t3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven3 ieven tb3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 4
xsource4 drain4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd4 iodd t4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven4 ieven tb4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 5
xsource5 drain5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd5 iodd t5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven5 ieven tb5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp5 tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 6
xsource6 drain6 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd6 iodd t6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven6 ieven tb6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn6 tb6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp6 tb6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 7
xsource7 drain7 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd7 iodd t7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven7 ieven tb7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn7 tb7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp7 tb7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 8
xsource8 drain8 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd8 iodd t8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven8 ieven tb8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn8 tb8 t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp8 tb8 t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 9
xsource9 drain9 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd9 iodd t9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven9 ieven tb9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn9 tb9 t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp9 tb9 t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 10
xsource10 drain10 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd10 iodd t10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven10 ieven tb10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn10 tb10 t10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp10 tb10 t10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 11
xsource11 drain11 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd11 iodd t11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven11 ieven tb11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn11 tb11 t11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp11 tb11 t11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 12
xsource12 drain12 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd12 iodd t12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven12 ieven tb12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn12 tb12 t12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp12 tb12 t12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 13
xsource13 drain13 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd13 iodd t13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven13 ieven tb13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn13 tb13 t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp13 tb13 t13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 14
xsource14 drain14 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd14 iodd t14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven14 ieven tb14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn14 tb14 t14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp14 tb14 t14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* unit 15
xsource15 drain15 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same as xsource0
xodd15 iodd t15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xodd0
xeven15 ieven tb15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xeven0
xinvn15 tb15 t15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xinvn0
xinvp15 tb15 t15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xinvp0

* The bus loads the mixer tails, and with one unit on a side it cannot follow the crossing. With 8 fF
* and wider switches the first step of an interval was 1.4 times the average, so keep the array compact.
.ends mixer_dac
