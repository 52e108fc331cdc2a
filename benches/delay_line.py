#!/usr/bin/env python3
import itertools
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from vilstrobedll import benchmath  # noqa: E402
from vilstrobedll.fit import window_thresholds  # noqa: E402
from vilstrobedll.spice import SimulationError, bench_corner, input_duty, passives_header  # noqa: E402
from vilstrobedll.measure import MeasureError, crossings, read_wrdata  # noqa: E402

BENCHES = os.path.join(ROOT, "benches")
LINE = os.path.join(ROOT, "circuits", "delay_line.sp")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# window limits in units of the vctrl_window ladder, which divides vdd
LADDER_UNITS = 64
FAST_TAP = 20
SLOW_TAP = 32
SWEEP_SHARES = [0.0, 0.1, 0.25, 0.5, 0.75, 0.9, 1.0]
SEARCH_SHARES = (0.0, 0.5, 1.0)
TEST_MHZ = (600, 800)
BANDS = 4
SWEEP_MHZ = 300.0
SETTLE_NS = 4.0
MEASURE_CYCLES = 2.5
LOCK_CYCLES = 50
HELD_LOCK_CYCLES = 10
# The core settles within 90 cycles at ss with the input at 47 or 53 %. Under mismatch two neighbouring
# servos can go on trading a few mV every 5 cycles with little effect on the phases, so a servo may move
# 4 mV between the last two groups of cycles, about 0.3 ps at 0.08 ps/mV, as much as the line delay may.
CORE_CYCLES = 100
SETTLE_GROUP_CYCLES = 5
SETTLED_DELAY_S = 0.3e-12
SETTLED_CORRECTION_V = 4e-3
PRESET_CYCLES = 3
SERVO_REPORT_CYCLES = 5
SERVOS = 7
KDL_STEP_V = 0.02
# the window run ramps vctrl over this share of vdd, about 0.1 vdd beyond each nominal tap
WINDOW_RAMP_SHARES = (0.2, 0.6)
# Settling of the edge run's plateaus: from the operating point, after a band switch, and after the one
# step of vctrl. After a step of the whole window towards the slow end the line took over 10 ns to settle
# within 1 ps at ff_hot, so the edge run steps vctrl once, towards the fast end, where 8 ns do.
EDGE_FIRST_SETTLE_NS = 6.0
EDGE_BAND_SETTLE_NS = 3.0
EDGE_STEP_SETTLE_NS = 8.0
# Each edge plateau also settles for at least EDGE_SETTLE_CYCLES of its own input (EDGE_STEP_SETTLE_CYCLES
# after the step of vctrl), and is read over its last 2 * EDGE_HALF_CYCLES reference rises: the edge is
# their mean, and the plateau has settled when the means of the two halves differ by at most
# EDGE_SETTLED_S. With plateaus of 40 ns the delay came within 2 ps of its final value by the third cycle
# after a band switch at tt, ff and ff_hot and by the fifth after the step, while a first cycle is 10 to
# 30 ps off; settled, the line still wanders by up to 3 ps peak to peak over a few cycles (band 0 at the
# fast end at ff_hot, scratch runs). 3 ps is 0.8 % of the shortest edge delay, about 1 MHz on an edge.
EDGE_SETTLE_CYCLES = 3
EDGE_STEP_SETTLE_CYCLES = 6
EDGE_HALF_CYCLES = 3
EDGE_MEASURE_CYCLES = 2 * EDGE_HALF_CYCLES + 1
EDGE_SETTLED_S = 3e-12


def fail(message):
    print("delay_line: " + message, file=sys.stderr)
    sys.exit(1)


def environment():
    corner = bench_corner("delay_line", LINE, CELLS)
    fin = os.environ.get("SIGNOFF_FIN_MHZ") or "800"
    try:
        fin = float(fin)
    except ValueError:
        fail("SIGNOFF_FIN_MHZ is not a number: " + fin)
    try:
        duty = input_duty()
        # the decks read the header from the environment, so the switched copy takes its place there
        if passives_header(corner):
            os.environ["SIGNOFF_HEADER"] = str(corner.header)
    except SimulationError as error:
        fail(str(error))
    return fin, corner, duty


def window(vdd):
    """Fast and slow limits of vctrl, the lo and hi thresholds of vctrl_window."""
    return round(vdd * FAST_TAP / LADDER_UNITS, 5), round(vdd * SLOW_TAP / LADDER_UNITS, 5)


def sweep_points(vdd):
    fast, slow = window(vdd)
    return [round(fast + share * (slow - fast), 5) for share in SWEEP_SHARES[:-1]] + [slow]


# waveform helpers

def within(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def locked_delays(waves, vdd, start, stop, period):
    """Time from the input's fall, its high time after each reference rise, to the next feedback rise.

    This is the line delay as the pfd compares it. The pfd pairs a rising fb edge with the
    next rising ref edge, so both converters pass a rising edge and their rise and fall
    mismatch drops out.
    """
    half = 0.5 * vdd
    ref_rise = within(crossings(waves["time"], waves["v(ref)"], half, "rise"), start, stop)
    if ref_rise.size == 0:
        raise MeasureError("no reference rise in [%.4g, %.4g] s" % (start, stop))
    fb_rise = crossings(waves["time"], waves["v(fb)"], half, "rise")
    return benchmath.delays_to_next(ref_rise + input_duty() * period, fb_rise, period)


def lock_target(fin_mhz):
    """Line delay at which the pfd aligns fb with ref: the period less the input's high time."""
    return (1 - input_duty()) / (fin_mhz * 1e6)


def search_target(fin_mhz):
    """Delay that the sweeps, with the servos held in reset, read at the lock point: half a period.

    In reset the input stage carries the input's duty, and the sweep's delay, measured from the input's
    fall, is the line's own for any duty. In lock the duty adjuster holds the input stage at 50 %, so the
    line runs half a period whatever the input's duty.
    """
    return 0.5 / (fin_mhz * 1e6)


# ngspice runs

def render(template, values, path):
    with open(os.path.join(BENCHES, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace("@" + key + "@", str(value))
    leftover = [w for w in text.split() if w.startswith("@") and w.endswith("@")]
    if leftover:
        fail("unfilled template fields in " + template + ": " + " ".join(leftover))
    with open(path, "w") as handle:
        handle.write(text)


def ngspice(deck, log):
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=os.path.dirname(deck))
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "simulation interrupted" in text or "Timestep too small" in text:
        fail("ngspice failed on " + deck + ", see " + log)


def common_fields(period):
    # clockn's pulse is the high time of ckin_p after its kit inverter, and the two 30 ps edges add
    # 30 ps to a pulse at mid swing
    return {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "LINE": LINE,
        "CELLS": CELLS,
        "LOADS": os.path.join(BENCHES, "phase_loads.sp"),
        "PERIOD": "%.6gn" % (period * 1e9),
        "HIGH_WIDTH": "%.6gn" % ((input_duty() * period - 30e-12) * 1e9),
        "STEP": "%.4gp" % (period / 100 * 1e12),
    }


def pwl_text(points):
    return "pwl(\n" + "\n".join("+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)) + ")"


def clock_pwl(vdd, cycles):
    """PWL sources of clockp and clockn with the pulse sources' 30 ps edges, one cycle for each (start, period)."""
    high = "%.5g" % vdd
    points_p, points_n = ["0 0"], ["0 " + high]
    for start, period in cycles:
        fall = start + input_duty() * period
        for time, up in ((start, False), (start + 30e-12, True), (fall, True), (fall + 30e-12, False)):
            stamp = "%.6gp" % (time * 1e12)
            points_p.append(stamp + " " + (high if up else "0"))
            points_n.append(stamp + " " + ("0" if up else high))
    return pwl_text(points_p), pwl_text(points_n)


def band_levels(band, vdd):
    return (vdd if band & 2 else 0.0), (vdd if band & 1 else 0.0)


def plateau_run(vdd, folder, plateaus, name, periods=None, settles=None, coarse=False,
                measure_cycles=MEASURE_CYCLES):
    """Waves of the line through the (band, vctrl) plateaus, with each plateau's measuring span.

    The clock runs at SWEEP_MHZ, or with periods at each plateau's own period. A clock cycle keeps the
    period of the plateau in which it starts. Each plateau settles for SETTLE_NS, or for its own time
    in settles, and is then measured over measure_cycles. A coarse run takes half the time points.
    """
    periods = periods or [1e-6 / SWEEP_MHZ] * len(plateaus)
    settles = settles or [SETTLE_NS * 1e-9] * len(plateaus)
    if not len(periods) == len(settles) == len(plateaus):
        fail("%d periods and %d settling times for %d plateaus" % (len(periods), len(settles), len(plateaus)))
    ramp = 1e-9
    vctrl_pwl, band1_pwl, band0_pwl, spans, bounds = [], [], [], [], []
    t = 0.0
    timed = iter(zip(periods, settles))
    for band, group in itertools.groupby(plateaus, key=lambda pair: pair[0]):
        bit1, bit0 = band_levels(band, vdd)
        band1_pwl.append("%.6gn %.4g" % (t * 1e9 + 0.1, bit1))
        band0_pwl.append("%.6gn %.4g" % (t * 1e9 + 0.1, bit0))
        for _, v in group:
            period, settle = next(timed)
            vctrl_pwl += ["%.6gn %.5g" % (t * 1e9 + ramp * 1e9, v)]
            bounds.append((t, period))
            t += settle + measure_cycles * period
            vctrl_pwl += ["%.6gn %.5g" % (t * 1e9, v)]
            spans.append((band, v, t - measure_cycles * period, t))
        band1_pwl.append("%.6gn %.4g" % (t * 1e9, bit1))
        band0_pwl.append("%.6gn %.4g" % (t * 1e9, bit0))
    first_band, first_v = plateaus[0]
    bit1, bit0 = band_levels(first_band, vdd)
    vctrl_pwl[0] = "0 %.5g" % first_v
    band1_pwl[0] = "0 %.4g" % bit1
    band0_pwl[0] = "0 %.4g" % bit0
    out = os.path.join(folder, name + ".txt")
    deck = os.path.join(folder, name + ".sp")
    fields = common_fields(min(periods))
    if coarse:
        fields["STEP"] = "%.4gp" % (min(periods) / 50 * 1e12)
    if len(set(periods)) == 1:
        fields["CLOCKP"] = "pulse(0 {vdd} 0.1n 30p 30p %s %s)" % (fields["HIGH_WIDTH"], fields["PERIOD"])
        fields["CLOCKN"] = "pulse({vdd} 0 0.1n 30p 30p %s %s)" % (fields["HIGH_WIDTH"], fields["PERIOD"])
    else:
        cycles, start = [], 0.1e-9
        while start < t:
            period = [length for begin, length in bounds if begin <= start][-1]
            cycles.append((start, period))
            start += period
        fields["CLOCKP"], fields["CLOCKN"] = clock_pwl(vdd, cycles)
    fields.update({
        "VCTRL_PWL": " ".join(vctrl_pwl),
        "BAND1_PWL": " ".join(band1_pwl),
        "BAND0_PWL": " ".join(band0_pwl),
        "STOP": "%.6gn" % (t * 1e9),
        "OUT": out,
    })
    render("delay_line_sweep.sp", fields, deck)
    ngspice(deck, os.path.join(folder, name + ".log"))
    return read_wrdata(out), spans


def plateau_delays(waves, vdd, spans, periods=None):
    periods = periods or [1e-6 / SWEEP_MHZ] * len(spans)
    table = {}
    for (band, v, start, stop), period in zip(spans, periods):
        # The fb rise of a reference rise comes up to 1.5 periods later, inside the plateau. A span of
        # one period can miss a reference rise that lands on its edge by a few ps, so the span starts
        # half a period early and the last reference rise in it is taken.
        delays = locked_delays(waves, vdd, start - 0.5 * period, stop - 1.5 * period, period)
        table[(band, v)] = float(delays[-1])
    return table


def measured_sweep(vdd, folder):
    """Line delay and single-ended swing of phase 0 at each band and sweep point."""
    points = sweep_points(vdd)
    plateaus = [(band, v) for band in range(BANDS) for v in (points if band % 2 == 0 else reversed(points))]
    waves, spans = plateau_run(vdd, folder, plateaus, "delay_line_sweep")
    table = plateau_delays(waves, vdd, spans)
    swings = {(band, v): benchmath.peak_to_peak(waves["time"], waves["v(ph0)"], start, stop)
              for band, v, start, stop in spans}

    # the sweep clock is slow enough that a delay past one period means a broken line
    for band in range(BANDS):
        delays = [table[(band, v)] for v in points]
        if not benchmath.monotonic(delays):
            fail("band %d delay is not monotonic in vctrl: %s ps" % (
                band, " ".join("%.0f" % (d * 1e12) for d in delays)))
    return table, swings


def write_sweep(table, swings, vdd, folder):
    """The measured sweep as delay_line_sweep.json in the run folder, for the tuning-curve plot."""
    fast, slow = window(vdd)
    points = sweep_points(vdd)
    bands = []
    for band in range(BANDS):
        bands.append({
            "band": band,
            "vctrl_v": points,
            "delay_ps": [round(table[(band, v)] * 1e12, 2) for v in points],
            "swing_v": [round(swings[(band, v)], 4) for v in points],
        })
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd_v": vdd, "window_v": [fast, slow],
              "sweep_mhz": SWEEP_MHZ, "bands": bands}
    with open(os.path.join(folder, "delay_line_sweep.json"), "w") as handle:
        json.dump(record, handle, indent=1)


def sweep(vdd, folder):
    """Line delay in s for each (band, vctrl) of sweep_points(vdd)."""
    return measured_sweep(vdd, folder)[0]


def lock_run(vdd, folder, fin_mhz, band, v, tag, servos=True, coarse=False):
    """Line delay, spacing error, supply current and gap error of a run at fixed vctrl.

    The servos leave reset after PRESET_CYCLES and the run measures its last cycles of LOCK_CYCLES;
    with servos false they stay in reset and the run is HELD_LOCK_CYCLES long. A coarse run takes half
    the time points.
    """
    period = 1e-6 / fin_mhz
    cycles = LOCK_CYCLES if servos else HELD_LOCK_CYCLES
    stop = cycles * period
    preset_end = (0.1e-9 + PRESET_CYCLES * period) if servos else 2 * stop
    bit1, bit0 = band_levels(band, vdd)
    out = os.path.join(folder, "delay_line_lock_%s.txt" % tag)
    deck = os.path.join(folder, "delay_line_lock_%s.sp" % tag)
    fields = common_fields(period)
    if coarse:
        fields["STEP"] = "%.4gp" % (period / 50 * 1e12)
    fields.update({"VCTRL": "%.5f" % v, "BAND1": bit1, "BAND0": bit0,
                   "PRESET_END": "%.6gn" % (preset_end * 1e9),
                   "STOP": "%.6gn" % (stop * 1e9), "OUT": out})
    render("delay_line_lock.sp", fields, deck)
    ngspice(deck, os.path.join(folder, "delay_line_lock_%s.log" % tag))
    return locked_figures(read_wrdata(out), vdd, period, cycles, tag)


def locked_figures(waves, vdd, period, cycles, tag):
    """Line delay, spacing error, supply current and gap error over the last cycles of a lock run."""
    times = waves["time"]
    stop = cycles * period
    span = (stop - 3.5 * period, stop - 0.5 * period)
    delays = locked_delays(waves, vdd, span[0] - period, span[1] - period, period)

    starts = within(crossings(times, waves["start"], 0.0, "rise"), span[0] - period, span[1] - period)
    if starts.size == 0:
        raise MeasureError("no input stage crossing in lock run %s" % tag)
    names = ["phase%d" % k for k in range(6)]
    edges = [crossings(times, waves[name], 0.0, "rise") for name in names]
    edges += [crossings(times, waves[name], 0.0, "fall") for name in names]
    error, worst = benchmath.spacing_error(starts, edges, period)

    # phase 5 rises to phase 6, the fall of phase 0: the interval that wraps to the falling half
    gap = benchmath.gap_error(edges[5], edges[6], starts[0], starts[-1] + period, period / 12, period)
    print("%s: phase errors %s ps, gap 5 to 6 %.1f ps against %.1f ps" % (
        tag, " ".join("%.1f" % (w * 1e12) for w in worst), (period / 12 + gap) * 1e12, period / 12 * 1e12),
        file=sys.stderr)

    # servo corrections, which should have settled well before the measured cycles
    for servo in range(SERVOS):
        rows = benchmath.cycle_averages(times, waves["correction%d" % servo], period, cycles, SERVO_REPORT_CYCLES)
        print("%s: servo %d correction %s mV" % (tag, servo, " ".join("%.1f" % (value * 1e3) for _, value in rows)),
              file=sys.stderr)

    current = benchmath.time_average(times, waves["supply"], *span)
    return float(np.mean(delays)), error, current, gap


def lock_refine(vdd, folder, fin_mhz, band, v, slope, servos=True):
    """Lock vctrl after one refinement on the line itself, with the spacing error and supply current.

    The first run only places the lock, so it takes half the time points of the measured run.
    """
    target = lock_target(fin_mhz)
    fast, slow = window(vdd)
    delay, _, _, _ = lock_run(vdd, folder, fin_mhz, band, v, "first", servos=servos, coarse=True)
    v_lock = min(max(v + (target - delay) / slope, fast - 0.05), slow + 0.05)
    delay_lock, error, current, gap = lock_run(vdd, folder, fin_mhz, band, v_lock, "lock", servos=servos)
    print("lock: band %d vctrl %.4f V line delay %.1f ps against %.1f ps, supply %.3f mA" % (
        band, v_lock, delay_lock * 1e12, target * 1e12, current * 1e3), file=sys.stderr)
    return {"band": band, "vctrl": v_lock, "delay": delay_lock, "error": error, "current": current,
            "lock_error": abs(delay_lock - target), "gap_error": gap}


def core_run(vdd, folder, fin_mhz, band, v):
    """Line delay, spacing error, supply current, gap error and vctrl of the line locked by the core.

    The deck closes the product's detector, pump and filter around the line from vctrl v. The servos
    leave reset after PRESET_CYCLES and the detector is enabled a third of a period later. The figures
    are read over the last cycles of CORE_CYCLES. The run has settled when the line delay and every servo
    correction have moved less than SETTLED_DELAY_S and SETTLED_CORRECTION_V between the last two groups
    of SETTLE_GROUP_CYCLES. The figure core_settled, judged by its own rows, says whether it has; the
    spacing of a run that has not is still printed, so that a line the servos drive away shows how far.
    """
    period = 1e-6 / fin_mhz
    cycles = CORE_CYCLES
    stop = cycles * period
    preset_end = 0.1e-9 + PRESET_CYCLES * period
    bit1, bit0 = band_levels(band, vdd)
    out = os.path.join(folder, "delay_line_core.txt")
    deck = os.path.join(folder, "delay_line_core.sp")
    fields = common_fields(period)
    fields.update({"VCTRL": "%.5f" % v, "BAND1": bit1, "BAND0": bit0,
                   "PRESET_END": "%.6gn" % (preset_end * 1e9),
                   "ENABLE": "%.6gn" % ((preset_end + period / 3) * 1e9),
                   "STOP": "%.6gn" % (stop * 1e9), "OUT": out})
    render("delay_line_core.sp", fields, deck)
    ngspice(deck, os.path.join(folder, "delay_line_core.log"))
    waves = read_wrdata(out)
    delay, error, current, gap = locked_figures(waves, vdd, period, cycles, "core")
    times = waves["time"]
    target = lock_target(fin_mhz)
    vctrl = benchmath.time_average(times, waves["v(vctrl)"], stop - 3.5 * period, stop - 0.5 * period)

    # settling of the core and the servos
    group = SETTLE_GROUP_CYCLES
    errors = locked_delays(waves, vdd, stop - (2 * group + 2) * period, stop - 1.5 * period, period) - target
    drift = benchmath.group_drift(errors, group, "line delay errors")
    corrections = {"servo %d" % servo: [value for _, value in benchmath.cycle_averages(
        times, waves["correction%d" % servo], period, cycles)] for servo in range(SERVOS)}
    servo, servo_drift = benchmath.worst_drift(corrections, group)
    print("core: over the last two groups of %d cycles the line delay moved %.2f ps and %s %.2f mV" % (
        group, drift * 1e12, servo, servo_drift * 1e3), file=sys.stderr)
    settled = abs(drift) <= SETTLED_DELAY_S and abs(servo_drift) <= SETTLED_CORRECTION_V
    if not settled:
        print("core: not settled in %d cycles: over the last two groups of %d cycles the line delay moved %.2f ps "
              "(at most %.2f) and %s's correction %.2f mV (at most %.2f); its figures are those of the last "
              "cycles" % (cycles, group, drift * 1e12, SETTLED_DELAY_S * 1e12, servo, servo_drift * 1e3,
                          SETTLED_CORRECTION_V * 1e3), file=sys.stderr)

    print("core: band %d vctrl %.4f V line delay %.1f ps against %.1f ps, supply %.3f mA" % (
        band, vctrl, delay * 1e12, target * 1e12, current * 1e3), file=sys.stderr)
    return {"band": band, "vctrl": vctrl, "delay": delay, "error": error, "current": current,
            "lock_error": abs(delay - target), "gap_error": gap, "settled": settled}


def lock_point(table, vdd, folder, fin_mhz, servos=True):
    """Band and vctrl that lock the line to fin_mhz, refined on the line itself, with its gain."""
    fast, slow = window(vdd)
    band, v, slope = benchmath.lock_band(table, sweep_points(vdd), search_target(fin_mhz), 0.5 * (fast + slow))
    result = lock_refine(vdd, folder, fin_mhz, band, v, slope, servos=servos)
    delay_gain, _, _, _ = lock_run(vdd, folder, fin_mhz, band, result["vctrl"] + KDL_STEP_V, "gain", servos=servos)
    result["kdl"] = (delay_gain - result["delay"]) / KDL_STEP_V
    return result


def search_points(vdd):
    """Window ends and middle, the sweep points that set the band and preset of a mismatch sample."""
    points = sweep_points(vdd)
    return [points[SWEEP_SHARES.index(share)] for share in SEARCH_SHARES]


def lock_search(measure, vctrls, target, middle):
    """Band, vctrl and gain for the first lock run from the delays of every band at vctrls alone.

    measure takes a list of (band, vctrl) pairs and returns their delays keyed by the pair. Band and
    vctrl are those of lock_band on these delays.
    """
    plateaus = [(band, v) for band in range(BANDS) for v in (vctrls if band % 2 == 0 else vctrls[::-1])]
    table = measure(plateaus)
    for band in range(BANDS):
        delays = [table[(band, v)] for v in vctrls]
        if not benchmath.monotonic(delays):
            raise MeasureError("band %d delay is not monotonic in vctrl: %s ps" % (
                band, " ".join("%.0f" % (d * 1e12) for d in delays)))
    band, vctrl, chord = benchmath.lock_band(table, vctrls, target, middle)

    # the chord over half a window misses the line's gain at the preset by up to 40 %, and the lock
    # run then lands further off than from the whole sweep. The gain is taken from a parabola through
    # the log delays instead, or from the chord where that parabola falls.
    curve = np.polyfit(vctrls, np.log([table[(band, v)] for v in vctrls]), 2)
    gain = target * float(np.polyval(np.polyder(curve), vctrl))
    return band, vctrl, (gain if gain > 0 else chord)


def search_point(vdd, folder, fin_mhz):
    """Band, vctrl and gain that start a lock run from one short sweep of the window ends and middle."""
    def measure(plateaus):
        waves, spans = plateau_run(vdd, folder, plateaus, "delay_line_search")
        table = plateau_delays(waves, vdd, spans)
        for band in range(BANDS):
            print("band %d: line delay %s ps" % (band, " ".join(
                "%.0f" % (table[(band, v)] * 1e12) for v in vctrls)), file=sys.stderr)
        return table

    vctrls = search_points(vdd)
    fast, slow = window(vdd)
    return lock_search(measure, vctrls, search_target(fin_mhz), 0.5 * (fast + slow))


def core_start(vdd, folder, fin_mhz):
    """Band and starting vctrl of a core run from the delays of every band at the window's two ends.

    The core sets its own lock, so the start needs no gain and no middle point.
    """
    fast, slow = window(vdd)
    plateaus = [(band, v) for band in range(BANDS) for v in ((fast, slow) if band % 2 == 0 else (slow, fast))]
    waves, spans = plateau_run(vdd, folder, plateaus, "delay_line_search")
    table = plateau_delays(waves, vdd, spans)
    for band in range(BANDS):
        print("band %d: line delay %.0f ps at the fast end, %.0f ps at the slow end" % (
            band, table[(band, fast)] * 1e12, table[(band, slow)] * 1e12), file=sys.stderr)
        if not table[(band, fast)] < table[(band, slow)]:
            raise MeasureError("band %d is not slower at the slow end of the window" % band)
    band, vctrl, _ = benchmath.lock_band(table, [fast, slow], search_target(fin_mhz), 0.5 * (fast + slow))
    return band, vctrl


def window_ends(corner, folder):
    """lo and hi thresholds of the product's vctrl_window at the corner, the fast and slow ends of a band."""
    found = window_thresholds(corner, Path(folder) / "window", *WINDOW_RAMP_SHARES)
    print("window: lo %.4f V, hi %.4f V against the ladder's %.4f and %.4f V" % (
        found["v_lo"], found["v_hi"], *window(corner.vdd)), file=sys.stderr)
    return found["v_lo"], found["v_hi"]


def edge_periods(table, vdd, plateaus):
    """Input period of each (band, vctrl) edge from the sweep, where the line runs half a period."""
    points = sweep_points(vdd)
    return [2 * benchmath.delay_at(points, [table[(band, p)] for p in points], v) for band, v in plateaus]


def edge_plan(fast, slow):
    """(band, vctrl) plateaus of the edge run, every slow end then every fast end, with each plateau's
    least settling time and least number of its own cycles to settle."""
    plateaus = [(band, slow) for band in range(BANDS)] + [(band, fast) for band in reversed(range(BANDS))]
    settles = [EDGE_BAND_SETTLE_NS * 1e-9] * len(plateaus)
    settles[0] = EDGE_FIRST_SETTLE_NS * 1e-9
    settles[BANDS] = EDGE_STEP_SETTLE_NS * 1e-9
    cycles = [EDGE_SETTLE_CYCLES] * len(plateaus)
    cycles[BANDS] = EDGE_STEP_SETTLE_CYCLES
    return plateaus, settles, cycles


def edge_delays(waves, vdd, spans, periods):
    """Line delay of each edge plateau, the mean over its last 2 * EDGE_HALF_CYCLES reference rises,
    once the means of the two halves agree within EDGE_SETTLED_S."""
    table = {}
    for (band, v, start, stop), period in zip(spans, periods):
        delays = locked_delays(waves, vdd, start - 0.5 * period, stop - 1.5 * period, period)
        if delays.size < 2 * EDGE_HALF_CYCLES:
            raise MeasureError("band %d at %.4f V: %d reference rises in its measuring window, %d needed" % (
                band, v, delays.size, 2 * EDGE_HALF_CYCLES))
        read = delays[-2 * EDGE_HALF_CYCLES:]
        moved = float(np.mean(read[EDGE_HALF_CYCLES:]) - np.mean(read[:EDGE_HALF_CYCLES]))
        if abs(moved) > EDGE_SETTLED_S:
            raise MeasureError("band %d at %.4f V has not settled: the line delay moved %.2f ps between the two "
                               "halves of its measuring window (at most %.2f)" % (
                                   band, v, moved * 1e12, EDGE_SETTLED_S * 1e12))
        table[(band, v)] = float(np.mean(read))
    return table


def band_edges(corner, table, folder):
    """Frequency range (low, high) in Hz of each band, with the line at the window's own ends and the input
    at about each edge's own frequency.

    The sweep at SWEEP_MHZ places each edge within about 2 %, and near an edge the line delay moves by
    about a tenth of a change of the input frequency, so one coarse run at those frequencies gives the
    edges within about 0.2 %.
    """
    fast, slow = window_ends(corner, folder)
    plateaus, settles, cycles = edge_plan(fast, slow)
    periods = edge_periods(table, corner.vdd, plateaus)
    settles = [max(settle, count * period) for settle, count, period in zip(settles, cycles, periods)]
    waves, spans = plateau_run(corner.vdd, folder, plateaus, "delay_line_edges", periods, settles, coarse=True,
                               measure_cycles=EDGE_MEASURE_CYCLES)
    delays = edge_delays(waves, corner.vdd, spans, periods)
    for (band, v), period in zip(plateaus, periods):
        print("band %d: %s end %.4f V, input %.1f MHz, line delay %.1f ps, edge %.1f MHz" % (
            band, "fast" if v == fast else "slow", v, 1e-6 / period, delays[(band, v)] * 1e12,
            0.5e-6 / delays[(band, v)]), file=sys.stderr)
    return benchmath.band_ranges(delays, fast, slow)


def range_figures(table, swings, vdd, fin_mhz, edges):
    """Figures of the band plan from the sweep, and the band overlap from the edges, as (name, value, format) rows."""
    points = sweep_points(vdd)
    fast, slow = window(vdd)
    period = 1e-6 / fin_mhz
    ranges = benchmath.band_ranges(table, fast, slow)
    lock_low, lock_high = benchmath.lock_limits(ranges)
    band_smallest, band_largest = benchmath.band_ratios(table, points)
    window_ratios = benchmath.window_ratios(table, fast, slow)
    spreads = [benchmath.gain_spread(points, [table[(band, v)] for v in points]) for band in range(BANDS)]
    shares = [benchmath.swing_share(points, [swings[(band, v)] for v in points]) for band in range(BANDS)]
    rows = [
        ("lock_low_mhz", lock_low * 1e-6, "%.1f"),
        ("lock_high_mhz", lock_high * 1e-6, "%.1f"),
        ("band_overlap_pct", 100 * benchmath.smallest_overlap(edges), "%.1f"),
        ("band_ratio_smallest", band_smallest, "%.3f"),
        ("band_ratio_largest", band_largest, "%.3f"),
        ("window_ratio_smallest", min(window_ratios), "%.3f"),
        ("window_ratio_largest", max(window_ratios), "%.3f"),
        ("kdl_spread", max(spreads), "%.2f"),
        ("swing_share", min(shares), "%.3f"),
        ("swing_smallest_v", min(swings.values()), "%.3f"),
    ]
    for band, (low, high) in enumerate(edges):
        rows += [("band%d_low_mhz" % band, low * 1e-6, "%.1f"), ("band%d_high_mhz" % band, high * 1e-6, "%.1f")]
    for band in range(BANDS):
        rows.append(("slow_limit_band%d_ps" % band, table[(band, points[-1])] * 1e12, "%.1f"))
    rows.append(("period_ps", period * 1e12, "%.1f"))
    for fin in TEST_MHZ:
        found = benchmath.lock_room(table, points, 0.5e-6 / fin)
        if found is None:
            print("no band locks %d MHz inside the window" % fin, file=sys.stderr)
            rows.append(("vctrl_room_%d" % fin, -1.0, "%.3f"))
            continue
        band, vctrl, room = found
        print("%d MHz: band %d vctrl %.3f V, room %.3f windows" % (fin, band, vctrl, room), file=sys.stderr)
        rows.append(("vctrl_room_%d" % fin, room, "%.3f"))
    for band in range(BANDS):
        print("band %d: window ratio %.3f, kdl spread %.2f, swing share %.3f" % (
            band, window_ratios[band], spreads[band], shares[band]), file=sys.stderr)
    return rows


def nominal_figures(corner, folder, fin_mhz):
    vdd = corner.vdd
    table, swings = measured_sweep(vdd, folder)
    write_sweep(table, swings, vdd, folder)
    points = sweep_points(vdd)
    for band in range(BANDS):
        print("band %d: line delay %s ps, swing %s V" % (band, " ".join(
            "%.0f" % (table[(band, v)] * 1e12) for v in points), " ".join(
            "%.2f" % swings[(band, v)] for v in points)), file=sys.stderr)
    edges = band_edges(corner, table, folder)
    for name, value, form in range_figures(table, swings, vdd, fin_mhz, edges):
        print(("%s = " + form) % (name, value))
    sys.stdout.flush()

    fast, slow = window(vdd)
    band, v, _ = benchmath.lock_band(table, points, search_target(fin_mhz), 0.5 * (fast + slow))
    result = core_run(vdd, folder, fin_mhz, band, v)
    delay_gain, _, _, _ = lock_run(vdd, folder, fin_mhz, band, result["vctrl"] + KDL_STEP_V, "gain")
    kdl = (delay_gain - result["delay"]) / KDL_STEP_V
    slow_limit = table[(band, points[-1])]
    return [
        ("spacing_error_ps", result["error"] * 1e12, "%.2f"),
        ("core_settled", int(result["settled"]), "%d"),
        ("gap_5_6_error_ps", result["gap_error"] * 1e12, "%.2f"),
        ("vctrl_lock_v", result["vctrl"], "%.4f"),
        ("vctrl_room", benchmath.room(result["vctrl"], fast, slow), "%.3f"),
        ("kdl_ns_per_v", kdl * 1e9, "%.3f"),
        ("band_lock", result["band"], "%d"),
        ("slow_limit_share", slow_limit * fin_mhz * 1e6, "%.3f"),
        ("lock_error_ps", result["lock_error"] * 1e12, "%.2f"),
        ("supply_ma", result["current"] * 1e3, "%.3f"),
    ]


def sample_figures(vdd, folder, fin_mhz):
    """Figures of a mismatch sample or an input duty off 50 %, which are judged on the spacing alone,
    without the band plan and gain."""
    band, v = core_start(vdd, folder, fin_mhz)
    result = core_run(vdd, folder, fin_mhz, band, v)
    fast, slow = window(vdd)
    return [
        ("spacing_error_ps", result["error"] * 1e12, "%.2f"),
        ("core_settled", int(result["settled"]), "%d"),
        ("gap_5_6_error_ps", result["gap_error"] * 1e12, "%.2f"),
        ("vctrl_lock_v", result["vctrl"], "%.4f"),
        ("vctrl_room", benchmath.room(result["vctrl"], fast, slow), "%.3f"),
        ("band_lock", result["band"], "%d"),
        ("lock_error_ps", result["lock_error"] * 1e12, "%.2f"),
        ("supply_ma", result["current"] * 1e3, "%.3f"),
    ]


def main():
    began = time.time()
    fin_mhz, corner, duty = environment()
    folder = str(corner.folder)
    if corner.seed or duty != 0.5:
        rows = sample_figures(corner.vdd, folder, fin_mhz)
    else:
        rows = nominal_figures(corner, folder, fin_mhz)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("runtime %.0f s, ngspice cpu %.0f s" % (time.time() - began, used.ru_utime + used.ru_stime),
          file=sys.stderr)
    for name, value, form in rows:
        print(("%s = " + form) % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        fail(str(error))
