Datasheet
=========

Every figure below is a schematic figure: ngspice 45 on the hand-written netlists with junction areas
and the estimated wire loads, with the kit's models at the corner named. Nothing is drawn or extracted
yet, and the z-domain model is not built, so no figure is marked model or extracted. Each figure names
the bench or deck that made it. The corners are tt (1.80 V, 25 °C), ss (1.71 V, 105 °C, R and C high) and
ff (1.89 V, -40 °C, R and C low).

Closed loop
-----------

Loop bench (benches/loop.py), 800 MHz, 320 input cycles, 60 ps reference step at cycle 128, every analog
block as transistors and the logic co-simulated. The figures of the other corners come from the sign-off
run and are printed by `make test`.

=========================================  ========  ========  ========  ============
figure                                     tt        ss        ff        limit
=========================================  ========  ========  ========  ============
locked                                     1         1         1         1
static phase error (ps)                    6.47      15.80     0.42      at most 30
deterministic jitter, peak to peak (ps)    11.46     12.65     12.04     at most 25
position range, cycles 32 to 127 (steps)   1         1         1
cash changes before the step               0         0         0         0
code shift after the step (steps)          9         9         9         about 9.2
relocked                                   1         1         1         1
relock time (ns)                           95.6      95.7      90.4
supply power (mW)                          10.31     9.76      12.66     12 at tt
band preset                                0         0         3
vctrl preset (V)                           0.824     0.561     0.912
line gain K_DL (ns/V)                      1.11      0.65      1.27
pump up / down (uA)                        262/262   266/258   259/260
held step 127 to 128 (ps)                  8.65      9.34      6.43
detector flip, fb after ckref (ps)         -5.72     -9.70     -1.78
=========================================  ========  ========  ========  ============

These runs took 39, 34 and 45 minutes with one ngspice thread (maximum time step T/100). The static
phase error is the mean of ckout at its 100 fF load against ckref over cycles 32 to 127; it contains the
output path against the replica, the detector's offset against the placement and half a step of
quantisation. The core gain per cycle at tt, from the pump current, the line gain and the whole
capacitance on vctrl at 100 MHz, is 0.24.

Delay line
----------

Delay-line bench (benches/delay_line.py) at 800 MHz unless stated.

============================  ========  ========  ========  =====
figure                        tt        ss        ff        unit
============================  ========  ========  ========  =====
lowest lock frequency         284.7     190.6     487.8     MHz
highest lock frequency        1209.3    845.1     1775.5    MHz
smallest band overlap         92.6      91.1      94.1      %
phase spacing error           1.92      5.04      2.51      ps
vctrl at lock                 0.830     0.561     0.912     V
line gain K_DL                1.11      0.65      1.27      ns/V
band at lock                  0         0         3
============================  ========  ========  ========  =====

At tt and 600 MHz the line locks in band 3 at vctrl 0.810 V with a spacing error of 0.88 ps and K_DL of
1.54 ns/V. The stage draws 0.23 mA at the 800 MHz lock, and the line with its replica bias and
converters 2.42 mA. The 10-seed mismatch run of the spacing error is made by the sign-off run.

Core loop blocks
----------------

Block decks in benches/ at tt (make blocks), unless a corner is named.

=======================  ===============================================================  ======================
block                    figure                                                           deck
=======================  ===============================================================  ======================
bias_gen                 nbias branch 52.7 / 53.9 / 51.8 uA at tt / ss / ff               bias_gen_test.sp
charge_pump              up 248.3 to 250.0 uA, down 242.3 to 249.8 uA, mismatch 3.1%      charge_pump_test.sp
                         at most over 0.45 to 1.15 V
loop_filter              1.028 pF, preset to 0.491 V within 5 mV in 29.9 ns              loop_filter_test.sp
pfd                      gain 1.04 ps/ps at ±2 ps, offset +4.0 ps, reset width 460 ps     pfd_test.sp
vctrl_window             hi at 1.0987 V, lo at 0.4994 V, quarter at 0.9480 V              vctrl_window_test.sp
=======================  ===============================================================  ======================

Core start-up (benches/core_startup.py, make core-startup) from the fast preset at tt: the first pump
pulse moves vctrl towards lock at 800 and 600 MHz, and vctrl ends inside the window at both. At 600 MHz the
line delay settles within 2% of T/2 in 22.8 ns. At 800 MHz it holds 16.5 ps long, outside the 2% band,
which is listed in signoff/pending.

Interpolator
------------

Interpolator bench (benches/interpolator.py) over positions 0 to 32, with twelve phases from the bench's
own generator of CML stages driven through kit inverters.

==================  =======  =======  =======  =======  =======  =======
figure              tt 800   tt 600   ss 800   ss 600   ff 800   ff 600
==================  =======  =======  =======  =======  =======  =======
largest DNL (LSB)   0.255    0.397    0.374    0.221    0.376    0.355
smallest DNL (LSB)  -0.223   -0.193   -0.323   -0.136   -0.633   -0.280
monotonic           1        1        1        1        1        1
average step (ps)   6.52     8.69     6.52     8.69     6.52     8.69
==================  =======  =======  =======  =======  =======  =======

The two muxes draw 250 uA each and the DAC 16 units of 20 uA.

Output path, detector and divider
---------------------------------

========================================  ========  ========  ========  ==========================
figure                                    tt        ss        ff        deck
========================================  ========  ========  ========  ==========================
buffer delay into 100 fF, rise (ps)       221       291       166       output_buffer_test.sp
buffer 20 to 80% rise time (ps)           53        71        39        output_buffer_test.sp
replica minus buffer delay, rise (ps)     +0.29     +5.8      -2.5      output_replica_test.sp
trim step, mean (ps)                      2.79      4.14      1.72      output_replica_test.sp
detector flip point (ps)                  -0.74     +5.0      -6.8      bbpd_test.sp
divider, 500 to 900 MHz                   divides   divides   divides   tspc_div8_test.sp
========================================  ========  ========  ========  ==========================
