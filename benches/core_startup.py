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
from vilstrobedll.measure import MeasureError, crossings, phase_offsets, read_wrdata  # noqa: E402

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
    corner = bench_corner("core_startup", LINE, LOADS, CELLS)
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
    return frequencies, corner.vdd, str(corner.folder), bool(setting)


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
set wr_singlescale
set wr_vecnames
tran {step}p {stop}n 0 {step}p
wrdata {out} v(ref) v(fb) v(vctrl) v(up) v(dn) v(en) v(ckin_p) v(hisampled) v(losampled) v(quartersampled)
.endc
.end
"""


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

    waves = read_wrdata(out)
    times, vctrl = waves["time"], waves["v(vctrl)"]
    half = 0.5 * vdd
    period = period_ns * 1e-9
    target = period / 2

    def edges(name, edge, start):
        found = crossings(times, waves[name], half, edge)
        return found[found >= start]

    en_rise = edges("v(en)", "rise", times[0])
    if en_rise.size == 0:
        fail("enable never rose at %d MHz" % fin)
    armed = edges("v(ckin_p)", "fall", en_rise[0])
    if armed.size == 0:
        fail("no falling input edge after enable at %d MHz" % fin)
    t_arm = armed[0]

    # line delay per cycle: ref rise to the following fb fall (six stages)
    ref_rise = edges("v(ref)", "rise", t_arm - period)
    fb_fall = edges("v(fb)", "fall", t_arm - period)
    if fb_fall.size == 0:
        fail("no fb fall after arming at %d MHz" % fin)
    # the run can stop between the last ref rise and its fb fall
    starts = ref_rise[ref_rise < fb_fall[-1]]
    delays = benchmath.delays_to_next(starts, fb_fall, 1.5 * period)
    if delays.size < RUN_CYCLES // 2:
        fail("only %d line delays found at %d MHz" % (delays.size, fin))
    errors = delays - target

    # what the pfd compares: fb rise against the next ref rise
    fb_rise = edges("v(fb)", "rise", t_arm - period)
    compared = phase_offsets(fb_rise, ref_rise, period, ref_rise[-8], ref_rise[-1] + 0.5 * period)
    pfd_error = float(np.mean(compared))

    # first pump pulse
    first_error = errors[0]
    if edges("v(up)", "rise", t_arm).size == 0 and edges("v(dn)", "rise", t_arm).size == 0:
        fail("no pump pulse after arming at %d MHz" % fin)
    step = np.interp(t_arm + period, times, vctrl) - np.interp(t_arm, times, vctrl)
    reduces = benchmath.reduces_error(first_error, step)

    settle, settled = benchmath.settle_time(starts, delays, target, SETTLE_FRACTION * target)
    settle -= t_arm

    final_error = float(np.mean(errors[-8:]))
    t_end = times[-1]
    vctrl_final = benchmath.time_average(times, vctrl, t_end - 4 * period, t_end)
    hi_end = waves["v(hisampled)"][-1] > half
    lo_end = waves["v(losampled)"][-1] > half
    quarter_end = int(waves["v(quartersampled)"][-1] > half)
    in_window = 0 if (hi_end or lo_end) else 1

    # gain per cycle from the decay of the error toward its final value
    beta = benchmath.settling_beta(errors, final_error, 3e-12, 0.3 * target)

    print("%d MHz band %d: first error %.1f ps, first step %.1f mV, final error %.1f ps, "
          "pfd sees %.1f ps, quarter %d, %d cycles, ngspice %.0f s" % (
              fin, band, first_error * 1e12, step * 1e3, final_error * 1e12, pfd_error * 1e12, quarter_end,
              errors.size, elapsed), file=sys.stderr)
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
    try:
        main()
    except MeasureError as error:
        fail(str(error))
