interpolator positions
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param fin_mhz=800
.param period={1u/fin_mhz}
.param start=200p
.param edge=30p
* phase generator with a 0.7 V swing and a node time constant of a tenth of the period, close to a line stage
.param itail=200u
.param rload=3.5k
.param cload={period/10/rload - 8f}
* the clocks are square waves with tanh edges of the same 10-90% time as a 30 ps ramp, held low
* until their first edge. A pulse source puts four breakpoints a cycle into the run, which cost a
* quarter of the time steps.
.param sharpness={2.1972*period/(5.0265*edge)}

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
ibias vdd nbias 50u
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase generator
* the edge times are parameters, because a sum of parameters inside braces in a B-source
* expression came out wrong
.param middle0={start+0*period/12+edge/2}
.param hold0={middle0-period/4}
bclockp0 clockp0 0 v={vdd/2}+{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold0})-{middle0})))
bclockn0 clockn0 0 v={vdd/2}-{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold0})-{middle0})))
xdrivep0 clockp0 vss vss vdd vdd drivep0 sky130_fd_sc_hd__inv_2
xdriven0 clockn0 vss vss vdd vdd driven0 sky130_fd_sc_hd__inv_2
xpairp0 ph0 drivep0 gen0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn0 ph6 driven0 gen0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail0 gen0 0 {itail}
rloadp0 vdd ph0 {rload}
rloadn0 vdd ph6 {rload}
cloadp0 ph0 0 {cload}
cloadn0 ph6 0 {cload}

.param middle1={start+1*period/12+edge/2}
.param hold1={middle1-period/4}
bclockp1 clockp1 0 v={vdd/2}+{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold1})-{middle1})))
bclockn1 clockn1 0 v={vdd/2}-{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold1})-{middle1})))
xdrivep1 clockp1 vss vss vdd vdd drivep1 sky130_fd_sc_hd__inv_2
xdriven1 clockn1 vss vss vdd vdd driven1 sky130_fd_sc_hd__inv_2
xpairp1 ph1 drivep1 gen1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn1 ph7 driven1 gen1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail1 gen1 0 {itail}
rloadp1 vdd ph1 {rload}
rloadn1 vdd ph7 {rload}
cloadp1 ph1 0 {cload}
cloadn1 ph7 0 {cload}

.param middle2={start+2*period/12+edge/2}
.param hold2={middle2-period/4}
bclockp2 clockp2 0 v={vdd/2}+{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold2})-{middle2})))
bclockn2 clockn2 0 v={vdd/2}-{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold2})-{middle2})))
xdrivep2 clockp2 vss vss vdd vdd drivep2 sky130_fd_sc_hd__inv_2
xdriven2 clockn2 vss vss vdd vdd driven2 sky130_fd_sc_hd__inv_2
xpairp2 ph2 drivep2 gen2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn2 ph8 driven2 gen2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail2 gen2 0 {itail}
rloadp2 vdd ph2 {rload}
rloadn2 vdd ph8 {rload}
cloadp2 ph2 0 {cload}
cloadn2 ph8 0 {cload}

.param middle3={start+3*period/12+edge/2}
.param hold3={middle3-period/4}
bclockp3 clockp3 0 v={vdd/2}+{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold3})-{middle3})))
bclockn3 clockn3 0 v={vdd/2}-{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold3})-{middle3})))
xdrivep3 clockp3 vss vss vdd vdd drivep3 sky130_fd_sc_hd__inv_2
xdriven3 clockn3 vss vss vdd vdd driven3 sky130_fd_sc_hd__inv_2
xpairp3 ph3 drivep3 gen3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn3 ph9 driven3 gen3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail3 gen3 0 {itail}
rloadp3 vdd ph3 {rload}
rloadn3 vdd ph9 {rload}
cloadp3 ph3 0 {cload}
cloadn3 ph9 0 {cload}

.param middle4={start+4*period/12+edge/2}
.param hold4={middle4-period/4}
bclockp4 clockp4 0 v={vdd/2}+{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold4})-{middle4})))
bclockn4 clockn4 0 v={vdd/2}-{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold4})-{middle4})))
xdrivep4 clockp4 vss vss vdd vdd drivep4 sky130_fd_sc_hd__inv_2
xdriven4 clockn4 vss vss vdd vdd driven4 sky130_fd_sc_hd__inv_2
xpairp4 ph4 drivep4 gen4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn4 ph10 driven4 gen4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail4 gen4 0 {itail}
rloadp4 vdd ph4 {rload}
rloadn4 vdd ph10 {rload}
cloadp4 ph4 0 {cload}
cloadn4 ph10 0 {cload}

.param middle5={start+5*period/12+edge/2}
.param hold5={middle5-period/4}
bclockp5 clockp5 0 v={vdd/2}+{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold5})-{middle5})))
bclockn5 clockn5 0 v={vdd/2}-{vdd/2}*tanh({sharpness}*sin({6.2831853/period}*(max(time,{hold5})-{middle5})))
xdrivep5 clockp5 vss vss vdd vdd drivep5 sky130_fd_sc_hd__inv_2
xdriven5 clockn5 vss vss vdd vdd driven5 sky130_fd_sc_hd__inv_2
xpairp5 ph5 drivep5 gen5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpairn5 ph11 driven5 gen5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
itail5 gen5 0 {itail}
rloadp5 vdd ph5 {rload}
rloadn5 vdd ph11 {rload}
cloadp5 ph5 0 {cload}
cloadn5 ph11 0 {cload}

* code lines
* code sources

* interpolator and converter
xinterp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ seleven0 seleven1 seleven2 seleven3 seleven4 seleven5 selodd0 selodd1 selodd2 selodd3 selodd4 selodd5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 nbias mixp mixn vdd vss phase_interp
xconverter mixp mixn out vdd vss cml_to_cmos

* first stages of output_buffer and output_replica, each about an inv_1
xloadbuffer out vss vss vdd vdd loadbuffer sky130_fd_sc_hd__inv_1
xloadreplica out vss vss vdd vdd loadreplica sky130_fd_sc_hd__inv_1

* KLU, the sparse direct solver: the same time points and waveforms within 1.3 uV as the default solver, and 5 to 18% less CPU (scratch reruns of CI decks, one at a time)
.option method=trap klu
.save v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* analysis
.endc
.end
