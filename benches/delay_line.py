#!/usr/bin/env python3
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from vilstrobedll import benchmath  # noqa: E402
from vilstrobedll.spice import bench_corner  # noqa: E402
from vilstrobedll.measure import MeasureError, crossings, read_wrdata  # noqa: E402

BENCHES = os.path.join(ROOT, "benches")
LINE = os.path.join(ROOT, "circuits", "delay_line.sp")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

VFAST = 0.50
VSLOW = 1.10
VMID = 0.5 * (VFAST + VSLOW)
SWEEP_POINTS = [0.50, 0.65, 0.80, 0.95, 1.10]
SWEEP_MHZ = 300.0
SETTLE_NS = 6.0
MEASURE_CYCLES = 2
LOCK_CYCLES = 10
KDL_STEP_V = 0.02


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
    return fin, corner.vdd, str(corner.folder)


# waveform helpers

def within(times, start, stop):
    return times[(times >= start) & (times <= stop)]


def line_delays(waves, vdd, start, stop, period):
    """Reference rise to the next feedback fall, for the reference rises in [start, stop]."""
    half = 0.5 * vdd
    ref_rise = within(crossings(waves["time"], waves["v(ref)"], half, "rise"), start, stop)
    if ref_rise.size == 0:
        raise MeasureError("no reference rise in [%.4g, %.4g] s" % (start, stop))
    fb_fall = crossings(waves["time"], waves["v(fb)"], half, "fall")
    return benchmath.delays_to_next(ref_rise, fb_fall, period)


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
    return {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "LINE": LINE,
        "CELLS": CELLS,
        "LOADS": os.path.join(BENCHES, "phase_loads.sp"),
        "PERIOD": "%.6gn" % (period * 1e9),
        "HALF_WIDTH": "%.6gn" % ((period / 2 - 30e-12) * 1e9),
        "STEP": "%.4gp" % (period / 100 * 1e12),
    }


def band_levels(band, vdd):
    return (vdd if band & 2 else 0.0), (vdd if band & 1 else 0.0)


def sweep(vdd, folder):
    period = 1e-6 / SWEEP_MHZ
    plateau = SETTLE_NS * 1e-9 + MEASURE_CYCLES * period
    ramp = 1e-9
    vctrl_pwl, band1_pwl, band0_pwl, windows = [], [], [], []
    t = 0.0
    for band in range(4):
        points = SWEEP_POINTS if band % 2 == 0 else list(reversed(SWEEP_POINTS))
        bit1, bit0 = band_levels(band, vdd)
        band1_pwl += ["%.6gn %.4g" % (t * 1e9 + 0.1, bit1), "%.6gn %.4g" % ((t + plateau) * 1e9, bit1)]
        band0_pwl += ["%.6gn %.4g" % (t * 1e9 + 0.1, bit0), "%.6gn %.4g" % ((t + plateau) * 1e9, bit0)]
        for v in points:
            vctrl_pwl += ["%.6gn %.4g" % (t * 1e9 + ramp * 1e9, v)]
            t += plateau
            vctrl_pwl += ["%.6gn %.4g" % (t * 1e9, v)]
            windows.append((band, v, t - MEASURE_CYCLES * period, t))
        band1_pwl[-1] = "%.6gn %.4g" % (t * 1e9, bit1)
        band0_pwl[-1] = "%.6gn %.4g" % (t * 1e9, bit0)
    vctrl_pwl[0] = "0 %.4g" % SWEEP_POINTS[0]
    band1_pwl[0] = "0 0"
    band0_pwl[0] = "0 0"
    out = os.path.join(folder, "delay_line_sweep.txt")
    deck = os.path.join(folder, "delay_line_sweep.sp")
    fields = common_fields(period)
    fields.update({
        "VCTRL_PWL": " ".join(vctrl_pwl),
        "BAND1_PWL": " ".join(band1_pwl),
        "BAND0_PWL": " ".join(band0_pwl),
        "STOP": "%.6gn" % (t * 1e9),
        "OUT": out,
    })
    render("delay_line_sweep.sp", fields, deck)
    ngspice(deck, os.path.join(folder, "delay_line_sweep.log"))
    waves = read_wrdata(out)
    table = {}
    for band, v, start, stop in windows:
        delays = line_delays(waves, vdd, start - 0.5 * period, stop - 0.5 * period, period)
        table[(band, v)] = float(np.mean(delays))
    # the sweep clock is slow enough that a delay past one period means a broken line
    for band in range(4):
        delays = [table[(band, v)] for v in SWEEP_POINTS]
        if not benchmath.monotonic(delays):
            fail("band %d delay is not monotonic in vctrl: %s ps" % (
                band, " ".join("%.0f" % (d * 1e12) for d in delays)))
    return table


def lock_run(vdd, folder, fin_mhz, band, v, tag):
    period = 1e-6 / fin_mhz
    stop = LOCK_CYCLES * period
    bit1, bit0 = band_levels(band, vdd)
    out = os.path.join(folder, "delay_line_lock_%s.txt" % tag)
    deck = os.path.join(folder, "delay_line_lock_%s.sp" % tag)
    fields = common_fields(period)
    fields.update({"VCTRL": "%.5f" % v, "BAND1": bit1, "BAND0": bit0,
                   "STOP": "%.6gn" % (stop * 1e9), "OUT": out})
    render("delay_line_lock.sp", fields, deck)
    ngspice(deck, os.path.join(folder, "delay_line_lock_%s.log" % tag))
    waves = read_wrdata(out)
    times = waves["time"]
    window = (stop - 3.5 * period, stop - 0.5 * period)
    delays = line_delays(waves, vdd, window[0] - period, window[1] - period, period)

    starts = within(crossings(times, waves["start"], 0.0, "rise"), window[0] - period, window[1] - period)
    if starts.size == 0:
        raise MeasureError("no input stage crossing in lock run %s" % tag)
    names = ["phase%d" % k for k in range(6)]
    edges = [crossings(times, waves[name], 0.0, "rise") for name in names]
    edges += [crossings(times, waves[name], 0.0, "fall") for name in names]
    error, worst = benchmath.spacing_error(starts, edges, period)
    print("%s: phase errors %s ps" % (tag, " ".join("%.1f" % (w * 1e12) for w in worst)), file=sys.stderr)

    current = benchmath.time_average(times, waves["supply"], *window)
    return float(np.mean(delays)), error, current


def lock_point(table, vdd, folder, fin_mhz):
    """Band and vctrl that lock the line to fin_mhz, refined on the line itself, with its gain."""
    target = 0.5 / (fin_mhz * 1e6)
    band, v, slope = benchmath.lock_band(table, SWEEP_POINTS, target, VMID)

    # two refinements on the line itself, then a neighbour for the gain
    delay, _, _ = lock_run(vdd, folder, fin_mhz, band, v, "first")
    v_next = min(max(v + (target - delay) / slope, VFAST - 0.05), VSLOW + 0.05)
    delay_next, error, current = lock_run(vdd, folder, fin_mhz, band, v_next, "second")
    if abs(v_next - v) > 1e-4 and delay_next != delay:
        slope = (delay_next - delay) / (v_next - v)
    v_lock = v_next + (target - delay_next) / slope
    delay_lock, error, current = lock_run(vdd, folder, fin_mhz, band, v_lock, "lock")
    delay_gain, _, _ = lock_run(vdd, folder, fin_mhz, band, v_lock + KDL_STEP_V, "gain")
    kdl = (delay_gain - delay_lock) / KDL_STEP_V
    print("lock: band %d vctrl %.4f V line delay %.1f ps against %.1f ps, supply %.3f mA" % (
        band, v_lock, delay_lock * 1e12, target * 1e12, current * 1e3), file=sys.stderr)
    return {"band": band, "vctrl": v_lock, "kdl": kdl, "error": error, "current": current,
            "lock_error": abs(delay_lock - target)}


def main():
    began = time.time()
    fin_mhz, vdd, folder = environment()

    table = sweep(vdd, folder)
    for band in range(4):
        print("band %d: line delay %s ps" % (band, " ".join(
            "%.0f" % (table[(band, v)] * 1e12) for v in SWEEP_POINTS)), file=sys.stderr)
    ranges = benchmath.band_ranges(table, VFAST, VSLOW)
    lock_low, lock_high = benchmath.lock_limits(ranges)
    print("lock_low_mhz = %.1f" % (lock_low * 1e-6))
    print("lock_high_mhz = %.1f" % (lock_high * 1e-6))
    print("band_overlap_pct = %.1f" % (100 * benchmath.smallest_overlap(ranges)))
    sys.stdout.flush()

    result = lock_point(table, vdd, folder, fin_mhz)
    print("runtime %.0f s" % (time.time() - began), file=sys.stderr)

    print("spacing_error_ps = %.2f" % (result["error"] * 1e12))
    print("vctrl_lock_v = %.4f" % result["vctrl"])
    print("kdl_ns_per_v = %.3f" % (result["kdl"] * 1e9))
    print("band_lock = %d" % result["band"])
    print("lock_error_ps = %.2f" % (result["lock_error"] * 1e12))
    print("supply_ma = %.3f" % (result["current"] * 1e3))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
