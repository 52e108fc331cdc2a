#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        fail("missing environment: " + " ".join(missing))
    for n in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(os.environ[n]):
            fail(n + " names no file: " + os.environ[n])
    for path in [LINE, CELLS]:
        if not os.path.isfile(path):
            fail("missing file: " + path)
    if not os.path.isdir(os.environ["SIGNOFF_DIR"]):
        fail("SIGNOFF_DIR is not a folder: " + os.environ["SIGNOFF_DIR"])
    fin = os.environ.get("SIGNOFF_FIN_MHZ") or "800"
    try:
        fin = float(fin)
    except ValueError:
        fail("SIGNOFF_FIN_MHZ is not a number: " + fin)
    return fin, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]


# waveform helpers

def read_wrdata(path, count):
    time_points, columns = [], [[] for _ in range(count)]
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 2 * count:
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                continue
            time_points.append(values[0])
            for i in range(count):
                columns[i].append(values[2 * i + 1])
    if len(time_points) < 10:
        fail("no waveform in " + path)
    return time_points, columns


def crossings(times, values, level, rising, start=0.0, stop=float("inf")):
    found = []
    for i in range(1, len(times)):
        if times[i] < start or times[i - 1] > stop:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            t = times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
            if start <= t <= stop:
                found.append(t)
    return found


def first_after(points, t):
    for p in points:
        if p > t:
            return p
    return None


def nearest(points, t):
    return min(points, key=lambda p: abs(p - t)) if points else None


def line_delays(times, ref, fb, vdd, start, stop):
    half = 0.5 * vdd
    ref_rise = crossings(times, ref, half, True, start, stop)
    fb_fall = crossings(times, fb, half, False, start, stop + 5e-9)
    delays = []
    for t in ref_rise:
        t_fb = first_after(fb_fall, t)
        if t_fb is not None:
            delays.append(t_fb - t)
    return delays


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
    times, (vctrl, ref, fb) = read_wrdata(out, 3)
    table = {}
    for band, v, start, stop in windows:
        delays = line_delays(times, ref, fb, vdd, start - 0.5 * period, stop - 0.5 * period)
        if not delays:
            fail("no line delay found for band %d at vctrl %.2f V" % (band, v))
        table[(band, v)] = sum(delays) / len(delays)
    # the sweep clock is slow enough that a delay past one period means a broken line
    for band in range(4):
        delays = [table[(band, v)] for v in SWEEP_POINTS]
        if any(b <= a for a, b in zip(delays, delays[1:])):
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
    times, columns = read_wrdata(out, 10)
    ref, fb, start = columns[0], columns[1], columns[2]
    phases, supply = columns[3:9], columns[9]
    window = (stop - 3.5 * period, stop - 0.5 * period)
    delays = line_delays(times, ref, fb, vdd, window[0] - period, window[1] - period)
    if not delays:
        fail("no line delay found in lock run %s" % tag)
    error = 0.0
    worst = [0.0] * 12
    starts = crossings(times, start, 0.0, True, window[0] - period, window[1] - period)
    if not starts:
        fail("no input stage crossing in lock run %s" % tag)
    for t0 in starts:
        for k in range(12):
            wave = phases[k % 6]
            edges = crossings(times, wave, 0.0, k < 6, t0, t0 + 1.5 * period)
            target = t0 + (k + 1) * period / 12
            t = nearest(edges, target)
            if t is None:
                fail("phase %d has no crossing in lock run %s" % (k, tag))
            error = max(error, abs(t - target))
            if abs(t - target) > abs(worst[k]):
                worst[k] = t - target
    print("%s: phase errors %s ps" % (tag, " ".join("%.1f" % (w * 1e12) for w in worst)), file=sys.stderr)
    used = [s for tt, s in zip(times, supply) if window[0] <= tt <= window[1]]
    current = sum(used) / len(used) if used else float("nan")
    return sum(delays) / len(delays), error, current


def interpolate_lock(table, band, target):
    points = [(v, table[(band, v)]) for v in SWEEP_POINTS]
    for (v0, d0), (v1, d1) in zip(points, points[1:]):
        if (d0 - target) * (d1 - target) <= 0 and d0 != d1:
            x0, x1, y = math.log(d0), math.log(d1), math.log(target)
            return v0 + (v1 - v0) * (y - x0) / (x1 - x0), (d1 - d0) / (v1 - v0)
    return None, None


def lock_point(table, vdd, folder, fin_mhz):
    """Band and vctrl that lock the line to fin_mhz, refined on the line itself, with its gain."""
    target = 0.5 / (fin_mhz * 1e6)
    choices = []
    for band in range(4):
        v, slope = interpolate_lock(table, band, target)
        if v is not None:
            choices.append((abs(v - VMID), band, v, slope))
    if not choices:
        fail("no band reaches %.0f MHz inside the window" % fin_mhz)
    _, band, v, slope = min(choices)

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
    ranges = []
    for band in range(4):
        fast, slow = table[(band, VFAST)], table[(band, VSLOW)]
        ranges.append((1e-6 / (2 * slow), 1e-6 / (2 * fast)))
        print("band %d: line delay %s ps" % (band, " ".join(
            "%.0f" % (table[(band, v)] * 1e12) for v in SWEEP_POINTS)), file=sys.stderr)
    lock_low = min(r[0] for r in ranges)
    lock_high = max(r[1] for r in ranges)
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges, ranges[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100.0 * shared / narrower)
    print("lock_low_mhz = %.1f" % lock_low)
    print("lock_high_mhz = %.1f" % lock_high)
    print("band_overlap_pct = %.1f" % min(overlaps))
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
    main()
