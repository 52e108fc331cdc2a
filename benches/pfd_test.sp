pfd and charge pump at the input rate
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin_mhz=800
.param period={1u/fin_mhz}
.param delta=0
.param first_edge=0.3n
vsupply vdd 0 {vdd}
ibias vdd nbias 50u
xbiasdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clocks through kit inverters, fb moved by delta against ref, positive late
vrefsource refsource 0 pulse(0 {vdd} {first_edge} 30p 30p {period/2-30p} {period})
vfbsource fbsource 0 pulse(0 {vdd} {first_edge+period+delta} 30p 30p {period/2-30p} {period})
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

* enable rises a quarter period after a ref edge, as the logic's clock does
venin enin 0 pwl(0 {vdd} {first_edge+1.25*period} {vdd} {first_edge+1.25*period+30p} 0)
xeninv enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xpfd ref fb en ckin up dn vdd 0 pfd
xpump up dn vctrl nbias vdd 0 charge_pump
vhold vctrl 0 0.8
vtiming timing 0 {period*1e9}
vfirst first 0 {first_edge*1e9}

.option method=trap
.control
set num_threads=1
* net charge into vctrl, positive up, over ten cycles from the fifth after enable, in ps of 100 uA
* fb early must pump up and fb late down, from each arming
op
let period = v(timing)*1e-9
let begin = v(first)*1e-9 + 6.25*period
let finish = begin + 10*period
* A step of period/200 moved the net charge at 15 ps by up to 6 ps at ff, so the step is a fixed 3 ps.
let step = 3e-12
let stop = finish + period/4
set begin = "$&begin"
set finish = "$&finish"
set step = "$&step"
set stop = "$&stop"
set wrong = 0
set gain_low = 1000
set gain_high = -1000
destroy all
foreach d 15 60 200
  alterparam delta = {-$d*1e-12}
  reset
  tran $step $stop 0 $step
  meas tran charge integ i(vhold) from=$begin to=$finish
  let early = charge/10/100e-6*1e12
  echo "net_up_ps_fb_early_$d = $&early"
  set early = "$&early"
  destroy all
  alterparam delta = {$d*1e-12}
  reset
  tran $step $stop 0 $step
  meas tran charge integ i(vhold) from=$begin to=$finish
  let late = charge/10/100e-6*1e12
  echo "net_up_ps_fb_late_$d = $&late"
  let early = $early
  let wrong = $wrong + (early le 0) + (late ge 0)
  set wrong = "$&wrong"
  let gain = (early - late)/(2*$d)
  echo "gain_at_$d = $&gain"
  let gain_low = $gain_low
  let gain_high = $gain_high
  if gain lt gain_low
    let gain_low = gain
  end
  if gain gt gain_high
    let gain_high = gain
  end
  set gain_low = "$&gain_low"
  set gain_high = "$&gain_high"
  destroy all
end
echo "wrong_sign = $wrong"
echo "gain_min = $gain_low"
echo "gain_max = $gain_high"

* aligned: the offset, the width of the pump pulses, and the reset loop from an edge to the release
alterparam delta = 0
reset
tran $step $stop 0 $step
meas tran charge integ i(vhold) from=$begin to=$finish
let offset = charge/10/100e-6*1e12
echo "offset_ps = $&offset"
let half = 0.5*v(vdd)[0]
meas tran up_width trig v(up) val=$&half rise=6 targ v(up) val=$&half fall=6
meas tran dn_width trig v(dn) val=$&half rise=6 targ v(dn) val=$&half fall=6
let up_width_ps = up_width*1e12
let dn_width_ps = dn_width*1e12
echo "reset_width_up_ps = $&up_width_ps"
echo "reset_width_dn_ps = $&dn_width_ps"
meas tran edge when v(ref)=$&half rise=8
meas tran release when v(xpfd.reset)=$&half fall=1 td=$&edge
meas tran reset_high trig v(xpfd.reset) val=$&half rise=6 targ v(xpfd.reset) val=$&half fall=7
let loop_ps = (release - edge)*1e12
let reset_ps = reset_high*1e12
echo "reset_loop_ps = $&loop_ps"
echo "reset_pulse_ps = $&reset_ps"
.endc
.end
