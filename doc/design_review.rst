Design review
=============

The plan was read by reviewers who had only the specification and the plan, before any design work. A
second reading of the plan and the specification gave the cases S1 to S5. Each finding below names the
run or test that covers it and its status in this revision.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R1
     - The decision passed a sampling flop, the counter and a registered decoder, so each update acted on a
       code two updates old. A bang-bang loop with two updates of delay dithers 5 steps peak to peak, more
       than the coin holds, so the cash changes every few updates.
     - blocks lock
     - late is sampled six input cycles into the control period; the counter and the select registers take
       their next state from it on the same clk_ctrl edge. The up and down next states are decoded ahead, so
       late only selects between them.
     - Icarus test zero_latency (update latency 0, one-step dither, no cash change over 10,000 updates):
       passes. Loop bench position_range_steps over cycles 32 to 127: printed at every corner.
   * - R2
     - A PFD enabled after a feedback edge sees the reference first at start-up and pumps vctrl to the fast
       rail.
     - blocks the loop
     - The PFD is armed on a falling input edge, half a period from both compared edges.
     - Core start-up bench (benches/core_startup.py): the band search from reset at 600 and 800 MHz at
       tt, ss and ff, rows core_search_direction and core_search_locked, met; make core-startup adds the
       slow limit and 50 mV either side of lock.
   * - R3
     - A band trial judged on a stale window flag, and an input faster than band 0 that pins vctrl at the
       fast rail and hangs the search without cal_fail.
     - blocks cal_fail and lock from reset
     - Each band trial presets, re-arms and waits 32 control clocks; a fast-limit result in band 0 or a
       rejected slowest band ends in failed with cal_fail, and every state has a watchdog.
     - Icarus sequencer test (every transition and watchdog) and the logic bench under cocotb around the
       model: an input 1.15 times faster than band 0 and one 0.85 times slower than band 3 end in failed
       with cal_fail, and a 600 MHz case rejects two bands before locking. Passes.
   * - R4
     - The loop bench started with a 2-step error at position 128, which the cash holds only over 126 to
       129, so cash changes were counted with a perfect loop.
     - blocks cash held on transistors
     - The lock point is placed on the binary carry between 127 and 128 by two held-code runs and a
       detector run; the loop starts at cash 126, coin 0 and counts cash changes from cycle 0.
     - Loop bench at every corner (hold_step_ps, detector_flip_ps, ref_offset_ps,
       cash_changes_before_step).
   * - R5
     - A 16-update lock flag cannot assert in the 40 updates before the step, and a 60 ps step never clears
       it, so relock read from the flag is either never seen or too slow.
     - blocks relock rows
     - Relock and lock are judged from the code trace and the measured phase; a settled flag (8 updates
       without a cash change) is in STATUS.
     - Loop bench relocked, relock_ns and code_shift_steps; measurement tests in tests/test_measure.py.
   * - R6
     - At an interval boundary a mux select and a DAC unit change on the same edge, so for the skew 1/16
       of the current follows a phase 60 degrees away.
     - degrades jitter margin
     - A mux with no weight keeps its select until the update that gives it weight, and the thermometer is
       registered on clk_therm, one input cycle after the selects.
     - Icarus test phase_decoder (select changes only at zero weight, thermometer one clk_therm edge
       later): passes. Dither bench (row review_r6_dither) across 127, 128, 129 and 15, 16, 17 on the
       extracted cell: 7, 6 and 1 of 97 edges outside at tt, ss and ff, from the tail of a weightless
       mixer pair; three recorded attempts, listed in signoff/pending.
   * - R7
     - With 100 uA into 1 pF the core gain per cycle was 0.04 to 0.12, so the core bandwidth was well below
       the intended 20 MHz.
     - degrades margin
     - 250 uA pump.
     - Loop bench prints pump_up_ua, pump_down_ua, filter_pf, kdl_ns_per_v and beta at every corner.
   * - R8
     - A search from the fastest band keeps a band with little room towards slow, and cooling after lock
       pushes vctrl out of the window.
     - degrades margin
     - Keep a band only when vctrl settles at least a quarter of the window inside the slow limit.
     - The model bench sweeps 600 to 800 MHz in 1% steps at each corner with the logic: no frequency
       fails to lock (row model_frequency_sweep), but the least room at ss is 0.02 of the window, which
       is listed in signoff/pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - S1
     - ckin fed both the line and the detector, so a delay or step of ckin moves both sides of the
       detector, the output one line and output-path delay later. The code never answers the step, and the
       lock point cannot be placed by delaying the input.
     - blocks relock and lock-point rows
     - The detector has its own reference pair (ckref_p, ckref_n). The benches delay and step only that
       pair, and relocked requires a code shift within 30% (at least 2 steps) of the step divided by the
       code step.
     - Loop bench code_shift_steps, expected_shift_steps and relocked.
   * - S2
     - The decision has about 2.5 ns to reach the code registers, but the flow times the logic at 10 ns and
       gives late no arrival time.
     - blocks slow-corner timing
     - The up and down next states of counter, selects and thermometer are decoded ahead, so late drives only
       the final 2:1 selects. The sequencer and lock detector take the readings registered, one update
       later.
     - Flow bench (stock OpenROAD flow, slow and fast with a 5% derate), late, hi, lo and quarter
       arriving 8.35 ns after clk_ctrl: setup and hold met at both corners (rows flow_setup_slow,
       flow_hold_slow, flow_setup_fast, flow_hold_fast).
   * - S3
     - After a long standby vctrl can drift to the slow rail, past one period of line delay, where the PFD
       pairs the wrong edges and the core locks to 3T/2 or sticks.
     - blocks standby exit
     - On leaving standby, preset vctrl to the fast end in the kept band, re-arm the PFD and confirm core
       lock before code updates resume.
     - Logic bench: standby exit with vctrl left at each rail and near the slow limit, each relocking from
       the kept code. Passes.
   * - S4
     - The window comparator had only hi and lo at the compliance limits, so it could not give the quarter
       reading that the band search needs.
     - blocks band search margin
     - vctrl_window has a third comparator at the quarter point (output quarter), sampled like hi and lo.
     - vctrl_window block deck (row window_quarter_point). The quarter latch was first wired with the
       sense of lo and is now wired as the slow one, the sense the band search reads.
   * - S5
     - With bands at the minimum overlap, a band rejected for lack of room can be followed by a slower band
       that cannot reach the input, so the search ends unlocked or failed although a band had locked.
     - blocks lock from reset at some frequencies
     - If a slower band ends at its fast limit, return to the previous band and keep it when vctrl settles
       inside the window.
     - Logic bench case with adjacent bands overlapping by 10%, which returns to the previous band and
       locks. Passes.

Review of the first landing
---------------------------

The first closed loop on transistors was read again from its netlists, the sign-off logs of a whole run,
the delay-line sweeps at the three corners and the lock transient. Each finding below was a repair for
the next revision.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - L1
     - Three 320-cycle transistor loops made a whole sign-off run take 70 to 85 minutes on 8 cores and
       279 CPU minutes, so a 2-core machine would pass the 120 minutes of CI.
     - blocks every landing on a small machine
     - The loop bench was profiled (device evaluation 66% of the analysis, a third of it in the kit
       cells at the logic interface). The decks select KLU, the held-code runs last 32 cycles, and the
       CI run ends at the control edge that shows relock; make loop-corners keeps the 320 cycles. The
       whole loop stays in CI, so the two-run split is not built.
     - The loop bench prints the CPU minutes of each run. The bench at one corner, placement included,
       took 14.5, 14.2 and 18.4 CPU minutes at tt, ss and ff in the CI run of commit 2a09f71, which took
       27 minutes and 175 CPU minutes in all on 8 cores (design notes, CI run time); .ci/run prints the
       CPU time of the whole run.
   * - L2
     - The bands carried almost none of the range (92% overlap at tt, K_DL 0.45 to 2.9 ns/V within a
       band), the line at the slow limit of band 0 was a period at 800 MHz, and the mismatch run gave up
       to 32.4 ps of spacing error.
     - blocks phase_spacing, degrades margin
     - Window of 0.3125 to 0.5 of vdd, three band capacitors that put the bands about 1.33 times apart,
       larger stage devices. 600 and 800 MHz lock at tt, ss and ff with at least 0.26 windows of room,
       and the slow limit of the locking band is below 0.7 T.
     - Delay-line bench at the three corners and the crossings (doc/design_notes.rst, Delay line
       range). Open: K_DL spread 4.7 to 5.4 and swing share 0.68 to 0.76 against 2.5 and 0.8, phase
       spacing under mismatch (second attempt, up to 31.5 ps), the slow limit of band 0 at 1.04 T at
       ss_cold and 0.15 windows of room at ff_hot, all listed in signoff/pending.
   * - L3
     - The detector's flip point moved from -6.8 ps (ff) to +5.0 ps (ss).
     - degrades static phase error
     - Each reference input drives the pair through a scaled copy of the replica's output stage, so the
       reference edge follows fb's edge over corners, and the tail is a regular-threshold device.
     - bbpd deck (measured against the ckref_p mid-point, as the loop is): within 5 ps at tt, ss, ff
       and both crossings with the project's ngspice settings; +5.74 ps at ss_cold under the sign-off
       tool's compatibility mode, listed in signoff/pending.
   * - L4
     - The core held the line 16.5 ps long against T/2 at 800 MHz.
     - degrades spacing and mixer margin
     - fb's converter carries the same load as ref's, and the core start-up bench measures as the PFD
       compares. The rest, PFD and pump offset, is carried in the spacing budget.
     - Core start-up bench at tt, ss and ff with the 100 uA pump: the line long by 1.9 to 3.0 ps at tt,
       7.7 to 10.4 ps at ss and 1.8 to 2.3 ps at ff, inside the 12.5 ps settle band and carried in the
       spacing budget.
   * - L5
     - The co-simulation could abort with 'time reversal in Icarus Shim VPI' at some input frequencies.
     - blocks the loop at some frequencies
     - The logic's delay in d_cosim is 1.5 times the maximum time step, so no output change pulls an
       accepted step back, and the run's log check fails on d_cosim's warnings. The input frequency is
       a parameter of the loop bench (make loop FIN=...).
     - Loop at 600, 700 and 800 MHz at tt, recorded in doc/loop_runs.rst.

Review of the next phase's plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - T1
     - A behavioural line and divider remove few devices and none of the time steps, so a split
       settling run would cost more than the whole loop.
     - blocks CI on 2 cores
     - The whole run's cost was cut first (L1), which made the split unnecessary.
     - Loop bench CPU minutes per run, printed in every sign-off run.
   * - T2
     - Ten locked updates on transistors end near cycle 80, and one correction of the right sign proves
       nothing.
     - blocks static phase error and jitter
     - Not needed: the transistor loop stays whole, with the step at cycle 128 and the figures over
       cycles 32 to 127.
     - Loop bench at every corner.
   * - T3
     - A settling run on a behavioural line would start on a carry placed for the transistor line.
     - blocks cash held on transistors
     - Not needed: no behavioural settling run is used.
     - Loop bench cash_changes_before_step from the run that was placed.
   * - T4
     - A point-by-point difference of position traces exceeds 20% for a correct model.
     - blocks model_agreement
     - Relock time and code shift are compared, each as a share, with the code shift from 16-update
       means, and the model runs without detector noise for the comparison.
     - tests/test_model.py: two traces dithering out of phase give 0% code-shift error, a relock twice
       as slow gives 100%. The loop bench prints model_error_pct.
   * - T5
     - A standby exit that resumes single steps without a preset can leave the PFD pumping towards a
       false lock at 3T/2 when the line is longer than T inside the window.
     - blocks standby exit
     - One exit sequence: preset, re-arm, core lock. The line at the slow limit of the band that locks
       stays below T at tt, ss and ff.
     - Logic bench (standby exit with vctrl at each rail, and with a line reaching 3T/2 in the window)
       and core start-up bench (start at the slow limit of the window) at tt, ss and ff. Open at ss_cold,
       where band 0's slow limit is 1.04 T.

Review of the extracted design
------------------------------

The design with phase_interp drawn and extracted, the fitted model, the sequencer and the flow was read
as a whole, with a short run of the divider and the detector's strobe at tt and at ss at -40 °C. Each
finding is a repair for the work that builds the next part.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - E1
     - ref is the rising edge of the input stage and fb rises on the input's falling edge plus the
       line, so the core locks the line to T - tCH and phases 6 to 11 carry the input's duty error.
       Every bench drove an ideal 50% clock and the model placed phase 6 at T/2.
     - blocks phase spacing and mixer linearity for any real input clock
     - The delay-line, core start-up and loop benches take the input's duty (SIGNOFF_DUTY_PCT). A CMOS
       duty adjuster (circuits/duty_adjust.sp) ahead of the input stage, steered by the input stage's
       servo, takes out the input's duty error, and a duty-cycle servo (circuits/duty_servo.sp) on each
       stage holds its tap at 50%, so the line locks to T/2 and the model keeps the taps at T/2. A fault
       patch that swaps the stage servos' correction outputs (tests/faults/duty_servo_sign.patch) is
       caught by phase_spacing_duty (109 to 141 ps in a scratch run at tt, ss and ff).
     - Delay-line bench at 47 and 53%, nominal devices (CI run of commit f00b051): 5.81 and 7.85 ps at
       tt, 3.54 and 3.81 ps at ss, 5.11 and 2.44 ps at ff (row phase_spacing_duty, met; 48.9 and 43.5 ps
       at tt before). Core start-up bench at 45 and 55% at tt, ss and ff: vctrl stays in the window
       everywhere (startup_duty_window, met), and the core settles within 2% at every corner and both
       duties (startup_duty_settled, met in the CI run of commit 4507e17, static error at most 7.79 ps at
       ss against the 12.5 ps band) since the charge pump's sink and its reference went to l=4 (about 12
       ps at ss and 45% before; design notes, Core start-up at ss and 45%). Loop at tt with 45 and 55% (make loop-duty on commit 8d1c970,
       doc/loop_runs.rst): locked, 1.42 and 0.84 ps static phase error, 18.8 and 22.1 ps jitter, the
       cash held at 55% and moved once at 45% while the servos settled from the bench's start.
   * - E2
     - Phase spacing under mismatch, 3.3 to 30.9 ps against 12 (11 of 20 over). Load mismatch gives
       each stage about 3.8 ps of rise-to-fall skew, which adds up on the polarity the PFD does not
       hold, and the ref and fb converters add their offset to the lock edge.
     - blocks the binding row phase_spacing
     - The duty-cycle servo on each stage, its sink tail inside the stage's tail budget and the band
       capacitors resized for its load; line_converter for ref and fb (2.10 ps sigma for the pair against
       6.95 ps); a divider on the input stage's gates so that its output crosses where a stage's does
       (design notes, Duty-cycle servos in the line).
     - phase_spacing over the 10-seed run at tt (CI run of commit f00b051): 3.70 to 10.86 ps at 600 MHz
       and 3.90 to 11.00 ps at 800 MHz, and 2.19, 1.00 and 5.28 ps nominal at tt, ss and ff, met as the
       row's fifth attempt. Servo settling and ripple in the loop bench (servo_settle_ns,
       servos_unsettled, servo_ripple_mv); the stage servos ring for about 50 cycles after release at
       53% and some still drift by a few mV in the loop's quiet window (open, design notes).
   * - E3
     - The loop-filter capacitor is tied from vctrl to vss while the delay is set by vdd - vctrl, so
       above the core bandwidth the whole supply ripple lands across the loads. The supply bench's
       25.0, 43.1 and 21.0 ps at tt, ss and ff follow 1/beta.
     - blocks the stretch row supply_ripple_jitter, degrades lock under supply noise
     - The filter capacitor between vctrl and vdd, the window's filter, taps and thresholds referenced
       to vdd, and the converters and output path on a replica bias or local regulator if needed.
     - Open, not yet built: supply bench at tt, ss and ff, window deck with the supply stepped by 5%.
   * - E4
     - The detector's strobe, a NOR of q2 and div8, rises four input cycles into the control period,
       not six, and carries a 0.44 to 0.50 V runt 90 to 200 ps before each clk_ctrl edge, so the
       decision is taken from an fb edge 0.6 to 1.7 ns after the thermometer lands.
     - degrades static phase error and dither
     - A strobe from the divider's inverted second stage, or from a flop clocked by the input, rising
       about six cycles in with no runt; the SDC, docs and power testbench follow.
     - Open, not yet built: a deck of the divider, the strobe and its flops at tt, ss, ff and both
       crossings (strobe delay in input cycles, largest runt), and the loop bench.
   * - E5
     - Review case R6 misses (7, 6 and 1 of 97 edges outside their bracket at tt, ss and ff, by up to
       4.9 ps), because the thermometer lands at a fixed time of the input clock while the output edge
       sweeps the period with the code.
     - degrades jitter and the decision
     - Units and selects from the output's own clock domain, half a period from the edge in use.
     - Open, not yet built: dither bench (review_r6_dither) at tt, ss and ff, listed in signoff/pending.
   * - E6
     - After loss of lock or at standby exit the band search moves only to slower bands, so a line
       drifting towards its fast limit ends in failed with cal_fail.
     - blocks tracking after a drift
     - On lo with a band above 0, try the next faster band, guarded against flipping between two
       bands, with room kept on both sides of the window.
     - Open, not yet built: logic bench cases drifting towards the fast limit in lock and at standby
       exit, and the model sweep's room on the fast side at every corner.
   * - E7
     - Power 11.86 mW at tt against 12 (1.2% margin) and 13.27 mW with the logic against the 12 mW
       goal. The bias generator's pbias branch drew 50 uA and drove nothing, and a converter and
       output-replica cut was dropped only because the ff model comparison then read 24.3%.
     - degrades the power row's margin, blocks the total-power goal
     - The pbias branch is removed, and the cut is kept (converter tails l=1, a half-size replica
       output stage into half the load). The model's interpolator steps come from the corner's own line
       at the loop's frequency, which is the cause of the ff relock: the model's positions near 136 lay
       1.6 to 2.2 ps early of the loop's.
     - Loop bench at tt, ss and ff in the CI run of commit 5db201d: power 11.16 mW at tt (7.0% margin)
       and model agreement 4.66, 4.48 and 11.88% (design notes, Power margin). With the servos, the duty
       adjuster and the new converters (CI run of commit e340b20): 11.59 mW at tt, 3.4% margin, short of the
       5% aimed at, and model agreement 5.25, 13.58 and 14.65. The servos' sink tails come out of the
       stages' budget and the band capacitors were resized for their load, so the servos, the adjuster and
       the gate divider cost 0.43 mW. With the pump's sink at l=4 (CI run of commit 4507e17): 11.62 mW
       at tt, 3.2% margin, model agreement 5.25, 13.58 and 14.65%; make loop at 600 and 700 MHz on commit
       1a1f247 gives 7.01 and 6.67% (doc/loop_runs.rst). Ammeter runs at tt for 600, 700 and 800 MHz
       (commit 8d1c970) in the datasheet. The goal total_power_mw stays open at 13.03 mW.

Faults found in the landed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - F1
     - The kit-flop detector's reset loop outlasted the period at ss and 800 MHz, losing edges.
     - blocks core lock
     - Single-phase flops, a 320 to 532 ps reset loop, fast arming.
     - pfd and band-search rows: met. phase_spacing on the closed core: missed, pending.
   * - F2
     - Bands 1 and 2 overlapped 5.2% at ff, 105 °C, 1.71 V, passives high; the crossing record predated the capacitor resize.
     - range gap
     - Band 1 slower, band 3 faster; edges read at the window's thresholds.
     - band_overlap_ff_hot row (min 10%).
   * - F3
     - README and datasheet gave the carry placement's relock figure as if for any phase.
     - misleads
     - Both name the lock point on the carry.
     - Pending relock_placements until every placement relocks within 250 ns.
