loop_filter block test
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}

* preset from a kit inverter, high from 1.2 us to 1.26 us
vpresetin presetin 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0 1.26u 0 1.2601u {vdd})
xpresetinv presetin 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2

xfilter vctrl preset vdd 0 loop_filter

* 10 uA for 20 ns into vctrl to weigh the capacitor
icharge 0 vctrl pwl(0 0 0.1u 0 0.1001u 10u 0.12u 10u 0.1201u 0)

.ic v(vctrl)=1.0
.option method=trap
.control
set num_threads=1
tran 0.1n 2.2u uic
meas tran vbefore find v(vctrl) at=0.09u
meas tran vafter find v(vctrl) at=0.13u
let filter_cap_pf = 10e-6*20e-9/(vafter-vbefore)*1e12
meas tran vdroop0 find v(vctrl) at=0.2u
meas tran vdroop1 find v(vctrl) at=1.2u
let leak_droop_mv_per_us = (vdroop0-vdroop1)*1000
meas tran preset_v find v(vctrl) at=1.259u
let band = preset_v + 0.005
meas tran preset_settle_ns when v(vctrl)=$&band fall=1
let preset_settle_ns = (preset_settle_ns - 1.2e-6)*1e9
meas tran preset_current_ua find i(vsupply) at=1.25u
meas tran idle_current_na find i(vsupply) at=2.1u
let preset_current_ua = -preset_current_ua*1e6
let idle_current_na = abs(idle_current_na)*1e9
meas tran held_v find v(vctrl) at=2.2u
echo "filter_cap_pf = $&filter_cap_pf"
echo "leak_droop_mv_per_us = $&leak_droop_mv_per_us"
echo "preset_v = $&preset_v"
echo "preset_settle_5mv_ns = $&preset_settle_ns"
echo "preset_current_ua = $&preset_current_ua"
echo "idle_current_na = $&idle_current_na"
echo "held_after_1us_v = $&held_v"
.endc
.end
