#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE = os.path.join(ROOT, "circuits", "delay_line.sp")
LOADS = os.path.join(ROOT, "benches", "phase_loads.sp")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# lock bands of the delay-line bench at tt
BANDS = {800: 0, 600: 3}
PRESET_NS = 15.0
RUN_CYCLES = 80
STEPS_PER_CYCLE = 100
SETTLE_FRACTION = 0.02
VCTRL_START = 0.6


def fail(message):
    print("core_startup: " + message, file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        fail("missing environment: " + " ".join(missing))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(os.environ[name]):
            fail(name + " names no file: " + os.environ[name])
    for path in [LINE, LOADS, CELLS]:
        if not os.path.isfile(path):
            fail("missing file: " + path)
    folder = os.environ["SIGNOFF_DIR"]
    if not os.path.isdir(folder):
        fail("SIGNOFF_DIR is not a folder: " + folder)
    text = open(os.environ["SIGNOFF_HEADER"]).read()
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not found:
        fail("no .param vdd in " + os.environ["SIGNOFF_HEADER"])
    vdd = float(found.group(1))
    setting = os.environ.get("SIGNOFF_FIN_MHZ")
    if setting:
        try:
            frequencies = [int(round(float(setting)))]
        except ValueError:
            fail("SIGNOFF_FIN_MHZ is not a number: " + setting)
    else:
        frequencies = [800, 600]
    for fin in frequencies:
        if fin not in BANDS:
            fail("no lock band known for %d MHz" % fin)
    return frequencies, vdd, folder, bool(setting)


DECK = """core start-up from the fast preset at {fin} MHz
.include {header}
.include {netlist}
.include {line}
.include {loads}
.include {cells}

vsupply vdd 0 {{vdd}}
vband1 band1 0 {band1}
vband0 band0 0 {band0}

* input clock through kit inverters
vclockp clockp 0 pulse(0 {{vdd}} 0.1n 30p 30p {half}n {period}n)
vclockn clockn 0 pulse({{vdd}} 0 0.1n 30p 30p {half}n {period}n)
xdrivep clockn 0 0 vdd vdd ckin_p sky130_fd_sc_hd__inv_2
xdriven clockp 0 0 vdd vdd ckin_n sky130_fd_sc_hd__inv_2

* control clock, fin/8
vcontrolsource controlsource 0 pulse(0 {{vdd}} 0.1n 50p 50p {control_half}n {control_period}n)
xcontrolinv controlsource 0 0 vdd vdd clk_ctrl sky130_fd_sc_hd__inv_2

* preset until {preset}n, enable shortly after, both from kit inverters
vpresetsource presetsource 0 pwl(0 0 {preset}n 0 {preset_edge}n {{vdd}})
xpresetinv presetsource 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2
venablesource enablesource 0 pwl(0 {{vdd}} {enable}n {{vdd}} {enable_edge}n 0)
xenableinv enablesource 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xbias nbias pbias vdd 0 bias_gen
xreplica vctrl vbp vbn vdd 0 replica_bias
xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 vdd 0 delay_line
xmuxloads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd 0 phase_loads
xpfd ref fb en ckin_p up dn vdd 0 pfd
xpump up dn vctrl nbias vdd 0 charge_pump
xfilter vctrl preset vdd 0 loop_filter
xwindow vctrl clk_ctrl hi lo quarter vdd 0 vctrl_window

* the flags go to kit flops in the logic
xhiflop clk_ctrl hi vdd 0 0 vdd vdd hisampled sky130_fd_sc_hd__dfrtp_1
xloflop clk_ctrl lo vdd 0 0 vdd vdd losampled sky130_fd_sc_hd__dfrtp_1
xquarterflop clk_ctrl quarter vdd 0 0 vdd vdd quartersampled sky130_fd_sc_hd__dfrtp_1

.ic v(vctrl)={vstart}
.options method=trap
.control
set num_threads=1
tran {step}p {stop}n 0 {step}p
wrdata {out} v(ref) v(fb) v(vctrl) v(up) v(dn) v(en) v(ckin_p) v(hisampled) v(losampled) v(quartersampled)
.endc
.end
"""


def read_wrdata(path, count):
    times, columns = [], [[] for _ in range(count)]
    if not os.path.isfile(path):
        fail("no waveform file " + path)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 2 * count:
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                continue
            times.append(values[0])
            for i in range(count):
                columns[i].append(values[2 * i + 1])
    if len(times) < 100:
        fail("no waveform in " + path)
    return times, columns


def crossings(times, values, level, rising, start=0.0):
    found = []
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            t = times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
            if t >= start:
                found.append(t)
    return found


def value_at(times, values, t):
    for i in range(1, len(times)):
        if times[i] >= t:
            span = times[i] - times[i - 1]
            if span <= 0:
                return values[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (t - times[i - 1]) / span
    fail("time %.3g s is past the end of the run" % t)


def run(fin, vdd, folder):
    period_ns = 1e3 / fin
    band = BANDS[fin]
    enable_ns = PRESET_NS + 0.3 * period_ns
    stop_ns = PRESET_NS + RUN_CYCLES * period_ns
    step_ps = period_ns * 1e3 / STEPS_PER_CYCLE
    out = os.path.join(folder, "core_startup_%d.txt" % fin)
    deck = os.path.join(folder, "core_startup_%d.sp" % fin)
    log = os.path.join(folder, "core_startup_%d.log" % fin)
    if os.path.exists(out):
        os.remove(out)
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            fin=fin, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
            line=LINE, loads=LOADS, cells=CELLS,
            band1=vdd if band & 2 else 0, band0=vdd if band & 1 else 0,
            half="%.6g" % (period_ns / 2 - 0.03), period="%.6g" % period_ns,
            control_half="%.6g" % (4 * period_ns - 0.05), control_period="%.6g" % (8 * period_ns),
            preset="%.6g" % PRESET_NS, preset_edge="%.6g" % (PRESET_NS + 0.02),
            enable="%.6g" % enable_ns, enable_edge="%.6g" % (enable_ns + 0.02),
            vstart=VCTRL_START, step="%.4g" % step_ps, stop="%.6g" % stop_ns, out=out))
    began = time.time()
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "simulation interrupted" in text or "timestep too small" in text:
        fail("ngspice failed at %d MHz, see %s" % (fin, log))
    elapsed = time.time() - began

    times, (ref, fb, vctrl, up, dn, en, ckin, hi, lo, quarter) = read_wrdata(out, 10)
    half = 0.5 * vdd
    period = period_ns * 1e-9
    target = period / 2

    en_rise = crossings(times, en, half, True)
    if not en_rise:
        fail("enable never rose at %d MHz" % fin)
    armed = crossings(times, ckin, half, False, en_rise[0])
    if not armed:
        fail("no falling input edge after enable at %d MHz" % fin)
    t_arm = armed[0]

    # line delay per cycle: ref rise to the following fb fall (six stages)
    ref_rise = crossings(times, ref, half, True, t_arm - period)
    fb_fall = crossings(times, fb, half, False, t_arm - period)
    cycles = []
    for t in ref_rise:
        later = [f for f in fb_fall if f > t]
        if later and later[0] - t < 1.5 * period:
            cycles.append((t, later[0] - t))
    if len(cycles) < RUN_CYCLES // 2:
        fail("only %d line delays found at %d MHz" % (len(cycles), fin))
    errors = [(t, d - target) for t, d in cycles]

    # what the pfd compares: fb rise against the next ref rise
    fb_rise = crossings(times, fb, half, True, t_arm - period)
    compared = []
    for t in ref_rise[-9:-1]:
        later = [f for f in fb_rise if t + 0.5 * period < f < t + 1.5 * period]
        if later:
            compared.append(later[0] - t - period)
    if not compared:
        fail("no fb rise to compare at %d MHz" % fin)
    pfd_error = sum(compared) / len(compared)

    # first pump pulse
    first_error = errors[0][1]
    up_rise = crossings(times, up, half, True, t_arm)
    dn_rise = crossings(times, dn, half, True, t_arm)
    if not up_rise and not dn_rise:
        fail("no pump pulse after arming at %d MHz" % fin)
    v_before = value_at(times, vctrl, t_arm)
    v_after = value_at(times, vctrl, t_arm + period)
    step = v_after - v_before
    # line too fast (negative error) needs vctrl to rise
    reduces = 1 if abs(step) > 1e-3 and step * (-first_error) > 0 else 0

    # settling
    tolerance = SETTLE_FRACTION * target
    last_out = None
    for index, (t, e) in enumerate(errors):
        if abs(e) > tolerance:
            last_out = index
    settled = last_out is None or last_out < len(errors) - 4
    if last_out is None:
        settle = errors[0][0] - t_arm
    elif settled:
        settle = errors[last_out + 1][0] - t_arm
    else:
        settle = errors[-1][0] - t_arm

    tail = errors[-8:]
    final_error = sum(e for _, e in tail) / len(tail)
    t_end = times[-1]
    final_points = [v for t, v in zip(times, vctrl) if t >= t_end - 4 * period]
    vctrl_final = sum(final_points) / len(final_points)
    hi_end = value_at(times, hi, t_end) > half
    lo_end = value_at(times, lo, t_end) > half
    quarter_end = value_at(times, quarter, t_end) > half
    in_window = 0 if (hi_end or lo_end) else 1

    # gain per cycle from the decay of the error toward its final value
    ratios = []
    for (_, a), (_, b) in zip(errors, errors[1:]):
        da, db = a - final_error, b - final_error
        if 3e-12 < abs(da) < 0.3 * target and da * db > 0:
            ratios.append(db / da)
    if len(ratios) < 3:
        fail("too few cycles in the linear range to fit beta at %d MHz" % fin)
    ratios.sort()
    beta = 1.0 - ratios[len(ratios) // 2]

    print("%d MHz band %d: first error %.1f ps, first step %.1f mV, final error %.1f ps, "
          "pfd sees %.1f ps, quarter %d, %d cycles, ngspice %.0f s" % (
              fin, band, first_error * 1e12, step * 1e3, final_error * 1e12, pfd_error * 1e12, quarter_end,
              len(errors), elapsed), file=sys.stderr)
    return {
        "first_pulse_reduces_error": "%d" % reduces,
        "settle_ns": "%.2f" % (settle * 1e9),
        "settled": "%d" % (1 if settled else 0),
        "vctrl_final_v": "%.4f" % vctrl_final,
        "in_window": "%d" % in_window,
        "beta": "%.3f" % beta,
        "static_error_ps": "%.2f" % abs(final_error * 1e12),
        "pfd_error_ps": "%.2f" % abs(pfd_error * 1e12),
    }


def main():
    began = time.time()
    frequencies, vdd, folder, single = environment()
    for fin in frequencies:
        figures = run(fin, vdd, folder)
        for name, value in figures.items():
            print("%s = %s" % (name if single else "%s_%d" % (name, fin), value))
        sys.stdout.flush()
    print("runtime %.0f s" % (time.time() - began), file=sys.stderr)


if __name__ == "__main__":
    main()
