charge_pump block test
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
ibias vdd nbias 50u
xbiasdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up and dn through kit inverters, as from the pfd
vupsel upsel 0 1
vdnsel dnsel 0 1
bupin upin 0 v = v(vdd)*v(upsel)
bdnin dnin 0 v = v(vdd)*v(dnsel)
xupinv upin 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdninv dnin 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

xpump up dn vctrl nbias vdd 0 charge_pump
vforce vctrl 0 0.8

.control
set num_threads=1
* up on
alter vupsel 0
alter vdnsel 1
dc vforce 0.25 1.0 0.01
* dn on
alter vupsel 1
alter vdnsel 0
dc vforce 0.25 1.0 0.01
* both on
alter vupsel 0
alter vdnsel 0
dc vforce 0.25 1.0 0.01
* both off
alter vupsel 1
alter vdnsel 1
dc vforce 0.25 1.0 0.01
setplot dc1
let dummy_error_mv = 1000*maximum(abs(v(xpump.dummy)-v(vctrl)))
echo "dummy_error_up_on_mv = $&dummy_error_mv"
setplot dc2
let dummy_error_mv = 1000*maximum(abs(v(xpump.dummy)-v(vctrl)))
echo "dummy_error_dn_on_mv = $&dummy_error_mv"
setplot dc4
let iup = dc1.vforce#branch
let idn = -dc2.vforce#branch
let iboth = dc3.vforce#branch
let ioff = dc4.vforce#branch
let v = v(vctrl)
* compliance range around the vctrl window, which follows vdd
let lowest = 0.27*v(vdd)[0]
let highest = 0.53*v(vdd)[0]
let inrange = (v ge lowest) and (v le highest)
let up_ua = iup*1e6
let dn_ua = idn*1e6
let mismatch = 200*(iup-idn)/(iup+idn)
let mism_in = mismatch*inrange
let up_in = up_ua*inrange + 1000*(1-inrange)
let dn_in = dn_ua*inrange + 1000*(1-inrange)
let up_min_ua = minimum(up_in)
let dn_min_ua = minimum(dn_in)
let up_max_ua = maximum(up_ua*inrange)
let dn_max_ua = maximum(dn_ua*inrange)
let mismatch_max_pct = maximum(abs(mism_in))
let both_ua = iboth*1e6*inrange
let both_max_ua = maximum(abs(both_ua))
let off_max_na = maximum(abs(ioff*1e9*inrange))
echo "up_min_ua = $&up_min_ua"
echo "up_max_ua = $&up_max_ua"
echo "dn_min_ua = $&dn_min_ua"
echo "dn_max_ua = $&dn_max_ua"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "both_on_net_max_ua = $&both_max_ua"
echo "both_off_net_max_na = $&off_max_na"
print v up_ua dn_ua mismatch > table.txt
.endc
.end
