Loop runs
=========

Every section below is one run of the loop bench (benches/loop.py) on schematic netlists, with every
analog block as transistors and the logic co-simulated in d_cosim. ``make loop`` and ``make loop-corners``
append a section for each run through benches/loop_record.py, which writes this file, so it is not
edited by hand. A run whose bench failed is recorded with the error it printed. The commit is the one
the work tree stood on, and the number of changed files counts the files under circuits, rtl, benches
and vilstrobedll that differed from it or were not in it yet.

tt, 600 MHz, ended at relock (at most 320 cycles), 2026-12-21 01:21 UTC
-----------------------------------------------------------------------

Commit 25c8bc4b6d with 27 changed files in the work tree, run folder build/work/loop/rec_600/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  6.4156 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.8543 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       6 steps
expected code shift                                   6.912 steps
relocked                                              1
relock time after the step                            87.2200 ns
cycles simulated                                      236.4
supply power, locked                                  11.3384 mW
band preset                                           2
vctrl preset                                          0.7373 V
core gain per cycle                                   0.2778
step from 127 to 128                                  9.6234 ps
detector flip point                                   -5.7268 ps
loop run, accepted time points                        37859
loop run, rejected time points                        7479
CPU minutes, fit                                      0.960 min
CPU minutes, held-code runs                           3.477 min
CPU minutes, detector runs                            0.561 min
CPU minutes, loop run                                 11.843 min
CPU minutes, whole bench                              16.841 min
====================================================  ===========

tt, 700 MHz, ended at relock (at most 320 cycles), 2026-12-21 01:21 UTC
-----------------------------------------------------------------------

Commit 25c8bc4b6d with 27 changed files in the work tree, run folder build/work/loop/rec_700/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  6.2029 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.1853 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   8.064 steps
relocked                                              1
relock time after the step                            97.6973 ns
cycles simulated                                      252.4
supply power, locked                                  10.6430 mW
band preset                                           1
vctrl preset                                          0.8241 V
core gain per cycle                                   0.2819
step from 127 to 128                                  9.2481 ps
detector flip point                                   -5.7215 ps
loop run, accepted time points                        37984
loop run, rejected time points                        6372
CPU minutes, fit                                      0.942 min
CPU minutes, held-code runs                           3.214 min
CPU minutes, detector runs                            0.522 min
CPU minutes, loop run                                 11.635 min
CPU minutes, whole bench                              16.313 min
====================================================  ===========

tt, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 01:21 UTC
-----------------------------------------------------------------------

Commit 25c8bc4b6d with 27 changed files in the work tree, run folder build/work/loop/rec_800/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  5.6540 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.4635 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5560 ns
cycles simulated                                      260.5
supply power, locked                                  11.8014 mW
band preset                                           1
vctrl preset                                          0.7504 V
core gain per cycle                                   0.2072
step from 127 to 128                                  8.3968 ps
detector flip point                                   -5.7134 ps
loop run, accepted time points                        37733
loop run, rejected time points                        5408
CPU minutes, fit                                      0.940 min
CPU minutes, held-code runs                           3.030 min
CPU minutes, detector runs                            0.509 min
CPU minutes, loop run                                 11.323 min
CPU minutes, whole bench                              15.802 min
====================================================  ===========

ff, 800 MHz, 320 cycles, 2026-12-21 01:41 UTC
---------------------------------------------

Commit a17056074f with 22 changed files in the work tree, run folder build/work/loop/corners/spec/loop/ff.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.3843 ps
deterministic jitter, peak to peak, cycles 32 to 127  12.2927 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            80.4450 ns
cycles simulated                                      320.0
supply power, locked                                  14.3960 mW
band preset                                           2
vctrl preset                                          0.8519 V
core gain per cycle                                   0.2597
step from 127 to 128                                  6.1832 ps
detector flip point                                   -1.7470 ps
loop run, accepted time points                        50683
loop run, rejected time points                        10916
CPU minutes, fit                                      1.251 min
CPU minutes, held-code runs                           3.223 min
CPU minutes, detector runs                            0.478 min
CPU minutes, loop run                                 18.085 min
CPU minutes, whole bench                              23.038 min
====================================================  ===========

ss, 800 MHz, 320 cycles, 2026-12-21 01:41 UTC
---------------------------------------------

Commit a17056074f with 22 changed files in the work tree, run folder build/work/loop/corners/spec/loop/ss.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  15.3150 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.8834 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.7190 ns
cycles simulated                                      320.0
supply power, locked                                  9.4300 mW
band preset                                           0
vctrl preset                                          0.7085 V
core gain per cycle                                   0.1731
step from 127 to 128                                  9.2882 ps
detector flip point                                   -9.7053 ps
loop run, accepted time points                        42598
loop run, rejected time points                        3753
CPU minutes, fit                                      1.028 min
CPU minutes, held-code runs                           2.392 min
CPU minutes, detector runs                            0.449 min
CPU minutes, loop run                                 13.432 min
CPU minutes, whole bench                              17.300 min
====================================================  ===========

tt, 800 MHz, 320 cycles, 2026-12-21 01:41 UTC
---------------------------------------------

Commit a17056074f with 22 changed files in the work tree, run folder build/work/loop/corners/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  5.6447 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.4739 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5560 ns
cycles simulated                                      320.0
supply power, locked                                  11.8013 mW
band preset                                           1
vctrl preset                                          0.7502 V
core gain per cycle                                   0.2070
step from 127 to 128                                  8.3530 ps
detector flip point                                   -5.7134 ps
loop run, accepted time points                        46348
loop run, rejected time points                        6680
CPU minutes, fit                                      1.051 min
CPU minutes, held-code runs                           2.657 min
CPU minutes, detector runs                            0.439 min
CPU minutes, loop run                                 15.288 min
CPU minutes, whole bench                              19.435 min
====================================================  ===========

tt, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 02:10 UTC
-----------------------------------------------------------------------

Commit 6bdf010428 with 11 changed files in the work tree, run folder build/work/loop/final_tt/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.9825 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.9167 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5540 ns
cycles simulated                                      260.5
supply power, locked                                  11.8380 mW
band preset                                           1
vctrl preset                                          0.7502 V
core gain per cycle                                   0.2070
step from 127 to 128                                  8.3891 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        37513
loop run, rejected time points                        4992
CPU minutes, fit                                      1.096 min
CPU minutes, held-code runs                           2.644 min
CPU minutes, detector runs                            0.497 min
CPU minutes, loop run                                 11.997 min
CPU minutes, whole bench                              16.234 min
====================================================  ===========

ss, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 02:10 UTC
-----------------------------------------------------------------------

Commit 6bdf010428 with 11 changed files in the work tree, run folder build/work/loop/final_ss/spec/loop/ss.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  0.0359 ps
deterministic jitter, peak to peak, cycles 32 to 127  12.0878 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.7190 ns
cycles simulated                                      260.6
supply power, locked                                  9.4723 mW
band preset                                           0
vctrl preset                                          0.7085 V
core gain per cycle                                   0.1731
step from 127 to 128                                  9.2204 ps
detector flip point                                   5.4936 ps
loop run, accepted time points                        34980
loop run, rejected time points                        3746
CPU minutes, fit                                      1.063 min
CPU minutes, held-code runs                           2.408 min
CPU minutes, detector runs                            0.466 min
CPU minutes, loop run                                 10.791 min
CPU minutes, whole bench                              14.728 min
====================================================  ===========

ff, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 02:10 UTC
-----------------------------------------------------------------------

Commit 6bdf010428 with 11 changed files in the work tree, run folder build/work/loop/final_ff/spec/loop/ff.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  6.1052 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.9036 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            80.4440 ns
cycles simulated                                      248.4
supply power, locked                                  14.4242 mW
band preset                                           2
vctrl preset                                          0.8519 V
core gain per cycle                                   0.2597
step from 127 to 128                                  6.2561 ps
detector flip point                                   1.5051 ps
loop run, accepted time points                        39397
loop run, rejected time points                        8243
CPU minutes, fit                                      1.335 min
CPU minutes, held-code runs                           3.339 min
CPU minutes, detector runs                            0.545 min
CPU minutes, loop run                                 13.575 min
CPU minutes, whole bench                              18.795 min
====================================================  ===========

tt, 700 MHz, ended at relock (at most 320 cycles), 2026-12-21 02:54 UTC
-----------------------------------------------------------------------

Commit 3ca9c89190 with 0 changed files in the work tree, run folder build/loop/tt_700/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.4678 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.9769 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   8.064 steps
relocked                                              1
relock time after the step                            97.7023 ns
cycles simulated                                      252.4
supply power, locked                                  10.6745 mW
band preset                                           1
vctrl preset                                          0.8242 V
core gain per cycle                                   0.2819
step from 127 to 128                                  9.3135 ps
detector flip point                                   2.4939 ps
loop run, accepted time points                        38041
loop run, rejected time points                        6338
CPU minutes, fit                                      1.096 min
CPU minutes, held-code runs                           2.863 min
CPU minutes, detector runs                            0.454 min
CPU minutes, loop run                                 11.730 min
CPU minutes, whole bench                              19.233 min
====================================================  ===========

tt, 600 MHz, ended at relock (at most 320 cycles), 2026-12-21 02:54 UTC
-----------------------------------------------------------------------

Commit 3ca9c89190 with 0 changed files in the work tree, run folder build/loop/tt_600/spec/loop/tt.

The bench failed: ``loop bench failed: need 8 records before the step and 16 after it``

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  1.0033 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.3002 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       6 steps
expected code shift                                   6.912 steps
relocked                                              1
relock time after the step                            87.2170 ns
cycles simulated                                      236.4
supply power, locked                                  11.3672 mW
band preset                                           2
vctrl preset                                          0.7373 V
core gain per cycle                                   0.2778
step from 127 to 128                                  9.5030 ps
detector flip point                                   1.5166 ps
loop run, accepted time points                        37806
loop run, rejected time points                        7608
CPU minutes, fit                                      1.115 min
CPU minutes, held-code runs                           3.268 min
CPU minutes, detector runs                            0.429 min
CPU minutes, loop run                                 12.091 min
====================================================  ===========

ff, 800 MHz, 320 cycles, 2026-12-21 02:53 UTC
---------------------------------------------

Commit 9c67149ef1 with 0 changed files in the work tree, run folder build/loop/corners/spec/loop/ff.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  6.1052 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.9036 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            80.4440 ns
cycles simulated                                      320.0
supply power, locked                                  14.4242 mW
band preset                                           2
vctrl preset                                          0.8519 V
core gain per cycle                                   0.2597
step from 127 to 128                                  6.2561 ps
detector flip point                                   1.5051 ps
loop run, accepted time points                        50725
loop run, rejected time points                        10544
CPU minutes, fit                                      1.345 min
CPU minutes, held-code runs                           3.355 min
CPU minutes, detector runs                            0.429 min
CPU minutes, loop run                                 16.499 min
CPU minutes, whole bench                              25.306 min
====================================================  ===========

ss, 800 MHz, 320 cycles, 2026-12-21 02:53 UTC
---------------------------------------------

Commit 9c67149ef1 with 0 changed files in the work tree, run folder build/loop/corners/spec/loop/ss.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  0.0359 ps
deterministic jitter, peak to peak, cycles 32 to 127  12.0878 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.7190 ns
cycles simulated                                      320.0
supply power, locked                                  9.4723 mW
band preset                                           0
vctrl preset                                          0.7085 V
core gain per cycle                                   0.1731
step from 127 to 128                                  9.2204 ps
detector flip point                                   5.4936 ps
loop run, accepted time points                        42940
loop run, rejected time points                        4551
CPU minutes, fit                                      1.085 min
CPU minutes, held-code runs                           2.497 min
CPU minutes, detector runs                            0.442 min
CPU minutes, loop run                                 12.355 min
CPU minutes, whole bench                              19.378 min
====================================================  ===========

tt, 800 MHz, 320 cycles, 2026-12-21 02:53 UTC
---------------------------------------------

Commit 9c67149ef1 with 0 changed files in the work tree, run folder build/loop/corners/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.9825 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.9167 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5540 ns
cycles simulated                                      320.0
supply power, locked                                  11.8380 mW
band preset                                           1
vctrl preset                                          0.7502 V
core gain per cycle                                   0.2070
step from 127 to 128                                  8.3891 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        46058
loop run, rejected time points                        6155
CPU minutes, fit                                      1.130 min
CPU minutes, held-code runs                           2.708 min
CPU minutes, detector runs                            0.461 min
CPU minutes, loop run                                 13.654 min
CPU minutes, whole bench                              21.107 min
====================================================  ===========

tt, 700 MHz, ended at relock (at most 320 cycles), 2026-12-21 03:21 UTC
-----------------------------------------------------------------------

Commit f0c72d46e9 with 0 changed files in the work tree, run folder build/loop/tt_700/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.0935 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.3309 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       7 steps
expected code shift                                   8.064 steps
relocked                                              1
relock time after the step                            86.2693 ns
cycles simulated                                      244.4
supply power, locked                                  10.7559 mW
band preset                                           1
vctrl preset                                          0.8250 V
core gain per cycle                                   0.2846
step from 127 to 128                                  8.6395 ps
detector flip point                                   2.4939 ps
loop run, accepted time points                        36886
loop run, rejected time points                        6238
CPU minutes, fit                                      1.120 min
CPU minutes, held-code runs                           3.494 min
CPU minutes, detector runs                            0.564 min
CPU minutes, loop run                                 12.744 min
CPU minutes, whole bench                              21.264 min
====================================================  ===========

tt, 600 MHz, ended at relock (at most 320 cycles), 2026-12-21 03:20 UTC
-----------------------------------------------------------------------

Commit f0c72d46e9 with 0 changed files in the work tree, run folder build/loop/tt_600/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  1.1264 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.4892 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       6 steps
expected code shift                                   6.912 steps
relocked                                              1
relock time after the step                            87.2180 ns
cycles simulated                                      236.4
supply power, locked                                  11.4559 mW
band preset                                           2
vctrl preset                                          0.7382 V
core gain per cycle                                   0.2802
step from 127 to 128                                  8.6055 ps
detector flip point                                   1.5166 ps
loop run, accepted time points                        37632
loop run, rejected time points                        7140
CPU minutes, fit                                      1.107 min
CPU minutes, held-code runs                           3.882 min
CPU minutes, detector runs                            0.570 min
CPU minutes, loop run                                 13.455 min
CPU minutes, whole bench                              22.320 min
====================================================  ===========

tt, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 03:20 UTC
-----------------------------------------------------------------------

Commit f0c72d46e9 with 0 changed files in the work tree, run folder build/work/lead/v2_tt/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.5668 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.3938 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5480 ns
cycles simulated                                      260.5
supply power, locked                                  11.9195 mW
band preset                                           1
vctrl preset                                          0.7509 V
core gain per cycle                                   0.2118
step from 127 to 128                                  7.5466 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        37582
loop run, rejected time points                        5366
CPU minutes, fit                                      1.112 min
CPU minutes, held-code runs                           3.254 min
CPU minutes, detector runs                            0.561 min
CPU minutes, loop run                                 12.696 min
CPU minutes, whole bench                              20.972 min
====================================================  ===========

ss, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 03:20 UTC
-----------------------------------------------------------------------

Commit f0c72d46e9 with 0 changed files in the work tree, run folder build/work/lead/v2_ss/spec/loop/ss.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  0.4011 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.7831 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.7190 ns
cycles simulated                                      260.6
supply power, locked                                  9.5224 mW
band preset                                           0
vctrl preset                                          0.7106 V
core gain per cycle                                   0.1754
step from 127 to 128                                  8.6563 ps
detector flip point                                   5.4936 ps
loop run, accepted time points                        34596
loop run, rejected time points                        3558
CPU minutes, fit                                      1.088 min
CPU minutes, held-code runs                           2.711 min
CPU minutes, detector runs                            0.550 min
CPU minutes, loop run                                 11.202 min
CPU minutes, whole bench                              18.820 min
====================================================  ===========

ff, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 03:20 UTC
-----------------------------------------------------------------------

Commit f0c72d46e9 with 0 changed files in the work tree, run folder build/work/lead/v2_ff/spec/loop/ff.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  3.9336 ps
deterministic jitter, peak to peak, cycles 32 to 127  8.3552 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            80.4430 ns
cycles simulated                                      248.4
supply power, locked                                  14.5366 mW
band preset                                           2
vctrl preset                                          0.8525 V
core gain per cycle                                   0.2595
step from 127 to 128                                  6.7132 ps
detector flip point                                   1.5051 ps
loop run, accepted time points                        39780
loop run, rejected time points                        8625
CPU minutes, fit                                      1.348 min
CPU minutes, held-code runs                           4.093 min
CPU minutes, detector runs                            0.567 min
CPU minutes, loop run                                 14.513 min
CPU minutes, whole bench                              24.142 min
====================================================  ===========

ff, 800 MHz, 320 cycles, 2026-12-21 05:45 UTC
---------------------------------------------

Commit f45295f610 with 3 changed files in the work tree, run folder build/loop/corners/spec/loop/ff.

The bench failed: ``loop bench failed: ngspice exited 1 on /work/main/build/loop/corners/spec/loop/ff/hold127/loop.sp; see /work/main/build/loop/corners/spec/loop/ff/hold127/loop.log``

===================  =========
figure               value
===================  =========
band preset          2
vctrl preset         0.8525 V
core gain per cycle  0.2595
CPU minutes, fit     1.532 min
===================  =========

ss, 800 MHz, 320 cycles, 2026-12-21 05:45 UTC
---------------------------------------------

Commit f45295f610 with 3 changed files in the work tree, run folder build/loop/corners/spec/loop/ss.

The bench failed: ``loop bench failed: ngspice exited 1 on /work/main/build/loop/corners/spec/loop/ss/hold127/loop.sp; see /work/main/build/loop/corners/spec/loop/ss/hold127/loop.log``

===================  =========
figure               value
===================  =========
band preset          0
vctrl preset         0.7106 V
core gain per cycle  0.1754
CPU minutes, fit     1.054 min
===================  =========

tt, 800 MHz, 320 cycles, 2026-12-21 05:45 UTC
---------------------------------------------

Commit f45295f610 with 3 changed files in the work tree, run folder build/loop/corners/spec/loop/tt.

The bench failed: ``loop bench failed: ngspice exited 1 on /work/main/build/loop/corners/spec/loop/tt/hold127/loop.sp; see /work/main/build/loop/corners/spec/loop/tt/hold127/loop.log``

===================  =========
figure               value
===================  =========
band preset          1
vctrl preset         0.7509 V
core gain per cycle  0.2118
CPU minutes, fit     1.119 min
===================  =========

ff, 800 MHz, 320 cycles, 2026-12-21 05:59 UTC
---------------------------------------------

Commit 590b64a3cb with 3 changed files in the work tree, run folder build/loop/corners/spec/loop/ff.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  3.8286 ps
deterministic jitter, peak to peak, cycles 32 to 127  8.1295 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            80.4440 ns
cycles simulated                                      320.0
supply power, locked                                  15.0028 mW
band preset                                           2
vctrl preset                                          0.8525 V
core gain per cycle                                   0.2595
step from 127 to 128                                  6.2300 ps
detector flip point                                   1.5051 ps
loop run, accepted time points                        50859
loop run, rejected time points                        9843
CPU minutes, fit                                      1.303 min
CPU minutes, held-code runs                           2.580 min
CPU minutes, detector runs                            0.378 min
CPU minutes, loop run                                 13.888 min
CPU minutes, whole bench                              20.242 min
====================================================  ===========

ss, 800 MHz, 320 cycles, 2026-12-21 05:59 UTC
---------------------------------------------

Commit 590b64a3cb with 3 changed files in the work tree, run folder build/loop/corners/spec/loop/ss.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  1.9285 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.4974 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       10 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            105.7130 ns
cycles simulated                                      320.0
supply power, locked                                  9.9914 mW
band preset                                           0
vctrl preset                                          0.7106 V
core gain per cycle                                   0.1754
step from 127 to 128                                  8.2713 ps
detector flip point                                   5.4936 ps
loop run, accepted time points                        47821
loop run, rejected time points                        4093
CPU minutes, fit                                      0.982 min
CPU minutes, held-code runs                           1.717 min
CPU minutes, detector runs                            0.343 min
CPU minutes, loop run                                 10.766 min
CPU minutes, whole bench                              15.681 min
====================================================  ===========

tt, 800 MHz, 320 cycles, 2026-12-21 05:59 UTC
---------------------------------------------

Commit 590b64a3cb with 3 changed files in the work tree, run folder build/loop/corners/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  1.7780 ps
deterministic jitter, peak to peak, cycles 32 to 127  8.8018 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5540 ns
cycles simulated                                      320.0
supply power, locked                                  12.4102 mW
band preset                                           1
vctrl preset                                          0.7509 V
core gain per cycle                                   0.2118
step from 127 to 128                                  7.3999 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        46164
loop run, rejected time points                        6771
CPU minutes, fit                                      0.988 min
CPU minutes, held-code runs                           2.094 min
CPU minutes, detector runs                            0.327 min
CPU minutes, loop run                                 11.377 min
CPU minutes, whole bench                              16.749 min
====================================================  ===========

ff, 800 MHz, 320 cycles, 2026-12-21 06:56 UTC
---------------------------------------------

Commit 3cd374ab00 with 0 changed files in the work tree, run folder build/loop/corners/spec/loop/ff.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.9935 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.5141 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            90.4500 ns
cycles simulated                                      320.0
supply power, locked                                  14.4741 mW
band preset                                           2
vctrl preset                                          0.8525 V
core gain per cycle                                   0.2382
step from 127 to 128                                  6.3331 ps
detector flip point                                   1.5051 ps
loop run, accepted time points                        50876
loop run, rejected time points                        10099
CPU minutes, fit                                      1.098 min
CPU minutes, held-code runs                           2.739 min
CPU minutes, detector runs                            0.332 min
CPU minutes, loop run                                 10.578 min
CPU minutes, whole bench                              16.222 min
====================================================  ===========

ss, 800 MHz, 320 cycles, 2026-12-21 06:56 UTC
---------------------------------------------

Commit 3cd374ab00 with 0 changed files in the work tree, run folder build/loop/corners/spec/loop/ss.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.8543 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.6789 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       10 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            105.7150 ns
cycles simulated                                      320.0
supply power, locked                                  9.4508 mW
band preset                                           0
vctrl preset                                          0.7106 V
core gain per cycle                                   0.1736
step from 127 to 128                                  8.3425 ps
detector flip point                                   5.4936 ps
loop run, accepted time points                        47539
loop run, rejected time points                        3620
CPU minutes, fit                                      0.774 min
CPU minutes, held-code runs                           1.875 min
CPU minutes, detector runs                            0.374 min
CPU minutes, loop run                                 8.438 min
CPU minutes, whole bench                              12.805 min
====================================================  ===========

tt, 800 MHz, 320 cycles, 2026-12-21 06:56 UTC
---------------------------------------------

Commit 3cd374ab00 with 0 changed files in the work tree, run folder build/loop/corners/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  0.9438 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.1195 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5560 ns
cycles simulated                                      320.0
supply power, locked                                  11.8529 mW
band preset                                           1
vctrl preset                                          0.7509 V
core gain per cycle                                   0.2023
step from 127 to 128                                  7.4031 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        46171
loop run, rejected time points                        6305
CPU minutes, fit                                      0.810 min
CPU minutes, held-code runs                           2.168 min
CPU minutes, detector runs                            0.322 min
CPU minutes, loop run                                 8.933 min
CPU minutes, whole bench                              13.572 min
====================================================  ===========

tt, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 07:18 UTC
-----------------------------------------------------------------------

Commit 3cd374ab00 with 0 changed files in the work tree, run folder build/loop/tt_800/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  0.9438 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.1195 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5560 ns
cycles simulated                                      260.5
supply power, locked                                  11.8529 mW
band preset                                           1
vctrl preset                                          0.7509 V
core gain per cycle                                   0.2023
step from 127 to 128                                  7.4031 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        37609
loop run, rejected time points                        5121
CPU minutes, fit                                      0.639 min
CPU minutes, held-code runs                           1.388 min
CPU minutes, detector runs                            0.203 min
CPU minutes, loop run                                 5.053 min
CPU minutes, whole bench                              8.358 min
====================================================  ===========

ff, 800 MHz, 320 cycles, 2026-12-21 08:03 UTC
---------------------------------------------

Commit d3cef336ed with 1 changed files in the work tree, run folder build/loop/corners/spec/loop/ff.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  3.6202 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.4857 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8.5 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            90.4430 ns
cycles simulated                                      320.0
supply power, locked                                  14.4762 mW
band preset                                           2
vctrl preset                                          0.8525 V
core gain per cycle                                   0.2430
step from 127 to 128                                  6.4061 ps
detector flip point                                   1.5051 ps
loop run, accepted time points                        50906
loop run, rejected time points                        9865
CPU minutes, fit                                      1.033 min
CPU minutes, held-code runs                           2.183 min
CPU minutes, detector runs                            0.262 min
CPU minutes, loop run                                 10.648 min
CPU minutes, whole bench                              15.552 min
====================================================  ===========

ss, 800 MHz, 320 cycles, 2026-12-21 08:03 UTC
---------------------------------------------

Commit d3cef336ed with 1 changed files in the work tree, run folder build/loop/corners/spec/loop/ss.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  1.0053 ps
deterministic jitter, peak to peak, cycles 32 to 127  10.9807 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       10 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            105.7130 ns
cycles simulated                                      320.0
supply power, locked                                  9.4587 mW
band preset                                           0
vctrl preset                                          0.7106 V
core gain per cycle                                   0.1746
step from 127 to 128                                  8.1858 ps
detector flip point                                   5.4936 ps
loop run, accepted time points                        46610
loop run, rejected time points                        3437
CPU minutes, fit                                      0.731 min
CPU minutes, held-code runs                           1.417 min
CPU minutes, detector runs                            0.245 min
CPU minutes, loop run                                 7.470 min
CPU minutes, whole bench                              11.342 min
====================================================  ===========

tt, 800 MHz, 320 cycles, 2026-12-21 08:03 UTC
---------------------------------------------

Commit d3cef336ed with 1 changed files in the work tree, run folder build/loop/corners/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.1177 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.4288 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5530 ns
cycles simulated                                      320.0
supply power, locked                                  11.8567 mW
band preset                                           1
vctrl preset                                          0.7509 V
core gain per cycle                                   0.2045
step from 127 to 128                                  7.3005 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        45924
loop run, rejected time points                        6182
CPU minutes, fit                                      0.765 min
CPU minutes, held-code runs                           1.634 min
CPU minutes, detector runs                            0.287 min
CPU minutes, loop run                                 8.202 min
CPU minutes, whole bench                              12.645 min
====================================================  ===========

tt, 800 MHz, ended at relock (at most 320 cycles), 2026-12-21 08:24 UTC
-----------------------------------------------------------------------

Commit 2524c2253a with 0 changed files in the work tree, run folder build/loop/tt_800/spec/loop/tt.

====================================================  ===========
figure                                                value
====================================================  ===========
locked                                                1
static phase error, cycles 32 to 127                  2.1177 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.4288 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            95.5530 ns
cycles simulated                                      260.5
supply power, locked                                  11.8567 mW
band preset                                           1
vctrl preset                                          0.7509 V
core gain per cycle                                   0.2045
step from 127 to 128                                  7.3005 ps
detector flip point                                   2.5123 ps
loop run, accepted time points                        37437
loop run, rejected time points                        5019
CPU minutes, fit                                      0.659 min
CPU minutes, held-code runs                           1.414 min
CPU minutes, detector runs                            0.210 min
CPU minutes, loop run                                 5.559 min
CPU minutes, whole bench                              9.032 min
====================================================  ===========

tt, 800 MHz, 45% input duty, ended at relock (at most 320 cycles), 2026-12-22 01:47 UTC
---------------------------------------------------------------------------------------

Commit 87d0a08be2 with 0 changed files in the work tree, run folder build/loop/tt_800_duty45/spec/loop/tt.

====================================================  ============
figure                                                value
====================================================  ============
locked                                                1
static phase error, cycles 32 to 127                  0.7168 ps
deterministic jitter, peak to peak, cycles 32 to 127  9.8517 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       8 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            85.5560 ns
cycles simulated                                      252.5
supply power, locked                                  10.2436 mW
model relock time after the step                      90.0000 ns
model code shift after the step                       8.0000 steps
model against transistors, larger difference          5.19 %
band preset                                           1
vctrl preset                                          0.8233 V
core gain per cycle                                   0.2270
step from 127 to 128                                  7.6926 ps
detector flip point                                   2.5049 ps
loop run, accepted time points                        37760
loop run, rejected time points                        5783
CPU minutes, fit                                      0.831 min
CPU minutes, held-code runs                           2.316 min
CPU minutes, detector runs                            0.315 min
CPU minutes, loop run                                 7.124 min
CPU minutes, whole bench                              12.256 min
====================================================  ============

tt, 800 MHz, 55% input duty, ended at relock (at most 320 cycles), 2026-12-22 01:58 UTC
---------------------------------------------------------------------------------------

Commit 87d0a08be2 with 0 changed files in the work tree, run folder build/loop/tt_800_duty55/spec/loop/tt.

====================================================  =============
figure                                                value
====================================================  =============
locked                                                1
static phase error, cycles 32 to 127                  0.7652 ps
deterministic jitter, peak to peak, cycles 32 to 127  8.4960 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       10 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            105.5480 ns
cycles simulated                                      268.5
supply power, locked                                  12.2523 mW
model relock time after the step                      110.0000 ns
model code shift after the step                       10.0000 steps
model against transistors, larger difference          4.22 %
band preset                                           1
vctrl preset                                          0.6742 V
core gain per cycle                                   0.1604
step from 127 to 128                                  6.3188 ps
detector flip point                                   2.5049 ps
loop run, accepted time points                        40188
loop run, rejected time points                        7420
CPU minutes, fit                                      0.810 min
CPU minutes, held-code runs                           1.999 min
CPU minutes, detector runs                            0.318 min
CPU minutes, loop run                                 7.831 min
CPU minutes, whole bench                              12.590 min
====================================================  =============

tt, 800 MHz, 45% input duty, ended at relock (at most 320 cycles), 2026-12-22 06:11 UTC
---------------------------------------------------------------------------------------

Commit 8d1c970e75 with 0 changed files in the work tree, run folder build/loop/tt_800_duty45/spec/loop/tt.

====================================================  ============
figure                                                value
====================================================  ============
locked                                                1
static phase error, cycles 32 to 127                  1.4230 ps
deterministic jitter, peak to peak, cycles 32 to 127  18.8222 ps
position range, cycles 32 to 127                      2 steps
cash changes before the step                          1
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            105.5410 ns
cycles simulated                                      268.5
supply power, locked                                  11.5762 mW
model relock time after the step                      100.0000 ns
model code shift after the step                       9.0000 steps
model against transistors, larger difference          5.25 %
band preset                                           1
vctrl preset                                          0.8191 V
core gain per cycle                                   0.2293
step from 127 to 128                                  6.6286 ps
detector flip point                                   2.5049 ps
loop run, accepted time points                        38229
loop run, rejected time points                        4521
CPU minutes, fit                                      1.203 min
CPU minutes, held-code runs                           2.443 min
CPU minutes, detector runs                            0.321 min
CPU minutes, loop run                                 9.026 min
CPU minutes, whole bench                              15.103 min
====================================================  ============

tt, 800 MHz, 55% input duty, ended at relock (at most 320 cycles), 2026-12-22 06:25 UTC
---------------------------------------------------------------------------------------

Commit 8d1c970e75 with 0 changed files in the work tree, run folder build/loop/tt_800_duty55/spec/loop/tt.

====================================================  ============
figure                                                value
====================================================  ============
locked                                                1
static phase error, cycles 32 to 127                  0.8448 ps
deterministic jitter, peak to peak, cycles 32 to 127  22.0929 ps
position range, cycles 32 to 127                      2 steps
cash changes before the step                          0
code shift after the 60 ps step                       9 steps
expected code shift                                   9.216 steps
relocked                                              1
relock time after the step                            105.5410 ns
cycles simulated                                      268.5
supply power, locked                                  11.5896 mW
model relock time after the step                      100.0000 ns
model code shift after the step                       9.0000 steps
model against transistors, larger difference          5.25 %
band preset                                           1
vctrl preset                                          0.6932 V
core gain per cycle                                   0.1679
step from 127 to 128                                  7.1542 ps
detector flip point                                   2.5049 ps
loop run, accepted time points                        38150
loop run, rejected time points                        4862
CPU minutes, fit                                      1.225 min
CPU minutes, held-code runs                           2.445 min
CPU minutes, detector runs                            0.314 min
CPU minutes, loop run                                 8.753 min
CPU minutes, whole bench                              14.952 min
====================================================  ============

tt, 600 MHz, 50% input duty, ended at relock (at most 320 cycles), 2026-12-22 19:22 UTC
---------------------------------------------------------------------------------------

Commit 1a1f24798f with 0 changed files in the work tree, run folder build/loop/tt_600/spec/loop/tt.

====================================================  ============
figure                                                value
====================================================  ============
locked                                                1
static phase error, cycles 32 to 127                  0.1274 ps
deterministic jitter, peak to peak, cycles 32 to 127  11.6189 ps
position range, cycles 32 to 127                      1 step
cash changes before the step                          0
code shift after the 60 ps step                       6 steps
expected code shift                                   6.912 steps
relocked                                              1
relock time after the step                            87.2170 ns
cycles simulated                                      236.4
supply power, locked                                  11.3458 mW
model relock time after the step                      93.3333 ns
model code shift after the step                       6.0000 steps
model against transistors, larger difference          7.01 %
band preset                                           2
vctrl preset                                          0.7176 V
core gain per cycle                                   0.2589
step from 127 to 128                                  9.0409 ps
detector flip point                                   2.5024 ps
loop run, accepted time points                        36671
loop run, rejected time points                        6391
CPU minutes, fit                                      1.328 min
CPU minutes, held-code runs                           4.548 min
CPU minutes, detector runs                            0.337 min
CPU minutes, loop run                                 15.185 min
CPU minutes, whole bench                              25.555 min
====================================================  ============

tt, 700 MHz, 50% input duty, ended at relock (at most 320 cycles), 2026-12-22 19:22 UTC
---------------------------------------------------------------------------------------

Commit 1a1f24798f with 0 changed files in the work tree, run folder build/loop/tt_700/spec/loop/tt.

====================================================  ============
figure                                                value
====================================================  ============
locked                                                1
static phase error, cycles 32 to 127                  0.6272 ps
deterministic jitter, peak to peak, cycles 32 to 127  19.2609 ps
position range, cycles 32 to 127                      2 steps
cash changes before the step                          0
code shift after the 60 ps step                       7.5 steps
expected code shift                                   8.064 steps
relocked                                              1
relock time after the step                            109.1173 ns
cycles simulated                                      260.4
supply power, locked                                  10.2647 mW
model relock time after the step                      102.8571 ns
model code shift after the step                       8.0000 steps
model against transistors, larger difference          6.67 %
band preset                                           1
vctrl preset                                          0.8284 V
core gain per cycle                                   0.2792
step from 127 to 128                                  7.8360 ps
detector flip point                                   2.4927 ps
loop run, accepted time points                        38455
loop run, rejected time points                        5497
CPU minutes, fit                                      1.336 min
CPU minutes, held-code runs                           4.198 min
CPU minutes, detector runs                            0.333 min
CPU minutes, loop run                                 15.270 min
CPU minutes, whole bench                              24.772 min
====================================================  ============
