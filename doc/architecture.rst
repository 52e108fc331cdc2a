Architecture
============

vilstrobedll is a semi-digital dual-loop DLL in the manner of the semidigital dual delay-locked loop of
Sidiropoulos and Horowitz. The core loop locks a six-stage replica-biased differential line to half the
input period, which gives twelve phases 30 degrees apart. The peripheral loop selects an adjacent pair of
those phases, interpolates between them in 16 steps and moves the result with a bang-bang detector until
the output clock, seen through a replica of the output path, is aligned with the detector's reference
clock. The peripheral count is an escalator code (Jitter Noise Suppression in the Digital DLL by a New
Counter with Hysteretic Bit Transitions, section III): a binary cash plus a three-unit thermometer coin, so
the cash bits keep still while the loop dithers in lock.

Block diagram
-------------

::

   ckin_p/n ──┬─► delay_line ── ph0..ph11 ─► phase_mux even, odd ─► phase_mixer ─► cml_to_cmos ─┬─► output_buffer ─► ckout (100 fF)
              │     ▲ vbp vbn   │ ref fb                ▲ sel ×2        ▲ mixer_dac t0..t15      └─► output_replica ─┐ fb
              │  replica_bias ◄─ loop_filter ◄─ charge_pump ◄─ pfd                                                    │
              │                  └─► vctrl_window ─ hi lo quarter ─► sampling flops ─► dll_ctrl                        │
              ├─► tspc_div8 ─ clk_ctrl, sampling clock ─────────────────────────────────▲ ◄── late ── bbpd ◄─────────┘
              │                                                                                        ▲ ckref_p/n
   ckref_p/n ─┴────────────────────────────────────────────────────────────────────────────────────────┘

The levels are circuits/delay_line.sp (duty adjuster, input stage, six stages with their duty-cycle servos,
dummy stage and the two converters),
circuits/dll_core.sp (line, replica bias, PFD, pump, filter, window comparator and bias generator) and
circuits/dll_top.sp (core, interpolator, output path, detector, divider and the kit standard cells that
connect the logic).

Signals and conventions
-----------------------

=================  ==========================================================================================
signal             meaning
=================  ==========================================================================================
ckin_p, ckin_n     input clock, complementary CMOS, 600 to 800 MHz
ckref_p, ckref_n   reference clock of the bang-bang detector, same frequency as ckin
ph0 .. ph11        phase k is the pair (ph k, ph k+6), its crossing (k+1)·T/12 after the line's input stage
vctrl              core control voltage, low is fast; the window is 0.50 V (fast) to 1.10 V (slow) at tt
band1, band0       capacitor band, 0 fastest
sel_even, sel_odd  one-hot mux selects; even mux input j is phase 2j, odd mux input j is phase 2j+1
therm0 .. therm15  DAC thermometer, a one steers that unit to the odd pair
clk_ctrl           input clock divided by 8 (tspc_div8), clocks the logic
clk_therm          clk_ctrl retimed by one input cycle, clocks the thermometer register
late               detector decision, 1 when fb rose after the reference (count down)
nbias              bias line, gate of an nfet_01v8 w=4 l=1 diode carrying 50 uA
=================  ==========================================================================================

Operation
---------

The PFD compares the input stage's converted output (ref) against the converted complement of stage 6
(fb), which rises one period after ref when the line spans half a period. Up raises vctrl and slows the
line. The PFD is enabled on a falling input edge, half a period from both compared edges, so the first
comparison pairs the right edges for any line delay between 0 and T. The pump delivers 100 uA into about
0.5 pF, which with the measured line gain gives a core gain per cycle near 0.2 at tt (loop bench, printed
as beta).

The code position is (cash + coin) mod 192. Position / 16 names the interval i, which uses phases i and
i+1, and position mod 16 the remainder r. The odd mux carries r units in even intervals and 16 - r units in
odd ones, so the 16 DAC units span 17 levels. A mux whose phase carries no weight keeps its select until
the update that gives it weight, and the thermometer is registered on clk_therm, one input cycle after the
selects, so no unit is ever steered through a mux that is switching.

The detector samples ckref with the rising edge of fb and retimes the result on the falling input edge.
A kit flip-flop samples late on the sampling clock, the NOR of the divide-by-4 tap and clk_ctrl, which
rises six input cycles into each control period. The counter and the decoder take their next state from
that sample on the following clk_ctrl edge, so each update acts on the code in place (zero update
latency) and the locked dither is one step.

Departures from the plan
------------------------

The detector has its own reference pair, ckref_p and ckref_n. With the detector sampling ckin itself, a
delay or step of the input moves both sides of the detector, one of them a line and output-path delay
later, so the code never answers a step and the lock point cannot be placed by delaying the input. In the
benches only the reference pair is delayed and stepped, and the loop bench requires the code shift that
the step calls for.

vctrl_window has a third output, quarter, asserted when vctrl lies within the last quarter of the
window towards the slow limit, which the band search reads to keep a band only with room towards slow.
The model uses the thresholds measured on the same circuit.

The bias current reaches the blocks as one bias voltage (nbias) rather than as separate currents, so
each block mirrors it with long devices of its own.

The thermometer clock clk_therm is made by a kit flip-flop clocked by the input clock that samples
clk_ctrl, and the sampling clock by a kit NOR gate on two divider taps.

Every tap is held at 50% by a duty-cycle servo. duty_servo (sensep, sensen, sinkp, sinkn, sinkbias,
nbias, preset) reads the sign of a stage's differential output through a limiting pair, integrates its
average and steers a sink pair, and preset holds it at zero correction. Stages 1 to 6 each carry one on
their own outputs, with its sink tail on vbn taken out of the stage's tail budget. The input's duty
error is taken out ahead of the CML line by duty_adjust, a current-starved CMOS inverter pair between
ckin_p/ckin_n and the input stage, which the input stage's servo steers from a sink on nbias, so
the input stage and the ref converter carry no servo offset. The input stage's gates sit behind a
resistive divider that gives them the levels and edge of a phase node, and ref and fb come from
line_converter, a precharged converter with a low offset. The core then locks the line to half a
period whatever the input's duty, and the servos reset with the core's preset.

The supply current of each block is measured, not planned: the ammeter run (make ammeter) gives it at
tt for 600, 700 and 800 MHz, and the datasheet lists it.

Sequencer
---------

dll_ctrl holds the escalator counter, the phase decoder, the start-up sequencer (startup_seq), the lock
detector (lock_detect) and the register block. It runs on clk_ctrl with an asynchronous active-low
reset that is released through a two-stage synchroniser, so the register bus is ignored for the first
two clk_ctrl edges after rst_n rises.

late and the window readings (vc_hi, vc_lo, vc_quarter) are registered on clk_ctrl at the input of
dll_ctrl, so startup_seq and lock_detect act on each reading one update after it is sampled. Only
escalator_counter and phase_decoder take late as it arrives, and there it drives just the final 2:1
select between their precomputed up and down next states, because the decision arrives with about
2.5 ns of the control period left (review case S2).

=====  ===========  ======  ======  ==========================================================================
state  name         preset  pfd_en  action
=====  ===========  ======  ======  ==========================================================================
0      reset        1       0       after reset or a restart write, goes to a band trial of band 0
1      preset       1       0       2 clocks with vctrl pulled to the fast end of the kept band
2      settle       0       1       up to 17 clocks, then the band-trial table; two hi readings in a row end it early
3      core_lock    0       1       16 readings in a row with vctrl inside the window, judged a clock later
4      fast_step    0       1       the cash moves by 8 a update, coin untouched, until late first reverses
5      single_step  0       1       one step a update; settled after 8 and lock after 16 updates without a cash change
6      locked       0       1       tracking, watching for loss of lock
7      failed       0       1       codes held, cal_fail set; left by reset or a restart write
8      standby      0       0       codes and band held, no updates
9      manual       0       1       cash, coin and band loaded from the registers, no updates
=====  ===========  ======  ======  ==========================================================================

The watchdogs are 40 clocks for a band trial, 64 for core lock, 32 updates of fast steps and 256 updates
of single steps to lock, and each ends in failed with cal_fail. Loss of lock is sticky in STATUS and is
cleared by reset or a restart write. A write of run mode from manual mode resumes single steps from the
loaded code at once, because the core loop keeps running in manual mode; the closed-loop transistor bench
starts in lock on a preset code this way. Leaving standby runs a band trial in the kept band (preset,
re-arm and settle), then core lock, then single steps from the kept code.

Model
-----

vilstrobedll/model.py is the sampled z-domain model of the whole loop. The core advances once an input
cycle by v[n+1] = v[n] + (Icp/C)(T/2 - D(v[n], b)) + q_off/C, clamped to the pump's compliance, with D
interpolated from the delay-line sweep of each band. The output phase of a code is computed from the mux
selects and the thermometer as the hardware decodes them, with the interpolator's measured steps, and the
bang-bang decision compares it with the reference through the measured flip point and a seeded normal
noise of 1 ps rms. vilstrobedll/fit.py measures every parameter at the corner of the run, and the RTL
itself closes the loop under cocotb and Icarus (vilstrobedll/closed_loop.py).

Layout
------

phase_interp, the level that holds both muxes, the DAC and the mixer (circuits/phase_interp.sp), is the
drawn block. layout/phase_interp.py paints it into Magic from the kit's layers and writes
build/layout/phase_interp.gds; signoff/phase_interp.toml checks it (DRC in Magic and in the kit's KLayout
deck, netgen LVS against the schematic, extraction of capacitance) and runs the mixer bench on its
extracted netlist. The models configuration simulates the same extraction in every bench that holds
the interpolator, while the other blocks stay schematic with their wire-load estimates.

The even mux is on the left and the odd mux is its mirror image on the right, so both mux outputs reach
the mixer over the same wiring. Each mux has three rows: the five tail units in one strip, the select
switches under the pairs they feed, and the twelve input devices in two strips that each end on outn and
on outp. The DAC's 16 units sit below the mixer in eight columns of two. The pairs fill the columns from
the centre outwards in thermometer order, so a linear gradient cancels pair by pair, and a dummy current
source closes each end of the row. The switch strips alternate the tail they end on, so ieven and iodd
carry the same diffusion. The mixer's even and odd pairs mirror each other about the centre line, its
outputs run up that line as a pair of met3 lines to the ports, and the two 72 fF MIM loads lie over the
mixer on met3 and met4.

Devices are drawn as strips of shared diffusion with vertical gates. Each source, drain and gate contact
is strapped in met1 to a met2 track in the channel between rows, and met3 carries the runs that cross a
row and the thermometer inputs from the bottom edge. The phases and selects enter on met2 at the outer
edges, the thermometer on met3 at the bottom, and mixp and mixn leave on met3 at the top.
