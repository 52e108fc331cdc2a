#!/usr/bin/env python3
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from vilstrobedll import benchmath  # noqa: E402
from vilstrobedll.spice import SimulationError, bench_corner, input_duty  # noqa: E402
from vilstrobedll.measure import MeasureError, crossings, phase_offsets, read_wrdata  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import delay_line  # noqa: E402

LINE = os.path.join(ROOT, "circuits", "delay_line.sp")
LOADS = os.path.join(ROOT, "benches", "phase_loads.sp")
CORE = os.path.join(ROOT, "circuits", "dll_core.sp")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

PRESET_NS = 15.0
DUTY_PRESET_CYCLES = 96
OFFSET_CYCLES = 48
STEPS_PER_CYCLE = 100
SETTLE_FRACTION = 0.02
STANDBY_OFFSET_V = 0.05
TRIAL_PRESET_CYCLES = 16
TRIAL_CYCLES = 40
TRIAL_STEPS_PER_CYCLE = 50
WRONG_WAY_ERROR_PS = 15
WRONG_WAY_PULSE_PS = 2
FIRST_MOVE_CYCLES = 8

# case name, start (the slow limit of the window, or the searched lock with an
# offset), whether the preset is applied, and the input cycles run
CASES = [("longest", "slow", False, OFFSET_CYCLES), ("above", "lock", False, OFFSET_CYCLES),
         ("below", "lock", False, OFFSET_CYCLES)]
# Off 50 % the input servo moves the lock point by the input's whole duty error in its first 30 cycles,
# and the core follows it, so the preset case runs longer. The sequencer waits 16 control clocks, 128
# input cycles, after the preset before it reads the window.
DUTY_CASES = [("preset", "fast", True, DUTY_PRESET_CYCLES)]


def fail(message):
    print("core_startup: " + message, file=sys.stderr)
    sys.exit(1)


def ngspice(text, folder, name):
    """Runs a deck in folder and returns its wall time; any failure ends the bench."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    began = time.time()
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "simulation interrupted" in text or "timestep too small" in text:
        fail("ngspice failed on %s, see %s" % (name, log))
    return time.time() - began


def environment():
    corner = bench_corner("core_startup", LINE, LOADS, CELLS)
    try:
        duty = input_duty()
    except SimulationError as error:
        fail(str(error))
    setting = os.environ.get("SIGNOFF_FIN_MHZ")
    if setting:
        try:
            frequencies = [int(round(float(setting)))]
        except ValueError:
            fail("SIGNOFF_FIN_MHZ is not a number: " + setting)
    elif duty != 0.5:
        frequencies = [800]
    else:
        frequencies = [800, 600]
    return frequencies, corner.vdd, str(corner.folder), bool(setting), duty


def searched_bands(vdd, folder, frequencies):
    """Band of each frequency from the three-point search of the delay-line bench."""
    search_folder = os.path.join(folder, "fit")
    os.makedirs(search_folder, exist_ok=True)
    bands = {}
    for fin in frequencies:
        band, vctrl, _ = delay_line.search_point(vdd, search_folder, fin)
        bands[fin] = band
        print("%d MHz: band %d from the search, vctrl %.3f V" % (fin, band, vctrl), file=sys.stderr)
    return bands


TRIAL_DECK = """core band trial, band {band} at {fin} MHz
.include {header}
.include {netlist}
.include {line}
.include {core}
.include {loads}
.include {cells}

vsupply vdd 0 {{vdd}}

* input clock through kit clock buffers
vclockp clockp 0 pulse(0 {{vdd}} 0.1n 50p 50p {high}n {period}n)
vclockn clockn 0 pulse({{vdd}} 0 0.1n 50p 50p {high}n {period}n)
xdrivep clockp 0 0 vdd vdd ckin_p sky130_fd_sc_hd__clkbuf_4
xdriven clockn 0 0 vdd vdd ckin_n sky130_fd_sc_hd__clkbuf_4

* control clock, fin/8, rising {control_delay}n after an input edge as from the divider
vcontrolsource controlsource 0 pulse(0 {{vdd}} {control_delay}n 50p 50p {control_half}n {control_period}n)
xcontrolbuf controlsource 0 0 vdd vdd clk_ctrl sky130_fd_sc_hd__clkbuf_4

* band, preset and enable from the logic's flops through kit buffers
vband1 band1source 0 {band1}
vband0 band0source 0 {band0}
xband1 band1source 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_4
xband0 band0source 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_4
vpresetsource presetsource 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_edge}n 0)
xpresetbuf presetsource 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
venablesource enablesource 0 pwl(0 0 {release}n 0 {release_edge}n {{vdd}})
xenablebuf enablesource 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2

xcore ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vctrl
+ band1 band0 preset pfd_en clk_ctrl hi lo quarter nbias vdd 0 dll_core
xmuxloads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd 0 phase_loads

* the flags go to kit flops in the logic
xhiflop clk_ctrl hi vdd 0 0 vdd vdd hisampled sky130_fd_sc_hd__dfrtp_1
xloflop clk_ctrl lo vdd 0 0 vdd vdd losampled sky130_fd_sc_hd__dfrtp_1
xquarterflop clk_ctrl quarter vdd 0 0 vdd vdd quartersampled sky130_fd_sc_hd__dfrtp_1

.ic v(vctrl)={vstart}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.ref) v(xcore.fb) v(xcore.up) v(xcore.dn) v(vctrl) v(pfd_en) v(ckin_p) v(hisampled) v(losampled) v(quartersampled)
tran {step}p {stop}n 0 {step}p
wrdata {out} v(xcore.ref) v(xcore.fb) v(xcore.up) v(xcore.dn) v(vctrl) v(pfd_en) v(ckin_p) v(hisampled) v(losampled) v(quartersampled)
.endc
.end
"""


def trial(fin, band, vstart, vdd, folder):
    """One band trial as the sequencer runs it: preset for two control clocks, then the detector enabled.

    Returns the trial's outcome, its figures and vctrl at its end.
    """
    period_ns = 1e3 / fin
    control_delay = 0.1 + 0.5
    release = control_delay + TRIAL_PRESET_CYCLES * period_ns + 0.4
    stop_ns = release + TRIAL_CYCLES * period_ns
    name = "core_trial_%d_band%d" % (fin, band)
    out = os.path.join(folder, name + ".txt")
    if os.path.exists(out):
        os.remove(out)
    deck_text = TRIAL_DECK.format(
        band=band, fin=fin, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        line=LINE, core=CORE, loads=LOADS, cells=CELLS,
        high="%.6g" % (0.5 * period_ns - 0.05), period="%.6g" % period_ns,
        control_delay="%.6g" % control_delay,
        control_half="%.6g" % (4 * period_ns - 0.05), control_period="%.6g" % (8 * period_ns),
        band1=vdd if band & 2 else 0, band0=vdd if band & 1 else 0,
        release="%.6g" % release, release_edge="%.6g" % (release + 0.05),
        vstart="%.4f" % vstart, step="%.4g" % (period_ns * 1e3 / TRIAL_STEPS_PER_CYCLE), stop="%.6g" % stop_ns, out=out)
    elapsed = ngspice(deck_text, folder, name)

    waves = read_wrdata(out)
    times, vctrl = waves["time"], waves["v(vctrl)"]
    half = 0.5 * vdd
    period = period_ns * 1e-9
    target = period / 2

    def edges(node, edge, start):
        found = crossings(times, waves[node], half, edge)
        return found[found >= start]

    enabled = edges("v(pfd_en)", "rise", times[0])
    if enabled.size == 0:
        fail("pfd_en never rose in band %d at %d MHz" % (band, fin))
    ref_rise = edges("v(xcore.ref)", "rise", enabled[0])
    fb_rise = edges("v(xcore.fb)", "rise", enabled[0])
    if fb_rise.size == 0 or ref_rise.size < TRIAL_CYCLES // 2:
        fail("too few ref or fb edges after enable in band %d at %d MHz" % (band, fin))

    # each cycle's line delay against the net pump pulse that compares it, and the first cycles' vctrl move
    starts = ref_rise[(ref_rise + 0.5 * period < fb_rise[-1]) & (ref_rise + 1.5 * period < times[-1])]
    delays = benchmath.delays_to_next(starts + 0.5 * period, fb_rise, period)
    errors = delays - target
    net_up = np.array([benchmath.high_time(times, waves["v(xcore.up)"], half, t + 0.5 * period, t + 1.5 * period)
                       - benchmath.high_time(times, waves["v(xcore.dn)"], half, t + 0.5 * period, t + 1.5 * period)
                       for t in starts])
    wrong = benchmath.wrong_way_cycles(errors, net_up, WRONG_WAY_ERROR_PS * 1e-12, WRONG_WAY_PULSE_PS * 1e-12)
    first_move = np.interp(enabled[0] + FIRST_MOVE_CYCLES * period, times, vctrl) - np.interp(enabled[0], times, vctrl)
    if abs(errors[0]) >= WRONG_WAY_ERROR_PS * 1e-12 and not benchmath.reduces_error(errors[0], first_move):
        wrong += 1

    hi_end = waves["v(hisampled)"][-1] > half
    lo_end = waves["v(losampled)"][-1] > half
    quarter_end = waves["v(quartersampled)"][-1] > half
    outcome = benchmath.band_trial_outcome(hi_end, lo_end, quarter_end)
    settle, settled = benchmath.settle_time(starts, delays, target, SETTLE_FRACTION * target)
    t_end = times[-1]
    vctrl_final = benchmath.time_average(times, vctrl, t_end - 4 * period, t_end)
    vctrl_enable = float(np.interp(enabled[0], times, vctrl))
    print("band %d at %d MHz from %.3f V: vctrl %.3f V at enable, %.4f V at the end, first error %.1f ps, "
          "final error %.1f ps, first move %.1f mV, %d wrong-way cycles of %d, ends %s%s, ngspice %.0f s" % (
              band, fin, vstart, vctrl_enable, vctrl_final, errors[0] * 1e12, np.mean(errors[-8:]) * 1e12, first_move * 1e3, wrong,
              errors.size, outcome, ", settled" if settled else "", elapsed), file=sys.stderr)
    final_error = float(np.mean(errors[-8:]))
    # the gain from the decay toward the final error; -1 where too few cycles lie in the linear range
    try:
        beta = benchmath.settling_beta(errors, final_error, 3e-12, 0.3 * target)
    except MeasureError as error:
        print("band %d at %d MHz: no gain, %s" % (band, fin, error), file=sys.stderr)
        beta = -1.0
    return outcome, {"wrong": wrong, "settled": settled, "settle": settle - enabled[0], "error": final_error,
                     "vctrl": vctrl_final, "beta": beta}


def band_search(fin, vdd, folder):
    """The band search from reset at fin, one trial a band as the sequencer's table orders them."""
    fast, slow = delay_line.window(vdd)
    band, moved, returning = 0, False, False
    vstart = slow
    tried, wrong = [], 0
    kept = None
    while True:
        outcome, figures = trial(fin, band, vstart, vdd, folder)
        tried.append(band)
        wrong += figures["wrong"]
        decision = benchmath.next_band_trial(band, outcome, moved, returning)
        if decision[0] == "keep":
            kept = figures
            break
        if decision[0] == "fail" or len(tried) > benchmath.BANDS:
            break
        _, band, moved, returning = decision
        vstart = figures["vctrl"]
    locked = int(kept is not None and kept["settled"] and fast < kept["vctrl"] < slow)
    return {
        "search_bands_tried": "%d" % len(tried),
        "search_band": "%d" % (band if kept is not None else -1),
        "search_wrong_way_cycles": "%d" % wrong,
        "search_locked": "%d" % locked,
        "search_settle_ns": "%.2f" % (kept["settle"] * 1e9 if kept else -1),
        "search_static_error_ps": "%.2f" % (abs(kept["error"]) * 1e12 if kept else -1),
        "search_vctrl_v": "%.4f" % (kept["vctrl"] if kept else -1),
        "search_beta": "%.3f" % (kept["beta"] if kept else -1),
    }


DECK = """core start-up, {case} case, at {fin} MHz
.include {header}
.include {netlist}
.include {line}
.include {loads}
.include {cells}

vsupply vdd 0 {{vdd}}
vband1 band1 0 {band1}
vband0 band0 0 {band0}

* input clock through kit inverters
vclockp clockp 0 pulse(0 {{vdd}} 0.1n 30p 30p {high}n {period}n)
vclockn clockn 0 pulse({{vdd}} 0 0.1n 30p 30p {high}n {period}n)
xdrivep clockn 0 0 vdd vdd ckin_p sky130_fd_sc_hd__inv_2
xdriven clockp 0 0 vdd vdd ckin_n sky130_fd_sc_hd__inv_2

* control clock, fin/8
vcontrolsource controlsource 0 pulse(0 {{vdd}} 0.1n 50p 50p {control_half}n {control_period}n)
xcontrolinv controlsource 0 0 vdd vdd clk_ctrl sky130_fd_sc_hd__inv_2

* preset until {preset}n, or never, enable shortly after, both from kit inverters
vpresetsource presetsource 0 pwl(0 {preset_level} {preset}n {preset_level} {preset_edge}n {{vdd}})
xpresetinv presetsource 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2
venablesource enablesource 0 pwl(0 {{vdd}} {enable}n {{vdd}} {enable_edge}n 0)
xenableinv enablesource 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* servos reset until {preset}n in every case, as at power-up
vservosource servosource 0 pwl(0 0 {preset}n 0 {preset_edge}n {{vdd}})
xservoinv servosource 0 0 vdd vdd servopreset sky130_fd_sc_hd__inv_2

xbias nbias vdd 0 bias_gen
xreplica vctrl vbp vbn vdd 0 replica_bias
xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 nbias servopreset vdd 0 delay_line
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
* KLU: the same time points and waveforms within 10 nV as the default solver, and about 10% less CPU (scratch rerun at ss)
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xline.startp) v(xline.startn) v(ph5) v(ph11) v(ref) v(fb) v(vctrl) v(up) v(dn) v(en) v(ckin_p) v(hisampled) v(losampled) v(quartersampled)
tran {step}p {stop}n 0 {step}p
let start = v(xline.startp) - v(xline.startn)
let phase5 = v(ph5) - v(ph11)
wrdata {out} start phase5 v(ref) v(fb) v(vctrl) v(up) v(dn) v(en) v(ckin_p) v(hisampled) v(losampled) v(quartersampled)
.endc
.end
"""


def run(case, fin, band, vstart, preset, cycles, vdd, folder):
    period_ns = 1e3 / fin
    enable_ns = PRESET_NS + 0.3 * period_ns
    stop_ns = PRESET_NS + cycles * period_ns
    step_ps = period_ns * 1e3 / STEPS_PER_CYCLE
    name = "core_startup_%s_%d" % (case, fin)
    out = os.path.join(folder, name + ".txt")
    if os.path.exists(out):
        os.remove(out)
    elapsed = ngspice(DECK.format(
        case=case, fin=fin, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        line=LINE, loads=LOADS, cells=CELLS,
        band1=vdd if band & 2 else 0, band0=vdd if band & 1 else 0,
        high="%.6g" % (input_duty() * period_ns - 0.03), period="%.6g" % period_ns,
        control_half="%.6g" % (4 * period_ns - 0.05), control_period="%.6g" % (8 * period_ns),
        preset_level=0 if preset else "{vdd}",
        preset="%.6g" % PRESET_NS, preset_edge="%.6g" % (PRESET_NS + 0.02),
        enable="%.6g" % enable_ns, enable_edge="%.6g" % (enable_ns + 0.02),
        vstart="%.4f" % vstart, step="%.4g" % step_ps, stop="%.6g" % stop_ns, out=out), folder, name)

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

    # line delay as the pfd sees it: the fb rise half a period after each ref rise
    ref_rise = edges("v(ref)", "rise", t_arm - period)
    fb_rise = edges("v(fb)", "rise", t_arm - period)
    if fb_rise.size == 0:
        fail("no fb rise after arming at %d MHz" % fin)
    # the run can stop between the last ref rise and its fb rise
    starts = ref_rise[ref_rise + 0.5 * period < fb_rise[-1]]
    delays = benchmath.delays_to_next(starts + 0.5 * period, fb_rise, period)
    if delays.size < cycles // 2:
        fail("only %d line delays found at %d MHz" % (delays.size, fin))
    errors = delays - target

    # what the pfd compares: fb rise against the next ref rise
    compared = phase_offsets(fb_rise, ref_rise, period, ref_rise[-8], ref_rise[-1] + 0.5 * period)
    pfd_error = float(np.mean(compared))

    # the wrap interval: phase 11 against the input stage one period later
    start_rise = crossings(times, waves["start"], 0.0, "rise")
    phase11 = crossings(times, waves["phase5"], 0.0, "fall")
    wrap = phase_offsets(phase11, start_rise, period, start_rise[-9], start_rise[-1])
    wrap_error = float(np.mean(wrap))

    # first pump pulse
    # The slow corner's kit flops put the pulse half a nanosecond after its edges, so the step is
    # taken across the pulse itself rather than over a fixed cycle after arming.
    first_error = errors[0]
    pulse_starts = np.concatenate([edges("v(up)", "rise", t_arm), edges("v(dn)", "rise", t_arm)])
    if pulse_starts.size == 0:
        fail("no pump pulse after arming at %d MHz" % fin)
    pulse_start = pulse_starts.min()
    pulse_ends = np.concatenate([edges("v(up)", "fall", pulse_start), edges("v(dn)", "fall", pulse_start)])
    if pulse_ends.size == 0:
        fail("the first pump pulse never ends at %d MHz" % fin)
    settled_after = pulse_ends.min() + 0.05 * period
    step = np.interp(settled_after, times, vctrl) - np.interp(pulse_start - 0.05 * period, times, vctrl)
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

    print("%s %d MHz band %d from %.3f V: first error %.1f ps, first step %.1f mV, final error %.1f ps, "
          "pfd sees %.1f ps, wrap %.1f ps, vctrl %.4f V, quarter %d, %d cycles, ngspice %.0f s" % (
              case, fin, band, vstart, first_error * 1e12, step * 1e3, final_error * 1e12, pfd_error * 1e12,
              wrap_error * 1e12, vctrl_final, quarter_end, errors.size, elapsed), file=sys.stderr)
    figures = {
        "first_pulse_reduces_error": "%d" % reduces,
        "settle_ns": "%.2f" % (settle * 1e9),
        "settled": "%d" % (1 if settled else 0),
        "vctrl_final_v": "%.4f" % vctrl_final,
        "in_window": "%d" % in_window,
        "static_error_ps": "%.2f" % abs(final_error * 1e12),
        "pfd_error_ps": "%.2f" % abs(pfd_error * 1e12),
        "wrap_error_ps": "%.2f" % abs(wrap_error * 1e12),
    }
    if case == "preset":
        # gain per cycle from the decay of the error toward its final value
        figures["beta"] = "%.3f" % benchmath.settling_beta(errors, final_error, 3e-12, 0.3 * target)
    return figures, vctrl_final


def main():
    began = time.time()
    frequencies, vdd, folder, single, duty = environment()

    def show(figures, prefix, fin):
        for name, value in figures.items():
            name = prefix + name
            print("%s = %s" % (name if single else "%s_%d" % (name, fin), value))
        sys.stdout.flush()

    # an input duty off 50 % is judged on the preset case alone, so its band comes from the short search
    if duty != 0.5:
        bands = searched_bands(vdd, folder, frequencies)
        for fin in frequencies:
            for case, start, preset, cycles in DUTY_CASES:
                figures, _ = run(case, fin, bands[fin], delay_line.window(vdd)[0], preset, cycles, vdd, folder)
                print(("band = %d" if single else "band_%d = %%d" % fin) % bands[fin])
                show(figures, "", fin)
        print("runtime %.0f s" % (time.time() - began), file=sys.stderr)
        return

    # the band search from reset; without a set frequency the kept band also starts from the slow limit
    # and from either side of its lock point
    slow = delay_line.window(vdd)[1]
    for fin in frequencies:
        search = band_search(fin, vdd, folder)
        show(search, "", fin)
        band, lock = int(search["search_band"]), float(search["search_vctrl_v"])
        if single or band < 0:
            continue
        for case, start, preset, cycles in CASES:
            vstart = slow if start == "slow" else lock + (STANDBY_OFFSET_V if case == "above" else -STANDBY_OFFSET_V)
            figures, _ = run(case, fin, band, vstart, preset, cycles, vdd, folder)
            show(figures, case + "_", fin)
    print("runtime %.0f s" % (time.time() - began), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        fail(str(error))
