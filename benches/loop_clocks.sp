* bench clock driver: source impedance and a kit inverter

.subckt clock_driver in out vdd
rsource in drive 50
xinv drive 0 0 vdd vdd out sky130_fd_sc_hd__inv_4
.ends
