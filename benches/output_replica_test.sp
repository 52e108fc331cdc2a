output_replica against output_buffer at 800 MHz, trim sweep
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1.25n
.param t3=0 t2=0 t1=0 t0=0
vsupply vdd 0 {vdd}
vreplica vdd_replica 0 {vdd}

* clocks
vclock source 0 pulse(0 {vdd} 0.1n 40p 40p {period/2-40p} {period})
xdrive1 source 0 0 vdd vdd ck_low sky130_fd_sc_hd__inv_2
xdrive2 ck_low 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
vreference reference_source 0 pulse(0 {vdd} 0.3n 40p 40p {period/2-40p} {period})
xref1 reference_source 0 0 vdd vdd ckref_n sky130_fd_sc_hd__inv_2
xref2 ckref_n 0 0 vdd vdd ckref_p sky130_fd_sc_hd__inv_2

* trim code from register cells
vt3 code3 0 {t3*vdd}
vt2 code2 0 {t2*vdd}
vt1 code1 0 {t1*vdd}
vt0 code0 0 {t0*vdd}
xb3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xb2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xb1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xb0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

xbuffer in out vdd 0 output_buffer
cpredriver out 0 100f
xreplica in trim3 trim2 trim1 trim0 fb vdd_replica 0 output_replica
xdetector fb ckref_p ckref_n ck_low late vdd 0 bbpd

.option method=trap
.control
set num_threads=1
let code = 0
let steps = vector(16)
let fall_steps = vector(16)
while code < 16
  let bits = code - 8
  if bits < 0
    let bits = bits + 16
  end
  let b3 = floor(bits/8)
  let b2 = floor((bits - 8*b3)/4)
  let b1 = floor((bits - 8*b3 - 4*b2)/2)
  let b0 = bits - 8*b3 - 4*b2 - 2*b1
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  reset
  tran 2p 5.1n
  let vsup = mean(v(vdd))
  let v50 = 0.5*vsup
  meas tran out_rise when v(out)=$&v50 rise=3
  meas tran fb_rise when v(fb)=$&v50 rise=3
  meas tran out_fall when v(out)=$&v50 fall=3
  meas tran fb_fall when v(fb)=$&v50 fall=3
  let steps[code] = (fb_rise - out_rise)*1e12
  let fall_steps[code] = (fb_fall - out_fall)*1e12
  let code = code + 1
end
alterparam t3 = 0
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
reset
tran 2p 5.1n
let vsup = mean(v(vdd))
let v50 = 0.5*vsup
meas tran out_rise when v(out)=$&v50 rise=3
meas tran fb_rise when v(fb)=$&v50 rise=3
meas tran in_rise when v(in)=$&v50 rise=3
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran fb_20 when v(fb)=$&v20 rise=3
meas tran fb_80 when v(fb)=$&v80 rise=3
meas tran replica_current avg i(vreplica) from=1.35n to=5.1n
let replica_delay_ps = (fb_rise - in_rise)*1e12
let buffer_delay_ps = (out_rise - in_rise)*1e12
let fb_rise_time_ps = (fb_80 - fb_20)*1e12
let replica_current_ua = -replica_current*1e6
let mismatch_rise_ps = steps[8]
let mismatch_fall_ps = fall_steps[8]
let trim_range_ps = steps[15] - steps[0]
let trim_step_ps = trim_range_ps/15
let differences = steps[1,15] - steps[0,14]
print steps differences
let trim_step_min_ps = vecmin(differences)
let trim_step_max_ps = vecmax(differences)
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "replica_delay_ps = $&replica_delay_ps"
echo "mismatch_rise_ps = $&mismatch_rise_ps"
echo "mismatch_fall_ps = $&mismatch_fall_ps"
echo "fb_rise_time_ps = $&fb_rise_time_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
let trim_low_ps = steps[0]
let trim_high_ps = steps[15]
echo "trim_low_ps = $&trim_low_ps"
echo "trim_high_ps = $&trim_high_ps"
echo "replica_current_ua = $&replica_current_ua"
.endc
.end
