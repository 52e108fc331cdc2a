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
     - Core start-up bench (benches/core_startup.py, make core-startup) from the fast preset at 600 and
       800 MHz at tt; its recorded result is in the datasheet.
   * - R3
     - A band trial judged on a stale window flag, and an input faster than band 0 that pins vctrl at the
       fast rail and hangs the search without cal_fail.
     - blocks cal_fail and lock from reset
     - Each band trial presets, re-arms and waits 32 control clocks; a fast-limit result in band 0 or a
       rejected slowest band ends in failed with cal_fail, and every state has a watchdog.
     - Not built: the band search and the sequencer are listed in signoff/pending.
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
       later): passes. The interpolator transient across 127, 128, 129 and 15, 16, 17 is listed in
       signoff/pending.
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
     - vctrl_window has the quarter output. The band search and the sweep over 600 to 800 MHz are not
       built and are listed in signoff/pending.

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
       the final 2:1 selects.
     - The flow run with late constrained to arrive 7.5 ns after the clock plus the sampling flop's delay is
       not built and is listed in signoff/pending.
   * - S3
     - After a long standby vctrl can drift to the slow rail, past one period of line delay, where the PFD
       pairs the wrong edges and the core locks to 3T/2 or sticks.
     - blocks standby exit
     - On leaving standby, preset vctrl to the fast end in the kept band, re-arm the PFD and confirm core
       lock before code updates resume.
     - Standby exit is part of the sequencer, which is not built; the case is listed in signoff/pending.
   * - S4
     - The window comparator had only hi and lo at the compliance limits, so it could not give the quarter
       reading that the band search needs.
     - blocks band search margin
     - vctrl_window has a third comparator at the quarter point (output quarter), sampled like hi and lo.
     - vctrl_window block deck; the band search that reads it is listed in signoff/pending.
   * - S5
     - With bands at the minimum overlap, a band rejected for lack of room can be followed by a slower band
       that cannot reach the input, so the search ends unlocked or failed although a band had locked.
     - blocks lock from reset at some frequencies
     - If a slower band ends at its fast limit, return to the previous band and keep it when vctrl settles
       inside the window.
     - Band search not built; the sweep over 600 to 800 MHz at minimum overlap is listed in signoff/pending.
