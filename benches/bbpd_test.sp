bbpd decisions and resolution at 800 MHz, clocked by the replica
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1.25n
.param tref=0.45n
.param start=0
vsupply vdd 0 {vdd}
vdetector vdd_detector 0 {vdd}

* clock drivers as in the loop bench, an inv_4 behind 50 ohm
.subckt clock_driver in out vdd
rsource in drive 50
xinv drive 0 0 vdd vdd out sky130_fd_sc_hd__inv_4
.ends

* fb from the replica at code 0
vfeedback feedback_source 0 pulse({vdd} 0 0.2n 60p 60p {period/2-60p} {period})
xfeedback feedback_source feedback_in vdd clock_driver
xreplica feedback_in 0 0 0 0 fb vdd 0 output_replica

* reference pair
vrefp refp_source 0 pulse({vdd} 0 {tref} 60p 60p {period/2-60p} {period})
vrefn refn_source 0 pulse(0 {vdd} {tref} 60p 60p {period/2-60p} {period})
xrp refp_source ckref_p vdd clock_driver
xrn refn_source ckref_n vdd clock_driver

* input clock in phase with the reference, as at lock, so its falling edge comes half a period after fb
vinput input_source 0 pulse({vdd} 0 {tref} 60p 60p {period/2-60p} {period})
xinput input_source ckin vdd clock_driver

xdut fb ckref_p ckref_n ckin late vdd_detector 0 bbpd
xsample ckin late 0 0 vdd vdd sampled sky130_fd_sc_hd__dfxtp_1

* latch starts opposite to the expected answer
.ic v(xdut.decision)={start*vdd} v(xdut.decision_low)={(1-start)*vdd}

.option method=trap
.control
set num_threads=1

* scalars and tables live in the const plot so they outlast each run
* a decision that never flips prints a resolve time of -1
let vsup = 0
let v50 = 0
let skew0 = 0
let pair_crossing_ps = 0
let offset_ps = 0
let tref0 = 0.45e-9
let t = 0
let expected = 0
let initial = 0
let answer = 0
let low = -40e-12
let high = 40e-12
let middle = 0
let step = 0
let decided = 0
let flipped = 0
let targets = vector(4)
let targets[0] = -5e-12
let targets[1] = -1e-12
let targets[2] = 1e-12
let targets[3] = 5e-12
let correct = vector(4)
let resolve = vector(4)
let measured = vector(4)
let index = 0
let side = 0
let near = vector(2)
let near_correct = vector(2)
let near_resolve = vector(2)

* skew of the ckref_p mid-point against the fb mid-point, as the loop bench measures it
tran 1p 1.6n
let vsup = mean(v(vdd))
let v50 = 0.5*vsup
meas tran fb_mid when v(fb)=$&v50 rise=1
meas tran ref_cross when v(ckref_p)=$&v50 rise=1
meas tran pair_cross when v(ckref_p)=v(ckref_n) cross=1
let skew0 = ref_cross - fb_mid
let pair_crossing_ps = (pair_cross - ref_cross)*1e12

* skews to test, late expected for negative skew
while index < 4
  let t = tref0 + targets[index] - skew0
  let expected = targets[index] lt 0
  let initial = 1 - expected
  alterparam tref = $&t
  alterparam start = $&initial
  reset
  tran 1p 1.6n
  meas tran fb_mid when v(fb)=$&v50 rise=1
  meas tran ref_cross when v(ckref_p)=$&v50 rise=1
  meas tran decided when v(xdut.decision)=$&v50 cross=1
  meas tran late_final find v(late) at=1.55n
  meas tran decision_start find v(xdut.decision) at=0.3n
  meas tran decision_end find v(xdut.decision) at=1.55n
  let flipped = abs(decision_end - decision_start) gt v50
  let measured[index] = (ref_cross - fb_mid)*1e12
  let resolve[index] = flipped*(decided - fb_mid)*1e12 - (1 - flipped)
  let answer = late_final gt v50
  let correct[index] = answer eq expected
  let index = index + 1
end

* flip point by bisection, 0.08 ps at the end
while step < 10
  let middle = (low + high)/2
  let t = tref0 + middle - skew0
  alterparam tref = $&t
  alterparam start = 0
  reset
  tran 1p 1.6n
  meas tran late_final find v(late) at=1.55n
  if late_final gt v50
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let offset_ps = 1e12*(low + high)/2

* resolution 1 ps either side of the flip point, latch starting opposite
while side < 2
  let near[side] = (low + high)/2 + (2*side - 1)*1e-12
  let t = tref0 + near[side] - skew0
  let expected = 1 - side
  let initial = side
  alterparam tref = $&t
  alterparam start = $&initial
  reset
  tran 1p 1.6n
  meas tran fb_mid when v(fb)=$&v50 rise=1
  meas tran decided when v(xdut.decision)=$&v50 cross=1
  meas tran late_final find v(late) at=1.55n
  meas tran decision_start find v(xdut.decision) at=0.3n
  meas tran decision_end find v(xdut.decision) at=1.55n
  let flipped = abs(decision_end - decision_start) gt v50
  let near_resolve[side] = flipped*(decided - fb_mid)*1e12 - (1 - flipped)
  let answer = late_final gt v50
  let near_correct[side] = answer eq expected
  let side = side + 1
end
let skew_nominal_ps = skew0*1e12
echo "skew_nominal_ps = $&skew_nominal_ps"
echo "pair_crossing_ps = $&pair_crossing_ps"

meas tran detector_current avg i(vdetector) from=0.3n to=1.55n
let detector_current_ua = -detector_current*1e6
let skew_minus5_ps = measured[0]
let skew_minus1_ps = measured[1]
let skew_plus1_ps = measured[2]
let skew_plus5_ps = measured[3]
let correct_minus5 = correct[0]
let correct_minus1 = correct[1]
let correct_plus1 = correct[2]
let correct_plus5 = correct[3]
let resolve_minus1_ps = resolve[1]
let resolve_plus1_ps = resolve[2]
let resolve_minus5_ps = resolve[0]
let resolve_plus5_ps = resolve[3]
echo "skew_minus5_ps = $&skew_minus5_ps"
echo "skew_minus1_ps = $&skew_minus1_ps"
echo "skew_plus1_ps = $&skew_plus1_ps"
echo "skew_plus5_ps = $&skew_plus5_ps"
echo "correct_minus5 = $&correct_minus5"
echo "correct_minus1 = $&correct_minus1"
echo "correct_plus1 = $&correct_plus1"
echo "correct_plus5 = $&correct_plus5"
echo "resolve_minus5_ps = $&resolve_minus5_ps"
echo "resolve_minus1_ps = $&resolve_minus1_ps"
echo "resolve_plus1_ps = $&resolve_plus1_ps"
echo "resolve_plus5_ps = $&resolve_plus5_ps"
echo "offset_ps = $&offset_ps"
let flip_minus1_correct = near_correct[0]
let flip_plus1_correct = near_correct[1]
let flip_minus1_resolve_ps = near_resolve[0]
let flip_plus1_resolve_ps = near_resolve[1]
echo "flip_minus1_correct = $&flip_minus1_correct"
echo "flip_plus1_correct = $&flip_plus1_correct"
echo "flip_minus1_resolve_ps = $&flip_minus1_resolve_ps"
echo "flip_plus1_resolve_ps = $&flip_plus1_resolve_ps"
echo "detector_current_ua = $&detector_current_ua"
.endc
.end
