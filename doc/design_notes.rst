Design notes
============

Each entry is a failure met while building the design, with its cause and the fix. Figures are from
schematic simulation at tt unless a corner is named.

Delay line
----------

Too slow at ss
   With loads of w=2.5 the line reached only 708 MHz at ss (1.71 V, 105 C). Loads, pair and tail were
   widened by about 1.25 times (loads w=3.2). The 800 MHz lock at tt moved to vctrl 0.82 V and the
   current at lock barely changed.

Stage 6 about 10 ps slow
   The live converter on stage 6 loads it through its Miller capacitance more than idle dummy gates load
   the other stages. Stages 1 to 5 carry a 3.1 fF kit capacitor each, which brought the spacing error at
   tt from 9.7 ps to 2.0 ps.

Replica short of the fast end
   At vctrl 0.5 V the replica output sits 70 mV high because its input device and tail are in triode.
   This is within the 10% swing rule and was left.

Phase nodes loaded twice
   The first line carried stand-ins for the mux inputs on every phase node, so in the top level, where the
   real muxes connect, each phase saw two mux loads. The stand-ins moved to benches/phase_loads.sp, used
   only by benches without the muxes, and only the input stage keeps its own.

Non-lvt loads
   pfet_01v8 loads barely conduct at a 0.7 V swing (about 1.3 uA/um at 0.7 V against 68 uA/um at 1.3 V),
   so the symmetric loads are pfet_01v8_lvt.

Band overlap at the fast hot crossing
   At ff, 105 °C, 1.71 V with resistors and capacitors high, bands 1 and 2 shared 2.8% of the narrower
   band (band 1 768 to 1101 MHz, band 2 539 to 775 MHz), against 10%, although the crossing record gave
   10.3%. That record came from a line before the band capacitors were resized for the duty-cycle servos,
   and the delay-line sweep read each edge with a 300 MHz input, which places an edge about 2% off. The
   bench now reads each band's edges with vctrl at vctrl_window's own lo and hi thresholds at the corner
   (the comparator alone on a slow ramp) and the input at about each edge's own frequency, and switches
   the passive corner of its header itself, so the crossing is a row (band_overlap_ff_hot). Fix: band 1's
   capacitors larger and band 3's smaller, which moves the band 1 to 2 overlap to 14.8% there (band 1 749
   to 1075 MHz, band 2 545 to 785 MHz) and to 49.4, 40.9 and 56.0% at tt, ss and ff, with the lock range
   384 to 1305 MHz at the crossing (scratch runs of the delay-line bench, schematic). The edge reading
   adds about 32 CPU s to each nominal run (12 s for the comparator, 20 s for the edge run).

Band edges read before the line settled
   The first edge run read each edge from the last reference rise of a plateau that settled for 3 ns
   after a band switch, about two cycles at the slow ends, with no check inside the run. A rerun with
   40 ns plateaus showed the first cycle after a switch 10 to 30 ps off and the second within about 2 ps,
   and after the one step of vctrl 5 to 6 cycles to settle (at ss, band 3 at the fast end still moved
   1.7 ps between the halves of a 6-cycle window after 3 cycles). Settled, the line wanders by up to 3 ps
   peak to peak over a few cycles at band 0's fast end at ff_hot. Fix: each edge plateau settles for at
   least 3 of its own cycles (6 after the step) and the edge is the mean of its last 6 reference rises,
   taken only when the means of the two halves agree within 3 ps; otherwise the bench stops. The figures
   moved by at most 0.3 points of overlap (14.8 to 15.0% at ff_hot, 56.0 to 55.7% at ff, scratch runs)
   at no measurable CPU.

Core loop
---------

Pump up and down mismatch
   Separate l=1 mirrors ran at different drain voltages and gave 10% mismatch. Both sides now come from
   one local 50 uA reference with l=2 sources (3.1% over 0.45 to 1.15 V). The reference nfet is 5% wider
   to bring the output to 250 uA, because its drain sits about 0.3 V below nbias.

Pump charge at zero phase error
   The steering pairs broke before they made, so the pfet source node charged in the gap and dumped
   about 100 ps worth of up charge onto vctrl each cycle. Each side now has one complementary driver with a
   weak cross-coupled pair to align the crossings and a skewed last stage so each pair overlaps. The
   offset is now 4 ps in the block deck.

vctrl driven negative at start-up
   The xhigh_po resistor model's voltage coefficient goes negative far from bias, and the operating point
   solved onto it in the preset divider. The divider and the window ladder use res_high_po.

Window thresholds high and ripple on the line
   Comparator kickback charged 50 fF tap capacitors (thresholds 15 to 35 mV high) and rippled vctrl,
   moving the line by about 15 ps every control clock. The taps had 0.5 pF, and the window's vctrl input
   a 21 kohm and 0.5 pF filter and a smaller pair. The taps and the filter now have 0.1 pF with 105 kohm
   (the same 10 ns), see Power on the extracted cell.

Bias generator model bin
   A pfet of w=0.42 l=20 in the start-up path falls in a model bin that fails its parameter check at ss.
   It is l=8.

Detector reset loop as long as the period
   The detector was built from kit flops. Its reset loop ran from the later edge through clock-to-Q,
   the reset gates and two buffers, reset-to-Q and back, about 0.95 ns at tt and over a period at ss
   and 800 MHz, so an edge that arrived during reset was lost and the next comparison paired the wrong
   edges. The pfd deck now drives the detector and pump at the input rate with fb 15, 60 and 200 ps early
   and late, each from its own arming. It read a gain of 0.27 at ss and 800 MHz (64 and -45 ps of net
   charge a cycle for 200 ps either way). Runs on an earlier line had also shown the wrong sign at tt and
   800 MHz and at ss and 600 MHz; on the present line neither showed in the pfd deck or in the band
   search. Which edges the first comparison pairs depends on where the arming flop's clock-to-Q puts the
   release against the compared edges, and a wrong pairing then persists.

   Each detector flop is now a true single-phase stage whose reset clears its first node and blocks its
   precharge, so an edge during reset, or a clock still high at the release, sets nothing. The loop from
   the later edge to the release takes 320, 406 and 532 ps at ff, tt and ss, against 625 ps, half the
   period at 800 MHz. A kit flop takes en on a rising input edge and a fast stage arms on the next falling
   one, about 150 ps after it at ss instead of the kit flop's 375 ps. The pfd deck reads a gain of 0.97
   to 1.06 at every corner and both frequencies, and 0.93 to 1.17 at ss_cold and ff_hot (scratch runs).

Pump charge for short pulses
   With the short reset the pump sees pulses of 180 to 320 ps, where its charge at alignment moves by
   several ps with the pulse width (pump alone, aligned pulses from kit inverters: -2.6 ps at 200 ps and
   -0.1 ps at 300 ps at tt, -4.8 and -3.1 ps at ff, +5.9 and +1.9 ps at ss). A stretcher on each output,
   two slow inverters and a nor outside the reset loop, gave the pump 265 to 470 ps pulses and moved the
   offset at 0.8 V from -6.0 to -2.4 ps at ff, but from +1.3 to +4.9 ps at ss, cost 145 uW at tt and
   raised the loop's power from 11.62 to 11.83 mW. It was removed. The detector's devices were then
   halved in width, which brought its supply back to that of the kit-flop detector (257 against 260 uW
   at tt and 800 MHz). The offset at 0.8 V is -1.4, +2.5 and -4.9 ps at tt, ss and ff (pfd deck, 3 ps
   step).

Band search from reset on the core
   The core start-up bench runs the band search from reset as the sequencer does: each trial presets
   vctrl for two control clocks, enables the detector, runs 40 input cycles and reads the sampled window
   flags, and the sequencer's band-trial table picks the next band. It counts the cycles whose net pump
   pulse opposes a line error of 15 ps or more. vctrl steps are not used for that count, because during
   a fast slew the replica bias pulls vctrl back by a few mV against the pump. With the present detector
   no cycle goes the wrong way at tt, ss and ff at 600 and 800 MHz, and the kept band settles inside the
   window in every case. A trial of 32 cycles was too short at tt and 600 MHz, where band 1 locks 9 mV
   above the hi threshold and the flag is first sampled high at cycle 40.

Lock offset under mismatch (open)
   The delay-line bench now takes the phase spacing on a line locked by the product's detector, pump and
   filter, after the core and the servos have settled (100 cycles). Over the 10 seeds at tt the spacing is
   5.26 to 30.41 ps at 600 MHz and 4.07 to 28.57 ps at 800 MHz, with lock errors up to 22 ps, so 8 of 20
   runs miss 12 ps (scratch run on commit 8693483). Without mismatch the lock error is 2.8 and 1.9 ps.
   The detector and pump at alignment scatter by 11.3 ps rms over 10 seeds (pfd deck), against 21 ps with
   the kit-flop detector; the pump alone scatters by 8.8 ps with aligned pulses of 250 or 460 ps, so the
   pump's part is a charge per edge, not a current ratio. Attempts, each over the 20 runs:

   =================================================  =====================  ============  ===========
   change                                             spacing (ps)           lock error    power at tt
   =================================================  =====================  ============  ===========
   the detector rebuilt with a short reset            4.07 to 30.41          up to 22.3    as before
   its devices and the pump's first drivers at 3x w   4.95 to 17.23 (800)    up to 9.5     +0.49 mW
   the pump's first drivers alone at 3x w             5.97 to 28.40          up to 20.1    +0.17 mW
   =================================================  =====================  ============  ===========

   At 600 MHz one seed of the second attempt did not settle in 100 cycles. With the pump's weak
   cross-coupled pairs removed the pump's own scatter fell to 8.1 ps, but its offset at ss rose to
   +8.2 ps. Larger devices buy the scatter down only as the square root of their area, and the power row
   has about 0.38 mW left, so the remaining offset needs a trim of the core's lock point from a
   calibration, or a detector whose inputs and outputs are swapped in alternate control periods. The row
   is listed in signoff/pending. The CI run of commit 26de943 reads 5.08 to 30.32 ps at 600 MHz and 4.12
   to 28.49 ps at 800 MHz, 8 of 20 runs over 12 ps, with every run settled (rows core_settled_mismatch).

Interpolator
------------

Mixer output too fast
   With only parasitic load the steps ranged from 3.9 to 9.8 ps. A 72 fF kit capacitor on each mixer
   output (about 150 ps time constant) flattened the middle of each interval.

Feedthrough from the pair with no weight
   A pair carrying no current still couples its phase to the output through its gate-drain overlap,
   which made the step at the mux change about +0.5 LSB. Four cross-coupled w=2 dummies cut the shift
   from 2.7 ps to 0.13 ps.

Capacitance on the mixer tails
   A side carrying one unit cannot follow its tail node through the crossing, so the first step of each
   interval was 1.4 times the average. Minimum switches (w=0.42) and a compact 4 by 4 DAC with a 2.5 fF bus
   estimate brought it to +0.10 LSB at tt and 800 MHz. The estimate holds only if the DAC is drawn
   compactly.

First step at ff and 800 MHz
   The first step of each interval depends on the mixer output capacitor in opposite directions at
   different corners, and at ff and 800 MHz the smallest DNL was -0.63 LSB against -0.6. No single
   capacitor value met both ff at 800 MHz and tt at 600 MHz. Most of it was the converter's delay, which
   depended on the mixer's swing at ff: with the wider converter mirror loads (see Converter) the
   smallest DNL is -0.27 LSB at ff and 800 MHz without mismatch, and over the 10-seed mismatch run at tt,
   ss and ff, 600 and 800 MHz, every sample meets -0.6 and is monotonic, on the schematic and on the
   extracted cell (see Interpolator DNL at ff).

Output path and detector
------------------------

Trim switches at the bottom plate
   The floating bottom plate went below vss and turned the off switch on in reverse, so trim steps ran
   from 1.2 to 3.9 ps over corners. The switches are on the top side, as transmission gates, each with a
   local inverter pair and drivers scaled with the switch.

StrongARM outputs stranded
   With full-swing inputs, the low output stopped at 0.7 V once its input turned off. An always-on nfet
   between the two pair drains keeps it moving and shortens resolution.

Detector sampling late on the fb edge
   Sampling starts late on the 50 ps fb edge, so the flip point was more than 40 ps after the fb
   mid-point. An lvt tail and one l=0.17 inverter on each reference input, taken crossed, centre it at
   -0.7 ps at tt. It still moves from -6.8 ps (ff) to +5.0 ps (ss), because fb's edge rate and the
   inverter delay follow the corner differently.

Model bins
   Several finger widths (nfet 0.84 um at ss, pfet 0.84 um at tt, nfet_01v8_lvt at 1 and 2 um at tt and
   ff) fail the kit's bin parameter checks. Those devices use other widths or nf=1.

Loop bench
----------

Lock point placed against the wrong clock
   The first placement took fb against ckin, whose node is loaded differently from ckref, so the
   behavioural loop settled 13 steps away from the carry. The held-code runs now measure fb against
   ckref with no offset, whose node is driven and loaded as in the closed loop.

Detector offset not in the placement
   The first transistor loop at tt settled at positions 121 and 122 rather than 127 and 128, with five
   cash changes, because the detector then flipped about 28 ps away from fb's mid-point. A detector run
   (the output replica clocking the detector against a reference swept by 1 ps a cycle) now measures
   where the decision flips, and the placement subtracts it.

Code loaded too late
   The co-simulation wrapper first loaded the code through the register bus on control-clock edges,
   which with the reset synchroniser took seven edges, so the loop started at position 0. The wrapper now
   runs the reset and the register program on a local clock at time zero, before the first control-clock
   edge.

d_cosim delay
   d_cosim adds 1 ns to every output by default, a whole input cycle at 800 MHz. The model line sets
   delay=10p.

Phase spacing under mismatch (open)
   Without mismatch the spacing error is 2.0 ps at tt, but the 10-seed mismatch run gives 6.5 to 32.4 ps
   against 12 ps, worse at 600 MHz where both band capacitors are switched in. The stage pair (w=3.5
   l=0.15), the lvt loads (w=3.2 l=0.35) and the small band and trim capacitors are all small in area. A
   cure needs larger devices at the same current density, which costs current and the 6% margin at ss and
   800 MHz.

Window thresholds follow vdd
   The window ladder divides vdd, so its thresholds move with the supply (1.045 V for the slow limit at
   ss). The window deck first ramped vctrl around the tt thresholds only and found no crossing at ss and
   ff; its ramps now follow vdd.

Interpolator under mismatch at ff (open)
   With 10 mismatch seeds at ff the first step of an interval reaches -1.24 LSB at 800 MHz and four seeds
   are not monotonic at 600 MHz. The unit current sources (w=1.6 l=1, 20 uA) and the minimum steering
   switches set the unit match, and the first step is already marginal without mismatch.
   With the wider converter mirror (see Converter) the 10-seed run over tt, ss and ff at 600 and 800 MHz
   (signoff sim, interpolator bench) gives a smallest DNL of -0.449 LSB, every sample monotonic, and a
   largest DNL over 0.6 LSB in 3 of the 20 samples at ff (0.617, 0.636 and 0.654 LSB), which stays open.

Logic
-----

Register writes lost after reset
   The first manual-load cases of the logic bench wrote MODE on the first control-clock edge after
   rst_n rose. The reset synchroniser holds the register block for two more edges, so the writes were
   dropped and the sequencer started a band search from position 0. The cases now leave three control
   clocks after the release before the first write, as the co-simulation wrapper does. Every
   testbench that drives the register bus must do the same.

Random updates stopped by the single-step watchdog
   The zero-latency test first ran 400 random decisions in a row in run mode. With the sequencer in
   place, single steps that never reach 16 updates without a cash change end in failed after 256
   updates, and the random run stopped there. The test now reloads its present code through manual
   mode every 100 updates, and checks that the sequencer stays in single steps or locked.

Cash change in lock away from the carry
   After the input was slowed from 800 to 565 MHz in lock (logic bench, model with the nominal
   parameters, 1 ps detector noise), the loop relocked with its dither on positions 158 and 159, next to
   the carry from cash 156. One noise-driven decision at 159 carried into cash 157 within the 64 held
   updates. This is the behaviour that the placement of the lock point on the binary carry avoids, so
   the held-lock check counts cash changes only where a case places the lock point, and the three carry
   cases (lock point on the carry and one step either side) require none.

vctrl at the fast limit in a band above 0 (open)
   The band-trial table moves only towards slower bands, except for the return after a move for slow
   room. A loss of lock whose band search meets lo in a kept band above 0 therefore ends in failed with
   cal_fail, although a faster band might hold the input. The sequencer follows the table, and the
   logic bench has no case of it.

Model
-----

Figures in this section come from the model bench (benches/loop.py --model) on schematic block fits,
with 1 ps rms detector noise and seed 7, unless stated otherwise.

Quarter flag read with the opposite sense (open)
   The window run of the model fit ramps vctrl through vctrl_window, and at tt, ss and ff the quarter
   output is set below its threshold, while vctrl still has a quarter of the window towards slow. The
   band search moves to the next slower band when quarter is set, so it keeps a band whose lock point
   lies in the last quarter and leaves one with room. In the 600 to 800 MHz sweep, 762 MHz at tt keeps
   band 2 with 4 mV to the slow limit and 618 MHz at ss keeps band 0 with 1 mV (sweep_room_v 0.0043 at
   tt, 0.0014 at ss and 0.0011 at ff). The model presents the flag as the circuit drives it, so the
   figures will follow whichever side is changed.

Relock after the step at ss held back by one more carry (open)
   After the 60 ps step at 600 MHz the loop arrives by single steps from below, so its dither settles
   with a full coin (163 and 164 on cash 161 at ss). When the new lock point lies close to the upper
   position, a noise-driven early decision there carries into the cash, and relock, which waits for the
   last cash change, moves out. At ss relock_ns is 373 ns (the carry comes 20 updates after the dither
   had settled at 107 ns). Over seeds 1 to 20 at ss, 14 relock later than 250 ns, against
   none without detector noise (93 ns each) and none at tt (93 ns each). The extra carry recentres the
   coin, after which the cash holds.

Quarter comparator toggles near its threshold at ff
   On the window run's ramp of about 5 mV a clock, the quarter output of an earlier window at ff
   changed three times over 18 mV on the way up. The fit takes the mean of every change on each ramp, and fails only when the
   changes of one ramp spread over more than 50 mV.

No lock below 676 MHz at ff (fixed)
   An earlier line reached only about 750 ps at the slow window limit at ff, against the 833 ps that
   600 MHz needs, so the sweep failed from 600 to 669 MHz. The present line reaches 1031 ps at 0.945 V
   in band 3, and 600 MHz at ff locks in band 3 with 96 mV of room.

Pump sweeps on the whole core
   The first pump deck swept the pump output with the whole core in the deck, and each point re-solved
   the core's operating point with gmin stepping (420 s CPU at tt). The currents, sweeps and preset
   voltage now come from a deck with the pump and a loop filter alone (15 s), and the core deck keeps
   only the ac run for the capacitance on vctrl.

Loop bench run time and co-simulation
-------------------------------------

Loop bench over its CI budget
   The whole loop bench at tt and 800 MHz took 26.1 CPU minutes (run base_800, schematic): 0.8 for the
   fit, 5.5 for two 48-cycle held-code runs, 0.5 for the detector runs and 19.3 for the 320-cycle loop,
   against 25 for a corner. ngspice counted 46,168 accepted and 6,797 rejected time points in the loop
   (144 accepted a cycle, where the maximum step alone would give 100) and 4.1 Newton iterations a time
   point. Device evaluation took 66% of the analysis time and the Sparse solver's factor and solve 24%.
   Every transistor is evaluated at every iteration, so the evaluations split as the 1,135 transistors
   do: core 38% (line 16%, PFD 10%), kit buffers and flops at the logic interface 32%, interpolator 14%,
   output buffer and replica 6%, detector 5%, divider 3%, bench clock drivers 3%.

   The decks now select KLU, which cut a 40-cycle held-code run from 2.93 to 2.18 CPU minutes with the
   same time points and fb edges (runs s0_ref and s1_klu, schematic). The held-code runs last 32
   cycles and average the last 8, which moved the placed reference by -2.3 ps (416.8 to 414.5 ps),
   because vctrl still creeps from the open-loop preset after cycle 16. That is well inside the one step
   either side that the cash tolerates. The CI run ends
   at the control edge that shows relock (eight records after the step with one cash value, the
   definition the relock figures use), at cycle 260.5 at tt. Against the 320-cycle run on the same
   netlist (run f2a against base_800) the loop moved by 0.2 ps of static phase error (6.69 against
   6.48 ps) and -0.1 ps of jitter (11.44 against 11.57 ps), with the same position range (1), cash
   changes (0), code shift (9) and relock (95.55 ns), and its CPU time fell from 19.3 to 11.3 minutes.
   The whole bench at tt now takes 15.8 CPU minutes at 800 MHz, 16.3 at 700 MHz and 16.8 at 600 MHz
   (runs rec_800, rec_700 and rec_600, schematic, listed in Loop runs). At 800 MHz on the re-ranged line
   it took 16.2, 14.7 and 18.8 CPU minutes at tt, ss and ff (runs final_tt, final_ss and final_ff).

   Three other changes were tried and left out. A maximum step of a fiftieth of a period gave 11% fewer
   accepted but twice as many rejected time points and 6% more iterations. Clock sources without
   corners (tanh of a sine) saved 2.5% of the iterations and moved fb by 1.5 ps. reltol=2e-3 saved 20%
   of the loop's CPU time but moved the jitter from 11.4 to 16.0 ps, because one marginal decision near
   cycle 30 went the other way and put position 129 inside the window. trtol=10 did not change the
   step count.

Model comparison on a run ended at relock
   The loop run in CI ends eight records after relock, and the first comparison with the model asked
   for 16-record means and 24 records after the step. At 600 MHz the 60 ps step is only 7 steps, the run
   held 15 records after the step, and the comparison's error ended the whole bench, so no loop figure
   was printed (make loop FIN=600 on commit 3ca9c89, recorded in doc/loop_runs.rst). A run that ends at
   relock now takes its code shift from 8-record means, an even count that averages a one-step dither
   exactly, the comparison needs only the records of its means, and a comparison that cannot be made
   leaves model_error_pct unprinted, which fails its row, while the other figures stand. The 320-cycle
   runs of make loop-corners keep the 16-record means.

Time reversal in the co-simulation
   d_cosim added 10 ps to every logic output while the analog step reached a hundredth of a period
   (12.5 ps at 800 MHz, 16.7 ps at 600 MHz). When the logic changes an output more than that delay
   before the end of an accepted step, d_cosim pulls the step back to just after the change. If ngspice
   then rejects the shorter step, its next time point lies before the logic's time and the Icarus shim
   reports 'time reversal', after which the logic and the analog side no longer share one time. A
   24-cycle held-code run at 600 MHz with a 2 ps delay reproduced it twice during the register program
   at 320 ps, and the same run with 25 ps gave none. The logic's delay is now 1.5 times the maximum
   step, so every output lands in a later step and no step is pulled back. The log check of every run
   also fails on d_cosim's warnings of output in the past and time behind the logic. The loop at tt then
   ran cleanly at 600, 700 and 800 MHz (runs rec_600, rec_700 and rec_800, schematic).

Corner runs and interpolator bench run time
-------------------------------------------

Passive corners left out of the block runs
   The block decks and command benches run through benches/run_deck.py loaded the kit's whole process
   section, so resistors and capacitors stayed nominal at ss and ff while the sign-off runs them high
   and low. The header is now built from the process section with the passive files swapped, the same
   cards as the sign-off header, and the two crossings ss_cold and ff_hot are corners of run_deck.py.
   At tt the block figures did not move (output buffer rise delay 221.8 ps, lowest pump up current
   248.3 uA).

Interpolator bench run time (partly open)
   One interpolator run took 1.78 CPU minutes at tt and 800 MHz, against about 0.6 for each of the 60
   runs in CI. The pulse sources of the phase generator put four breakpoints a cycle each into the run,
   which added about 97 time points a cycle to the 312 of the maximum step. The clocks are now square
   waves with tanh edges of the same 10-90% time, held low until their first edge, and the maximum step
   is 5.5 ps in place of T/312. The figures below are schematic figures without mismatch, from the
   runs base (before) and s55 (after) of run_deck.py:

   ===========  ===============  ===============  ===============  ===============
   figure       tt 800           ss 800           ff 800           tt 600
   ===========  ===============  ===============  ===============  ===============
   CPU (min)    1.78 / 1.11      1.87 / 1.09      1.77 / 1.19      1.81 / 1.39
   dnl_max_lsb  0.256 / 0.262    0.377 / 0.376    0.413 / 0.415    0.397 / 0.425
   dnl_min_lsb  -0.223 / -0.220  -0.324 / -0.318  -0.696 / -0.694  -0.193 / -0.193
   monotonic    1 / 1            1 / 1            1 / 1            1 / 1
   step_ps      6.522 / 6.519    6.518 / 6.517    6.521 / 6.519    8.689 / 8.690
   ===========  ===============  ===============  ===============  ===============

   Each cell is before / after. The largest move is +0.028 LSB (dnl_max_lsb at tt and 600 MHz), and a
   run at 800 MHz now takes 1.1 to 1.2 CPU minutes, so the 0.6 minutes are not reached. No solver option
   helped within the 0.03 LSB: KLU left the CPU time at 104 s, bypass=1 cut it by a quarter but moved
   dnl_max_lsb by +0.06 LSB, and reltol up to 3e-3 saved under 10% of the iterations. A maximum step of
   T/200 moved the first step at 600 MHz by 0.5 ps (+0.06 LSB).

   Fewer cycles a position is where the time is, and it is held back by the bench's own bias. Two cycles
   in place of three (with a step of T/200) give 0.74 CPU minutes but moved dnl_max_lsb by +0.040 LSB at
   tt (the edge after a mux that changes its select late), and two cycles with three after a late select
   moved it by -0.058 LSB at ff. nbias is an ideal 50 uA into one diode and is kicked by every unit
   switch, and even with three cycles the edge still moves by 0.2 to 0.5 ps over the last cycle of a
   position. With 5 pF on nbias two and three cycles agree within 0.023 LSB at ff, but the capacitor
   itself moves the ff figures from 0.413 and -0.696 to 0.292 and -0.610 LSB. Part of the interpolator's
   DNL is therefore set by the impedance of the bench's bias node, which the bench should take from the
   design's own bias distribution before the cycles are cut.

Delay line range
----------------

Figures in this section are schematic figures from the delay-line bench (benches/delay_line.py, one
run a corner at 800 MHz, signoff sim on a scratch copy of the configuration with the two crossings
added), unless another run is named. ss_cold is ss at -40 C and 1.71 V with resistors and capacitors
low, ff_hot is ff at 105 C and 1.71 V with them high.

Bands carried almost none of the range
   With band caps of 4.5 and 8.8 fF on a stage node of about 35 fF and a vctrl window of 0.5 to 1.1 V,
   band 0 spanned 415 to 1253 ps at tt and band 3 553 to 1756 ps, so adjacent bands overlapped by 92%,
   K_DL ran from 0.45 to 2.9 ns/V within one band and the slow limit of band 0 was a whole period at
   800 MHz. The window is now the 0.3125 to 0.5 share of vdd (0.5625 to 0.9 V at tt, 12 units of a
   64-unit ladder), and three caps of 13.5, 29 and 16 fF on each node put the bands about 1.33 apart,
   the ratio of the two test frequencies, so 600 and 800 MHz lock at the same place in neighbouring
   bands. The process moves the line by 1.9 times between ss and ff, which the four bands absorb:

   ===================================  ======  ======  ======  =======  =======
   figure                               tt      ss      ff      ss_cold  ff_hot
   ===================================  ======  ======  ======  =======  =======
   lowest lock frequency (MHz)          313.1   226.8   482.0   174.5    376.0
   highest lock frequency (MHz)         1325.7  981.9   1879.5  955.3    1407.8
   smallest band overlap (%)            47.2    35.9    55.6    78.8     10.4
   band ratio, smallest                 1.309   1.372   1.246   1.259    1.336
   band ratio, largest                  1.384   1.421   1.357   1.351    1.425
   window ratio, smallest               1.633   1.600   1.640   2.391    1.382
   window ratio, largest                1.766   1.661   1.824   2.597    1.464
   K_DL spread over the window          5.41    4.68    5.21    176      2.98
   smallest swing over largest          0.735   0.684   0.755   0.611    0.785
   band at 600 MHz                      2       1       3       0        2
   vctrl room at 600 MHz (windows)      0.482   0.456   0.267   0.365    0.219
   slow limit of that band over T       0.696   0.695   0.622   0.779    0.565
   band at 800 MHz                      1       0       2       0        1
   vctrl room at 800 MHz (windows)      0.444   0.457   0.263   0.307    0.151
   slow limit of that band over T       0.682   0.652   0.615   1.039    0.549
   line supply at 800 MHz lock (mA)     3.278   2.446   4.046   2.448    3.056
   ===================================  ======  ======  ======  =======  =======

   The vctrl room is that of the bench's lock run at each frequency, which locks the line as the pfd
   does. The 600 MHz figures come from the same bench with SIGNOFF_FIN_MHZ=600, at tt through
   run_deck.py. The sweep at 300 MHz puts the lock points up to 0.05 windows further from the slow
   limit than the lock runs at 800 MHz do.

Binary band caps give linear steps
   Two binary caps add 0, 1, 2 and 3 units of load, so the steps shrink towards band 3 (1.17 times
   from band 2 to band 3 in the first try). A third cap closes through two series switches, one on each
   band bit, and conducts only in band 3.

Longer loads curve the delay and cost current
   Loads of l=0.5 (w=5.4, then w=6.8 for three times the area) made the delay rise 1.87 times over
   0.49 to 0.84 V at tt, with K_DL growing about 3.5 times across it, and the larger gates raised the
   line's supply at the 800 MHz lock to 5.25 mA at tt, against 2.47 mA before. The loads are back at the
   lvt minimum length (w=4.1 l=0.35), where the curve is flattest and the node smallest. The pair is
   w=4 and the tail w=14 l=0.5.

Swing short at the fast end when hot
   At ff_hot the stage swing stopped at 1.04 V against the 1.18 V the replica asks for at the fast
   limit, because vbn reached the top of the replica amplifier's range before the tail carried the
   load current. The window ratio fell to 1.37 and the ranges of bands 1 and 2 no longer overlapped
   (-0.2%). The tail is now w=14
   (w=3.5 in the quarter-size replica), which gives 1.13 V and a window ratio of 1.38 to 1.46.

Line supply over the loop's power budget
   With the bands on the node, 800 MHz at tt locks in band 1 with 1.33 times the old load, and the line
   with its replica and converters drew 3.57 mA at the lock against 2.47 mA. The replica bias is now a
   quarter-size stage (3.53 mA), and the dummy stage a quarter-size stage with full-size input devices
   and a 5 fF kit cap on each output, which keeps stage 6's load (3.17 mA). With the final band caps
   the supply is 3.28 mA. That is 1.46 mW
   above the first line, so the loop's 10.3 mW at tt would become about 11.8 mW against 12, an estimate
   until the loop bench runs on this line. The 8 stages
   draw about 0.33 mA each, against the 0.25 mA of the budget, which no smaller node can recover,
   because the mux and converter inputs, wires and trim caps already make up about half of it.

Window ratio against K_DL spread and swing (open)
   Over a window in which the delay rises about 1.6 times, K_DL grows 4.7 to 5.4 times at tt, ss and ff
   (from a quadratic fitted to the seven sweep points) and the smallest swing is 0.68 to 0.76 of the
   largest, against 2.5 and 0.8. With symmetric loads the swing is vdd less vctrl and the load current
   falls faster than the swing, so a window narrow enough for both gives only about 1.45 times, which
   the process spread cannot afford. K_DL at the 800 MHz lock points is 0.90 ns/V at ss, 0.99 ns/V at tt
   and 1.14 ns/V at ff.

Converter edges in the bench's lock
   The bench locked ref rise to fb fall, a rising edge of one converter against a falling edge of the
   other. With equal loads on both outputs the two differ by 6.4 ps at tt and 10.8 ps at ss, which
   showed as spacing error. The pfd pairs the rising edges of ref and fb, so the bench now sweeps and
   locks on the fb rise half a period after each ref rise, and the spacing error without mismatch is
   2.1 ps at tt, 5.7 ps at ss and 2.0 ps at ff.

Stage 6 fast with the quarter-size dummy
   The quarter-size dummy left stage 6 about 6 ps fast at ss in band 0 and 2 ps at tt in band 1, against
   the trend of phases 0 to 4, because its outputs carry no band caps. The trim caps on stages 1 to 5
   went from 3.1 to 2 fF, which leaves phase 5 0.4 ps slow at tt, 2.7 ps fast at ss and 2.1 ps slow at
   ff.

Phase spacing under mismatch, second attempt (open)
   With the re-ranged line the 10-seed mismatch run at tt (signoff sim with --samples 10) gives 3.7 to
   31.5 ps of spacing error, 10 of 20 values over 12 ps (5.3 to 31.5 ps at 600 MHz, 3.7 to 24.4 ps at
   800 MHz), against 6.5 to 32.4 ps in the first attempt. The errors lie on the rising edges of phases 0
   to 5 and grow along the line (4.0, 10.3, 12.4, 21.0, 24.7 and 31.5 ps in the worst seed), while the
   falling edges, which the pfd locks, stay within 7 ps. A current mismatch between the two loads of a
   stage makes its rising output slower than its falling one, by about that share of the stage delay,
   and this duty-cycle error adds up stage by stage on the edge the loop does not hold. Halving it
   needs four times the load area at the same overdrive, which the power budget above does not allow.

Phase spacing under mismatch, third attempt (open)
   An offset on each device of stage 3 at the 800 MHz lock at tt moves the rise-to-fall skew of its
   output by about 3 ps for 10 mV on an input device, 2.3 ps on a bias load and 1.2 ps on a diode load,
   and the skew reaches phase 5 undamped. With the matching constants of the SKY130 device models
   (3.36 mV um for nfet_01v8 and 10.89 mV um for pfet_01v8_lvt) this is 3.8 ps a stage, three quarters
   of it from the loads, against 3.7 ps measured at 800 MHz and 4.8 ps at 600 MHz in the 10-seed run.
   The locked falling edge carries the offset between the ref and fb converters instead, 4.2 ps by the
   same constants and 5 to 8 ps measured. Pair and loads at four times the width (tail, replica, dummy
   and band capacitors scaled, 60 fF of fill on each output) halve the skew of each stage as expected,
   but the 10-seed run at tt (delay-line bench, schematic, scratch worktree) still gives 2.2 to 23.0 ps
   with 8 of 20 values over 12 ps, and the line draws 12.1 mA at the 800 MHz lock against 3.3 mA.
   Doubling both w and l at the same current leaves no band fast enough for either test frequency. A
   cross-coupled pair with a quarter of the tail in every stage leaves the skew of each stage unchanged
   (3.9 against 3.8 ps by the same offsets) and no longer reaches 800 MHz at ss. The same run of the
   unchanged line gives 3.3 to 30.9 ps with 11 of 20 over. Meeting 12 ps over ten seeds would take
   converters of four times the area and about ten times the stage area and current, some 45 mW above
   the present line against a power row with 0.14 mW of room. A duty-cycle correction loop, nmos
   loads with their better matching constant, or a trim of each stage at start-up would change the
   architecture and were not built.

Slow limit of band 0 beyond T at ss_cold (open)
   At ss_cold the lvt loads are starved towards the slow limit, band 0 rises 2.4 times over the window,
   and its slow limit is 1298 ps, 1.04 T at 800 MHz, where band 0 is kept with vctrl 0.632 V. A drift
   to the slow limit there would leave the line between T and 2T. ss_cold is not a corner of the
   locked configuration.

800 MHz near the slow limit of band 1 at ff_hot (open)
   Hot, the delay curve is flat (window ratio 1.38 to 1.46), band 2 starts at 644 ps and 800 MHz locks
   in band 1 at 0.8065 V, 0.151 windows from its slow limit. Raising the band 0 to 1 cap to 15.7 fF
   gave 0.242 windows there, but the band 0 and 1 ranges at ff_hot then no longer overlapped (-3.3%)
   and the line's supply at tt rose to 3.46 mA, so the 13.5 fF cap stays.

Quarter flag with the sense of lo
   The quarter comparator's latch was wired as the fast one, so quarter was set with vctrl below its
   tap, on the fast side, and the band search read it the wrong way round. Its latch is now wired as
   the slow one, and the window deck measures the quarter threshold on a rising quarter output going up.

Bench run time
   The sweep takes 4 bands of 7 points at 300 MHz with 4 ns of settling and 2.5 cycles a point, and the
   lock takes four runs of 10 cycles. One bench run at one corner takes 56 to 64 s of ngspice CPU, and
   61 s of CPU in all at tt and 600 MHz through run_deck.py.

Line held long in the core (partly open)
   The core start-up bench held the line 16.5 ps long against T/2 at tt and 800 MHz. About 9 ps of it
   was the bench's own measure, ref rise to fb fall, which mixes a rising and a falling converter edge,
   and ref carried one inverter input more than fb inside delay_line. fb now carries the same inverter
   input, and the bench measures as the pfd compares, the fb rise half a period after each ref rise,
   and also the wrap interval, phase 11 against the input stage's next rise. What is left is the pfd
   and pump offset, with a dead band that depends on the side from which the loop arrives. Over the
   four start cases at 800 MHz (core start-up bench, make core-startup) the line settles long by:

   ======  ==================  ==================
   corner  pfd error (ps)      wrap interval (ps)
   ======  ==================  ==================
   tt      3.3 to 5.4          4.8 to 7.2
   ss      8.4 to 13.6         11.2 to 16.8
   ff      1.6 to 2.2          2.3 to 2.9
   ======  ==================  ==================

   At ss the kit flops of the pfd stretch the overlap of up and dn, and the pump's up and down currents
   differ by up to 4.7% there (charge_pump_test.sp), so the residual charge is largest. It is carried in
   the phase spacing budget as an error of the wrap interval of up to 17 ps at ss, which with the
   mismatch above leaves phase_spacing open at ss as well; the cure is a shorter reset path or a pump
   matched within 1% at the lock point.

Core start-up at the corners
   The core start-up bench now takes its band from the corner's own delay-line sweep and runs four
   cases at 600 and 800 MHz: the fast preset, a start with vctrl at the slow limit of the window
   (where the line is longest inside it) and starts 50 mV above and below the preset run's lock, the
   last three without a preset. At tt, ss and ff every case's first pump pulse reduces the error and
   vctrl ends inside the window. The line settles within 2% of T/2 in every case except the start from
   the slow limit at ss and 800 MHz, which ends 13.6 ps long, outside the 12.5 ps band, for the offset
   above. The gain per cycle from the preset runs is 0.08 to 0.17, below the 0.1 to 0.3 of the budget
   at ss.

Detector flip point
-------------------

Figures in this section are schematic figures from the block deck (benches/bbpd_test.sp through
benches/run_deck.py at tt, ss and ff, and with corner headers written the same way for ss_cold, ss at
-40 C and 1.71 V with resistors and capacitors low, and ff_hot, ff at 105 C and 1.71 V with them high)
and from the loop bench's detector run (detector_flip in benches/loop.py, 1 ps a cycle) on the same
headers. Flip points are given as the skew of the
ckref_p mid-point after the fb mid-point, the block deck's sign, so the loop bench's fb-after-ckref
figure appears here with its sign changed.

Block deck measured against another point than the loop
   The block deck took the flip point against the crossing of ckref_p and ckref_n from inv_2 drivers,
   while the loop bench, its placement and the static phase error use the ckref_p mid-point. The inv_2
   pair crosses 7 to 19 ps before that mid-point, so the deck read -0.7 ps at tt where the loop's
   arrangement read +5.7 ps. The deck now drives the replica, the reference pair and ckin through an
   inv_4 behind 50 ohm as the loop bench does, measures against the ckref_p mid-point, prints the pair's
   crossing (pair_crossing_ps), bisects over ±40 ps and gives the resolve time 1 ps either side of the
   flip point. With the earlier detector it reads +8.9 (tt), +14.8 (ss), +3.7 (ff), +13.2 (ss_cold) and
   +6.6 ps (ff_hot).

Flip point following fb's edge rate
   fb's 20 to 80% time runs from 39 ps (ff) to 75 ps (ss). It turned the lvt tail on and set how fast
   the pair integrated, so the sampling point moved by about 0.3 ps for each ps of that time, while the
   reference reached the pair through a fast inverter. Two first attempts failed:

   - An inverter pair on fb and on each reference input, the clock side three times larger, gave every
     input the same edge, but the StrongARM's own aperture then put the flip point 44 ps after fb at tt.
   - fb and ckref_p racing through identical inverter chains into the pair, with the tail clocked by a
     nand of both, gave about +9 (tt), +16 (ss) and +2 ps (ff), because an inverter's delay grows with the
     edge time at its input and fb's edge is two to three times slower than the reference's.

   Each reference input now drives the pair through a twentieth of the replica's output stage (nfet
   0.5 um, pfet 1.2 um) into a cap_mim_m3_1 of 1.97 um by 1.97 um, so the reference edge at the pair
   follows fb's over process, temperature and the capacitor corner, and the capacitor sets the centre.
   With the lvt tail the two crossings were still 9.9 ps apart (+2.0 and -7.9 ps), with a regular tail
   at l=0.15 7.3 ps and at l=0.25 1.9 ps, so the tail is nfet_01v8 w=3 l=0.25. The pair is w=1 so the
   reference drivers see a small gate. The detector draws 100.1 uA at tt against 79.5 uA before, in the
   same deck. The replica still matches the output buffer within 5.6 ps before trim at the five corners
   (output_replica_test.sp: +0.16, +5.6, -2.8, -4.3 and +4.9 ps).

   ==================================  ======  ======  ======  =======  ======
   figure                              tt      ss      ff      ss_cold  ff_hot
   ==================================  ======  ======  ======  =======  ======
   flip point, block deck (ps)         +1.05   -0.74   -0.35   +4.57    +0.82
   flip point, loop's detector run     -2.51   -4.49   -2.50   +1.48    -2.49
   resolve 1 ps before the flip (ps)   348     495     247     452      338
   resolve 1 ps after the flip (ps)    281     420     191     368      279
   detector current (uA)               100.1   102.5   97.7    85.1     103.9
   ==================================  ======  ======  ======  =======  ======

   The loop's detector run reads 2.2 to 3.8 ps below the block deck at every corner. Its time step
   (T/200, a 1 ps step moved it by 0.01 ps), the output buffer on the replica's input and the block
   deck's toggling ckin were ruled out, and the cause is open. Under `signoff sim`, whose ngspice runs in HSPICE
   compatibility mode (hsa), the block deck reads the same at tt, ss and ff but +5.74 ps at ss_cold
   and +0.27 ps at ff_hot, so ss_cold is 0.74 ps outside the ±5 ps budget in that mode (open).

Multi-finger pfet models
   In a deck of its own, pfet_01v8 at w=6 nf=3 and at w=6.72 nf=4 drew 114 and 149 uA at vgs of -1.8 V
   and vds of -0.9 V at tt, against 904 uA at w=6 nf=1 and 436 uA at w=3.36 nf=2, with an A2 warning
   from the model. A clock buffer with a w=6 nf=3 pfet gave a 137 ps edge in the detector, yet another
   deck gave 867 uA for the same instance, so the bin a multi-finger pfet gets cannot be relied on. The
   detector uses single-finger devices only. The
   trim drivers xd3ap and xd3bp of output_replica and output_buffer are w=6.72 nf=4 (open).

Model on the re-ranged line
---------------------------

Figures in this section come from the model bench (signoff sim of the bench model at tt, ss and ff)
on schematic block fits, with 1 ps rms detector noise and seed 7, unless another run is named.

=====================================  ======  ======  ======
figure                                 tt      ss      ff
=====================================  ======  ======  ======
quarter set towards slow               1       1       1
window lo, quarter, hi (V)             0.5598  0.5358  0.5878
                                       0.8118  0.7751  0.8568
                                       0.8958  0.8550  0.9406
loop filter preset (V)                 0.5308  0.5042  0.5575
pump up, down (uA)                     262.6   265.8   258.9
                                       260.7   262.3   257.5
capacitance on vctrl (pF)              1.246   1.365   1.136
offset charge (fC a cycle)             1.536   2.990   0.189
detector flip, fb after ref (ps)       2.51    5.49    1.51
beta at 600 MHz                        0.292   0.242   0.359
beta at 800 MHz                        0.238   0.181   0.275
lock_time_us                           1.093   0.880   1.000
relock_ns                              93.3    93.3    106.7
held_cash_changes                      0       0       0
sweep_lock_failures                    0       0       0
sweep_room_v                           0.0624  0.0016  0.0862
sweep_room_share                       0.186   0.005   0.244
CPU minutes (fit, whole bench)         3.29    3.21    3.69
                                       3.59    3.50    4.01
=====================================  ======  ======  ======

The quarter flag is now set above its threshold at every corner, so the band search reads it as the
band-trial table does. The least room of the sweep rose from 0.0043 V at tt and 0.0011 V at ff, and at
ss it stays at 0.0016 V for the reason below. The logic bench and the nominal parameters of the model
take their values from the tt run of this table.

Beta above the budget at ff and 600 MHz (open)
   600 MHz at ff locks in band 3, where K_DL gives a gain of 0.359 a cycle against the 0.1 to 0.3 of
   the loop budget. The loop stays stable, but the core bandwidth reaches 34 MHz.

Fast limit of band 1 at ss (open)
   At ss, 724.9 MHz keeps band 1 with 1.6 mV (0.005 of the window) to the fast limit. Band 0 settles at
   0.782 V, 0.23 of the window from its slow limit, which sets quarter, and band 1 is then kept because
   lo is clear, although vctrl sits on its fast limit. The band-trial table sees room only towards slow.
   The line itself leaves a gap as well, because at ss the bands are 1.37 to 1.42 times apart while the
   middle half of a window spans about 1.25 times. Taking the better of the bands at each sweep
   frequency from the fitted curves gives at least 0.156 of the window at ss (689.7 MHz, band 0), 0.231
   at tt (703.5 MHz, band 1) and 0.258 at ff, against the quarter that the loop budget asks. A fourth
   comparator near the fast limit would let a trial that moved for room return to the band before when
   vctrl settles close to lo. Worked through the fitted curves (lock points, no noise), a threshold 0.15
   of the window above lo gives at least 0.156 of the window at ss, 0.186 at tt and 0.244 at ff, while a
   threshold a quarter above lo gives only 0.095 at ss, because it leaves band 1 at 662.8 MHz with 0.235
   for band 0 with 0.095. The rest needs bands closer together at ss.

Relock after the step on the re-ranged line (met, hazard open)
   The step case (60 ps at 600 MHz, seed 7) now relocks in 93.3 ns at tt and ss, and over seeds 1 to
   20 every seed relocks in 93.3 ns with a 7-step shift at both corners, against 14 of 20 late at ss on
   the first-cut line. The case itself is unchanged. The cure is a chance of geometry, since the new
   detector flip point and line put the lock point after the step away from the top of a full coin. With
   the reference moved by eighths of a step over two steps before the cold start (five seeds each, a
   scratch cocotb module around step_relock), 4 of 80 placements at ss and 6 of 80 at tt relock later
   than 250 ns (up to 507 ns at ss and 480 ns at tt). Without detector noise none of the 16
   placements of each corner is late (93.3 to 106.7 ns), so the late cases are the noise-driven extra
   carry that the earlier entry describes. A logic change would remove the hazard: at the first reversal of
   single steps, move one unit from the coin into the cash (or back) so that the dither sits on coin 1
   and 2, after which a carry needs two wrong decisions in a row.

Harmonic standby case on the seven-point sweep
   The logic bench's standby_exit_harmonic case typed five band 0 delays for the five vctrl points of
   the earlier nominal line, and with the seven points of the fit the case stopped in a ModelError
   (failures = 1). The case now keeps the first three delays of band 0 and stretches the rest to 560,
   700, 1400 and 2000 ps, so that the line passes T at 0.857 V and 3T/2 at 0.894 V inside the window, as
   before. The logic bench then gives failures = 0.

Crossing runs
-------------

The entries below come from the crossing runs of benches/crossings.py, recorded in doc/crossing_runs.rst
(schematic, without mismatch). The other blocks met their targets at both crossings, and the loop
filter has no numeric target.

Converter output stuck at ss_cold (fixed)
   At ss_cold (ss, -40 °C, 1.71 V, resistors and capacitors low) cml_to_cmos never switches in the
   interpolator bench, so the run finds no output edge. A short run of the same deck shows mixp and mixn
   swinging from 1.35 to 1.71 V but the mirror amplifier's output aout only from 0.34 to 0.95 V, so ainv
   stays between 1.33 and 1.72 V and out stays at 0 V. The headroom of the mirror amplifier at ss and
   -40 °C has to grow. The delay-line bench, whose ref and fb also pass through converters, still locks
   there. The converter's mirror loads are now 4 um wide (see Converter), and it switches at every corner
   and crossing.

Line longer than the period in band 0 at ss_cold (open)
   At ss_cold band 0 is 1298 ps long at the slow limit of the window, past the 1250 ps period at
   800 MHz (slow_limit_share 1.039), which is the case where the PFD can pump towards a false lock at
   3T/2. The core start-up run from the slow limit at 800 MHz meets a reference edge with no fb edge
   within a period and stops, while the run from the fast preset settles in 27.2 ns with β 0.101.
   Across band 0's window the line gain varies by 176 to 1 and the swing falls to 61%, and K_DL at lock
   is 1.42 ns/V at 800 MHz and 2.72 ns/V at 600 MHz against 0.4 to 1.2 ns/V.

Lock room and core gain at ff_hot (open)
   At ff_hot the lock point lies 0.151 of the window from a limit at 800 MHz and 0.219 at 600 MHz,
   against a quarter. The swing share is 0.785 and K_DL varies by 2.98 to 1 across a band, and the core
   gain per cycle from the fast preset at 800 MHz is 0.080 against 0.1 to 0.3.

Detector offset at ss_cold (open)
   The flip point is +5.74 ps at ss_cold against ±5 ps, so +1 ps and +5 ps of skew give the wrong
   decision there. At ff_hot it is +0.27 ps and every decision is right. At tt it is +1.05 ps, so the
   +1 ps case is also decided wrongly, which misses the 1 ps resolution at tt as well.

Converter
---------

Figures in this section are schematic, without mismatch. The interpolator and delay-line figures come
from benches/interpolator.py and benches/delay_line.py run through benches/run_deck.py at 800 MHz
unless 600 MHz is named. Duty, delay and supply current come from two scratch decks. The first is the
interpolator deck cut to its first 14 cycles at position 0, with the converter on its own supply
(delay from the mixp and mixn crossing to out at vdd/2). The second drives cml_to_cmos alone from two
square waves through a 1 kohm RC filter (150 ps for a mixer-like drive, 60 ps for a line-like drive),
centred half a swing below vdd and loaded by two kit inv_1.

Mirror amplifier bias below the inverter threshold at ss_cold
   The tails have their gates at vdd, so their current grows with the input common mode. At ss_cold
   the mixer outputs sit high (1.35 to 1.71 V) and the 2 um pfet mirror diodes need a large source-gate
   voltage to carry that current, so aout idles low and moves only from 0.34 to 0.95 V, below the
   restoring inverter's threshold. out never switches. ff was close to the same failure, because the
   mixer swings from 1.48 to 1.89 V there and the converter took 344 ps against 235 ps at tt. The mirror
   pfets are now 4 um wide, which lowers the diode voltage and lets aout rise well past the threshold.
   The wider mirror makes aout rise faster than it falls, which moved the duty to 52% at ss, so the
   restoring inverters' pfets went from 2 to 2.5 um. The input pairs and tails are unchanged, so the
   load on the line phases and on the mixer, and the dummy converter gates in delay_line, still match.

   Each attempt was run on the mixer-like scratch deck. A swing of 0.3 V is below what any corner's
   mixer gives (0.36 V at ss_cold) and was used as the margin case.

   ======================================  ======================  ==============================  ==============
   attempt                                 ss_cold, 0.36 V swing   0.3 V swing, ss_cold and ff     duty
   ======================================  ======================  ==============================  ==============
   as before (mirror 2 um, inverter 2 um)  no switching            no switching at either          0.485 to 0.515
   tails l=1 instead of 0.5                448 and 456 ps, 256 uA  not run                         0.506 to 0.519
   mirror 3 um                             not run                 no switching at ss_cold         0.494 to 0.520
   mirror 3.5 um                           not run                 543 and 534 ps, 297 and 298 ps  0.493 to 0.521
   mirror 4 um                             337 and 352 ps, 375 uA  465 and 470 ps, 255 and 261 ps  0.504 to 0.523
   mirror 3.5 um, inverter pfets 2.5 um    not run                 540 and 511 ps, 289 and 281 ps  0.477 to 0.514
   mirror 4 um, inverter pfets 2.5 um      304 and 305 ps, 369 uA  470 and 456 ps, 251 and 249 ps  0.489 to 0.517
   ======================================  ======================  ==============================  ==============

   The delays are rise and fall, and the duty covers every case run on that attempt, at up to five
   corners. The last row is kept, and its ss_cold figures at 0.36 V are from the cut interpolator deck.
   Longer tails also work, at about a quarter less current, but the line-like edges at tt are 15 to 22%
   slower (161 and 184 ps against 140 and 151 ps). The 3.5 um mirror with 2.5 um inverter pfets was also
   run in the interpolator bench at ff, giving 0.452 and -0.265 LSB at 800 MHz and 0.596 and -0.372 LSB
   at 600 MHz, both worse than the kept version.

   In the cut interpolator deck at position 0:

   =======  ===============  =====================  ===================  ======================  ====================
   corner   mixer outputs    duty before, after     rise delay (ps)      fall delay (ps)         converter (uA)
   =======  ===============  =====================  ===================  ======================  ====================
   tt       1.35 to 1.79 V   0.503, 0.509           235, 184             236, 194                384, 388
   ss       1.22 to 1.69 V   0.511, 0.516           239, 231             250, 248                250, 257
   ff       1.48 to 1.89 V   0.489, 0.505           344, 166             329, 170                641, 604
   ss_cold  1.35 to 1.71 V   none, 0.503            none, 304            none, 305               344, 369
   ff_hot   1.17 to 1.68 V   0.512, 0.516           173, 167             185, 183                305, 317
   =======  ===============  =====================  ===================  ======================  ====================

   With the line-like drive of 1.0 V the kept version gives a duty of 0.505 to 0.513, delays of 105 to
   220 ps and 209 to 421 uA over the five corners, within 10 ps and 16% of the previous version.

   Interpolator DNL, dnl_max and dnl_min in LSB:

   =======  =========================  =========================  =========================  =========================
   corner   800 MHz before             800 MHz after              600 MHz before             600 MHz after
   =======  =========================  =========================  =========================  =========================
   tt       0.262, -0.220              0.197, -0.108              0.425, -0.193              0.271, -0.222
   ss       0.376, -0.318              0.305, -0.259              0.221, -0.134              0.162, -0.094
   ff       0.415, -0.694              0.415, -0.269              0.371, -0.263              0.481, -0.375
   ss_cold  no output edge             0.270, -0.145              not run                    0.447, -0.256
   ff_hot   0.243, -0.141              0.224, -0.116              0.193, -0.158              0.152, -0.158
   =======  =========================  =========================  =========================  =========================

   Every run is monotonic with steps of 6.51 to 6.53 ps at 800 MHz and 8.68 to 8.70 ps at 600 MHz. The
   first step at ff and 800 MHz is now -0.27 LSB, because the old converter's delay grew steeply as
   the mixer swing fell near the end of an interval. At ff and 600 MHz the steps now fall from 12.9 to
   5.4 ps across an interval against 11.9 to 6.4 ps before, so that corner is 0.11 LSB worse at both
   ends (open, and not yet run under mismatch).

   Delay-line bench at 800 MHz:

   ====================  ==============  ==============  ==============  ==============
   figure                tt before       tt after        ss_cold before  ss_cold after
   ====================  ==============  ==============  ==============  ==============
   spacing_error_ps      2.13            2.10            5.18            6.23
   vctrl_lock_v          0.7502          0.7509          0.6329          0.6343
   kdl_ns_per_v          0.986           1.008           1.422           1.422
   slow_limit_share      0.682           0.680           1.039           1.038
   lock_high_mhz         1326            1340            955.3           971.3
   supply_ma             3.278           3.319           2.448           2.490
   ====================  ==============  ==============  ==============  ==============

   At ss_cold the phase errors of ph1 to ph5 moved by 0.5 to 1.4 ps. aout now swings further, so the
   live fb converter loads stage 6 through more Miller capacitance than the idle dummy gates load the
   other stages.

Layout of phase_interp
----------------------

The cell is drawn by layout/phase_interp.py and checked by ``signoff run signoff/phase_interp.toml``
(Magic and KLayout DRC, netgen LVS, Magic extraction of capacitance). Figures in this section come from
the extracted netlist build/extracted/phase_interp.spice unless the schematic is named.

Geometry of an earlier run under the new one
   Magic's ``load`` reads an existing phase_interp.mag, so the paint of the previous run stayed under
   the new one. DRC then found a via2 inside a MIM plate that the script no longer drew. The script now
   deletes the old .mag and GDS before it starts.

Mux inputs swapped in the second strip
   LVS reported evp, evn, odp and odn wired differently. Each mux has two strips of three input pairs,
   and the order of the p and n gates was taken from the pair number instead of the pair's place in its
   strip, so pair 3 had its inputs swapped. The order now follows the place in the strip.

Straps of one net landing side by side
   A switch source and the input-pair source of the same net landed 0.28 um apart on the same track,
   which broke the met1 and via1 spacings. A strap that lands within 0.6 um of a via of its own net now
   joins that via in met1 instead of getting its own.

Enclosures and the MIM plates
   A 0.23 um met1 strap under a 0.26 um via1 lacks the directional enclosure, so every via1 and via2
   carries its own pads. The kit keeps a capm 1.34 um from unrelated met3 and a wide met3 plate 0.4 um
   from other met3, so the MIM plates sit 2.4 um either side of the output pair.

Loop deck singular at the mux output
   dll_top still carried wire-load capacitors on evp, evn, odp, odn, ieven and iodd, which are now
   inside the drawn cell, so those nodes floated with only a capacitor each. They were removed, and the
   wire loads inside phase_mux, mixer_dac and phase_mixer went with the drawing.

Wire capacitance against the estimates
   =========================  =================  ==========================
   net                        extracted (fF)     schematic estimate (fF)
   =========================  =================  ==========================
   ieven, iodd                12.7, 14.4         10.5 (2.5 in the DAC, 8 in dll_top)
   evp, evn                   11.7, 12.6         10 (6 in the mux, 4 in dll_top)
   mixp, mixn (in the cell)   13.3, 14.8         3
   each phase input           2.3 to 3.5         none in the cell
   nbias                      30.0               20 in dll_top
   =========================  =================  ==========================

   The outn diffusion of the neutralization devices was made as large as the outp one and the output
   tracks of equal length, which brought the two outputs from 12.5 and 14.3 fF to 13.3 and 14.8 fF. The
   rest of the difference is the outn track's place next to the empty level in the channel under the
   mixer. It offsets both output edges alike and leaves the DNL alone.

Interpolator DNL at ff
----------------------

The largest DNL at ff came from the mixer inputs switching almost as steps against the 104 ps phase
spacing at 800 MHz, so the output capacitor does the interpolation alone and the steps shrink across an
interval (9.2 to 4.8 ps at ff and 800 MHz). ss has the slowest edges of the three corners and turns the
other way when the edges are slowed. Mismatch adds about 0.2 LSB in every sample, mostly as two intervals
of unequal span from the offsets of the mux and mixer pairs.

Attempts on the schematic, dnl_max and dnl_min in LSB without mismatch (scratch copies of the project,
interpolator bench):

=======================================  ==============  ==============  ==============  ==============
change                                   ff 800          ff 600          ss 800          ss 600
=======================================  ==============  ==============  ==============  ==============
none                                     0.415, -0.269   0.481, -0.375   0.305, -0.259   0.162, -0.094
20 fF MIM on each mux output             0.320, -0.236   0.368, -0.355   0.568, -0.409   not run
40 fF on each mux output                 0.239, -0.183   0.302, -0.314   0.758, -0.445   0.506, -0.229
80 fF on each mux output                 not run         0.173, -0.220   1.002, -0.498   0.715, -0.326
40 fF and mixer pairs w=8                0.535, -0.241   not run         0.636, -0.432   not run
mux loads 2.5 kohm                       0.448, -0.254   not run         0.361, -0.315   not run
pfet keepers on the mixer tails          not run         0.464, -0.684   0.121, -0.266   not run
nfet clamps on the mixer tails           not run         0.514, -0.369   0.252, -0.218   not run
mixer pairs w=8, l=0.3                   not run         0.634, -0.249   0.531, -0.473   not run
mixer output capacitors 98 fF            0.285, -0.181   0.479, -0.298   0.382, -0.313   0.262, not run
=======================================  ==============  ==============  ==============  ==============

Slowing the mux edges straightens ff but makes the middle of an interval expansive at ss, where the
fully weighted pair barely steers on the 0.5 V mux swing. Wider pairs flatten ss but load the tails, so
the end steps of an interval grow. Keepers hold an idle tail at ss but carry twice the current at ff.
The 98 fF output capacitors kept every ff 800 MHz sample under 0.49 LSB over ten seeds, but ff at 600
MHz still missed in two of ten (0.606 and 0.646).

On the extracted cell the 10-seed runs of the sign-off bench give:

================  ==========================  ==========================
corner            72 fF (kept)                84 fF (w=l=6.5)
================  ==========================  ==========================
tt, 600 and 800   0.231 to 0.412, -0.377      not run
ss, 600 and 800   0.285 to 0.507, -0.536      0.294 to 0.606, -0.592
ff, 600 and 800   0.375 to 0.602, -0.298      0.386 to 0.568, -0.296
================  ==========================  ==========================

The extracted 84 fF cell met every ff sample but missed at ss and 800 MHz (0.606) and came within 0.01
LSB of the low limit there, so the 72 fF capacitors were kept. The step at the mux change has to follow
the phase spacing over corners rather than a fixed capacitor, for example mux loads that track the line's
replica bias; that was not tried, because the interpolator bench drives the muxes from a fixed generator.

Two structural changes were then tried in a scratch worktree (interpolator bench, without mismatch
unless stated, dnl_max and dnl_min in LSB):

===============================================  ==============  ==============  ==============  ==============
change                                           ff 800          ff 600          ss 800          ss 600
===============================================  ==============  ==============  ==============  ==============
mux loads as pfet_lvt symmetric loads on vbp     0.276, -0.276   0.422, -0.374   0.473, -0.242   0.250, -0.115
band capacitors on the mixer outputs             0.189, -0.152   0.159, -0.145   0.240, -0.218   0.242, -0.137
the same, drawn and extracted, over ten seeds    0.335 to 0.506  0.267 to 0.452  0.454 to 0.616  0.397 to 0.525
===============================================  ==============  ==============  ==============  ==============

The mux loads biased from the line's vbp do not track, because the line holds the product of load and
band capacitance, not the load: at lock the loads drop 0.46 V at ff against 0.69 V at ss, a wider spread
than the poly resistor's, and the step at the mux change at ss grew to 9.6 ps. The mixer's output time
constant is what differs between the corners (10 to 90% edges of 240 to 278 ps at ff against 352 to
359 ps at ss, mostly from the passives), so the second change gave each mixer output the line's band
capacitors scaled by 2.3 (30, 67 and 37 fF, switched as in band_cap), with band1 and band0 as new ports
of phase_interp. The band the line picks follows the device corner and the input period together, and on
the schematic every corner and frequency came to 0.16 to 0.24 LSB (0.158 to 0.246 over ten seeds at ff
and 800 MHz). Drawn inside the cell's outline (mixp and mixn wiring from 13.3 and 14.8 fF to 22.7 and
24.2 fF), it passed DRC, LVS and the cell's own sign-off, and the extracted ten-seed runs met ff (0.506)
and tt (0.498), but at ss and 800 MHz, where the line locks in band 0 with every band capacitor off, one
seed read 0.616 and another -0.622. The plates that are off still load the outputs through their
wiring and switch drains, which are drawn larger than in the schematic. The change was not kept,
because it moves the miss from ff to ss and adds one on the low side. Smaller switch drains and shorter
plate tracks are the next step.

Dither across an interval boundary
----------------------------------

The dither bench (benches/dither.py) drives the extracted cell's code lines through kit flip-flops and
buffers as the decoder does, and dithers across 127, 128, 129 and 15, 16, 17. At 800 MHz 7, 6 and 1 of
97 output edges at tt, ss and ff lie outside the settled edges of their two codes, by up to 2.6, 4.9 and
1.6 ps (7 and 2.1 ps at tt on the schematic). A pair that carries no weight lets its tail float about
0.4 V above the working one, so the first unit that lands on it spends about 300 ps pulling the tail
down and that cycle's edge comes 2 to 5 ps late. Changing the select of a weightless mux moves the next
edge by 0.5 to 2 ps, and a unit leaving a pair overshoots by 0.5 to 0.8 ps. The architecture's timing of
the selects and the thermometer is in place and does not cover the floating tail.

Three changes were tried on the schematic with the dither bench at 800 MHz and the interpolator bench
without mismatch at 600 and 800 MHz (scratch worktree, one run at a time):

==================================================  ===========  ===========  ===========  ================
change                                              tt           ss           ff           dnl_max, ss 800
==================================================  ===========  ===========  ===========  ================
none                                                7, 2.10 ps   not run      not run      0.214
1: 1.4 uA trickle on each mixer tail (w=0.42 l=4)   2, 0.78 ps   5, 1.13 ps   2, 1.28 ps   0.397
2: trickle on the idle pair only, idle mux muted    4, 3.50 ps   not run      not run      not run
3: change 1 and a 6 kohm filter on each mux's bias  2, 0.85 ps   3, 0.75 ps   1, 1.15 ps   0.419
==================================================  ===========  ===========  ===========  ================

The trickle removed the late landing, but it carries the idle pair's phase, which jumps two phase
spacings at a mux change, so the last step of an interval grew from 7.9 to 9.1 ps at ss and 800 MHz. The
extracted cell already reaches 0.507 LSB there over the ten seeds and cannot afford that. A tail can only
be held near the working level by current through the idle pair, and that current costs about 0.1 LSB
for each uA unless the pair's gates are equal. Muting the idle mux with a pfet across its outputs avoids
the cost, but the mute then switches on the same thermometer edge as the unit and made the overshoot on
leaving a pair 3.5 ps. The bias filter removed the edge shift that a weightless select change couples
through the shared nbias (1.1 ps at ss). What remains in attempt 3 is the tail charge, about 15 to 20 fF
of mixer pair and switch drain, that drains through a pair when its last unit leaves, and it hardly
changes with the trickle (0.92 ps without it, 0.66 ps with it at tt). Removing it needs the thermometer
to change away from the output crossing, for example retimed to the interpolator's own output, which is
a change of the decoder timing outside phase_interp and has not been tried. No change was kept, and the
row review_r6_dither is pending.

Power on the extracted cell
---------------------------

The loop at tt drew 12.41 mW on the extracted cell against 11.92 mW on the schematic. A held-code run of
the loop deck gave 12.45 mW with the extracted cell, 11.99 mW with the schematic and 11.98 mW with the
extracted cell less the capacitance of its twelve phase inputs, so the whole rise is the 2.3 to 3.5 fF that
the cell adds on each phase: the locked line keeps its delay by raising its current, about 16 uW for
every fF on every phase. Spreading the phase tracks to twice the pitch changed nothing (12.055 against
12.054 mW), because the gate straps between the tracks couple as much as the tracks.

A supply breakdown of the same run (an ammeter in every block's supply) showed the charge pump drawing
0.95 mA: 250 uA each in its steered source and sink and 300 uA in the follower that holds the dummy
branch at vctrl. The pump now runs at 100 uA with a 150 uA follower, and the filter capacitor went from
1.0 to 0.29 pF so that, with the core's own 0.2 pF on vctrl, the core gain per cycle stays. The pump deck
gives an up and down mismatch of 2.3, 3.3 and 2.0% at tt, ss and ff against 2.5, 4.7 and 2.1% before,
and the held-code run gives 11.86 mW. A pump at 150 uA with 0.51 pF gave 12.06 mW.

   The smaller pump slowed the core's settling in the start-up bench (benches/core_startup.py): the gain
   per cycle fitted to the error decay fell from 0.108 to 0.077 at tt, 0.055 at ss and 0.074 at ff, the
   start from the slow limit at ss and 800 MHz was still 18 ps out at the end of the run, and the ff_hot
   crossing ended with the line 12.6 ps long. The pump was not the cause: the charge it delivers grows
   linearly with the pulse width (about 95 uA effective), and a 30% smaller filter capacitor moved the
   figure by 0.001. The change of vctrl per cycle against the up-minus-down width showed the core adding
   about 0.43 pF to vctrl during acquisition, not the 0.23 pF that the fit measures at 100 MHz, and the
   difference is the window comparator's input filter. Its 0.5 pF sits behind 21 kohm (10 ns), so over a
   settling of 10 to 40 ns it takes a growing share of the pump charge (27% after 10 cycles, 49% after 60,
   against 15% and 29% with the old filter capacitor) and gives it back late, which leaves a slow tail.
   The window's input capacitor and its three tap capacitors are now 0.1 pF, with 105 kohm for the same
   10 ns. The start-up bench then gives 0.126 (tt), 0.082 (ss), 0.133 (ff) and 0.085 (ff_hot), and every
   start settles. The window thresholds move by 4 to 10 mV and the quarter share stays at 0.250 to 0.255.

Logic timing at the slow corner
-------------------------------

The sampled decision and window readings reach dll_ctrl 8.35 ns after clk_ctrl at the slow corner
(review case S2). The first flow run missed setup by 2.51 ns, because they also ran through the
sequencer and the lock detector. Recasting the whole sequencer as next states for all eight readings
followed by a select reached -0.32 ns, but doubled the cells (2422) and the vectorless power, and was
dropped. late, vc_hi, vc_lo and vc_quarter are now registered on clk_ctrl at the input of dll_ctrl.
Only escalator_counter and phase_decoder take late as it arrives, through the final 2:1 select of their
precomputed up and down next states (rtl/code_select.sv, kept whole by synthesis, because otherwise
late was folded into the decode and missed by 0.32 ns). The sequencer and the lock detector judge the
same readings one clock later, so a band trial lasts up to 19 clocks and core lock 17, the fast-step
reversal is seen one update late and costs one more fast step back, and settled and lock rise one clock
after their 8th and 16th quiet update. The lock detector keeps a running count of its 16-update
excursion window, because an adder tree over the window missed by 2.06 ns. The therm registers take
their data one input cycle after clk_ctrl, and clk_therm's tree came out 0.30 ns shorter than
clk_ctrl's, so a post-tree hook (flow/balance_therm_clock.tcl) adds kit clock buffers at the clk_therm
root until it is no earlier than clk_ctrl at the slow corner. The clock-tree tool had used clkbuf_16
throughout, and clkbuf_4 and clkbuf_8 took the clock power from 0.73 to 0.54 mW.

=================================================  ===========  ==========  ========  ==============
run of the flow bench                              setup slow   hold fast   power     cells, flops
=================================================  ===========  ==========  ========  ==============
original RTL                                       -2.51 ns     0.02 ns     3.98 mW*  1171
readings registered                                -2.06 ns     0.075 ns    1.45 mW   1091, 123
running count, registered candidates, select kept  -0.108 ns    0.146 ns    1.62 mW   1087, 130
clk_therm balanced after the clock tree            +0.273 ns    0.149 ns    1.64 mW   1090, 130
clock buffers limited to clkbuf_4 and clkbuf_8     +0.183 ns    0.124 ns    1.44 mW   1094, 130
window loss judged only on tracking readings       +0.117 ns    0.101 ns    1.41 mW   1116, 131
=================================================  ===========  ==========  ========  ==============

With the readings registered, the closed-loop transistor bench at tt no longer dithered: the code
stopped at 127 after the first update and the core was preset, which took ckout 87 ps away from the
reference. The window comparator reads outside the window for the first control clock of the run, while
the logic is still in manual mode, and the registered copy of that reading reached the lock detector one
update later, after single steps had begun, where it made the second of two outside samples. The lock
detector now judges a window loss only on readings taken while the code was tracking (fast steps, single
steps or lock), as core lock already ignored the reading left over from the settle. An Icarus run of the
bench's logic with vc_lo high for the first two clocks reproduced the preset before the change and
dithers after it.

The power marked * is OpenSTA's vectorless propagation, which lets every register toggle. The others
come from a gate-level Icarus run of the routed netlist (flow/power_tb.sv) over 256 updates of locked
dither, read into OpenSTA with read_vcd at the typical corner. In the model bench at tt, lock from reset
now takes 1.12 us (0.93 us before) and relock 107 ns (93 ns, the step meeting the other half of the
dither), with no held cash change and no sweep failure.

Power of the whole IP
---------------------

The goal total_power_mw adds the routed logic's 1.41 mW (flow bench) to the 11.86 mW of the transistor
blocks at tt (loop bench), 13.27 mW against 12. The logic's share is sequential 0.62, clock 0.47 and
combinational 0.32 mW for 131 flops at 100 MHz, against the 0.6 mW of the plan's budget.

A held-code run of the loop deck at tt with an ammeter in every block's supply showed 0.96 mA in the
three converters, against the 0.5 mA of the budget, and 0.36 mA in the output replica. Converter tails of
l=1 in place of 0.5 take about a third less current at every corner, with the restoring inverters' pfets
at 3.5 um to keep the duty at 0.495 to 0.522 over tt, ss, ff, ss_cold and ff_hot. The output replica can
drive half the load from half the output stage, with the other half on s3 to keep the buffer's gate load,
and gives the same out-to-fb mismatch at every corner with 0.28 mA. Together they brought the loop bench
to 11.25 mW at tt with every row met at tt and ss, but at ff the transistor loop then relocked one update
earlier (80.4 against 90.4 ns) and the model comparison read 24.3% against 20, so the change was not
kept. Two more cuts were dropped: charge-pump references at 25 uA (up and down mismatch 7.7% at tt and
10.1% at ss_cold) and the bias generator's pbias branch at a quarter (a narrow-width effect cut its
current by a fifth). The goal is listed in signoff/pending. Meeting it needs about 1.3 mW, for example
clock gating of the logic's registers that hold in lock together with the converter and replica cut and
a model that follows the ff relock. The cut was later kept with the model's interpolator steps taken from
the corner's own line, and the pbias branch removed (Power margin).

Supply ripple
-------------

The supply bench puts 20 mV of 10 MHz sine on the whole IP's supply once the loop has settled. In the
sign-off run of commit 6172b43 the peak-to-peak error of ckout against the reference grows from 9.3,
10.8 and 9.4 ps on the clean supply to 25.0, 43.1 and 21.0 ps at tt, ss and ff (36.6, 42.6 and 32.0 ps in
an earlier version of the bench that started the ripple 200 cycles in). vctrl follows the supply by
about 20 mV through the replica bias, so the line's delay and the output path move together, and the
10 MHz part of the error alone is 20.7 ps peak to peak at tt. The peripheral loop follows the ripple one step every 10 ns, too
slowly to cancel a disturbance that moves the edge by about 8 ps in that time, and it lets the cash
change seven times over the two ripple periods. A supply-independent reference for the replica bias
and a regulated supply for the output buffer would be the cures; neither has been tried, and the
stretch row supply_ripple_jitter is missed.

Circuit fault on a short bench
------------------------------

The second circuit fault was first a band switch gate wired to band0 instead of band1, which the
delay-line bench caught through band_overlap at every corner (-79.6, -134.7 and -46.5% at tt, ss and
ff). The sign-off run simulates its faults one after another once the rows are done, and the delay-line
bench at three corners added about 200 s to that tail, which took the whole CI run past 40 minutes. The
fault is now the quarter reference of vctrl_window tapped one ladder unit off, which the window deck
catches through window_quarter_point (quarter share 0.169 to 0.174 against 0.22 to 0.28 at tt, ss and
ff). The window deck is short next to the delay-line bench but not a few seconds: its 3.8 us ramp at a
100 ps step takes about 70 CPU s a corner.

Servo fault run with no value
------------------------------

Once phase_spacing_duty was taken on the line locked by the closed core, the duty_servo_sign fault
(the stage servos' outputs swapped) drove the servos towards their rails more slowly than the 100-cycle
run, so the run failed its own settling check and the bench exited 1. The sign-off tool counts a run
with no value as no catch, and the CI run of commit 8d554a2 failed on it. Fix: a run that has not settled
prints its figures and core_settled = 0, which rows at nominal, duty and mismatch judge; the fault then
reads 122.7 and 132.2 ps of spacing error at tt, 47 and 53%, against 12, and a product run that does
not settle still fails CI through those rows.

CI run time
-----------

The whole CI run took 54 minutes and 299.5 CPU minutes once the supply, noise and flow benches were in,
against 40 minutes and 200 CPU minutes. Profiles of each bench at tt, each run alone through signoff sim,
put the interpolator bench's 60 mismatch runs first (about 1.7 CPU minutes a run), then the supply bench
(23.7 CPU minutes at tt: fit 1.6, held-code run 2.7, detector 0.5, rippled run 18.9), the loop bench,
the 23 delay-line runs (about 1.1 minutes each) and the model bench, whose fit and whose pump fault at
three corners each take about 4 minutes a corner. The entries below are the changes made for the CPU
time and the wall time, then the ones tried and not kept. With them the CI run of commit 2a09f71 took 27
minutes and 174.7 CPU minutes on 8 cores (user 10,341 s and system 142 s for the whole run, from
/usr/bin/time, in a fresh clone with an empty HOME). In that run the 60 interpolator runs took 46.5 CPU
minutes, the loop bench 47.1 (14.5, 14.2 and 18.4 at tt, ss and ff), the supply bench 32.3, the model
bench 7.3 and the flow 6.0, and the three faults 110 s of wall time in place of 505 s.

Interpolator bench cycles
   Most of the 0.2 to 0.5 ps that an edge moved over the last cycle of a position is the scatter of the
   5.5 ps time step, which moves each edge by about 0.1 ps with the time grid. In runs with a 2 ps step
   and four cycles a position (ff seed 3 and ss seeds 3 and 8 at 800 MHz, with nbias from bias_gen as in
   the next entry), the second edge after an update lies within 0.14 ps of the fourth everywhere but at
   four positions: 16 and 32, where the mux that lost its weight changes its select half a cycle after
   the thermometer (0.23 to 0.75 ps), and 1 and 17, where the first unit lands on a pair that carried
   none (0.01 to 0.33 ps). There the third edge is within 0.12 ps of the fourth. Each position now gets
   two cycles and those four get three, 72 cycles in place of 101, and the bench prints settling_ps, the
   change over the last cycle of the four. Two cycles everywhere were rejected, because in the same
   runs they raised dnl_max by 0.027 LSB on average at ff and 0.062 at ss, 800 MHz.

   The 60-run set with the change, in the CI run of commit 2a09f71 on the extracted phase_interp, gave
   the worst figures below, with the same seeds and bias as the sign-off run of commit 6172b43. A
   signoff sim of the same set before that commit gave the same figures. settling_ps is 0.15 to
   0.76 ps, the largest at ss and 800 MHz.

   ============  ====================  ====================  ====================
   corner        dnl_max (LSB)         dnl_min (LSB)         monotonic
   ============  ====================  ====================  ====================
   tt            0.412 / 0.425         -0.377 / -0.372       1 / 1
   ss            0.507 / 0.514         -0.536 / -0.531       1 / 1
   ff            0.602 / 0.635         -0.298 / -0.300       1 / 1
   ============  ====================  ====================  ====================

   Each cell is before / after. The ff sample at 800 MHz that read 0.602 now reads 0.635. Its largest
   step is the first one, position 0 to 1, which moved by 0.23 ps. The other steps of that sample moved
   by -0.25 to +0.29 ps, the scatter of the time grid, which shifts when the positions change length.
   A run costs 45 CPU s in place of about 60 on a quiet machine (43 and 53 s at 800 and 600 MHz at tt),
   and the 60 runs took 45.5 CPU minutes in all, run seven at a time.

Interpolator bench bias (open)
   The bench feeds nbias from an ideal 50 uA into one diode. The product feeds it from bias_gen, with
   its 200 fF MIM, 40 fF of wire in dll_core and dll_top and the charge pump's reference mirror on the
   net. At ss this has about three times the diode's impedance at low frequency (11.8 against 4.0 kohm
   at 1 MHz, from the generator's loop) and an eighth of it at 800 MHz (0.46 against 3.8 kohm). With
   the product's bias in the bench, the generator's devices come first in the deck, so every seed draws
   another mismatch sample and the figures move by up to 0.2 LSB seed by seed. With the old draws kept
   in a scratch deck, the generator alone moved dnl_min at ss and 800 MHz by -0.015 to -0.053 LSB, and
   without mismatch it raised dnl_abs_max on the drawn cell at ss from 0.417 to 0.458 LSB. The 60-run
   set with the product's bias and the new draws read -0.605 LSB at ss, 800 MHz, seed 8 (mixer_dnl_low)
   and 0.628 and 0.632 at ss and ff (mixer_dnl_high). The bench keeps the ideal bias until the mixer has
   that margin, and the gap is listed in signoff/pending.

Delay-line mismatch runs
   Each of the 20 mismatch runs of phase_spacing ran the whole band plan of the nominal run, a
   28-plateau sweep at 300 MHz and four lock runs, although its only judged figure is the spacing error
   of the lock run. A mismatch run now measures every band at the window ends and middle only (12
   plateaus in one deck), picks the band and the vctrl preset from them as the whole sweep would, and
   makes the same first, second and lock runs on its own line. It stops with an error when no band
   reaches the target inside the window. A first version took the preset gain from the chord of half a
   window, which misses the line's gain by up to 40%, so its lock runs ended up to 0.54 ps off and the
   spacing moved by up to 0.41 ps. The gain now comes from a parabola through the log delays at the
   three points. Every seed's spacing error is within 0.15 ps of its value from the whole sweep (3.30 to
   30.84 ps against 3.32 to 30.87, 11 of 20 over 12 ps either way), the lock error is 0.17 ps at most,
   and the nominal runs are unchanged. A mismatch run costs 35 CPU s in place of 60.

Supply bench quiet window
   The quiet window before the ripple is 16 cycles in place of 32, one repeat of the 16-cycle dither.
   From the preset the loop reaches its 127/128 dither by cycle 23 at tt and ss and 19 at ff, so the 32
   cycles of settling stay. The ripple response depends on the phase of the dither at which the ripple
   starts: a start one control period earlier gave 34.4 ps in place of 25.0 ps at tt. These three
   figures come from runs with the tanh bench clocks that were tried and not kept (below). With the
   PWL clocks the 16-cycle quiet window gave 24.97, 43.11 and 20.99 ps at tt, ss and ff in the CI run
   of commit 2a09f71, against 25.02, 43.12 and 20.95 ps with 32 cycles. The settle and
   quiet windows therefore move only by whole 16-cycle repeats, and the bench samples one of the two
   phases. The row's figure is the one the bench's phase gives, and the other phase is 9 ps worse at tt.

Runs side by side inside a bench
   The loop bench's two held-code runs share nothing and now run side by side, and so do the block runs
   of the model fit (line sweep, window, interpolator, detector and output path first, then pump and
   offset charge, which need the window's middle). The CPU time is the same, and the model bench at one
   corner now ends in about a minute in place of five, which shortens the pump fault's reruns at the end
   of the sign-off run. The drawn cell's configuration runs on two cores beside the main one.

Tried and not kept
   Clocks without PWL breakpoints (the tanh square waves of the interpolator bench, with the 60 ps
   reference step as a cosine ramp of the phase on the clock's flat top) cut the loop run by 6% and the
   rippled run by 7% of its iterations. Their 10-90% edge is 66 ps against the ramp's 48 ps, and the
   detector's flip point, found in 1 ps steps, moved from 2.51 to 3.52 ps at tt. The loop's static phase
   error moved from 2.12 to 3.14 ps and the model's relock at 600 MHz from 107 to 200 ns, one flip step
   apart, so the PWL clocks stay. device bypass (option bypass=1) cut a held-code run's analysis by 23%
   but moved its fb offset by 5.3 ps and its power by 1%.

Machine speed
   The CPU time of one deck varies by half on this machine: the same 16-cycle held-code deck took 38 to
   57 CPU s within an hour, and the loop run at tt took 22.4 CPU minutes against 5.6 in the make loop run
   of 2026-12-21 08:24 UTC, with the same 37,440 time points. The CPU figures of a CI run are therefore
   given with the run that made them.


Input duty cycle
----------------

The line is locked on one edge polarity: ref is the rising edge of the input stage and fb rises on the
input's falling edge plus the line, so the core locks the line to T - tCH and the input's duty sets half
the phases (review E1). With tCH = T/2 + d, rising phase k (ph_k against ph_k+6, k = 0 to 5) is off by
-(k+1)d/6, falling phase 6 + j by (5 - j)d/6, and the gap from phase 5 to phase 6 by 11d/6. At 800 MHz
an input of 47% (d = -37.5 ps) puts 37.5 ps on phase 5 and -68.8 ps on the gap.

The delay-line, core start-up and loop benches take the input's duty from SIGNOFF_DUTY_PCT (50% when
unset, 40 to 60% allowed); the loop bench moves the input pair alone and keeps the detector's reference
pair at 50%. Off 50% the delay-line bench locks from the three-point search, as a mismatch sample does,
and the core start-up bench runs the preset case alone at 800 MHz with its band from the same search.
The delay-line bench times the line delay from the input's fall and locks it to T - tCH, which is the
point where the pfd aligns fb with ref. It prints gap_5_6_error_ps, the rising phase-5 crossing to the
falling phase-0 crossing less T/12, beside spacing_error_ps. At 50% every deck is unchanged.

Present line at tt
   Lock runs of the delay-line bench at tt and 800 MHz, on the schematic with the circuits of commit
   5f2d90c, through ``benches/run_deck.py --command tt python3 benches/delay_line.py`` with
   SIGNOFF_DUTY_PCT at 47 and 53, and unset for the 50% run (the full sweep). Errors are in ps against
   (k+1)T/12, with the review's prediction in brackets.

   ==================  ==============  ======  ==============
   phase               47%             50%     53%
   ==================  ==============  ======  ==============
   0, rising           8.2 (6.3)       0.3     -6.9 (-6.3)
   1, rising           16.1 (12.5)     0.0     -14.5 (-12.5)
   2, rising           24.1 (18.8)     -0.2    -21.8 (-18.8)
   3, rising           32.4 (25.0)     0.1     -28.8 (-25.0)
   4, rising           41.6 (31.3)     0.4     -35.7 (-31.3)
   5, rising           49.3 (37.5)     0.3     -43.7 (-37.5)
   6, falling          -31.0 (-31.3)   0.7     32.5 (31.3)
   7, falling          -24.5 (-25.0)   0.7     26.4 (25.0)
   8, falling          -18.1 (-18.8)   0.8     20.5 (18.8)
   9, falling          -11.5 (-12.5)   1.3     14.6 (12.5)
   10, falling         -4.6 (-6.3)     1.8     8.7 (6.3)
   11, falling         2.2 (0)         2.1     2.5 (0)
   gap 5 to 6          24.0            104.6   180.3
   gap_5_6_error_ps    -80.14 (-68.8)  0.44    76.16 (68.8)
   spacing_error_ps    49.27           2.10    43.69
   vctrl at lock (V)   0.7938          0.7509  0.7059
   ==================  ==============  ======  ==============

   The measurement agrees with the review in sign and shape. The falling phases, which the pfd holds
   through the input's falling edge, agree with the prediction within 1 ps once the 50% run's own
   errors are taken off. The rising phases and the gap come out 10 to 31% larger: 49.3 ps against
   37.5 ps on phase 5 and -80.1 ps against -68.8 ps on the gap at 47%, -43.7 ps and 76.2 ps against
   -37.5 ps and 68.8 ps at 53%. The run at 47% matches the review's own (48.7 ps, phase 6 at -30.1 ps)
   within 1 ps.

   The excess is a duty error that the line adds. The taps' high time, read from the same runs, moves
   further from 50% along the line: at 47% it is 585.8 ps at phase 0 and 577.9 ps at phase 5 against
   587.5 ps at the input, and at 53% it is 664.4 ps and 671.2 ps against 662.5 ps. So each stage
   shortens the shorter half of the cycle by about 1.5 ps. At 50% both halves are equal and nothing
   adds up. The lock point's vctrl is not the cause, because the bench's gain run at 50% (vctrl 20 mV
   above lock) moves the rising and falling stage delays alike (3.4 and 3.6 ps a stage). Stage outputs
   that have not fully settled by the end of the shorter half would give this, but the cause was not
   isolated. A servo that holds each tap at 50% removes both parts.

Corners
   The same runs at ss and ff (SIGNOFF_DUTY_PCT 47 and 53, same bench path, schematic) give the same
   picture. Figures in ps:

   ======  ================  ================  ================  ================
   corner  spacing, 47%      gap error, 47%    spacing, 53%      gap error, 53%
   ======  ================  ================  ================  ================
   tt      49.27             -80.14            43.69             76.16
   ss      49.55             -79.01            42.04             76.12
   ff      49.32             -81.30            43.92             75.31
   ======  ================  ================  ================  ================

   The spacing row at 47 to 53% (12 ps) is missed by about four times at every corner until the line
   has its duty-cycle servo.

Core start-up at 45 and 55%
   The core start-up bench's preset case at tt and 800 MHz (run_deck.py with SIGNOFF_DUTY_PCT 45 and
   55, schematic, band from the three-point search) settles at both duties. The pfd sees the same
   small residual as at 50%, because the core aligns fb with ref whatever the duty.

   ==========================  ======  ======
   figure                      45%     55%
   ==========================  ======  ======
   band_800                    1       1
   settled_800                 1       1
   settle_ns_800               23.47   20.82
   static_error_ps_800         0.64    3.78
   pfd_error_ps_800            0.63    3.78
   wrap_error_ps_800           2.37    5.50
   vctrl_final_v_800           0.8266  0.6811
   beta_800                    0.148   0.100
   ==========================  ======  ======

   The two lock points lie 76 mV above and 70 mV below the delay-line bench's 50% lock (0.7509 V),
   which probably accounts for the change in beta; the line's gain at those points was not measured.

Run time of the duty runs
   Off 50% the delay-line bench takes 20 to 25 CPU s a run (21 s at tt) against 43 s for the full
   sweep at 50%, and the core start-up bench takes 61 and 64 CPU s at tt.

Loop at 45 and 55%
   make loop-duty on commit 87d0a08 (tt, 800 MHz, extracted interpolator, doc/loop_runs.rst) locks at
   both duties with cash held: static phase error 0.72 and 0.77 ps, jitter 9.85 and 8.50 ps, code
   shift after the step 8 and 10 steps against 9 at 50%. Without correction the line locks to T - tCH,
   10% shorter at 55%, and the loop draws 12.25 mW there against 10.24 mW at 45%, so the power row,
   judged at 50%, would be missed with a 55% input. A servo that holds the taps at 50% also holds the
   line's delay, and so its current, at T/2.

Model
   The model places phases 6 to 11 at the taps' high time (LoopParameters.tap_high) plus the line's
   steps, and its core locks the line to T - tap_high. At another input frequency tap_high keeps its
   share of the period. The fit sets tap_high to the input's duty times the period, or to a measured
   high time passed as fit(..., tap_high=...). At 47% phase 6 moves by -3% of T and the lock delay by
   +3% of T. At 50% the model's numbers are unchanged.

Duty-cycle servo
----------------

Figures in this section are schematic, at tt and 800 MHz without mismatch unless a corner is named. They
come from a scratch deck of the delay-line bench's lock run (the line with its replica bias, bias_gen
for nbias, the mux stand-ins and the pfd's inverter inputs, input through kit inverters, preset for
the first cycles, then 40 to 60 cycles), with vctrl set twice from the measured line delay so that the
fb rise lands one period after the ref rise, as the pfd locks it. Phase errors are against (k+1)T/12
from the input stage's rising crossing. The line without servos reads 2.07 ps there at 3.30 mA.

Each stage's skew is a shift of its two output crossings in opposite directions, and a differential
current into the stage's outputs moves them the same way. A DC current into one output of the input
stage moves its duty by 0.59% for every 10 uA, linearly up to 80 uA (4.8% at 80 uA, 9.4% at 160 uA).

Sensing the average of the outputs
   The first servo filtered each output through 20 to 60 kohm and 30 fF, compared the two averages in
   a five-transistor amplifier and integrated the difference on a capacitor that steered a sink pair
   on the stage's outputs. The correction current moves the stage's levels as well as its crossings,
   and the average sees the level shift in full, so the loop nulled the average with half the duty
   error left: a 47% input ended at 48.4% on the input stage. A load mismatch moves the low level of
   one output as well, which the average reads as about 0.23% of duty per 9 mV, against about 0.45 ps
   of crossing shift. The average of the outputs is the wrong quantity.

Source and sink pairs
   A source pair from vdd beside the sink pair would have kept the common mode still, but the outputs
   rise to vdd, where a pmos source has no headroom, and the two pairs need gate levels 0.4 V apart
   that one amplifier output cannot give. It was dropped.

Limiter, preamplifier and integrator
   The first and second versions sense the sign of the differential output. A limiting nfet pair on the outputs
   steers 5 uA into two 90 kohm loads, so its averaged outputs carry only the duty. A resistor-loaded
   preamplifier (gain about 3.6) ahead of the integrating amplifier divides the pmos mirror's offset,
   because pfet_01v8_lvt matches poorly (10.89 mV um in the kit's mismatch model against 3.36 mV um
   for nfet_01v8). The integrator drives an nfet_01v8_lvt sink pair on the stage outputs, from a larger tail on the input
   stage and stage 6 in the first version and from 15 uA on every stage in the second.
   With a 130 fF integrating capacitor alone the seven servos rang for over 100 ns; a 150 kohm zero in
   series with it settles every servo within about 35 cycles at 800 MHz. The reset holds the
   integrator and the limiter's outputs shorted while preset is high.

   With the second version on every stage (50%, tt, 800 MHz) the spacing error is 3.06 ps, and 8.75 ps
   at ss and 1.53 ps at ff. The line draws 3.70 mA against 3.30 mA: 0.11 mA in the sink tails, 0.06 mA in
   the limiters and amplifiers, and the rest because the servo's gates and drains slow the line, so
   it locks about 14 mV lower in vctrl.

Input duty at 47 and 53%
   The input stage must take the whole duty error of the input, 37.5 ps at 800 MHz for 3%, or about
   50 uA of fully steered correction. With 15 uA the input stage ends at 47.8 and 52.2% (spacing
   17.7 and 23.4 ps). A 45 to 60 uA tail on the input stage alone left a 3 to 8 ps spread between the
   stages, because its larger common-mode current moves the ref converter against the fb converter,
   and the same tail on stage 6 to match them made stage 6 about 2 ps faster than stages 1 to 5 (47%:
   3.21 ps, 53%: 14.72 ps, 50%: 7.77 ps, at 3.90 mA). A first sink pair of w=1 l=0.5 was in strong
   inversion at 45 uA and steered only 38 against 8 uA within the integrator's 0.3 V range.

Second version under mismatch
   The line with the second version on each of its seven stages, in a scratch copy of the project (delay-line
   bench with bias_gen for nbias, preset for the first 3 cycles and lock runs of 50 cycles),
   through signoff sim with ``--samples 10 --at fin_mhz=600,800`` at tt: nominal 2.45 ps at 600 MHz
   and 2.90 ps at 800 MHz at 3.57 mA, and 14 samples of 5.6 to 33.4 ps, 7 over 12 ps, against 3.3 to
   30.8 ps with 11 of 20 over for the line without servos in the CI run of commit 2a09f71. In two samples the lock
   refinement missed by 20 and 30 ps, because one servo sat at a rail for a whole run (+292 mV and
   -1280 mV of correction, a false operating point of the xhigh_po loads, see Duty-cycle servo, kept
   version), and in most samples the corrections were still ramping at cycle 50 of a
   600 MHz run.

   The limiter's loads are the cause of most of it. The kit's mismatch model gives
   sky130_fd_pr__res_xhigh_po 4.64 %um over the root of its area, about 1.0% for each 0.69 by 31 um
   load, and the null of the limiter is d = Rp/(Rp + Rn), so the loads alone leave about 0.35% of
   duty, 4.4 ps at 800 MHz, on every tap, more than the 3.8 ps skew of a stage that the servo was to
   remove. The preamplifier's loads (1.9% each) and the integrator's pfet_01v8_lvt mirror add about
   2 mV more at the preamplifier's input. The next servo needs loads matched to about 0.2% (for
   example res_high_po at 2.06 %um over about 70 um2 each), a better matched mirror or more gain
   ahead of it, and no xhigh_po resistor.

Duty-cycle servos on the delay line, first version
--------------------------------------------------

Figures in this section are schematic figures from the delay-line bench (benches/delay_line.py
through signoff sim) on two scratch copies of commit 5f2d90c with the input duty parameter
SIGNOFF_DUTY_PCT. One copy has a duty_servo on each of the seven stage outputs, in its first version (a sink tail of
4 units on the input stage and stage 6 and 2 on the others, w=1 sink pair), fed from a bias_gen on its own bench supply, so supply_ma
leaves out the shared generator. The servos are held in reset through the sweep, and each lock run
holds them for 3 input cycles and then runs 50 cycles, measured over the last 3. The other copy
keeps the committed line, with lock runs of 10 cycles. Runs servo_nominal, servo_duty and
servo_mismatch are the servo copy, and head_nominal, head_duty and head_mismatch the committed line.

Nominal figures
   Runs servo_nominal and head_nominal, 800 MHz:

   ===================================  ======  ======  ======  ======  ======  ======
   figure                               tt      tt      ss      ss      ff      ff
                                        servo   head    servo   head    servo   head
   ===================================  ======  ======  ======  ======  ======  ======
   spacing error (ps)                   3.86    2.10    10.66   7.05    1.47    1.52
   gap 5 to 6 error (ps)                -1.18   0.44    -2.80   0.52    -0.84   -0.11
   lowest lock frequency (MHz)          308.4   313.3   225.4   227.1   472.3   482.2
   highest lock frequency (MHz)         1260.7  1339.8  921.9   984.4   1823.4  1885.0
   smallest band overlap (%)            51.3    48.3    39.9    36.2    58.0    55.8
   vctrl at lock (V)                    0.7300  0.7509  0.6748  0.7106  0.8418  0.8525
   vctrl room (windows)                 0.496   0.442   0.438   0.450   0.291   0.261
   K_DL (ns/V)                          0.919   1.008   0.808   0.906   1.082   1.139
   slow limit of the band over T        0.706   0.680   0.692   0.649   0.637   0.614
   line supply at lock (mA)             3.643   3.319   2.822   2.463   4.403   4.130
   ===================================  ======  ======  ======  ======  ======  ======

   The servos load each stage output and slow the line by about 7 % (slow limit of band 0 at tt 660
   against 616 ps), and the line draws 0.27 to 0.36 mA more at the lock. Without mismatch they make the spacing worse at tt
   and ss. At ss every phase lags, by 4.3 ps at phase 0 rising to 10.2 ps at phase 4 and 7.7 ps at
   phase 5, against 1.6, 4.3 and 2.0 ps without the servos. At 600 MHz and tt the spacing error is
   3.73 ps with the servos and 1.88 ps without (runs servo_mismatch and head_mismatch, nominal part).

Settling
   At tt and 800 MHz without mismatch, each servo's correction v(xline.xservoN.control) -
   v(xline.xservoN.mirror), averaged over one cycle every 5 cycles, moves by less than 1 mV between
   cycles 40 and 50, and the corrections at cycle 50 are 0.3 to 8.8 mV (run servo_nominal). Corrections
   of 50 to 430 mV are slower. Under mismatch every one of the 20 samples has a servo still moving by
   more than 3 mV in the last 5 cycles, and with the input at 47 or 53 % servo 0 still ramps by 9 to
   22 mV every 5 cycles at cycle 50 (runs servo_mismatch and servo_duty). Lock runs of 200 cycles at
   the same vctrl (scratch reruns of the saved decks) still move at cycle 200:

   =========================  ===========  ============
   run                        spacing at   spacing at
                              50 cycles    200 cycles
                              (ps)         (ps)
   =========================  ===========  ============
   sample 5, 600 MHz          15.56        17.37
   sample 8, 600 MHz          15.34        15.92
   sample 1, 800 MHz          13.59        13.10
   sample 8, 800 MHz          12.94        12.94
   duty 47 %, tt, 800 MHz     9.76         6.73
   duty 53 %, ss, 800 MHz     22.66        15.81
   =========================  ===========  ============

   With the input duty off, servo 0 settles at -430 mV after about 175 cycles at tt.

Phase spacing under mismatch with the servos (open)
   The 10-seed run at tt (runs servo_mismatch and head_mismatch) gives:

   ======  ==========  ==========  ==========  ==========
   seed    600 MHz     600 MHz     800 MHz     800 MHz
           servo (ps)  head (ps)   servo (ps)  head (ps)
   ======  ==========  ==========  ==========  ==========
   1       14.80       4.85        13.59       3.30
   2       7.20        12.54       5.76        10.45
   3       7.07        16.46       7.59        14.70
   4       6.79        30.84       5.05        23.28
   5       15.56       9.32        12.63       6.42
   6       11.37       7.08        9.77        6.16
   7       27.21       7.79        8.00        6.88
   8       15.34       26.70       12.94       20.52
   9       7.81        26.78       7.87        20.69
   10      10.06       14.90       9.62        13.45
   ======  ==========  ==========  ==========  ==========

   Seed 7 at 600 MHz is void (see the next entry). With the servos 6 of the 19 valid values are over
   12 ps and the worst is 15.56 ps, against 11 of 20 and 30.84 ps without. The phase errors of the
   worst seeds, rising edges of phases 0 to 5 and then falling edges, are:

   =====================  =========================================================
   seed                   phase errors (ps)
   =====================  =========================================================
   5, 600 MHz             2.7 5.8 9.0 11.3 15.3 15.6 12.5 10.7 9.3 9.3 8.4 7.7
   8, 600 MHz             1.6 4.7 2.9 1.5 2.8 9.6 14.2 11.3 13.9 15.3 15.0 8.6
   1, 800 MHz             1.2 3.1 3.4 7.9 12.9 13.6 1.7 3.2 6.2 6.6 6.2 8.2
   8, 800 MHz             1.4 3.9 2.8 1.9 3.2 7.7 10.8 9.0 11.3 12.6 12.9 8.4
   =====================  =========================================================

   The servos halve the worst case but add an error of their own, and seeds that were good
   without them get worse (seed 1 from 4.85 to 14.80 ps at 600 MHz). The residual is larger at 600
   than at 800 MHz, as a duty offset in each servo's detector would be. By the kit's matching
   constant for xhigh_po (4.64 % um), the limiter's two load resistors (w=0.69 l=31) differ by
   1.4 % sigma, which sets the duty the servo holds by about 0.35 % sigma, 4.4 ps at 800 MHz and 5.9
   ps at 600 MHz. This is an estimate by hand and was not simulated. The servos settle too slowly to
   be judged at 50 cycles, and 200 cycles do not bring the worst seeds under 12 ps.

Preamplifier at 1.3 kV
   In mismatch seed 7 at 600 MHz the first two lock runs of the refinement start from an operating
   point with v(xline.xservo6.preampp) at 1.25 kV and v(xline.xservo6.preampn) at 1.43 kV. The
   servo is then dead, its correction runs to -1.14 V by cycle 50, v(xline.xservo6.control) goes to
   -0.44 V and v(xline.xservo6.mirror) to 2.05 V, while the line still runs. The kit's xhigh_po body
   resistance has a voltage term that turns negative above about 200 V across a w=0.35 l=17.5
   load, and the operating point lands there. The lock run, at a vctrl 0.08 mV away, starts
   correctly, but the refinement had taken its slope from the two dead runs, so the line locked
   19.6 ps short and gave 27.21 ps. The scratch bench then measured the peak of each preamplifier node and failed a run with a node
   above the supply, naming it (seed 7 at 600 MHz then failed in its first lock run, and seed 1 at
   800 MHz gave the same 13.59 ps). The final lock runs of
   servo_nominal, servo_duty and servo_mismatch, rerun with peak measures on every servo node, all
   stay between -0.1 and 1.95 V. An .ic of 1.6 V on the 14 preamplifier nodes avoids the state in the failing deck;
   .nodeset does not.

Saved decks need the run's .spiceinit
   A saved lock deck rerun by hand without SPICE_USERINIT_DIR pointing at the run's spice folder
   (which sets ngbehavior=hsa) gave preamplifier nodes at 750 V and 1.2 kV and other figures than
   the bench. Reruns of saved decks set SPICE_USERINIT_DIR.

Input duty with the servos
   Runs servo_duty and head_duty, 800 MHz, input high for 47 or 53 % of the period:

   ======  ============  ============  ==============  ==============
   corner  spacing       spacing       gap 5 to 6      gap 5 to 6
           servo (ps)    head (ps)     servo (ps)      head (ps)
   ======  ============  ============  ==============  ==============
   tt 47   9.76          49.27         -8.64           -80.14
   tt 53   16.76         43.69         7.49            76.16
   ss 47   10.29         49.55         -12.00          -79.01
   ss 53   22.66         42.04         7.99            76.12
   ff 47   11.62         49.32         -10.70          -81.30
   ff 53   15.57         43.92         10.37           75.31
   ======  ============  ============  ==============  ==============

   Servos 0 and 1 take most of the 37.5 ps input error and have not settled at cycle 50 (at tt and
   47 %, -303 and -218 mV and still ramping), so these figures are those of an unsettled line.

Bench run time
   One nominal run with the servos takes 177 to 203 s of ngspice CPU, against 42 to 49 s for the
   committed line, and a mismatch or duty run 115 to 132 s against 20 to 29 s. A lock run of 50
   cycles costs about 30 s. The whole 10-seed run at two frequencies took 47.5 CPU minutes and 23.8
   minutes on two cores with the servos (with its two nominal runs), against 9.3 CPU minutes and 4.8
   minutes without.

Duty-cycle servo, kept version
------------------------------

All figures in this section are schematic. Three kinds of run made them.

- Signoff runs: ``signoff sim signoff/vilstrobedll.toml delay_line --corner tt --samples 10 --at
  fin_mhz=600,800 -j 2`` (mismatch seeds 1 to 10 and the nominal run at each frequency), and the same
  command with ``--corner ss`` or ``--corner ff`` and ``--samples 0``.
- Line bench: a scratch copy of the delay-line lock deck at a fixed vctrl (band 1 at 0.7378 V for
  800 MHz), preset for the first 3 cycles, 40 to 80 cycles in all. It reports each tap's high-time
  error over its last four cycles and the delay from the input stage to phase 5.
- Loop bench: eight servos on ideal outputs whose duty follows the servo's own correction current
  at 0.06 % per uA, with a crossing slope of 6.7 mV/ps as on the line, at 800 MHz for 100 cycles. It
  shows the error that the servo's own mismatch leaves, without the line.

Servos held at a rail
   In the second version's mismatch run, one servo sat at +292 mV and another at -1280 mV for the
   whole lock run. Neither was a latch in the circuit. The operating point had put the node between
   the integrating capacitor and its series resistor at -7.6e14 V, and in another sample a
   preamplifier output at 814 V. The transient kept these values. The kit's xhigh_po model multiplies
   the body resistance by 1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2). That factor reaches zero and
   turns negative at a few hundred volts across the resistor, so the operating point has a false
   solution that gmin stepping can find. The servo now uses only high_po resistors, whose model is
   linear, and the series resistor sits on the ground side of the capacitor. No servo has sat at a
   rail since, in the 20 signoff samples or in any scratch run. The loop filter
   (circuits/loop_filter.sp) still uses xhigh_po.

Release step and ringing
   With the servos held, the line settles within 3 cycles and its taps stay within 1.7 ps of 50 %.
   When the servos were released, each one stepped by 15 to 80 mV. The seven loops in series turned
   these steps into a ring of up to 25 ps at the last tap, with a period near 60 cycles. The step
   came from amplifier nodes that preset did not hold. The preamplifier's outputs still carried the
   limiter's state from the operating point, where the input is static. The servo now also shorts
   the preamplifier's outputs during preset. The switch across the limiter's drains is wider, and
   the switch across the integrator is the minimum size. These changes removed the step of the input
   stage's servo, but not of the others. In the signoff lock runs, servos 3 to 5 still reach 50 to
   80 mV in cycles 6 to 10. Their cause is not found. Nominally they settle within about 30 cycles.

   The loop sets how long the ring lasts. A zero resistor twice the final value rang for more than
   80 cycles, and so did a faster integrator. In both cases the preamplifier's and the mirror's poles
   sit near the crossover. Each loop then peaks a little, and seven loops in series multiply that
   peak. The loop bench shows the same ring when its eight loops are chained.

Slow tail under mismatch
   With a 400 to 800 fF integrating capacitor, the nominal runs settled within 40 cycles. Under
   mismatch, though, a servo that needed 100 mV of correction ramped for more than 200 cycles. A
   weak-inversion sense pair is linear over only about 70 mV, so the integrator slewed. The sense pair
   now runs in strong inversion (w=0.42 l=2 at 2.7 uA, linear to about 0.3 V) with a 220 fF
   capacitor.

Correction range
   With the servos held, the stages' own high-time errors at 800 MHz reach 11.7 ps (seeds 1 and 8),
   about 5.5 ps sigma per stage. The sink tail is now 26 uA, which gives about 15 ps of high time at
   800 MHz when fully steered. At ss, a 15 uA tail gives 9.51 ps of nominal spacing at 800 MHz
   against 10.67 ps with 26 uA, and 0.09 mA less supply. At fixed vctrl, the tail current does not
   change the line delay.

Offset of the servo alone
   On the loop bench (seeds 1 to 4, 32 servos), the final servo leaves 3.2 ps sigma of high time at
   800 MHz. With a 0.3 um2 limiter pair (the second version's size), it leaves 5.1 ps. The limiter pair
   therefore accounts for about 2.3 ps, and the rest of the servo for about 2.3 ps. In the table
   below, each row makes one part very large (seeds 1 and 2, 16 servos):

   ========================================  ============
   part made large                           sigma (ps)
   ========================================  ============
   none                                      3.5
   limiter pair, 1.2 to 12 um2               2.4
   limiter loads, 275 to 4500 um2            3.5
   preamplifier pair and loads, 6x area      3.8
   sense pair and mirror, 16x area           3.1
   ========================================  ============

   The limiter pair's gates sit on the phase nodes. The line bench gives the delay from the input
   stage to phase 5 at 800 MHz and a fixed vctrl:

   ===============================  ==========  ==========
   servo                            delay (ps)  supply (mA)
   ===============================  ==========  ==========
   second version                      628.6       3.566
   final, limiter 0.3 um2           633.2       3.691
   final, limiter 1.2 um2           667.0       3.687
   final, limiter 2 um2             691.9       3.684
   ===============================  ==========  ==========

   An error near 1 ps would take a limiter of more than 8 um2, which the phase nodes cannot carry.

Results
   Line bench at 800 MHz (seeds 1 to 10, 60 cycles), rms high-time error over all taps: 4.4 ps with
   the second version and 3.3 ps with the final servo.

   Signoff run at tt, mismatch seeds 1 to 10. The high-time error of a tap is the fall error minus
   the rise error of its phase, as the bench's log gives them. The second version's 800 MHz run had
   finished 4 samples.

   ======================  ============  ============  ============  ============
   figure                  second, 600   final, 600    second, 800   final, 800
   ======================  ============  ============  ============  ============
   spacing_error_ps        7.79-33.42    5.89-11.63    5.63-14.84    4.55-10.89
   samples over 12 ps      6 of 10       0 of 10       1 of 4        0 of 10
   lock_error_ps, largest  30.27         0.53          6.54          0.40
   high time, sigma (ps)   7.9           4.6           4.8           3.5
   ======================  ============  ============  ============  ============

   Nominal runs with the final servo:

   ==========  ========  ==========  ========  ========  ==========
   corner      fin MHz   spacing ps  supply    vctrl V   lock high
   ==========  ========  ==========  ========  ========  ==========
   tt          600       3.84        3.945     0.6974    1183.8
   tt          800       3.54        4.015     0.6939    1183.8
   ss          600       11.04       3.211     0.6125    866.7
   ss          800       10.67       3.235     0.6178    866.7
   ff          600       1.67        4.607     0.8271    1691.8
   ff          800       1.62        4.710     0.8200    1691.8
   ==========  ========  ==========  ========  ========  ==========

   The second version gave 2.45 and 2.90 ps at tt, with 3.579 and 3.565 mA, vctrl 0.7300 and 0.7378 V,
   and lock_high_mhz 1290.1. At ss, rise and fall errors are equal within 1 ps at every tap. The
   spacing error there is a delay error that grows along the line, not a duty error. The final servo
   draws 0.37 to 0.45 mA more at tt. Of that, 0.14 mA is the servos' own current (17.6 uA each plus
   the 26 uA sink tail, against 8.9 uA plus 15 uA); the rest is the slower line, which locks lower in
   vctrl. vctrl_room at tt falls from 0.46 to 0.35 at 600 MHz and from 0.47 to 0.33 at 800 MHz.

   Over the last 10 of the 50 cycles of the signoff lock runs, the corrections still moved by 2.5 mV
   at the median, 7.2 mV at the 90th percentile and 11.9 mV at most (0.2, 0.5 and 0.9 ps). With the
   second version these were 7.4, 19.1 and 37.1 mV. A sample takes 81 to 86 s of ngspice time and a
   nominal run 127 to 128 s. The whole tt mismatch run took 16 minutes at -j 2.

Open
   The servo leaves about 0.27 % of the period as high-time error (3.5 ps sigma at 800 MHz), against
   a goal of 0.08 %. Half of it is the limiter pair's offset, and a larger pair slows the line. A
   servo that swapped the limiter's inputs and the integrator's sign on each control clock would
   cancel the offsets of every part. That needs a clock input and four small switches on each pair
   of phase nodes.

   The kept version is circuits/duty_servo.sp. Its block deck (benches/duty_servo_test.sp, an
   input-like stage with and without the servo into a next stage, 47% input, 60 ns, schematic) gives
   48.1, 48.9 and 47.4% at tt, ss and ff against 47.0, 46.9 and 47.0% without it, and 17.1, 16.6 and
   17.9 uA of the servo's own current besides its sink tail. The servo is not in the line yet: it
   meets the spacing row at tt under mismatch, but the 0.4 mA it adds at tt (0.7 mA against the line
   without servos) does not fit the power row, and a sample of the delay-line bench costs 81 to 86 s
   against 35 s. The servo has been run with an input duty off 50% only, not yet with supply ripple
   or with vctrl or the temperature drifting.

Converters for ref and fb
-------------------------

Figures in this section are schematic. Offset sensitivities come from a scratch deck that drives
one converter per device from the input-stage (startp, startn) or stage-6 (ph11, ph5) waveforms
recorded in the delay-line bench's lock run at tt and 800 MHz, with ideal sources, two kit inv_1
and 3 fF on each output. Each copy has a 10 mV source in series with the gate of one device,
raising its threshold magnitude, and the shift of the rising output edge at vdd/2 is the mean over
the last three cycles against a copy without offset. Line figures come from the delay-line bench
(signoff sim on a scratch copy of the project; ``--samples 10 --at fin_mhz=800`` for mismatch,
``--samples 0`` at tt, ss and ff for the nominal runs).

Kit mismatch of short nfets
   The nfet_01v8 model multiplies its whole threshold shift, mismatch included, by
   (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999), so 3.36 mV um holds only for large
   devices. At w=1 l=0.15 the sigma is 20.4 mV against 8.7 mV from the constant alone, and an
   operating-point deck of 200 diode-connected devices at 20 uA with the header of sample 3
   of the mismatch run gives 21.0 mV. pfet_01v8 (5.856 mV um), pfet_01v8_lvt (10.89 mV um) and
   pfet_01v8_hvt (5.5 mV um) have no such term. With it the offset of two cml_to_cmos is 5.65 ps
   sigma instead of 4.5 ps, against the 5 to 8 ps seen in the mismatch runs.

Converter offset by device
   In cml_to_cmos the rising edge of out comes from aout rising, which waits for the pfet mirror to
   turn on from cut-off, so a threshold error on either mirror device moves it by the mirror node's
   slew time, not by the gain-referred offset. Rising-edge shift for +10 mV on each device and its
   share of the sigma:

   ============  ==========  =====  ================  ========  ================
   device        size (um)   model  shift (ps/10mV)   sigma     sigma (ps)
                                    stage 6, input    (mV)      stage 6, input
   ============  ==========  =====  ================  ========  ================
   xapairp       2 / 0.15    n      1.76, 1.82        11.21     1.98, 2.04
   xapairn       2 / 0.15    n      -0.92, -0.93      11.21     1.03, 1.04
   xamirror      4 / 0.15    p      -2.27, -2.32      7.56      1.72, 1.75
   xamirrorout   4 / 0.15    p      2.84, 2.89        7.56      2.15, 2.18
   xatail        1 / 0.5     n      0.21, 0.21        7.15      0.15, 0.15
   xainvn        1 / 0.15    n      0.75, 0.75        20.41     1.54, 1.54
   xainvp        2.5 / 0.15  p      -0.11, -0.11      9.56      0.11, 0.11
   xoutp         2 / 0.15    p      0.51, 0.50        10.69     0.54, 0.54
   B half (7)                       0.01 to 0.40                0.02 to 0.45
   cross pair                       0.00 to 0.13                0.01 to 0.22
   others                           0.02 or less                0.03 or less
   all devices                                                  3.96, 4.03
   ============  ==========  =====  ================  ========  ================

   The two converters together give 5.65 ps, and the mirror devices alone 3.9 ps of it.

Mirror loads and preamplifiers
   Area does not help a mirror turning on from cut-off: its sigma falls with the root of the area
   while its node capacitance grows with the area. Each attempt was run on the stage-6 drive:

   ==========================================================  =================  ==========
   attempt                                                     one converter      supply
                                                               (ps sigma)         (uA)
   ==========================================================  =================  ==========
   cml_to_cmos as it is                                        3.96               276
   input pairs l=1                                             6.36               228
   input pairs l=0.5                                           4.74               249
   one mirror amplifier, pair l=0.5 or 1, mirror l=0.15, 0.5   5.0 to 7.7         102 to 120
   the same taking the falling edge of the amplifier           3.3 to 3.5         118 to 145
   the same with bleed currents keeping the mirror on          12.1               206
   stage-6 drive made twice as steep, cml_to_cmos as it is     3.09               277
   ==========================================================  =================  ==========

   A steeper drive, which is what a preamplifier gives, shrinks the pair's share but not the
   mirror's. Resistive (grounded-gate pfet) loads, pull-ups gated by the inputs and cross-coupled
   pfet loads either did not switch with the self-biased tail or gave 8 to 11 ps. Precharged drains
   read by nand gates reached 2.1 ps for one converter, but the ratioed nand let set linger, the
   latch reset 660 to 760 ps after the falling input crossing, and one sizing lost its state. An
   nfet clamp holding the drains above 0.8 V sits at the threshold of the sense inverter and gave
   9 ps.

Line converter
   A low-offset converter for ref and fb, line_converter, was built in a scratch copy of the project and
   is not in the line. It has one nfet pair (w=2 l=0.5) whose drains are precharged to vdd by pfets and
   left floating before the edge, so the drain falls with nothing pulling it up. A sense inverter
   (pfet w=6 l=0.15 against a weak nfet) takes the fall at about 0.97 V, and a nor latch holds the
   state and turns the precharge of the drain that has just fallen back on. Shift for +10 mV and
   sigma share, the largest terms:

   ===========  ==========  =====  ================  ========  ================
   device       size (um)   model  shift (ps/10mV)   sigma     sigma (ps)
                                   stage 6, input    (mV)      stage 6, input
   ===========  ==========  =====  ================  ========  ================
   xinputp      2 / 0.5     n      2.51, 2.49        4.31      1.08, 1.08
   xinputn      2 / 0.5     n      -1.08, -1.04      4.31      0.47, 0.45
   xsetp        6 / 0.15    p      1.17, 1.17        6.17      0.72, 0.72
   xqbarsetn    3 / 0.3     n      0.77, 0.77        4.74      0.37, 0.37
   xoutp        4 / 0.15    p      0.48, 0.48        7.56      0.36, 0.36
   xsetn        0.6 / 0.2   n      -0.04, -0.04      25.58     0.11, 0.11
   xtail        2.5 / 1.6   n      0.53, 0.53        1.86      0.10, 0.10
   others                          0.10 or less                0.08 or less
   all devices                                                 1.49, 1.48
   ===========  ==========  =====  ================  ========  ================

   The two together give 2.10 ps sigma, against 5.65 ps. The rising delay is 269 and 272 ps, the
   10 to 90% rise 47 ps, and one converter draws 276 uA at tt (cml_to_cmos 276 uA in the same
   deck), 231 uA at ss and 352 uA at ff, with a tail current of 121, 78 and 192 uA on average. At
   ss the latch clears set 105 ps before the falling input crossing and out is low for about 490 ps
   before each rising edge at 800 MHz. The input pair's share is larger than its threshold over the
   drive's slope (1.5 ps for 10 mV) because the tail is a resistor: once the pair has switched, a
   threshold error on the conducting device moves the tail node and so the current that
   discharges the drain. A pair of w=2 l=1 gives 1.3 to 1.4 ps for one converter but loads the
   phase node too much (next entry).

Live converter input heavier than its dummy
   With a w=2 l=1 input pair, stage 6 ran 9.7 ps slower than stages 1 to 5 at tt, because the
   pair of the live fb converter enters triode as its drain falls 1.4 V and couples its channel to
   the drain, which the idle dummies with their drains at vdd do not. Trims of 9.2 fF on stages 1 to
   5 turned it to -1.9 ps, but the line then drew 3.89 mA at the 800 MHz lock against 3.32 mA and
   reached only 1159 MHz. At w=2 l=0.5 the excess is 1.9 ps with the 2.6 fF trims unchanged. Larger trims
   (4.2 fF) remove it but cost 0.12 mA and leave the spacing error at 4.0 ps, so they were not kept.
   With it, the dummy on each phase node of stages 1 to 5 is one nfet w=2 l=0.5 (ad=as=0.58,
   pd=ps=4.58) with its drain at vdd; the two of a stage share a source held by a w=2.5 l=1.6 nfet
   with its gate at vss.

Phase spacing with the line converter (open)
   The 10-seed mismatch run at tt and 800 MHz before and after. The error of phase 11 is the
   offset between the two converters, since the bench locks the fb rise to the ref rise:

   ====  ==============  ==============  ===============  ===============
   seed  spacing error   spacing error   phase 11 error   phase 11 error
         before (ps)     after (ps)      before (ps)      after (ps)
   ====  ==============  ==============  ===============  ===============
   1     3.30            4.92            -1.1             4.2
   2     10.45           9.60            8.5              5.7
   3     14.70           5.07            12.6             2.9
   4     23.28           19.00           5.3              1.3
   5     6.42            8.67            2.3              -0.2
   6     6.16            4.71            4.1              2.7
   7     6.88            5.76            6.9              5.8
   8     20.52           17.37           -1.6             1.7
   9     20.69           12.59           -4.2             4.8
   10    13.45           10.76           5.2              1.9
   ====  ==============  ==============  ===============  ===============

   Phase 11 spreads by 5.09 ps sigma before and 2.00 ps after, as the sensitivity tables predict,
   and 5 of 10 seeds miss 12 ps before against 3 after. The largest falling-edge error of a seed
   averages 5.9 ps before and 4.0 ps after. The misses are the rising edges of the stages' own
   skew, for example seed 4 after: 2.4 6.2 6.5 11.8 13.4 19.0 (rising) and 2.2 -0.9 -0.2 -2.4
   -0.4 1.3 (falling), and seed 8 after: -4.4 -2.9 -6.4 -10.6 -16.4 -17.4 and 2.1 -3.4 -3.5 -3.5
   0.4 1.7 ps. Seed 2 after keeps 8.5 ps on phase 6, the input stage's own duty.

   Nominal runs, before and after:

   ====================  ==============  ==============  ==============
   figure                tt              ss              ff
   ====================  ==============  ==============  ==============
   spacing_error_ps      2.10, 3.72      7.05, 6.86      1.52, 2.10
   phase 11 error (ps)   2.1, 3.7        5.3, 6.9        0.8, 1.4
   supply_ma             3.319, 3.264    2.463, 2.466    4.130, 3.961
   lock_low_mhz          313.3, 315.3    227.1, 228.7    482.2, 487.8
   lock_high_mhz         1339.8, 1365.6  984.4, 997.4    1885.0, 1956.3
   band_overlap_pct      48.3, 48.6      36.2, 33.5      55.8, 53.8
   vctrl_room_600        0.494, 0.472    0.430, 0.452    0.288, 0.273
   vctrl_room_800        0.461, 0.440    0.454, 0.428    0.283, 0.257
   ====================  ==============  ==============  ==============

   The nominal phase 11 error grows by 1.6 ps at tt and ss and 0.6 ps at ff: the new converter is
   slower (270 ps) and its delay follows the edge of its drive more, and the input stage and
   stage 6 edges differ.
   kdl_spread at ff rose from 5.29 to 11.73, from band 0, whose three fastest sweep points (256,
   267, 276 ps) flatten the fitted curve at the fast end; bands 1 to 3 moved by 0.9 at most.

Power margin
------------

Figures in this section are schematic figures on commit 5f2d90c with the changes below, from scratch runs: block decks and the interpolator bench through benches/run_deck.py with nominal devices
(schematic phase_interp), the loop and model benches through signoff sim (drawn phase_interp,
extracted). "Before" is the CI run of commit 2a09f71 (build/signoff/vilstrobedll), whose circuits are
those of 5f2d90c, or a run of 5f2d90c itself where named.

Bias generator's idle pbias branch (fixed)
   The pbias branch of bias_gen (xmout, xmpdiode, xcp and its wire load) drove nothing and drew about
   50 uA. It is gone, with the pbias port, from bias_gen, dll_core and every deck that instanced it.
   In the block deck (benches/bias_gen_test.sp, runs bias_before_* and bias_after_*) nbias and the
   start-up do not move:

   ======  ============  ==============  ================================
   corner  nbias (uA)    start-up (ns)   deck supply (uA), before, after
   ======  ============  ==============  ================================
   tt      52.72         846.4           206.6, 107.3
   ss      53.90         869.2, 869.1    207.1, 109.4
   ff      51.70         822.4           204.8, 105.8
   ======  ============  ==============  ================================

   The supply before includes the deck's own 50 uA pbias mirror, which went with the branch; the
   generator itself draws 0.158 mA before and 0.108 mA after in the ammeter runs below. The bias_gen
   row of benches/crossings.py shows supply_current_ua in place of pbias_current_ua.

Converter and output replica cut (kept)
   The cut of "Power of the whole IP" is back: converter tails at l=1 in place of 0.5 with the
   restoring inverters' pfets at 3.5 um, and an output replica whose last stage is half the buffer's
   (w=5 nf=2 and w=12 nf=3) into half the load, with the other half on s3 into its own drains only, so
   s3 keeps the buffer's gate load. With the load cap at w=4.4 (about 50 fF with the bbpd pin and the
   wires) fb came 3.0, 4.1 and 2.0 ps later than before at tt, ss and ff (rise), because the half
   stage's own drains do not halve with the load. At w=4.1 out less fb stays within 0.8 ps of the
   full-size replica (benches/output_replica_test.sp, runs replica_before_* and replica_after_*):

   ======  ============================  ================  ======================
   corner  mismatch rise, fall (ps)      replica delay     replica current (uA)
           before / after                (ps), before /    before / after
                                         after
   ======  ============================  ================  ======================
   tt      0.16, 0.58 / -0.35, 1.16      227.9 / 227.3     358 / 279
   ss      5.60, 5.54 / 4.82, 5.82       303.5 / 302.8     374 / 289
   ff      -2.79, -2.20 / -3.08, -1.51   174.4 / 174.1     343 / 271
   ======  ============================  ================  ======================

   The trim step is 2.79, 3.85 and 1.92 ps against 2.83, 3.93 and 1.94. The converter alone ran on a
   scratch deck (two square waves through 1 kohm RC filters, 0.4 V
   and 150 ps for a mixer-like drive, 1.0 V and 60 ps for a line-like drive, two kit inv_1 loads,
   800 MHz; runs conv_before_* and conv_after_*):

   ======  ========================  ==========================  ==========================
   corner  duty, mixer and line      rise delay (ps), mixer and  current (uA), mixer and
           before / after            line, before / after        line, before / after
   ======  ========================  ==========================  ==========================
   tt      0.507, 0.509 /            205, 144 / 214, 181         402, 284 / 264, 214
           0.509, 0.512
   ss      0.516, 0.513 /            240, 205 / 279, 265         269, 207 / 190, 168
           0.521, 0.515
   ff      0.502, 0.505 /            187, 105 / 170, 128         616, 420 / 388, 295
           0.502, 0.506
   ======  ========================  ==========================  ==========================

   The line-like edges are 26% slower at tt and 29% at ss. The ref and fb converters of the line are
   alike, so the PFD does not see it. The dummy converter tails in delay_line stay at l=0.5; they are
   held off and set only the capacitance of a tail node. Interpolator bench (runs interp_before_* and
   interp_after_*), dnl_max and dnl_min in LSB, every run monotonic:

   ======  ================  ================  ================  ================
   corner  800 MHz before    800 MHz after     600 MHz before    600 MHz after
   ======  ================  ================  ================  ================
   tt      0.209, -0.136     0.165, -0.148     0.296, -0.239     0.235, -0.246
   ss      0.206, -0.197     0.168, -0.164     0.121, -0.121     0.117, -0.133
   ff      0.456, -0.277     0.316, -0.298     0.482, -0.389     0.409, -0.386
   ======  ================  ================  ================  ================

   dnl_max falls by 0.04 to 0.14 LSB everywhere but ss at 600 MHz (0.004). dnl_min moves by more than
   0.02 LSB at two points: +0.033 at ss and 800 MHz, the point of the mismatch set's worst -0.531, and
   -0.021 at ff and 800 MHz, where the mismatch set's worst was -0.300. The mismatch set was not rerun.

Ammeter
   benches/ammeter.py (make ammeter, FIN=600 to 800) runs the loop deck at tt with the code held at 127,
   from the delay-line bench's lock point, with a zero-volt source in every block's supply, and prints
   each block's mean current over cycles 16 to 32. The three levels are copied with each instance's vdd
   taken to its block's node; the run fails when the blocks do not add up to the supply within 0.1% or
   an instance belongs to no block. Every block is schematic there, phase_interp included, and the code
   does not dither, so the total lies about 0.45 mW under the loop bench's power_mw.

   ===============================  ========  ========  ========  ========
   block (mA)                       800       800       700       600
                                    before    after     after     after
   ===============================  ========  ========  ========  ========
   line and replica bias            2.740     2.736     2.242     2.837
   converters (three)               0.956     0.696     0.667     0.625
   phase_interp                     0.823     0.823     0.822     0.819
   charge pump                      0.624     0.623     0.595     0.571
   output buffer                    0.355     0.355     0.311     0.267
   output replica                   0.364     0.286     0.250     0.214
   bias_gen                         0.158     0.108     0.108     0.108
   pfd                              0.148     0.148     0.137     0.119
   bbpd                             0.075     0.075     0.066     0.057
   divider                          0.044     0.044     0.038     0.033
   vctrl window                     0.033     0.033     0.030     0.028
   sampling flops and clock buffer  0.020     0.020     0.017     0.015
   loop filter, logic buffers       0.000     0.000     0.000     0.000
   total (mW)                       11.410    10.702    9.511     10.242
   ===============================  ========  ========  ========  ========

   (runs ammeter_before_800, ammeter_after_800, ammeter_after_700 and ammeter_after_600.) The line
   draws more at 600 MHz than at 700 because 600 MHz locks in band 2. A run costs about 2.5 CPU minutes.

Model on the ff relock after the cut (fixed)
   With the cut, the transistor loop at ff relocked in 80.4 ns against 90.4 ns, and the model comparison
   read 24.31% (run loop_ff). After the 60 ps step the loop climbs one position an update from 128 and
   stops where a position falls late of the detector's boundary. The fb phases of the run itself (mean
   over cycles 3.5 to 8 of each update, against the input) put the boundary 63.2 ps above position 127
   after the step and position 136 at 63.5 ps, so the climb stops at 136 on cash 133 (code shift 8) and
   the cash settles one update earlier. Before the cut (CI run) 136 lay 0.2 to 0.45 ps early of the
   boundary; the climb went on to 137, set cash 134, and came back to the same 135 and 136. The model
   put 136 at 61.9 ps, 1.5 ps early of its own boundary, climbed to 137 and settled on cash 134 (code
   shift 9).

   The model takes its interpolator steps from the interpolator bench, whose phase generator has a
   fixed 0.7 V swing and edge rate and runs at 800 MHz whatever the loop's frequency. Against the loop's
   own fb phases, the model's positions 129 to 137 lay up to 1.6, 1.8 and 2.2 ps early at ff, tt and ss
   at 800 MHz and 6.1 ps early at tt and 600 MHz. The fit now runs the bench's positions with the
   corner's own delay line in place of the generator, at the fit's own frequency, in the band and at
   the vctrl where the delay-line bench presets the loop (from the sweep, on the band's monotone cubic),
   with the extracted phase_interp from the bench's netlist. Those positions lie within 0.8 ps of the
   loop's at tt, ss and ff at 800 MHz and within 1.3 ps at 600 and 700 MHz, and the model's code after
   the step matches the transistors' at every corner and frequency run:

   ================  ============  ============  ============  ============  ============
   relock, shift     tt 800        ss 800        ff 800        tt 700        tt 600
   ================  ============  ============  ============  ============  ============
   transistors       95.55 ns, 9   95.71 ns, 9   80.45 ns, 8   97.69 ns, 8   87.22 ns, 6
   model before      100 ns, 9     110 ns, 10    100 ns, 9     102.9 ns, 8   106.7 ns, 7
   model after       100 ns, 9     100 ns, 9     90 ns, 8      102.9 ns, 8   93.3 ns, 6
   error before      4.66%         14.93%        24.31%        5.29%         22.30%
   error after       4.66%         4.48%         11.88%        5.29%         7.01%
   ================  ============  ============  ============  ============  ============

   The transistor figures are the loop runs with the cut (loop_tt, loop_ss, loop_ff, loop700,
   loop600). "Model after" is the comparison of those same runs redone with the new fit (refit2, refit3,
   refit4), and at ff also the whole loop bench with it (loop_ff3, 11.88%). A first version took the
   band whose lock lay nearest the middle of the window deck's thresholds; at 700 MHz that was band 2
   while the loop runs in band 1, and the comparison read 12.50% (code shift 7 against 8, loop700), so
   the band now comes from the delay-line bench's own rule. The model bench meets its rows at tt, ss and
   ff with the new fit (model4_tt, model4_ss, model4_ff):

   ======================  ==========================  ==========================
   figure                  CI run, tt / ss / ff        new fit, tt / ss / ff
   ======================  ==========================  ==========================
   lock_time_us            1.120 / 1.013 / 1.120       1.080 / 1.053 / 1.107
   relock_ns               106.7 / 106.7 / 106.7       93.3 / 106.7 / 93.3
   held_cash_changes       0 / 0 / 0                   0 / 0 / 0
   sweep_lock_failures     0 / 0 / 0                   0 / 0 / 0
   sweep_room_v            0.0629 / 0.0059 / 0.0829    0.0635 / 0.0006 / 0.0802
   fit CPU minutes         2.17 / 2.11 / 2.44          2.67 / 2.62 / 2.99
   ======================  ==========================  ==========================

   The line in the fit's run is set from the sweep, which holds the phase_mux stand-ins, while the run
   carries the phase_interp itself, so it runs 3 to 7% slow (mean step 6.78, 6.98 and 6.70 ps at tt,
   ss and ff against 6.51 at 800 MHz, 8.97 ps against 8.68 at tt and 600 MHz). The model takes only
   each interval's shares from it, and the positions above still agree within 0.8 ps at 800 MHz and
   1.3 ps at 600 and 700 MHz; a refinement run on the loaded line would remove the offset (open).

Model one update late after the step (open)
   The model still relocks one update after the transistors at every corner. In the loop bench the
   first record is the edge that writes run mode, and the 60 ps step comes 16 updates later. The model
   bench's carry_step writes run mode on the edge of the period before its first record, so its step
   comes after 17 updates and its dither stands at 127 where the transistors' stands at 128. A start one
   period earlier in carry_step (vilstrobedll/modelbench.py, tried and not kept) gives
   80 ns and 0.55% at ff, but 90 ns and 5.81% at tt, because the transistors' control edges fall 0.45 ns
   after the step at ff and 5.55 ns after it at tt and ss (the divider's start state), while the model's
   fall on it.

Loop figures with the cut
   ==========================  =========  ==============  =========  ==============  =========  ==============
   figure                      tt before  tt after        ss before  ss after        ff before  ff after
   ==========================  =========  ==============  =========  ==============  =========  ==============
   power_mw                    11.857     11.159          9.459      8.972           14.476     13.361
   static_phase_error_ps       2.120      0.871           1.005      1.184           3.619      2.713
   jitter_pp_ps                9.429      9.248           10.981     10.862          9.425      9.297
   relock_ns                   95.55      95.55           105.71     95.71           90.44      80.45
   code_shift_steps            9          9               10         9               8.5        8
   model_error_pct             4.65       4.66 (4.66)     4.06       14.93 (4.48)    10.57      24.31 (11.88)
   ==========================  =========  ==============  =========  ==============  =========  ==============

   After is loop_tt, loop_ss and loop_ff, with the old fit; the figure in brackets is the comparison
   with the new fit. Every row is met at every corner with the new fit. At ss the cut moved the code
   after the step from 10 to 9 positions, so the loop relocks one update earlier there too. At tt the
   loop with the cut
   gives 10.60 mW, 0.87 ps, 12.21 ps and 87.22 ns at 600 MHz (loop600) and 9.88 mW, 0.71 ps, 10.48 ps
   and 97.69 ns at 700 MHz (loop700). The power row stands at 11.16 mW against 12, 7.0% of margin
   before the duty servo.

Model agreement in the loop record
   make loop FIN=600 and FIN=700 printed model_error_pct (the bench prints it at every frequency unless
   the comparison raises), but benches/loop_record.py listed no model figure, so doc/loop_runs.rst never
   held it at any frequency. The record now carries the model's relock, its code shift and
   model_error_pct, and says when the comparison was not made. The loop bench at 600 and 700 MHz
   (loop600 and loop700, the make target's command without the plot) printed model_error_pct = 22.30
   and 12.50 with the fits of that time, and loop_record.py on their folders recorded them beside the
   other figures.

Duty-cycle servos in the line
-----------------------------

Figures in this section are schematic figures from the delay-line bench (signoff sim, 800 MHz and nominal
devices unless named) on scratch copies of commit 7ff3906 with the changes named, and from the loop bench where
named. The kept version of duty_servo (Duty-cycle servo, kept version) went into the line on every stage, and
each change below came from a run that missed.

Sink tail inside the stage's budget (kept)
   The kept servo's 26 uA sink tail on nbias came on top of each stage's current, and the replica bias does not
   see it. The sink tail now hangs on vbn with w=1 and the stage tail is w=13, so tail and sink keep the old
   14 um, and the replica's tail is a quarter of 13.5, the current the switched-on side carries at the
   servo's null. The correction then scales with the stage current, about 15 ps at 800 MHz fully steered.

Band capacitors for the servos' load (kept)
   The limiter's gates and the sink pair's drains add about a sixth to the fixed load of a phase node.
   With the sink inside the budget and the old band capacitors the line ran 16% slower (band 0 slow limit
   715.9 against 617.1 ps at tt), locked 800 MHz at 0.687 V against 0.752 V and drew 3.853 mA against 3.181 mA.
   The switched capacitors now take the servos' load out of bands 1 to 3 (7.4, 23.5 and 24.6 fF against
   13.5, 29 and 16 fF, switches scaled for the same time constant): slow limits 715.2, 845.2, 1194.4 and
   1646.6 ps against 617.1, 846.2, 1156.0 and 1594.9 ps, and 800 MHz locks in band 1 at 0.761 V with
   3.291 mA. Band 0 keeps the whole load, so lock_high_mhz at ss falls from 987 to about 860 MHz.

Input stage range (failed, three attempts)
   With a w=1 sink on every stage the input servo runs out of range at 47 and 53% (12.41 and 14.79 ps at tt,
   its correction still ramping at cycle 50). Larger sinks on the input stage move the ref converter: the
   servo's DC offset on startp and startn changes the levels that the converter's mirror turns on from.
   With sink=2 on the input stage and on stage 6 (tail 12.5) tt read 3.28, 4.23 and 8.99 ps at 50, 47 and 53%
   but ss 11.60, 6.04 and 23.56 ps, with the ref converter 321, 314 and 330 ps against fb 311 ps. sink=4 gave
   31.8 ps at 50%, and sink=2 on every stage rang (79.7 ps at 47%). Scaling the integrator with the sink did
   not help (5.39 and 10.18 ps at tt 47 and 53%).

Duty adjuster ahead of the input stage (kept)
   duty_adjust takes the input's duty error out on CMOS edges, before the line. Each side is a current-starved
   inverter, with the starving devices at the rails and the switches at the slow node, and a minimum inverter.
   The input servo keeps its limiter on startp and startn and steers its sink pair (sink=1.4 on nbias, about
   24 uA) into the adjuster's fall and rise loads, so startp and startn carry no servo offset. Current drawn
   from fall speeds the falling crossing of the adjusted pair, current from rise the rising one, and a fixed
   3.3 uA keeps the slower edge moving at full steering. The footers carry 0.7 of the headers' current,
   because at equal current the two sides were 45 ps apart at ss and moved the ref converter. Current sources
   at the slow node were several times slower than their currents predict, since their gate charge rode
   on the node.

   The adjuster moves the duty about six times as far per millivolt as a stage's sink, and at full scale the
   input servo rang 45 cycles after release. duty_servo gained separate sense and correction ports and a
   parameter proportional, 0.5 for the input servo, which halves the preamplifier loads and the
   integrator's capacitor and zero and so keeps the integral gain and cuts the proportional path. The input
   stage's outputs each sink a fixed w=0.5 on vbn, the half sink that a servoed stage's output carries, since
   without it the idle output rose to the load's zero-current level and the ref converter ran 3 to 5 ps
   ahead of fb. Full steering moves the input stage's high time by about 155, 188 and 129 ps at tt, ss and
   ff; at 600 MHz with 45 and 55% input the servo used 79 to 93% of its steering. The adjuster draws 47, 43
   and 51 uA of its own at tt, ss and ff, delays the input by 125, 153 and 106 ps at the null, and that delay
   falls 1.1, 1.4 and 1.0 ps for each 1% rise of the supply (block deck). A fixed current of 2 uA left more
   steering spare but read 12.38 ps at ss 53%, and a two-inverter buffer made the ref converter's spread with
   duty worse in the line, so neither was kept.

Input stage drive (kept)
   A rail-to-rail step switches the input stage at once, so startp and startn cross lower than the outputs
   of a stage driven by a stage (1.120 against 1.170 V at ss), and the converters' self-biased tails follow
   that common mode: the ref converter ran 9.8 ps slower than the fb converter at ss and 2.4 ps at tt. One
   converter driven alone from the recorded waveforms, with the input stage's waveform moved to stage 6's
   levels, still read 310.7 against 299.6 ps, so the levels alone are not the cause, and a narrower input
   stage tail (w=12.5) only took the ss offset from 10.1 to 7.1 ps. The input stage's gates now sit behind
   a divider of high_po resistors (31 kohm from the adjuster's output, 44 kohm to vdd), about 18 kohm at the
   gates, which gives them a swing from 0.41 vdd to vdd and an edge about as slow as a stage's. The crossings
   then match within 4 mV, and the nominal spacing error at ss fell from 11.68 to 3.09 ps (tt 3.12 to 1.17,
   ff 2.35 to 1.34 ps) before the new converters, for 24 uA from vdd on each side. With 15 and 40 fF on the
   ckin nodes, standing in for a slower drive, the offset moved by 11 and 22 ps without the divider and by
   1.4 and 5 ps with it and the new converters.

Low-offset converters for ref and fb (kept)
   With the servos in the line, the 10 mismatch seeds at 800 MHz read 2.31 to 18.53 ps, and the ref to fb
   converter offset reached 18.5 ps. ref and fb now come from line_converter (Converters for ref and fb,
   Line converter). As built it drew 277 uA against 212 uA for cml_to_cmos, so its latch was narrowed to
   w=1.5 with nfets at l=0.3, the sense pfets to w=4 and the precharge pfets to w=2. Over 40 mismatched
   copies on one recorded drive at tt the pair spreads by 2.10 ps sigma at 213 uA each, against 6.95 ps for
   cml_to_cmos (2.65 ps at ss, where the latch keeps over 140 ps of timing margin). The idle converter
   inputs on stages 1 to 5 are its w=2 l=0.5 pair and tail. Without the duty adjuster the line then read
   1.32, 1.08 and 2.30 ps at tt, ss and ff at 800 MHz (2.99, 2.25 and 3.04 ps at 600 MHz) with 3.292 mA at
   tt, and the 10 seeds 3.72 to 7.66 ps at 800 MHz and 3.67 to 9.57 ps at 600 MHz. The spread of the
   phase 11 error fell from 9.5 to 3.6 ps sigma at 800 MHz and from 10.7 to 4.0 ps at 600 MHz, still more
   than the converters' 2.10 ps, and the split of the rest was not run. Stage 6 runs about 2 ps slower than
   its neighbours at tt and ff and about 3 ps at 600 MHz, most likely from the live fb converter's load.

   The delay-line bench's sweep measured each plateau over one period, and the longer path from ckin to ref
   put the ref edge on that window's edge, 1 to 4 ps outside in 3 seeds ("no reference rise"). The window
   now starts half a period early and the last ref rise in it is taken, which picks the same edge wherever
   one fell inside the old window.

Line with all three (kept)
   Delay-line bench on a copy with the adjuster, the divider and the new converters, with the three-run lock
   refinement of that time (runs m1):

   ==========  ======  ======  ======  ===========  ==========  ===========
   corner      50%     47%     53%     supply (mA)  vctrl room  lock high
                                                                (MHz)
   ==========  ======  ======  ======  ===========  ==========  ===========
   tt          2.98    3.09    10.09   3.350        0.399       1186.2
   ss          1.73    2.75    4.57    3.171        0.241       862.9
   ff          2.12    5.73    2.52    4.280        0.287       1718.2
   ==========  ======  ======  ======  ===========  ==========  ===========

   Spacing error in ps. The 10 seeds at tt read 2.60 to 10.05 ps at 800 MHz and 4.27 to 12.56 ps at
   600 MHz (one seed over 12 ps), more than without the adjuster: the input servo, with half its
   preamplifier gain, leaves the input stage's own duty error to stage 1's servo. In seed 4 at 600 MHz the
   servos still drift by up to 6 mV every 5 cycles at cycle 50, and its first lock run, 4 mV of vctrl away,
   read 7.8 ps against 12.56 ps.

Stage servos ringing after release (open)
   At 53% the input servo takes out 37.5 ps of duty within about 20 cycles, and the six stage servos, which
   all see that error until it is gone, correct it too and then give it back, ringing with a period of about
   30 cycles. At tt 53% servo 6 reads 103, 172, 54, -107, -137, -38, 43, 45 and 11 mV at cycles 10 to 50 and
   sets the 10.09 ps, phase 5's error. Rerun to 100 cycles, the tt and ss 53% cases read 4.47 and 7.06 ps
   (adjuster copy, before the divider). Releasing the stage servos about 20 ns after the input servo gave
   7.26 against 8.19 ps. A later release or a slower stage loop would need a longer lock run than the bench's
   50 cycles.

Benches with the servos
   - Delay-line bench: lock runs of 50 cycles, the servos released after 3; the band search aims at half a
     period, since the sweep holds the servos in reset and the adjuster restores 50% in lock. The lock
     refinement is one coarse run (50 points a cycle) and the measured run, against two refinements and the
     measured run before, because a lock run now costs about five times what it did.
   - Noise bench and the loop bench's fit: lock runs of 10 cycles with the servos held in reset, as in the
     noise deck; the loop then locks itself from that preset. The noise deck holds the servos at reset, and
     the pilot's node list leaves out the servos' preset, which a second source had held singular at every
     bias point and which made each .noise run take about 30 s.
   - Core start-up bench: off 50% the preset case runs 96 cycles, because the input servo moves the lock
     point by the input's whole duty error while the core locks. At ss and 55% the core settled after
     86.3 ns with 11.5 ps of static error, and at 64 cycles it had not.
   - Interpolator steps of the model: the adjuster and the gate divider put about 230 ps more ahead of the
     line, which moved the output edge of position 25 next to a code update at ss in the CI run of commit
     f00b051, so the loop bench at ss stopped before its model comparison. The deck's clock now starts
     230 ps earlier in its period.
   - Loop bench: the input pair starts at mid-supply until its first edge, so the operating point holds
     every stage balanced and the servos start at zero correction, as after their reset. It prints
     servo_settle_ns, servos_unsettled and servo_ripple_mv, the largest peak to peak of a servo's cycle
     averages in the quiet window. At tt (run m2) the servos settled by 27.5 to 127.5 ns, three still drifted
     out of 3 mV in the window, and the raw correction carries up to 218 mV of limiter ripple at the input
     frequency, the same in every cycle.
   - Interpolator steps of the model: the line instance of that deck holds its servos in reset on the
     bench's nbias.

Noise of the duty adjuster
   The noise bench now kicks the adjuster's slow nodes (0.3 fC, three kicks each) and the input stage's gates
   (0.6 fC), chained slowp or slown, then the gate pair, then the input stage, on the falling ckout edge with
   the line, and counts them as a sixth group, random_jitter_adjuster_ps. At tt, 800 MHz, it reads 0.2345 ps,
   almost all white, and the total 0.6838 ps against 0.6427 ps without the group, in 3.15 CPU minutes. The
   first try held the node between each gate resistor's 590 ohm head and its body, which charged the gate with
   the head's 4kT/R alone (2.35e-23 against 9.1e-25 A2/Hz for the 18 kohm the gate sees) and read 0.786 ps.
   Nodes inside those resistors and between the starving devices and the switches are now left free in the
   noise deck. The load resistors of the extracted phase_interp are held the same way, so the interpolator
   group may count their heads' noise instead of the whole resistors'; that was not checked. The minimum
   inverters after the slow nodes are not kicked, and the half-charge linearity check covers the line only.

Loop at 45 and 55% with the servos (one miss)
   make loop-duty on commit 8d1c970 (schematic line, extracted phase_interp, recorded in doc/loop_runs.rst):

   ==========================  ===========  ===========  ===========
   figure                      45%          55%          50% (m6)
   ==========================  ===========  ===========  ===========
   locked                      1            1            1
   static phase error (ps)     1.42         0.84         1.05
   jitter, peak to peak (ps)   18.82        22.09        17.38
   position range (steps)      2            2            2
   cash changes before step    1            0            0
   code shift (steps)          9            9            9
   power (mW)                  11.58        11.59        11.59
   model against loop (%)      5.25         5.25         5.25
   ==========================  ===========  ===========  ===========

   The power no longer follows the input's duty (10.24 and 12.25 mW before the servos), because the line
   locks to half a period at any duty. At 45% the cash moved once, from 126 to 125 at the fourth control
   edge (cycle 29), while the input servo was still taking out the input's duty error from the balanced
   start, and it held from then to the step. In the product the servos settle during the sequencer's 128
   cycles of settling before fine steps begin; the bench starts the code updates and the servos together.
   Starting the updates a few control periods later in this bench was not tried. The jitter is about twice
   that of the line without servos (9.25 ps in the CI run of commit 5db201d) with a position range of 2
   steps against 1: three or four stage servos still drift by more than 3 mV within the quiet window, and
   each moves its taps. It stays within the 25 ps of the row, with less margin.

Core start-up at ss and 45% (fixed: pump sink at l=4)
   In the CI run of commit f00b051 the core start-up bench at ss and 45% reads settled_800 = 0: the error
   ends at 11.98 ps against a settle band of 12.5 ps (2% of half a period), and a few cycles near the end
   still fall outside it. Rerun for 128 cycles (run m9) it stays at 12.6 ps from 100 ns on, with vctrl and
   the input stage's high time constant, so this is the core's static error and not the servos' settling.
   The static error at ss was 7.16 and 9.47 ps at 45 and 55% in the CI run of commit 5db201d and is 12.06 and
   11.38 ps now. The offset charge of the pump (1.1 fC at ss in the model fit) over 107 uA accounts for about
   10 ps; what adds the rest was not isolated. The likeliest cause is the lock point: the servos' load slows
   band 0 and the line now locks 800 MHz at ss at 0.631 V against 0.714 V, nearer the fast end, where the
   pump's switches inject more unequal charge.

   Measured since (scratch runs, schematic pump and PFD, the fit's offset deck: ref and fb from one source
   at 800 MHz into a held vctrl, 10 cycles, on the corner netlists of that CI run): the offset charge at ss
   is 1.68, 1.20, 0.93, 0.80 and 0.74 fC at vctrl 0.55, 0.63, 0.71, 0.80 and 0.90 V (15.7, 11.2, 8.7, 7.5
   and 6.9 ps over 107 uA), at tt 1.11 to 0.32 fC and at ff 0.72 to -0.32 fC over the same points. The
   pump's static currents at ss (operating points, up or dn held on) are 106.9 uA up against 104.5, 105.4,
   106.2 and 106.4 uA dn at 0.55, 0.65, 0.80 and 0.90 V: the sink (l=2) loses current as its drain falls
   below the reference diode's. The detector holds both switches on together for about 650, 500 and 400 ps
   at ss, tt and ff (from the change of offset charge per 1% of sink width at the lock points: 0.72, 0.54 and 0.42 fC), so each
   1% of current mismatch moves the core's lock point by 4 to 7 ps; the core's error at ss is this
   mismatch, not the servos. Sink and its reference at l=3 (widths kept in ratio) give 8.2, 2.3 and -3.2
   ps at the ss, tt and ff lock points (0.63, 0.77, 0.84 V; tt and ff interpolated between the run points),
   at l=4 6.7, 1.8 and -3.4 ps; the sink 1% wider at l=2 gives 4.5, -1.4 and -6.3 ps. Twice the sink's width at l=2 leaves the slope as it is (output
   conductance, not saturation). None of these is in the netlist yet: each moves the pump currents that
   the model fits and the loop's figures, and needs the core start-up, loop and model runs at all three
   corners. The field's cure for the slope itself, a replica branch whose sink gate an amplifier sets so
   that its drain sits at vctrl, and a shorter overlap in the detector's reset path, were not tried.

   Fix kept: the sink and its reference diode at l=4 (w=32, nf=2 and w=16, the ratio of two kept), the
   smallest change that brings ss inside the band with margin and moves tt and ff the least. Core start-up
   bench, schematic, scratch runs on this netlist (signoff sim, all three corners at 45 and 55%): settled at
   every point; static error 7.79 and 7.44 ps at ss, 1.20 and 0.77 ps at tt, 3.03 and 2.44 ps at ff (45 and
   55%), against the 12.5 ps band; settle time 32 to 58 ns. The loop bench at ss (scratch run, schematic
   with the extracted phase_interp) locks with 4.55 ps of static phase error against 4.72 before, 16.6 ps of
   jitter, the cash held and relock shown; the fit reads 106.98 uA up and 105.92 uA down at the preset,
   and the model bench at ss meets lock_from_reset, relock_after_step, held_cash and the frequency sweep.
   In that scratch loop run the model comparison did not run (the machine lacked scipy until the
   requirements were installed), so model_agreement on this pump is first measured in CI. The replica sink
   and the shorter reset overlap stay untried; the l=4 pump leaves 7.8 ps of the 12.5 ps band used at ss.

   Seen in the CI run of commit 4507e17 with this pump and not yet explained: the supply bench at ss reads
   locked_before_ripple = 0. In its clean 16-cycle window the position holds within 1 step and the clean
   jitter is 16.0 ps, but the detector's late bit keeps one value, so the bench's lock test (which asks
   for both values) fails there; the logs of the earlier runs with the sink at l=2 were not kept, so
   whether it read 1 then is not known. A possible cause is the
   servos' slow drift at ss (5 of 7 still outside 3 mV at the loop bench's window end), which moves the
   lock point across the window; no run with a longer clean window was made to confirm it.

Fault on the servos
   The first fault patch swapped the gates of every servo's correction pair. The input servo then drove the
   adjuster to a rail, the line lost its fb edge at 47% ("start has no end after it"), and the runs gave no
   value, which the sign-off tool does not count as a caught fault. The patch now swaps the correction
   outputs of the six stage servos only, which drives each stage to a fully steered sink while the line
   keeps running.

CI cost
   The CI run of commit f00b051 took 33 min 59 s and 221.5 CPU minutes for the whole run (user 13,132 s,
   system 157 s), against 176.2 minutes for commit 5db201d. The delay-line bench now costs about 30 CPU
   minutes against 11, because each lock run is 50 cycles with the servos, and the servos and the adjuster
   add about a tenth to the loop, supply and noise benches. That is over the 200 CPU minutes of the
   simulations that CI may take. The CI run of commit e340b20, with the model deck's clock moved and the
   fault reworked, took 36 min 38 s and 245.9 CPU minutes (user 14,595 s, system 161 s); every fault was
   caught, and the only row that failed was startup_duty_settled at ss and 45%.

   The CI run of commit 4507e17 (the pump's sink at l=4, no bench changed) passed, and took 44 min 16 s
   and 276.8 CPU minutes (user 16,420 s, system 187 s, /usr/bin/time in a fresh clone with an empty
   HOME, on a machine booted for this run). Both are over the 40 minutes and 200 CPU minutes. By bench,
   from the run folders (the benches' own CPU prints where they have one, otherwise each run's span,
   which is its CPU time for a single-threaded run): loop 68.2 CPU minutes (22.6, 18.9 and 26.8 at tt,
   ss and ff), supply 45.4, interpolator 45.4 (60 runs), delay line 31.7 (29 runs), core start-up 16.6
   (6 runs), model 12.4, noise 11.6, flow 6.1, dither 4.6, window 2.7, and the four faults about 16.5
   minutes of span (pump 9.2, servos 4.7, window 2.5). The spec check took 2075 s of wall time against
   1560 s in the landing run of commit ece65d4, which ran the same benches in 216.7 CPU minutes; the
   pump change adds no run, and how much of the difference is the machine was not isolated. The loop and
   supply benches hold 41% of the time: each repeats the fit, held-code and detector runs at its corner
   (about 3 to 4 CPU minutes), the loop bench's model comparison repeats the model bench's block runs
   (about 3.5 minutes a corner), and the servos and the adjuster add about a tenth to every closed-loop
   time point. In the delay-line bench each lock run is 50 cycles because servos 0 and 1 have not
   settled before that, and a mismatch or duty run splits as 21 s of search, 14 s of coarse first run and
   23 s of lock run (scratch run at tt). No cut was made in this run: the cuts in reach change what a
   bench measures (a shorter quiet or ripple window, a coarser lock run) or need the servos to settle
   faster, and stay to be tried.

   First cut: the delay-line, interpolator, core start-up and noise decks now select KLU, as the loop and
   dither decks already did. On decks copied from that CI run, KLU gives the same time points and
   waveforms within 1.3 uV, and, each run alone one after the other, 104 against 93 CPU s (core start-up
   at ss and 45%), 51 against 41 s (interpolator, ff, 600 MHz, sample 1), 20.6 and 24.2 against 19.4 and
   20.8 s (delay-line lock run, tt), and 3.95 against 3.31 CPU minutes for the noise bench at tt. The
   delay-line bench at tt (nominal, two samples, 47 and 53%), the interpolator at ff and 600 MHz (two
   samples), the core start-up at ss and 45% and the noise bench at tt give the same figures as before to
   the last printed digit. The interpolator's earlier trial of KLU (Interpolator bench run time) saw no gain
   in one run; the CPU time of one deck varies by up to a fifth on this machine, so only reruns in turn
   show it.

   The CI run of commit 65f0788, with KLU in those decks, passed in 37 min 06 s and 244.8 CPU minutes
   (user 14,504 s, system 181 s), 233.0 of them in the benches and faults by the same count: loop 60.6
   (19.3, 17.9 and 23.3 at tt, ss and ff), interpolator 42.4, supply 40.9, delay line 30.8, model 12.2,
   core start-up 11.0, noise 9.8, flow 6.3, dither 4.8, window 2.8 and the faults 11.4. The loop and
   supply benches, whose decks did not change, came out 11 and 10% below the run of commit 4507e17, so
   part of the fall from 276.8 minutes is the machine and not KLU. The wall time is now inside the 40
   minutes; the CPU minutes are still about a sixth over the 200 (signoff/pending, ci_time).

   The CI run of commit 10ff94d, with the detector and pump at the input rate, the band search from reset,
   the phase spacing on the closed core and the band edges at the window's thresholds, passed (SIGNOFF
   OPEN) in 47 min 37 s and 333.0 CPU minutes (user 19,788 s, system 191 s) on this machine: loop 73.6,
   delay line 51.1, interpolator 49.7, supply 49.5, core start-up 28.1, model 16.5, noise 15.6, flow 7.0,
   dither 5.8 and the faults 18.3. The interpolator, noise, model, dither and flow benches did not change
   and came out 11 to 59% above the run of commit 65f0788, so the machine accounts for part of it; the
   closed-core runs (100 cycles in each of the 29 delay-line runs) and the band-search runs are the
   measured additions. Two cuts were tried on the delay-line bench at tt with the input at 47 and 53%
   and at ff_hot: the closed-core run at 50 time steps a cycle took 27% less CPU but moved the spacing error
   by up to 1.4 ps (2.53 to 3.59 ps at 47%), and the core-start search at 50 steps a cycle took 5% less
   but read band 0's fast end 34 ps off (450 against 416 ps); neither was kept.

   The CI run of commit 26de943, with the edge plateaus settled by count and checked inside the run, passed
   (SIGNOFF OPEN) in 49 min 07 s and 339.2 CPU minutes (user 20,163 s, system 192 s); every figure but the
   band edges was the same as in the run of commit 10ff94d, and the faults took 452 s against 353 s.

Conditions not yet run with the servos (open)
   The servos and the adjuster have met an input duty of 45 to 55% and 20 mV of 10 MHz supply ripple, but no
   slow drift of vctrl, supply or temperature in either direction, and the crossings ss_cold and ff_hot were
   not rerun with them. The entry duty_servo_drift in signoff/pending holds it.
