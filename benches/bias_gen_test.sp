bias_gen block test

* supply ramp from zero
vsupply vdd 0 pwl(0 0 1u {vdd})
xbias nbias vdd 0 bias_gen

* mirror load, drain held at the diode voltage
enhold nhold 0 nbias 0 1
vnsense nhold ndrain 0
xnload ndrain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate load of the blocks that mirror nbias
cgates nbias 0 150f

.option method=trap
.control
set num_threads=1
tran 2n 4u
meas tran nbias_current_ua find i(vnsense) at=3.9u
meas tran nbias_v find v(nbias) at=3.9u
meas tran supply_current_ua find i(vsupply) at=3.9u
let target = 0.9*nbias_current_ua
meas tran startup_ns when i(vnsense)=$&target rise=1
let nbias_current_ua = nbias_current_ua*1e6
let supply_current_ua = -supply_current_ua*1e6
let startup_ns = startup_ns*1e9
echo "nbias_current_ua = $&nbias_current_ua"
echo "nbias_v = $&nbias_v"
echo "supply_current_ua = $&supply_current_ua"
echo "startup_ns = $&startup_ns"
.endc
.end
