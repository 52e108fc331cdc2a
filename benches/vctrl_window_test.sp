vctrl_window block test
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}

* clk_ctrl at 100 MHz through a kit inverter
vclksource clksource 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclkinv clksource 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* vctrl ramps up and down across each threshold in turn, 1.3 mV a clock at tt
* the ladder divides vdd, so the ramps follow it
vctrl vctrl 0 pwl(0 {0.522*vdd/1.8} 0.1u {0.522*vdd/1.8} 0.7u {0.603*vdd/1.8} 1.3u {0.522*vdd/1.8} 1.35u {0.776*vdd/1.8} 1.95u {0.856*vdd/1.8} 2.55u {0.776*vdd/1.8} 2.6u {0.860*vdd/1.8} 3.2u {0.940*vdd/1.8} 3.8u {0.860*vdd/1.8})

xwindow vctrl clk hi lo quarter vdd 0 vctrl_window

* kit flops that sample the flags
xhiflop clk hi vdd 0 0 vdd vdd hisampled sky130_fd_sc_hd__dfrtp_1
xloflop clk lo vdd 0 0 vdd vdd losampled sky130_fd_sc_hd__dfrtp_1
xquarterflop clk quarter vdd 0 0 vdd vdd quartersampled sky130_fd_sc_hd__dfrtp_1

.option method=trap
.control
set num_threads=1
tran 100p 3.8u
let half = 0.5*v(vdd)[0]
meas tran t_hi_up when v(hi)=$&half rise=1 td=0.1u
meas tran t_hi_down when v(hi)=$&half fall=1 td=0.1u
meas tran t_lo_up when v(lo)=$&half fall=1 td=0.1u
meas tran t_lo_down when v(lo)=$&half rise=1 td=0.1u
meas tran t_quarter_up when v(quarter)=$&half rise=1 td=0.1u
meas tran t_quarter_down when v(quarter)=$&half fall=1 td=0.1u
meas tran hi_up_v find v(vctrl) at=t_hi_up
meas tran hi_down_v find v(vctrl) at=t_hi_down
meas tran lo_up_v find v(vctrl) at=t_lo_up
meas tran lo_down_v find v(vctrl) at=t_lo_down
meas tran quarter_up_v find v(vctrl) at=t_quarter_up
meas tran quarter_down_v find v(vctrl) at=t_quarter_down
let hi_threshold_v = (hi_up_v + hi_down_v)/2
let lo_threshold_v = (lo_up_v + lo_down_v)/2
let quarter_threshold_v = (quarter_up_v + quarter_down_v)/2
let quarter_share = (hi_threshold_v - quarter_threshold_v)/(hi_threshold_v - lo_threshold_v)
meas tran supply_ua avg i(vsupply) from=0.1u to=3.8u
let supply_ua = -supply_ua*1e6
meas tran ref_fast_v avg v(xwindow.ref_fast) from=0.1u to=3.8u
meas tran ref_quarter_v avg v(xwindow.ref_quarter) from=0.1u to=3.8u
meas tran ref_slow_v avg v(xwindow.ref_slow) from=0.1u to=3.8u
echo "hi_threshold_v = $&hi_threshold_v"
echo "lo_threshold_v = $&lo_threshold_v"
echo "quarter_threshold_v = $&quarter_threshold_v"
echo "quarter_share = $&quarter_share"
echo "hi_up_v = $&hi_up_v"
echo "hi_down_v = $&hi_down_v"
echo "lo_up_v = $&lo_up_v"
echo "lo_down_v = $&lo_down_v"
echo "quarter_up_v = $&quarter_up_v"
echo "quarter_down_v = $&quarter_down_v"
echo "supply_ua = $&supply_ua"
echo "ref_fast_v = $&ref_fast_v"
echo "ref_quarter_v = $&ref_quarter_v"
echo "ref_slow_v = $&ref_slow_v"
.endc
.end
