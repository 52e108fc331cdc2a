Datasheet
=========

vilstrobedll aligns its output clock (ckout, into 100 fF) with a 600 to 800 MHz input clock on SKY130 at
1.8 V ± 5% from -40 to 105 °C. Every figure below is a schematic figure (ngspice 45 on the
hand-written netlists with junction areas and the estimated wire loads, with the kit's models at the
corner named), an extracted figure (the same with the drawn phase_interp cell simulated from its
Magic extraction, capacitance only) or a model figure (the z-domain model fitted at that corner to the
corner's own block runs, with the RTL under cocotb and Icarus). phase_interp (both muxes, the DAC and
the mixer) is the only drawn block. Every other block is still a schematic, so an extracted figure means
the extracted interpolator inside otherwise schematic blocks. Each figure names the bench or run that
made it. The corners are tt (1.80 V, 25 °C),
ss (1.71 V, 105 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low), and the crossings
ss_cold (ss, 1.71 V, -40 °C, low) and ff_hot (ff, 1.71 V, 105 °C, high).

Ports
-----

=================================  =========  ====================================================================
port                               direction  function
=================================  =========  ====================================================================
ckin_p, ckin_n                     in         input clock, complementary CMOS, 600 to 800 MHz
ckref_p, ckref_n                   in         reference of the bang-bang detector, tied to the input clock or the system's reference
ckout                              out        aligned output clock into the 100 fF predriver load
sel_even[5:0], sel_odd[5:0]        in         one-hot mux selects from dll_ctrl
therm[15:0]                        in         mixer DAC thermometer from dll_ctrl
band[1:0], preset, pfd_en          in         core band, filter preset and PFD enable from dll_ctrl
trim[3:0]                          in         output replica trim from the TRIM register
clk_ctrl, clk_therm                out        input clock divided by 8, and the same retimed by one input cycle
late_s, hi_s, lo_s, quarter_s      out        sampled detector decision and window flags for dll_ctrl
vdd, vss                           supply     1.71 to 1.89 V
=================================  =========  ====================================================================

Registers and modes
-------------------

dll_ctrl runs on clk_ctrl (75 to 100 MHz). The register bus is ignored for the first two clk_ctrl edges
after rst_n rises.

=============  ============================================  ======  =====================================================
register       bits                                          access  function
=============  ============================================  ======  =====================================================
MODE (0)       [1:0] mode, [2] restart                       rw      0 run, 1 standby hold, 2 manual code load
TRIM (1)       [3:0] signed                                  rw      output replica trim, 0 is untrimmed
CASH (2)       [7:0]                                         rw/ro   cash readback, and preset in manual mode
COIN_BAND (3)  [2:0] coin, [5:4] band                        rw/ro   coin and band readback, and preset in manual mode
STATUS (4)     [0] lock, [1] loss of lock, [2] cal_fail,     ro      loss of lock is sticky until reset or a restart write
               [3] settled, [7:4] state
POSITION (5)   [7:0]                                         ro      cash + coin mod 192
=============  ============================================  ======  =====================================================

After reset, or a MODE write with restart set, the sequencer searches the four bands from the fastest,
confirms core lock over 16 control clocks, acquires in fast steps of 8 positions until the detector's
first reversal and then in single steps, and raises settled after 8 and lock after 16 updates without
a cash change. Standby hold keeps band, cash and coin with the PFD off, and leaving it runs a band
trial in the kept band and core lock before single steps resume from the kept code. Manual mode loads
cash, coin and band and makes no updates, and a write of run mode from manual mode resumes single steps
from the loaded code at once. Every acquisition state has a watchdog that ends in failed with cal_fail.

The timing of each mode is set by the RTL in clk_ctrl periods (one update a period, 10 ns at 800 MHz
and 13.3 ns at 600 MHz):

==========================  ======================================  ================================
step                        length                                  watchdog to failed
==========================  ======================================  ================================
reset synchroniser          2 clocks after rst_n rises
band trial                  2 clocks of preset, then up to 17       40 clocks a trial
                            settling clocks, at most five trials
core lock                   16 readings in a row with vctrl inside  64 clocks
                            the window, judged one clock later
fast steps                  8 positions an update until the first   32 updates
                            reversal, seen one update later
single steps                1 position an update                    256 updates to lock
settled, lock               one clock after the 8th and 16th
                            update without a cash change
loss of lock                vctrl outside the window, or 12
                            positions of travel in 16 updates
standby exit                one band trial in the kept band, core
                            lock, then single steps
manual to run               single steps from the loaded code at
                            the next update
register write              sampled with reg_we on the next
                            clk_ctrl edge (mode 3, cash above 191
                            and coin above 3 are ignored)
==========================  ======================================  ================================

late, hi, lo and quarter are sampled six input cycles into each control period. The code path takes
late on the next clk_ctrl edge (no update of latency), and the sequencer and lock detector take the
readings one clock later.

The model bench measures lock from reset at 600 MHz in 1.13 to 1.25 us over the three corners against
the 3 us of the specification (see Model below).

Results
-------

The table below holds every row of the specification and of the project's configuration at every corner
where it is judged, with the worst value over the samples and input frequencies of that corner, the
least margin to the limit (negative when missed) and the kind of run. extracted means the drawn
phase_interp from its extraction inside otherwise schematic blocks, schematic the hand-written netlists
with junction areas and estimated wire loads, model the z-domain model fitted at the corner, RTL the
logic in Icarus, flow the routed logic from the stock OpenROAD flow, and estimate the noise bench's
combination of simulated sensitivities and device noise. It is generated by vilstrobedll/datasheet.py
(make datasheet-table) from the sign-off run named in its first line.

.. include:: results_table.rst

Rows and goals not met
~~~~~~~~~~~~~~~~~~~~~~

Each is listed in signoff/pending with its recorded attempts, which the design notes describe.

========================  ===================================================  ===================================
row                       best figure                                          attempts
========================  ===================================================  ===================================
review_r6_dither          5, 5 and 1 of 97 edges outside at tt, ss, ff, by     three on the schematic
                          up to 1.9, 4.4 and 0.9 ps (dither bench, extracted)
total_power_mw (goal)     13.27 mW, 11.86 mW of transistor blocks and 1.41 mW  four (logic restructured for
                          of logic                                             timing and power, converter and
                                                                               replica cut, idle bias branch,
                                                                               servo sinks inside the stage
                                                                               budget)
supply_ripple_jitter      stretch row, see Supply ripple                       none
phase_spacing             4.12 to 30.32 ps over 10 seeds at 600 and 800 MHz,   three (detector rebuilt with a
                          8 of 20 runs over 12 ps, on the line locked by the   short reset; its devices and the
                          closed core (delay-line bench, schematic)            pump's first drivers at 3x w;
                                                                               the pump's first drivers alone)
========================  ===================================================  ===================================

phase_spacing is taken on the line locked by the product's detector, pump and filter, so their offsets
under mismatch count: the lock error reaches 22 ps in the worst seeds, and the spacing error follows it
(design notes, Lock offset under mismatch). phase_spacing_duty is met with nominal devices.

The project also lists its own budget and review misses there: the least vctrl room of the model's
frequency sweep at ss (0.002 of the window, review case R8), the K_DL spread and swing share of the line
against the plan's targets, band 0's slow limit beyond T at the crossing ss_cold, the vctrl room at the
crossing ff_hot and the detector's offset at ss_cold (+5.74 ps against a 5 ps budget).

Closed loop
-----------

Loop bench (benches/loop.py) at 800 MHz, every analog block as transistors and the logic co-simulated,
with the drawn phase_interp from its extraction (the CI run of commit 26de943). The run starts in lock
on the binary carry (cash 126, coin 0, band and vctrl preset from the corner's delay-line fit), steps the
detector's reference by 60 ps at cycle 128 and ends once relock is shown, as in CI. Static phase error
and jitter are taken at ckout into 100 fF against ckref over cycles 32 to 127. The input pair starts at
mid-supply, so the duty-cycle servos start at zero correction, as after their reset.

=========================================  ========  ========  ========  =====================
figure                                     tt        ss        ff        limit
=========================================  ========  ========  ========  =====================
locked                                     1         1         1         1
static phase error (ps)                    0.39      0.93      2.98      at most 30
deterministic jitter, peak to peak (ps)    16.93     17.36     16.02     at most 25
position range, cycles 32 to 127 (steps)   2         1         2
cash changes before the step               0         0         0         0
code shift after the step (steps)          10        9         9         at least 6 (9.2 ideal)
relocked                                   1         1         1         1
relock time (ns)                           115.6     105.7     105.5
model against transistors (%)              13.46     11.11     14.65     at most 20
supply power (mW)                          11.86     10.64     14.07     at most 12 at tt
pump current, up (uA)                      105.4     107.0     103.8
capacitance on vctrl (pF)                  0.520     0.556     0.488
core gain per cycle                        0.20      0.14      0.24      0.1 to 0.3
servos still drifting in the window        3         5         2
servo wander after settling (mV p-p)       4.4       3.5       4.6
=========================================  ========  ========  ========  =====================

At every corner some servos still drift out of 3 mV of their mean at the end of the quiet window (3, 5
and 2 of the seven), so the bench reads the servos' settling as the window's end, 160 ns. The jitter at
tt and ss is nearly twice that of the line without servos (9.25, 10.86 and 9.30 ps in the CI run of commit
5db201d, 11.16 mW at tt), with a position range of 2 steps against 1 at tt; the servos' drift is the
likely cause, which no run has isolated. The duty adjuster, the servos' amplifiers and the gate divider
cost 0.43 mW at tt, and band 1's larger capacitors (design notes, Band overlap at the fast hot crossing)
take the power at tt from 11.62 mW (CI run of commit 4507e17) to 11.86 mW, which leaves the power row
1.2% of margin against the 5% aimed at. The detector with single-phase flops and a short reset (design
notes, Detector reset loop as long as the period) moved the static phase error from 2.14, 4.55 and 3.10
ps (CI run of commit 4507e17) to the figures above. Before the
converter and replica cut and the removal of the bias generator's idle branch (CI run of commit 2a09f71),
the bench gave 2.12, 1.01 and 3.62 ps of static phase error, 9.43, 10.98 and 9.43 ps of jitter and
11.86 mW at tt (design notes, Power margin).

Across the input range at tt, make loop FIN=600 and FIN=700 on commit 1a1f247 (the same bench, ended at
relock, recorded in doc/loop_runs.rst) give a model agreement of 7.01 and 6.67% (model_error_pct, against
20%), 0.13 and 0.63 ps of static phase error, 11.62 and 19.26 ps of jitter and 11.35 and 10.26 mW. At 600
MHz the line locks in band 2, where it draws more than at 700 MHz in band 1 (Power by block).

Before and after extraction, static phase error and peak-to-peak jitter in ps at 800 MHz:

=====================================================================  ============  ============  ============
run                                                                    tt            ss            ff
=====================================================================  ============  ============  ============
schematic, 250 uA pump (commit f0c72d4)                                2.57, 9.39    0.40, 11.78   3.93, 8.36
extracted phase_interp, 250 uA pump (commit 590b64a)                   1.78, 8.80    1.93, 10.50   3.83, 8.13
extracted, 100 uA pump (commit 3cd374a)                                0.94, 9.12    2.85, 11.68   2.99, 9.51
extracted, 100 uA pump, 0.1 pF window filter (commit 3447f72)          2.12, 9.43    1.01, 10.98   3.62, 9.49
=====================================================================  ============  ============  ============

The drawn cell adds 2.3 to 3.5 fF to each phase, and the locked line pays for it in current, so the
extracted run with the 250 uA pump drew 12.41 mW at tt against 11.92 mW on the schematic and its model
comparison at ff read 24.31% (the model placed its dither one update later). The pump and filter were
then scaled to 100 uA and 0.29 pF with the same core gain, and the window comparator's input filter to
0.1 pF (see the design notes, Power on the extracted cell), which left 1.2% of power margin at tt. The
converter and replica cut and the removal of the idle pbias branch gave 11.16 mW, 7.0% of margin, before
the duty-cycle servos, and the servos, the adjuster and the new converters bring it to 11.59 mW (11.62 mW
with the pump's sink at l=4, 11.86 mW with band 1's larger capacitors, CI run of commit 26de943). The
logic's own 1.41 mW (flow bench) comes on top of it, which the goal total_power_mw does not meet.

Power by block
--------------

The ammeter run (benches/ammeter.py, make ammeter FIN=...) holds the code at 127 in the loop deck at tt,
from the delay-line bench's lock point, with a zero-volt source in every block's supply, and averages
each block's current over cycles 16 to 32. Every block is schematic there, phase_interp included, and
the code does not dither, so the total lies about 0.3 mW under the loop bench's supply power. Runs of
commit 8d1c970, schematic, currents in mA:

=================================  ========  ========  ========
block                              600 MHz   700 MHz   800 MHz
=================================  ========  ========  ========
line and replica bias              3.085     2.337     2.855
phase_interp                       0.818     0.822     0.824
converters (three)                 0.631     0.668     0.697
charge pump                        0.573     0.598     0.626
output buffer                      0.267     0.311     0.356
output replica                     0.214     0.250     0.286
pfd                                0.119     0.139     0.158
duty servos (seven)                0.125     0.125     0.125
bias_gen                           0.108     0.108     0.108
duty adjuster                      0.059     0.062     0.065
bbpd                               0.057     0.066     0.076
divider                            0.033     0.039     0.044
vctrl window                       0.028     0.030     0.033
sampling flops and clock buffer    0.015     0.017     0.020
loop filter, logic buffers         0.000     0.000     0.000
band                               2         1         1
total (mW)                         11.04     10.03     11.29
=================================  ========  ========  ========

The servos' sink tails are part of each stage's tail budget, so their current is counted in the line.
The line's figure also holds the input stage's gate divider (about 48 uA) and the input stage's two fixed
sinks. Before the servos (runs of commit 87d0a08) the totals were 10.24, 9.51 and 10.70 mW.

600 MHz locks in band 2, where the line needs more current for the same delay than 700 MHz in band 1,
so 800 MHz is not the only point to watch: the line draws more at 600 than at 800 MHz.

Random jitter and supply ripple
-------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is
an estimate. The noise bench (benches/noise.py) locks the line at 800 MHz and runs it with the output
path (one mixer code, the converter and the output buffer into 100 fF) in one transient with 50 small
charge kicks across the cycle, read against a kick-free run as the shift of the next ckout edge per
coulomb. .noise at the bias point of each kick gives each node's noise current density from the device
sources, and the jitter variance is half the integral of sensitivity squared times density over the
cycle. Flicker noise is counted from the core loop's bandwidth up, because the line restarts from the
input every edge and the core loop tracks slower drift. The pump, the filter and the input drivers are
not included, vctrl is held by a source and the duty-cycle servos are held at reset in this bench, and the
duty adjuster's minimum inverters are not kicked. Figures from the CI run of commit f00b051.

============================================  ========  ========  ========  ============
random jitter at 800 MHz, estimate (ps rms)   tt        ss        ff        limit
============================================  ========  ========  ========  ============
total                                         0.68      0.93      0.57      at most 2
delay line stages                             0.26      0.32      0.19
replica bias and bias nodes                   0.10      0.06      0.14
phase interpolator                            0.31      0.34      0.31
converter                                     0.48      0.71      0.37
output buffer                                 0.12      0.17      0.11
duty adjuster and gate divider                0.23      0.34      0.17
============================================  ========  ========  ========  ============

.. image:: phase_noise_sources.png

The picture comes from the tt run (make noise-plot). The group shares add in quadrature. Each node's
sensitivity is sampled at two to six kick times, so a group's share is good to about 30%.

The supply bench (benches/loop.py --supply) runs the loop bench's closed loop at 800 MHz with the same
deck, placement and logic and no reference step. After 32 cycles it runs 16 cycles, one repeat of the
locked dither, on a clean supply and then 160 cycles (200 ns, two ripple periods) with a 10 MHz sine of 20 mV amplitude (40 mV peak to peak,
the harder of the two readings of 20 mV of ripple) on the supply of the whole IP, while the bench's own
clock sources stay clean. Jitter is the peak-to-peak time error of each ckout rising edge against its
reference edge.

=====================================================  ========  ========  ========  ============
supply bench at 800 MHz, extracted interpolator         tt        ss        ff        limit
=====================================================  ========  ========  ========  ============
jitter p-p with 20 mV of 10 MHz ripple (ps)            36.25     43.08     32.83     at most 15
jitter p-p on the clean supply, same run (ps)           11.44     11.64     11.30
10 MHz part of the error, peak to peak (ps)            30.36     37.27     24.53
position range with ripple (steps)                     5         5         5
cash changes during the ripple                         6         8         6
locked in the clean window (bench's criterion)         1         1         1
=====================================================  ========  ========  ========  ============

These figures come from the CI run of commit 26de943, with the duty adjuster, the servos, the new
converters, the pump's sink at l=4 and the detector with single-phase flops; the supply run starts from
the short band search. The CI run of commit 4507e17 gave 36.52, 43.62 and 33.16 ps with ripple. The CI
run of commit f00b051, with the sink at l=2, gave 36.90, 56.14 and 33.47 ps with ripple. Before the
servos (CI run of commit 5db201d) the bench gave 25.45, 58.21 and 19.23 ps with ripple,
and before the converter and replica cut (CI run of commit 2a09f71) 24.97, 43.11 and 20.99 ps. The
adjuster sits ahead of every phase and its delay falls about 1.1 ps for each 1% of supply at tt (block
deck), which the loop cannot follow at 10 MHz; how much of the rise at tt and ff it makes was not
isolated. The bench places the lock point with one
held-code run at 127 and adds half a nominal step. The ripple response depends on the phase of the
16-cycle locked dither at which the ripple starts, and a start one control period earlier gave 34.4 ps
at tt in a run with tanh bench clocks (see the design notes, Supply bench quiet window).

vctrl follows the supply by about 20 mV, and the code follows the ripple too slowly to cancel it,
because it updates once every 10 ns while the ripple moves the edge by about 8 ps in that time. The
stretch row supply_ripple_jitter is missed at every corner.

Model
-----

Model bench (benches/loop.py --model, the bench `model` of the sign-off configuration): the block runs
at the corner, the fit, then the model with the RTL under cocotb and Icarus, 1 ps rms detector noise,
seed 7, in the CI run of commit 26de943 (the extracted phase_interp, the 100 uA pump with its sink at
l=4, the detector with single-phase flops, the 0.1 pF window filter, the logic with its readings
registered, the line with its duty-cycle servos and band capacitors of that commit, and interpolator
steps measured with the corner's own line). Model figures.

==================================================================  ========  ========  ========  ==============
figure                                                              tt        ss        ff        limit
==================================================================  ========  ========  ========  ==============
lock from reset at 600 MHz (us)                                     1.25      1.19      1.13      at most 3
relock after a 60 ps step at 600 MHz, lock point on the carry (ns)  93        93        80        at most 250
code shift of that step (steps)                                     7.13      7.00      6.13
cash changes over 10,000 locked updates                             0         0         0         0
600 to 800 MHz in 1% steps, failures                                0         0         0         0
least vctrl room over that sweep                                    0.197     0.252     0.239
core gain per cycle at 800 MHz                                      0.22      0.15      0.23      0.1 to 0.3
core gain per cycle at 600 MHz                                      0.27      0.24      0.32      0.1 to 0.3
core bandwidth at 800 MHz (MHz)                                     27.6      18.6      29.4
==================================================================  ========  ========  ========  ==============

With the readings registered, lock from reset takes 0.13 to 0.19 us longer than before (0.93, 0.88 and
1.00 us), because every band trial and core lock take one clock more and the fast-step reversal costs
one more fast step back.

The vctrl room is a share of the window. In the CI run of commit 26de943 a kept band sits as close as
0.197 of the window to a limit at tt, 0.252 at ss and 0.239 at ff (0.074, 0.261 and 0.226 in the CI run
of commit 4507e17, before band 1's capacitors grew and band 3's shrank, and 0.189, 0.002 and 0.227 in the
CI run of commit 5db201d, before the servos), because the bands are 1.37 to 1.42 times apart at ss while the middle
half of a window spans about 1.25 times, and which frequency sits nearest a band edge moves with the
line's delay at each corner; review case R8 asks for a quarter, and the case is listed in signoff/pending. With the lock
point placed elsewhere than on the carry, 4 of 80 placements at ss and 6 of 80 at tt relock later than
250 ns through one noise-driven carry after the step (a scratch cocotb run over eighths of a step);
the row's own case relocks in 93, 107 and 93 ns at tt, ss and ff in the CI run of commit 5db201d.

Logic
-----

dll_ctrl goes through the stock OpenROAD flow on sky130hd (flow/run_flow.sh, make flow) with the slow
(ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty of the kit and a 5% derate, clk_ctrl at
100 MHz, clk_therm one 800 MHz input cycle later, and late, hi, lo and quarter arriving 8.35 ns after
clk_ctrl (six input cycles plus the sampling flop's slow clock-to-output delay). Its power is read at the
typical corner with the activity of a gate-level Icarus run of the routed netlist over 256 updates of
locked dither. The figures below come from the flow bench in the CI run of commit 2a09f71.

=================================================  ==============================================
figure                                             value
=================================================  ==============================================
detailed-route violations                          0 (at most 0)
worst setup slack, slow / fast                     +0.117 / +0.933 ns (at least 0)
worst hold slack, slow / fast                      +0.376 / +0.101 ns (at least 0)
power at 100 MHz, typical corner, in lock          1.41 mW (sequential 0.62, clock 0.47,
                                                   combinational 0.32)
power by vectorless propagation                    3.04 mW
cells, flops, cell area                            1116, 131, 10624 um2
flow time                                          5.0 minutes, 6.0 CPU minutes
=================================================  ==============================================

The least setup margin at the slow corner is the recovery of the therm registers from the internal
reset, which is released on clk_ctrl and checked against clk_therm one input cycle later. The logic's 1.41 mW is
more than the 0.6 mW of the plan's budget and takes the whole IP to 13.27 mW at tt (CI run of commit 26de943) against the goal of
12 mW (see the design notes, Power of the whole IP and Power margin).

Delay line
----------

Delay-line bench (benches/delay_line.py), schematic, at 800 MHz unless stated, on the line of commit
6bdf010, before the converter change (which moved the spacing error by at most 1 ps at tt and ss_cold). The window is the
0.3125 to 0.5 share of vdd (0.5625 to 0.900 V at tt), and the bands are about 1.33 times apart.

====================================  ======  =====  ======  =======  ======
figure                                tt      ss     ff      ss_cold  ff_hot
====================================  ======  =====  ======  =======  ======
lowest lock frequency (MHz)           313.1   226.8  482.0   174.5    376.0
highest lock frequency (MHz)          1325.7  981.9  1879.5  955.3    1407.8
smallest band overlap (%)             47.2    35.9   55.6    78.8     10.4
band ratio, smallest                  1.31    1.37   1.25    1.26     1.34
band ratio, largest                   1.38    1.42   1.36    1.35     1.43
K_DL spread over the window           5.41    4.68   5.21    176      2.98
smallest swing over largest           0.735   0.684  0.755   0.611    0.785
band at 600 MHz                       2       1      3       0        2
vctrl room at 600 MHz                 0.48    0.46   0.27    0.37     0.22
band at 800 MHz                       1       0      2       0        1
vctrl room at 800 MHz                 0.44    0.46   0.26    0.31     0.15
slow limit of that band over T        0.68    0.65   0.62    1.04     0.55
spacing error, no mismatch (ps)       2.13    5.70   1.99    5.18     1.84
K_DL at the 800 MHz lock (ns/V)       0.99    0.90   1.14    1.42     0.79
line supply at the 800 MHz lock (mA)  3.28    2.45   4.05    2.45     3.06
====================================  ======  =====  ======  =======  ======

The vctrl room is a share of the window. The table is of the line before the duty-cycle servos. The line
of the CI run of commit 26de943, with the servos, the duty adjuster, the new converters and band 1's
capacitors larger and band 3's smaller, locks from 316.4 to 1202.3 MHz at tt, 229.3 to 869.1 MHz at ss
and 487.7 to 1727.6 MHz at ff, and from 384.4 to 1305.2 MHz at ff_hot. The band overlap is read from each
band's edges with vctrl at vctrl_window's own lo and hi thresholds and the input at about each edge's own
frequency: 49.4, 40.9 and 55.7% at tt, ss and ff, and 15.0% at ff_hot, where band 1 runs from 748.9 to
1075.1 MHz and band 2 from 545.2 to 785.7 MHz (row band_overlap_ff_hot). The spacing is taken on the line
locked by the product's detector, pump and filter over 100 cycles, once the line delay and every servo
have settled (rows core_settled). At 800 MHz without mismatch the core locks in bands 1, 0 and 2 with
0.450, 0.254 and 0.285 of vctrl room, K_DL of 0.93, 0.65 and 1.08 ns/V and 3.49, 3.15 and 4.28 mA of line
supply, a lock error of 1.94, 0.87 and 6.57 ps and a spacing error of 2.58, 2.13 and 7.39 ps. The 10-seed
mismatch run at tt gives 5.08 to 30.32 ps at 600 MHz and 4.12 to 28.49 ps at 800 MHz, 8 of 20 runs over 12
ps, with lock errors up to 22.1 ps (row phase_spacing, missed, see Rows and goals not met).

.. image:: tuning_curves.png

The tuning curves are the delay-line bench's own sweep at tt, ss and ff (make tuning, schematic), the
line delay against vctrl in each band with each corner's window and the half periods at 600 and 800 MHz.

Input clock duty
----------------

The IP holds its phases for an input duty of 47 to 53% and locks from 45 to 55%. The duty adjuster ahead
of the input stage, steered by the input stage's servo, takes out the input's duty error, and a servo on
each stage holds its tap at 50%, so the core locks the line to half a period whatever the input's duty.
At 47 and 53% the delay-line bench (schematic, nominal devices, 800 MHz, line locked by the closed core, CI
run of commit 26de943) gives a spacing error of 2.53 and 2.47 ps at tt, 3.34 and 1.79 ps at ss and 7.25
and 6.34 ps at ff against 12 ps (row phase_spacing_duty). The core start-up bench (schematic, 800 MHz, from the fast preset, 96 cycles)
keeps vctrl inside the window at tt, ss and ff at 45 and at 55% (row startup_duty_window) and settles
within 2% of its lock point at every corner and both duties (row startup_duty_settled, CI run of commit
26de943): the core's static error ends at 0.73 and 0.34 ps at ss, 2.19 and 2.28 ps at tt and 5.44 and
6.86 ps at ff (45 and 55%) against the 12.5 ps band. Full steering of the adjuster moves the input stage's high
time by about 155, 188 and 129 ps at tt, ss and ff, and at 600 MHz with 45 and 55% input its servo used 79
to 93% of its range (block deck), so 45 to 55% is the range it holds, with little room at ff.

The whole loop at tt and 800 MHz with the input at 45 and at 55% (make loop-duty on commit 8d1c970, extracted
interpolator, recorded in doc/loop_runs.rst) is described there and in the design notes (Loop at 45 and 55%
with the servos).

Core loop blocks
----------------

Block decks in benches/ and the core start-up bench (benches/core_startup.py), schematic, at tt unless a
corner is named; the crossings are in doc/crossing_runs.rst.

=======================  ===================================================================  ====================
block                    figure                                                               bench
=======================  ===================================================================  ====================
bias_gen                 nbias branch 52.7 uA at tt, 55.3 at ss_cold, 47.9 at ff_hot          bias_gen_test.sp
charge_pump              100 uA, up and down within 2.3% at tt, 3.3% at ss, 2.0% at ff        charge_pump_test.sp
loop_filter              0.31 pF, preset to 0.531 V within 5 mV in 13 ns                      loop_filter_test.sp
pfd                      with the pump at 600 and 800 MHz, fb 15 to 200 ps early and late:    pfd_test.sp
                         right sign everywhere, gain 1.00 to 1.07 at tt, ss and ff; offset
                         -1.4 ps (tt), +2.3 ps (ss), -4.9 ps (ff); reset loop 406 ps (tt),
                         532 ps (ss), 320 ps (ff) (CI run of commit 26de943)
vctrl_window             lo 0.558 V, quarter 0.807 V, hi 0.891 V, quarter share 0.252         vctrl_window_test.sp
core start-up            from the fast preset at 800 MHz with the input at 45 and 55%: the    core_startup.py
                         first pump pulse reduces the error and vctrl settles in the window
                         at tt, ss and ff (CI run of commit 26de943)
band search from reset   as the sequencer tries bands (16 cycles of preset, then 40 cycles    core_startup.py
                         a trial): vctrl moves the way the line's error asks in every trial
                         and the kept band locks inside the window at tt, ss and ff, 600
                         and 800 MHz; 1 to 4 bands tried (CI run of commit 26de943), and at
                         800 MHz at ss_cold and ff_hot (crossing runs)
core gain from search    0.124 (tt), 0.104 (ss), 0.106 (ff) at 800 MHz, 0.079 at ff_hot,      core_startup.py
                         against 0.1 to 0.3
core offset at 800 MHz   static error of the kept band 2.51 ps (tt), 2.18 ps (ss), 8.74 ps    core_startup.py
                         (ff) after the search, detector and pump offset
=======================  ===================================================================  ====================

Interpolator
------------

The interpolator bench (benches/interpolator.py) steps positions 0 to 32, two intervals and their mux
changes, on the extracted phase_interp driven by twelve phases with real edges and loaded by the
converter (commit 590b64a). Over its 10-seed mismatch run at tt, ss and ff, 600 and 800 MHz:

=======================  ==================  ==================  ==================  ==============
figure                   tt                  ss                  ff                  limit
=======================  ==================  ==================  ==================  ==============
largest DNL (LSB)        0.165 to 0.366      0.264 to 0.454      0.205 to 0.486      at most 0.6
smallest DNL (LSB)       -0.353 to -0.112    -0.486 to -0.192    -0.294 to -0.126    at least -0.6
monotonic                every sample        every sample        every sample        1
step (ps), 800 MHz       6.38 to 6.69        6.35 to 6.71        6.40 to 6.68
settling (ps)            0.30 to 0.60        0.40 to 0.79        0.13 to 0.32
=======================  ==================  ==================  ==================  ==============

The figures come from the CI run of commit 5db201d. Each position is held two cycles, and the four
where a select moves after the thermometer or a pair takes its first unit are held three. settling is
the change of the edge over the last cycle of those four. With the converter's tails at l=1 (design
notes, Power margin) every sample meets the rows; before it, one ff sample at 800 MHz read 0.635 LSB
(CI run of commit 2a09f71, design notes, Interpolator DNL at ff). The bench feeds nbias from an ideal source into one diode, and with the product's bias_gen in
its place the ss figures move by up to 0.05 LSB the wrong way (design notes, Interpolator bench bias). Without mismatch the extracted cell gives 0.397 and -0.123 LSB at
ff and 800 MHz against 0.415 and -0.269 LSB on the schematic. The schematic figures of the table below
(commit f0c72d4, without mismatch) cover the crossings, which the extracted cell has not been run at.

=======================  =======  =======  =======  =======  =======
figure                   tt       ss       ff       ss_cold  ff_hot
=======================  =======  =======  =======  =======  =======
largest DNL (LSB)        0.197    0.305    0.415    0.270    0.224
smallest DNL (LSB)       -0.108   -0.259   -0.269   -0.145   -0.116
largest DNL, 600 MHz     0.271    0.162    0.481    0.447    0.152
smallest DNL, 600 MHz    -0.222   -0.094   -0.375   -0.256   -0.158
monotonic                1        1        1        1        1
=======================  =======  =======  =======  =======  =======

The dither bench (benches/dither.py) on the extracted cell at 800 MHz drives the code lines through kit
flip-flops and buffers and dithers across 127, 128, 129 and 15, 16, 17. 7, 6 and 1 of 97 edges at tt, ss
and ff fall outside the settled edges of their two codes, by up to 2.6, 4.9 and 1.6 ps (listed in
signoff/pending as review_r6_dither).

The converter (cml_to_cmos) switches on the mixer output at every corner and crossing with a duty of
0.503 to 0.516 at position 0; its delay there is 184 ps at tt, 231 ps at ss, 166 ps at ff and 304 ps at
ss_cold (a scratch copy of the interpolator deck, schematic).

Phase interpolator layout
-------------------------

phase_interp is drawn by layout/phase_interp.py in Magic and signed off by ``signoff run
signoff/phase_interp.toml``: DRC clean in Magic and in the kit's KLayout deck, netgen LVS matched, and its
row met on the extracted cell (mixer bench, 0.397 LSB at ff, 800 MHz, without mismatch, against 0.6).

=======================================  ==========================================================
figure                                   value
=======================================  ==========================================================
size                                     73.4 by 36.1 um, 2650 um2 (goal at most 6000 um2)
devices                                  144, of which two dummy current sources
ports                                    phases and selects on met2 at the left (even) and right
                                         (odd) edges, t0 to t15 on met3 at the bottom, mixp and mixn
                                         on met3 at the top, nbias on met2, vdd and vss on met1 rails
MIM loads                                2 x 72 fF over the mixer
wire capacitance, ieven and iodd         12.7 and 14.4 fF
wire capacitance, mux outputs            11.7 to 12.6 fF
wire capacitance, mixer outputs          13.3 and 14.8 fF
wire capacitance, each phase input       2.3 to 3.5 fF
=======================================  ==========================================================

.. image:: phase_interp_layout.png

The picture is generated from the GDS by layout/plot_layout.py (make layout-plot).

Output path, detector and divider
---------------------------------

========================================  =======  =====  =====  =======  =======  ======================
figure                                    tt       ss     ff     ss_cold  ff_hot   bench
========================================  =======  =====  =====  =======  =======  ======================
buffer rise delay into 100 fF (ps)        221.8                  275.9    215.4    output_buffer_test.sp
buffer 20 to 80% rise time (ps)           53.8                   62.4     55.2     output_buffer_test.sp
replica minus buffer delay, rise (ps)     +0.16    +5.6   -2.8   -4.3     +4.9     output_replica_test.sp
detector flip point, ckref after fb (ps)  +1.05    -0.74  -0.35  +4.57    +0.82    bbpd_test.sp
detector current (uA)                     100.1    102.5  97.7   85.1     103.9    bbpd_test.sp
divider, 500 to 900 MHz                   divides                divides  divides  tspc_div8_test.sp
========================================  =======  =====  =====  =======  =======  ======================

The output buffer and divider decks were not rerun at ss and ff since the passive corners were applied to
the block runs, so those cells are empty. The detector's flip point is taken against the mid-point of ckref_p, as the loop places it. Under the
sign-off tool's start-up settings the block deck reads +5.74 ps at ss_cold, 0.74 ps outside the 5 ps
budget (listed in signoff/pending).

Faults
------

Four deliberate slips, each a patch applied to a copy by the sign-off run, must be caught:

==========================================  ===========================================  ====================
patch                                       slip                                         caught by
==========================================  ===========================================  ====================
tests/faults/pump_mirror_ratio.patch        the pump's up source drawn at w=6.4, not 64  lock_from_reset
tests/faults/window_quarter_tap.patch       the quarter tap one ladder unit off          window_quarter_point
tests/faults/logic_carry_second_coin.patch  the carry taken from the second coin unit    logic_bench
tests/faults/layout_dac_source_open.patch   a DAC source strap left out in every column  LVS of phase_interp
==========================================  ===========================================  ====================

.. include:: crossing_runs.rst
