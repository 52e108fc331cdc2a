duty_servo on an input-like stage at 800 MHz with a 47% input
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1.25n duty=0.47
vsupply vdd 0 {vdd}
vservo vdd_servo 0 {vdd}
vctrl vctrl 0 0.75
vband1 band1 0 0
vband0 band0 0 {vdd}

* input clock through kit inverters
vclockp clockp 0 pulse(0 {vdd} 0.1n 30p 30p {duty*period-30p} {period})
vclockn clockn 0 pulse({vdd} 0 0.1n 30p 30p {duty*period-30p} {period})
xdrivep clockn 0 0 vdd vdd ckin_p sky130_fd_sc_hd__inv_2
xdriven clockp 0 0 vdd vdd ckin_n sky130_fd_sc_hd__inv_2

* reset for three cycles
vpresetsource presetsource 0 pwl(0 0 3.75n 0 3.77n {vdd})
xpresetinv presetsource 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2

xbias nbias vdd 0 bias_gen
xreplica vctrl vbp vbn vdd 0 replica_bias

* the same stage with and without its servo, each into a next stage
xservoed ckin_p ckin_n sp sn vbp vbn band1 band0 vdd 0 delay_stage
xservo sp sn sp sn vbn nbias preset vdd_servo 0 duty_servo
xservoedload sp sn sloadp sloadn vbp vbn band1 band0 vdd 0 delay_stage
xbare ckin_p ckin_n bp bn vbp vbn band1 band0 vdd 0 delay_stage
xbareload bp bn bloadp bloadn vbp vbn band1 band0 vdd 0 delay_stage

.option method=trap
.control
set num_threads=1
tran 2.5p 75n
let servoed = v(sp) - v(sn)
let bare = v(bp) - v(bn)
meas tran servo_rise when servoed=0 rise=55
meas tran servo_fall when servoed=0 fall=55
meas tran servo_next when servoed=0 rise=56
meas tran bare_rise when bare=0 rise=55
meas tran bare_fall when bare=0 fall=55
meas tran bare_next when bare=0 rise=56
meas tran servo_early_rise when servoed=0 rise=10
meas tran servo_early_fall when servoed=0 fall=10
meas tran servo_early_next when servoed=0 rise=11
meas tran servo_supply avg i(vservo) from=60n to=75n
let servo_duty_pct = 100*(servo_fall - servo_rise)/(servo_next - servo_rise)
let bare_duty_pct = 100*(bare_fall - bare_rise)/(bare_next - bare_rise)
let early_duty_pct = 100*(servo_early_fall - servo_early_rise)/(servo_early_next - servo_early_rise)
let servo_current_ua = -servo_supply*1e6
echo "bare_duty_pct = $&bare_duty_pct"
echo "servo_duty_pct = $&servo_duty_pct"
echo "servo_duty_cycle10_pct = $&early_duty_pct"
echo "servo_current_ua = $&servo_current_ua"
.endc
.end
