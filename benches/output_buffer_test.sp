output_buffer at 800 MHz into 100 fF
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=1.25n
vsupply vdd 0 {vdd}
vblock vdd_block 0 {vdd}

* clock, converter-like drive
vclock source 0 pulse(0 {vdd} 0.1n 40p 40p {period/2-40p} {period})
xdrive1 source 0 0 vdd vdd ck_low sky130_fd_sc_hd__inv_2
xdrive2 ck_low 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

xdut in out vdd_block 0 output_buffer
cpredriver out 0 100f

.option method=trap
.control
set num_threads=1
tran 2p 6.35n
let vsup = mean(v(vdd))
let v20 = 0.2*vsup
let v50 = 0.5*vsup
let v80 = 0.8*vsup
meas tran buffer_rise_delay trig v(in) val=$&v50 rise=4 targ v(out) val=$&v50 rise=4
meas tran buffer_fall_delay trig v(in) val=$&v50 fall=4 targ v(out) val=$&v50 fall=4
meas tran buffer_rise_time trig v(out) val=$&v20 rise=4 targ v(out) val=$&v80 rise=4
meas tran buffer_fall_time trig v(out) val=$&v80 fall=4 targ v(out) val=$&v20 fall=4
meas tran input_rise_time trig v(in) val=$&v20 rise=4 targ v(in) val=$&v80 rise=4
meas tran supply_current avg i(vblock) from=2.6n to=6.35n
let buffer_rise_delay_ps = buffer_rise_delay*1e12
let buffer_fall_delay_ps = buffer_fall_delay*1e12
let buffer_rise_time_ps = buffer_rise_time*1e12
let buffer_fall_time_ps = buffer_fall_time*1e12
let input_rise_time_ps = input_rise_time*1e12
let buffer_current_ua = -supply_current*1e6
echo "buffer_rise_delay_ps = $&buffer_rise_delay_ps"
echo "buffer_fall_delay_ps = $&buffer_fall_delay_ps"
echo "buffer_rise_time_ps = $&buffer_rise_time_ps"
echo "buffer_fall_time_ps = $&buffer_fall_time_ps"
echo "input_rise_time_ps = $&input_rise_time_ps"
echo "buffer_current_ua = $&buffer_current_ua"
.endc
.end
