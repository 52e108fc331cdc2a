pfd block test
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1.25n
.param delta=0
vsupply vdd 0 {vdd}
ibias vdd nbias 50u
xbiasdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clocks through kit inverters, fb moved by delta against ref
vrefsource refsource 0 pulse(0 {vdd} 0.3n 30p 30p {period/2-30p} {period})
vfbsource fbsource 0 pulse(0 {vdd} {0.3n+delta} 30p 30p {period/2-30p} {period})
xrefinv1 refsource 0 0 vdd vdd refbar sky130_fd_sc_hd__inv_2
xrefinv2 refbar 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xckininv2 refbar 0 0 vdd vdd ckin sky130_fd_sc_hd__inv_2
xfbinv1 fbsource 0 0 vdd vdd fbbar sky130_fd_sc_hd__inv_2
xfbinv2 fbbar 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
xfbdummy fbbar 0 0 vdd vdd fbdummy sky130_fd_sc_hd__inv_2
cref ref 0 5f
cfb fb 0 5f
cckin ckin 0 5f
cfbdummy fbdummy 0 5f

* enable rises between edges
venin enin 0 pwl(0 {vdd} 1.9n {vdd} 1.93n 0)
xeninv enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xpfd ref fb en ckin up dn vdd 0 pfd
xpump up dn vctrl nbias vdd 0 charge_pump
vhold vctrl 0 0.8

.option method=trap
.control
set num_threads=1
* fb leading ref must pump up
* net charge over eight cycles, in ps of pump current
foreach d 10 4 2
  alterparam delta = {-$d*1e-12}
  reset
  tran 2p 15.5n 0 2p
  meas tran charge integ i(vhold) from=5.3n to=15.3n
  let error_ps = charge/8/249e-6*1e12
  echo "net_up_ps_fb_leads_$d = $&error_ps"
  set lead$d = "$&error_ps"
  destroy all
end
foreach d 0 2 4 10
  alterparam delta = {$d*1e-12}
  reset
  tran 2p 15.5n 0 2p
  meas tran charge integ i(vhold) from=5.3n to=15.3n
  let error_ps = charge/8/249e-6*1e12
  echo "net_up_ps_fb_lags_$d = $&error_ps"
  set lag$d = "$&error_ps"
  destroy all
end
let gain_small = ($lead2 - $lag2)/4
let gain_large = ($lead10 - $lag10)/20
echo "gain_at_2ps = $&gain_small"
echo "gain_at_10ps = $&gain_large"
echo "offset_ps = $lag0"
alterparam delta = 0
reset
tran 2p 15.5n 0 2p
let half = 0.5*v(vdd)[0]
meas tran up_width trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran dn_width trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
let up_width_ps = up_width*1e12
let dn_width_ps = dn_width*1e12
echo "reset_width_up_ps = $&up_width_ps"
echo "reset_width_dn_ps = $&dn_width_ps"
.endc
.end
