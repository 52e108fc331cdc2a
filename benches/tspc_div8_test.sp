tspc_div8 at 500, 800 and 900 MHz
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1.25n
vsupply vdd 0 {vdd}
vdivider vdd_divider 0 {vdd}

vclock source 0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
xc1 source 0 0 vdd vdd clock_low sky130_fd_sc_hd__inv_2
xc2 clock_low 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut clk out q1 q2 vdd_divider 0 tspc_div8

* taps drive logic clock pins and a few gates
xload1 out d1 0 0 vdd vdd r1 sky130_fd_sc_hd__dfxtp_1
xload2 out d2 0 0 vdd vdd r2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 vdd vdd r3 sky130_fd_sc_hd__inv_2
xload4 q1 d1 0 0 vdd vdd r4 sky130_fd_sc_hd__dfxtp_1
xload5 q1 0 0 vdd vdd r5 sky130_fd_sc_hd__inv_1
xload6 q2 d2 0 0 vdd vdd r6 sky130_fd_sc_hd__dfxtp_1
xload7 q2 0 0 vdd vdd r7 sky130_fd_sc_hd__inv_1
vd1 d1 0 0
vd2 d2 0 0

.option method=trap
.control
set num_threads=1
let ratios = vector(3)
let edges = vector(3)
let index = 0
let vsup = 0
let v50 = 0
let frequencies = vector(3)
let frequencies[0] = 500
let frequencies[1] = 800
let frequencies[2] = 900
let currents = vector(3)
let duty = vector(3)
let delays = vector(3)
while index < 3
  let p = 1e-6/frequencies[index]
  alterparam period = $&p
  reset
  let stop = 40*p + 0.2e-9
  let step = p/100
  tran $&step $&stop
  let vsup = mean(v(vdd))
  let v50 = 0.5*vsup
  * 3 out, 8 q1 and 4 q2 periods against 24 input periods
  meas tran out_a when v(out)=$&v50 rise=2
  meas tran out_b when v(out)=$&v50 rise=5
  meas tran q1_a when v(q1)=$&v50 rise=10
  meas tran q1_b when v(q1)=$&v50 rise=18
  meas tran q2_a when v(q2)=$&v50 rise=4
  meas tran q2_b when v(q2)=$&v50 rise=8
  meas tran clk_a when v(clk)=$&v50 rise=10
  meas tran clk_b when v(clk)=$&v50 rise=34
  meas tran out_f when v(out)=$&v50 fall=1 td=$&out_a
  meas tran supply avg i(vdivider) from=$&out_a to=$&out_b
  let ratio_out = (out_b - out_a)/(clk_b - clk_a)
  let ratio_q1 = 1.5*(q1_b - q1_a)/(clk_b - clk_a)
  let ratio_q2 = 1.5*(q2_b - q2_a)/(clk_b - clk_a)
  let ratios[index] = ratio_out*(abs(ratio_q1 - 1) lt 0.01)*(abs(ratio_q2 - 1) lt 0.01)
  let duty[index] = (out_f - out_a)/((out_b - out_a)/3)
  let currents[index] = -supply*1e6
  let lag = out_a - clk_a
  let delays[index] = 1e12*(lag - p*floor(lag/p))
  let index = index + 1
end
let divide_ok_500 = abs(ratios[0] - 1) lt 0.01
let divide_ok_800 = abs(ratios[1] - 1) lt 0.01
let divide_ok_900 = abs(ratios[2] - 1) lt 0.01
let out_duty_900 = duty[2]
let divider_current_800_ua = currents[1]
let out_delay_800_ps = delays[1]
let divider_current_900_ua = currents[2]
echo "divide_ok_500 = $&divide_ok_500"
echo "divide_ok_800 = $&divide_ok_800"
echo "divide_ok_900 = $&divide_ok_900"
echo "out_duty_900 = $&out_duty_900"
echo "divider_current_800_ua = $&divider_current_800_ua"
echo "out_delay_800_ps = $&out_delay_800_ps"
echo "divider_current_900_ua = $&divider_current_900_ua"
.endc
.end
