#!/usr/bin/env python3
"""Whole-loop bench: transistor blocks with the logic co-simulated in ngspice's d_cosim."""
import argparse
import datetime
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vilstrobedll import benchmath, measure  # noqa: E402
from vilstrobedll.model import ModelError  # noqa: E402
from vilstrobedll.spice import ROOT, STDCELLS, Corner, SimulationError, bench_setting, input_duty, run, run_statistics  # noqa: E402

FULL_CYCLES = 320
STEP_CYCLE = 128
WINDOW = (32, 128)
STEP_PS = 60.0
START_CASH, START_COIN = 126, 0
HOLD_CYCLES = 32
HOLD_WINDOW = 8
SETTLE_RECORDS = 8
# from the preset the loop is in its 127/128 dither by cycle 23, and the quiet window holds one repeat
# of the dither's 16-cycle pattern. Change the two only by whole repeats, because the ripple response
# depends on the dither phase at which the ripple starts (34 ps in place of 25 ps at tt for a start one
# control period earlier, in a run with tanh bench clocks).
SUPPLY_SETTLE = 32
SUPPLY_QUIET = 16
SUPPLY_WINDOW = 160
RIPPLE_V = 0.020
RIPPLE_HZ = 10e6

SERVOS = 7
SERVO_NODE = "xdut.xcore.xline.xservo{}"
SERVO_BAND_V = 0.003

LOGIC_OUTPUTS = ([f"sel_even{k}" for k in range(6)] + [f"sel_odd{k}" for k in range(6)]
                 + [f"therm{k}" for k in range(16)] + ["band0", "band1", "preset", "pfd_en"]
                 + [f"trim{k}" for k in range(4)] + ["lock", "settled", "relock_shown"])
LOGIC_INPUTS = ["clk_ctrl", "clk_therm", "late_s", "hi_s", "lo_s", "quarter_s"]
TOP_PORTS = (["ckin_p", "ckin_n", "ckref_p", "ckref_n", "ckout", "fb", "vctrl"]
             + [f"sel_even{k}" for k in range(6)] + [f"sel_odd{k}" for k in range(6)]
             + [f"therm{k}" for k in range(16)]
             + ["band1", "band0", "preset", "pfd_en", "trim3", "trim2", "trim1", "trim0"]
             + LOGIC_INPUTS + ["vdd_dut", "0"])


def clock_edges(period, cycles, offset, step_at=None, step=0.0):
    """Rising-edge times of a clock, with an optional phase step from cycle step_at on."""
    edges = offset + period * np.arange(cycles + 2)
    if step_at is not None:
        edges[step_at:] += step
    return edges


def pwl_clock(name, node, edges, period, vdd, edge_time, invert, width=None, balanced_start=False):
    """A PWL source with real edges, with a pulse of width (half a period when not given) from each edge.

    With balanced_start the source sits at vdd / 2 until its first edge.
    """
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, vdd / 2)] if balanced_start else [(0.0, low)]
    for rise in edges:
        fall = rise + (period / 2 if width is None else width)
        before = vdd / 2 if balanced_start and rise == edges[0] else low
        points += [(rise - edge_time / 2, before), (rise + edge_time / 2, high),
                   (fall - edge_time / 2, high), (fall + edge_time / 2, low)]
    points = [p for p in points if p[0] >= 0.0]
    if points[0][0] > 0.0:
        points.insert(0, (0.0, vdd / 2 if balanced_start else low))
    body = " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def compile_logic(folder, cash, coin, band, run_at, settle_after=None):
    folder = Path(folder)
    trace = folder / "trace.txt"
    program = (f"`define PROGRAM_CASH {cash}\n`define PROGRAM_COIN {coin}\n`define PROGRAM_BAND {band}\n"
               f"`define PROGRAM_RUN_AT {run_at}\n`define PROGRAM_TRACE \"{trace}\"\n")
    if settle_after is not None:
        program += f"`define PROGRAM_SETTLE_AFTER {settle_after * 1e12:.0f}\n`define PROGRAM_SETTLE {SETTLE_RECORDS}\n"
    (folder / "loop_program.vh").write_text(program)
    sources = [str(ROOT / "benches" / "loop_cosim.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "logic.vvp")] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stdout + result.stderr)
    return trace


def loop_deck(corner, folder, *, behavioural, period, cycles, ref_offset, step_at, vctrl0, max_step, stop=False,
              ripple=None):
    vdd = corner.vdd
    edge = 60e-12
    width = input_duty() * period
    input_edges = clock_edges(period, cycles, period)
    ref_edges = clock_edges(period, cycles, period + ref_offset, step_at, STEP_PS * 1e-12)
    if behavioural:
        top = f".include {ROOT / 'benches/behavioural/dll_top_behavioural.sp'}"
        dut = "dll_top_behavioural"
        params = f" params: period={period:.6e}"
        levels = ""
    else:
        top = ""
        dut = "dll_top"
        params = ""
        levels = corner.includes("delay_line", "dll_core", "dll_top", stdcells=True)
    bridge_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    bridge_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    analog_out = " ".join(LOGIC_OUTPUTS)
    ports = " ".join(TOP_PORTS)
    header = f".include {corner.header}\n.include {STDCELLS}\n" if behavioural else ""
    supply = f"{vdd}"
    probes = "v(ckin_p) v(ckref_p) v(ckout) v(fb) v(vctrl) i(vdut)"
    if not behavioural:
        probes += "".join(f" v({SERVO_NODE.format(servo)}.control) v({SERVO_NODE.format(servo)}.mirror)"
                          for servo in range(SERVOS))
    if ripple is not None:
        amplitude, frequency, start = ripple
        supply = f"dc {vdd} sin({vdd} {amplitude:.4g} {frequency:.4g} {start * 1e9:.4f}n)"
        probes += " v(vdd_dut)"
    saved = probes.replace("i(vdut)", "vdut#branch") + (" v(relock_shown)" if stop else "")
    return f"""loop bench
{header}{levels}
{top}
.include {ROOT / 'benches/loop_clocks.sp'}

vdut vdd_dut 0 {supply}
vbench vdd_bench 0 {vdd}

{pwl_clock('vsrc_p', 'src_p', input_edges, period, vdd, edge, True, width, balanced_start=True)}
{pwl_clock('vsrc_n', 'src_n', input_edges, period, vdd, edge, False, width, balanced_start=True)}
{pwl_clock('vref_p', 'rsrc_p', ref_edges, period, vdd, edge, True)}
{pwl_clock('vref_n', 'rsrc_n', ref_edges, period, vdd, edge, False)}
xck_p src_p ckin_p vdd_bench clock_driver
xck_n src_n ckin_n vdd_bench clock_driver
xref_p rsrc_p ckref_p vdd_bench clock_driver
xref_n rsrc_n ckref_n vdd_bench clock_driver

xdut {ports} {dut}{params}
cload ckout 0 100f

adac [{bridge_out}] [{analog_out}] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
aadc [{' '.join(LOGIC_INPUTS)}] [{bridge_in}] logic_adc
.model logic_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=5p fall_delay=5p
* the logic's delay is longer than the longest analog step; an output landing inside a step makes
* d_cosim pull that step back, and if ngspice then rejects it the analog time falls behind the logic's
alogic [{bridge_in}] [{bridge_out}] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay={1.5 * max_step * 1e12:.3f}p

.ic v(vctrl)={vctrl0:.4f}

.control
set num_threads=1
option method=trap klu
* only what is written below, for about a twentieth less CPU
save {saved}
{f"stop when v(relock_shown) > {vdd / 2:.3f}" if stop else ""}
tran {max_step * 1e12:.3f}p {(cycles + 1) * period * 1e9:.4f}n 0 {max_step * 1e12:.3f}p
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt {probes}
.endc
.end
"""


def detector_deck(corner, period, ref_edges, cycles):
    """The detector clocked through the output replica, as in the loop, against a swept reference."""
    vdd = corner.vdd
    source_edges = clock_edges(period, cycles, period)
    return f"""detector decision point
{corner.includes(stdcells=True)}
.include {ROOT / 'benches/loop_clocks.sp'}
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
{pwl_clock('vsrc', 'src', source_edges, period, vdd, 60e-12, False)}
{pwl_clock('vref_p', 'rsrc_p', ref_edges, period, vdd, 60e-12, True)}
{pwl_clock('vref_n', 'rsrc_n', ref_edges, period, vdd, 60e-12, False)}
xdrive src mixout vdd_bench clock_driver
xref_p rsrc_p ckref_p vdd_bench clock_driver
xref_n rsrc_n ckref_n vdd_bench clock_driver
xck_p src_n ckin_p vdd_bench clock_driver
vsrc_n src_n 0 0
xreplica mixout 0 0 0 0 fb vdd 0 output_replica
xbbpd fb ckref_p ckref_n ckin_p late vdd 0 bbpd
xbuffer mixout ckout vdd 0 output_buffer
cload ckout 0 100f
.control
set num_threads=1
option method=trap klu
tran {period / 200 * 1e12:.3f}p {(cycles + 1) * period * 1e9:.4f}n 0 {period / 200 * 1e12:.3f}p
rusage all
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(fb) v(ckref_p) v(xbbpd.decision)
.endc
.end
"""


def detector_flip(corner, folder, period):
    """Separation of fb after ckref at which the detector's decision flips.

    A first run finds fb against the reference source, a second sweeps the reference by 1 ps a cycle
    across that point, and the flip is read from the latched decision one half period after each fb edge.
    """
    vdd = corner.vdd
    cycles = 24
    run(detector_deck(corner, period, clock_edges(period, cycles, period), cycles), folder, "detector_coarse")
    waves = measure.read_wrdata(folder / "detector.txt")
    fb = edge_times(waves, "fb", vdd)
    ref = edge_times(waves, "ckref_p", vdd)
    centre = float(np.mean(measure.phase_offsets(fb, ref, period, 8 * period, cycles * period)))

    settle, sweep = 8, 64
    cycles = settle + sweep
    offsets = np.clip(np.arange(cycles + 2) - settle, 0, None) * 1e-12 + centre - sweep / 2 * 1e-12
    edges = clock_edges(period, cycles, period) + offsets
    run(detector_deck(corner, period, edges, cycles), folder, "detector_sweep")
    waves = measure.read_wrdata(folder / "detector.txt")
    fb = edge_times(waves, "fb", vdd)
    ref = edge_times(waves, "ckref_p", vdd)
    separations, decisions = [], []
    for edge in fb[(fb > (settle + 1) * period) & (fb < cycles * period)]:
        nearest = ref[np.argmin(np.abs(ref - edge))]
        sample = np.interp(edge + period / 2, waves["time"], waves["v(xbbpd.decision)"])
        separations.append(edge - nearest)
        decisions.append(sample > vdd / 2)
    separations, decisions = np.array(separations), np.array(decisions)
    order = np.argsort(separations)
    separations, decisions = separations[order], decisions[order]
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if len(flips) != 1 or decisions[0] or not decisions[-1]:
        raise SimulationError("detector decision does not flip once from early to late across the sweep")
    index = flips[0]
    return float((separations[index] + separations[index + 1]) / 2)


def run_loop(corner, folder, *, behavioural, period, cycles, ref_offset, step_at, cash, coin, band, run_at,
             vctrl0, max_step, settle_after=None, ripple=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    trace = compile_logic(folder, cash, coin, band, run_at, settle_after)
    deck = loop_deck(corner, folder, behavioural=behavioural, period=period, cycles=cycles, ref_offset=ref_offset,
                     step_at=step_at, vctrl0=vctrl0, max_step=max_step, stop=settle_after is not None,
                     ripple=ripple)
    run(deck, folder, "loop")
    waves = measure.read_wrdata(folder / "waves.txt")
    return waves, measure.read_trace(trace)


def edge_times(waves, node, vdd):
    return measure.crossings(waves["time"], waves[f"v({node})"], vdd / 2, "rise", hysteresis=0.1 * vdd)


def hold_offset(waves, vdd, period, cycles):
    """Mean fb edge time against the detector's reference over the last HOLD_WINDOW cycles of a held-code run.

    The reference runs with no offset here, and its node is driven and loaded alike in every run,
    so the offset found is the one to give its source.
    """
    fb = edge_times(waves, "fb", vdd)
    reference = edge_times(waves, "ckref_p", vdd)
    offsets = measure.phase_offsets(fb, reference, period, (cycles - HOLD_WINDOW) * period, cycles * period)
    return float(np.mean(offsets))


def core_fit(corner, fin):
    """Band, vctrl preset and core loop gain from the corner's own line, pump and filter runs."""
    import delay_line
    folder = corner.folder / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    table = delay_line.sweep(corner.vdd, str(folder))
    # the loop locks itself from this preset, so the line runs with its servos in reset here
    fit = delay_line.lock_point(table, corner.vdd, str(folder), fin, servos=False)
    fit["table"] = table
    from vilstrobedll.fit import pump_and_filter
    pump = pump_and_filter(corner, folder / "pump", fit["vctrl"], fit["band"])
    fit["pump_up"], fit["pump_down"], fit["capacitance"] = pump["pump_up"], pump["pump_down"], pump["capacitance"]
    current = (fit["pump_up"] + fit["pump_down"]) / 2
    fit["beta"] = current * fit["kdl"] / fit["capacitance"]
    return fit


def supply_preset(corner, fin):
    """Band and vctrl preset from the delay-line bench's short search, refined on the line itself.

    The supply run needs no gain or model fit, so it takes the three-point search in place of the sweep.
    """
    import delay_line
    folder = corner.folder / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl, slope = delay_line.search_point(corner.vdd, str(folder), fin)
    return delay_line.lock_refine(corner.vdd, str(folder), fin, band, vctrl, slope, servos=False)


def input_mhz():
    """SIGNOFF_FIN_MHZ when set, else 800, inside the specified range."""
    return bench_setting("SIGNOFF_FIN_MHZ", 800, 600, 800)


def loop_cycles():
    """Length of the closed-loop run, and whether it ends once relock is shown.

    LOOP_CYCLES (make loop-corners) runs that many cycles in full. Without it the run ends at the control
    edge that shows relock, or at FULL_CYCLES.
    """
    text = os.environ.get("LOOP_CYCLES")
    if not text:
        return FULL_CYCLES, True
    if not text.isdigit() or int(text) < STEP_CYCLE + 64:
        raise SimulationError(f"LOOP_CYCLES must be a whole number of at least {STEP_CYCLE + 64}, got {text!r}")
    return int(text), False


class CpuClock:
    """CPU minutes of the finished child processes, read as differences between calls."""

    def __init__(self):
        self.start = self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, name):
        now = self.now()
        print(f"cpu_minutes_{name} = {(now - self.last) / 60:.3f}")
        self.last = now

    def total(self):
        print(f"cpu_minutes_total = {(self.now() - self.start) / 60:.3f}")


def print_statistics(name, folder):
    """ngspice's step and iteration counts of one run, from its log."""
    statistics = run_statistics((Path(folder) / f"{name}.log").read_text(errors="replace"))
    print(f"{Path(folder).name}_timepoints = {statistics['accepted']}")
    print(f"{Path(folder).name}_rejected = {statistics['rejected']}")
    print(f"{Path(folder).name}_iterations = {statistics['iterations']}")


def write_provenance(folder, fin, duty, cycles, stop_early):
    """Date, commit and work-tree state of this run, for the run record."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short=10", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "circuits", "rtl", "benches", "vilstrobedll")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (Path(folder) / "provenance.txt").write_text(
        f"date = {date}\ncommit = {commit}\nchanged = {len(changed.splitlines())}\n"
        f"fin_mhz = {fin:g}\nduty_pct = {100 * duty:g}\ncycles = {cycles}\n"
        f"ends = {'relock' if stop_early else 'full'}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true", help="behavioural top instead of transistors")
    parser.add_argument("--model", action="store_true", help="the block runs, the fit and the model runs alone")
    parser.add_argument("--supply", action="store_true", help="supply ripple on the settled loop in place of the step")
    args = parser.parse_args()
    if args.model and args.supply:
        parser.error("--model and --supply are separate benches")
    if args.model:
        from vilstrobedll import modelbench
        modelbench.main()
        return
    corner = Corner()
    fin = input_mhz()
    duty = input_duty()
    if not args.supply:
        cycles, stop_early = loop_cycles()
    period = 1e-6 / fin
    vdd = corner.vdd
    clock = CpuClock()
    print(f"fin_mhz = {fin:g}")
    print(f"duty_pct = {100 * duty:g}")
    if not args.supply:
        write_provenance(corner.folder, fin, duty, cycles, stop_early)

    # presets from the corner's own block runs
    if args.behavioural:
        fit = {"band": 1, "vctrl": 0.8}
    elif args.supply:
        fit = supply_preset(corner, fin)
        print(f"band_preset = {fit['band']}")
        print(f"vctrl_preset_v = {fit['vctrl']:.4f}")
        clock.lap("fit")
    else:
        fit = core_fit(corner, fin)
        print(f"band_preset = {fit['band']}")
        print(f"vctrl_preset_v = {fit['vctrl']:.4f}")
        print(f"kdl_ns_per_v = {fit['kdl'] * 1e9:.4f}")
        print(f"pump_up_ua = {fit['pump_up'] * 1e6:.2f}")
        print(f"pump_down_ua = {fit['pump_down'] * 1e6:.2f}")
        print(f"vctrl_pf = {fit['capacitance'] * 1e12:.4f}")
        print(f"beta = {fit['beta']:.4f}")
        clock.lap("fit")

    # lock point on the binary carry: code held at 127 and at 128
    # The supply run needs the lock near the carry, not on it, so it holds 127 alone and adds half a
    # nominal step.
    never = 1 << 20
    holds = ((127, (126, 1)),) if args.supply else ((127, (126, 1)), (128, (126, 2)))

    def hold(position, cash, coin):
        waves, _ = run_loop(corner, corner.folder / f"hold{position}", behavioural=args.behavioural, period=period,
                            cycles=HOLD_CYCLES, ref_offset=0.0, step_at=None, cash=cash, coin=coin,
                            band=fit["band"], run_at=never, vctrl0=fit["vctrl"], max_step=period / 100)
        return hold_offset(waves, vdd, period, HOLD_CYCLES)

    # the held-code runs share nothing, so they run side by side
    with ThreadPoolExecutor(max_workers=len(holds)) as pool:
        jobs = {position: pool.submit(hold, position, cash, coin) for position, (cash, coin) in holds}
    held = {position: job.result() for position, job in jobs.items()}
    for position in held:
        print_statistics("loop", corner.folder / f"hold{position}")
    clock.lap("hold")
    flip = 0.0 if args.behavioural else detector_flip(corner, corner.folder / "detector", period)
    clock.lap("detector")
    if args.supply:
        ref_offset = held[127] + period / 384 - flip
        print(f"detector_flip_ps = {flip * 1e12:.4f}")
        print(f"ref_offset_ps = {ref_offset * 1e12:.4f}")
        supply_ripple(corner, period, fit, ref_offset, behavioural=args.behavioural)
        clock.lap("supply")
        clock.total()
        return

    step_127_128 = held[128] - held[127]
    ref_offset = (held[127] + held[128]) / 2 - flip
    print(f"hold_step_ps = {step_127_128 * 1e12:.4f}")
    print(f"detector_flip_ps = {flip * 1e12:.4f}")
    print(f"ref_offset_ps = {ref_offset * 1e12:.4f}")
    if not 0 < step_127_128 < 4 * period / 192:
        raise SimulationError(f"step from 127 to 128 is {step_127_128 * 1e12:.2f} ps, not a single positive step")

    # closed loop with the step
    waves, trace = run_loop(corner, corner.folder / "loop", behavioural=args.behavioural, period=period,
                            cycles=cycles, ref_offset=ref_offset, step_at=STEP_CYCLE + 1, cash=START_CASH,
                            coin=START_COIN, band=fit["band"], run_at=1, vctrl0=fit["vctrl"], max_step=period / 100,
                            settle_after=(STEP_CYCLE + 1) * period if stop_early else None)
    print_statistics("loop", corner.folder / "loop")
    clock.lap("loop")
    report(corner, waves, trace, period, with_power=not args.behavioural)
    if not args.behavioural:
        compare_with_model(corner, fin, fit, trace, window=SETTLE_RECORDS if stop_early else 16,
                           flip=flip if fin == 800 else None)
        clock.lap("model")
    clock.total()


def supply_ripple(corner, period, fit, ref_offset, *, behavioural):
    """Ripple on the IP's supply once the loop has settled, with no reference step.

    The jitter of the ripple window is set against that of a short quiet window just before the
    ripple starts, in the same run; the quiet jitter repeats every 16 cycles in lock.
    """
    vdd = corner.vdd
    quiet = (SUPPLY_SETTLE * period, (SUPPLY_SETTLE + SUPPLY_QUIET) * period)
    rippled = (quiet[1], quiet[1] + SUPPLY_WINDOW * period)
    folder = corner.folder / "supply"
    waves, trace = run_loop(corner, folder, behavioural=behavioural, period=period,
                            cycles=SUPPLY_SETTLE + SUPPLY_QUIET + SUPPLY_WINDOW, ref_offset=ref_offset, step_at=None,
                            cash=START_CASH, coin=START_COIN, band=fit["band"], run_at=1, vctrl0=fit["vctrl"],
                            max_step=period / 100, ripple=(RIPPLE_V, RIPPLE_HZ, rippled[0]))
    print_statistics("loop", folder)

    # the ripple as applied
    time, supply = waves["time"], waves["v(vdd_dut)"]
    inside = (time >= rippled[0]) & (time < rippled[1])
    before = (time >= quiet[0]) & (time < quiet[1])
    amplitude = measure.tone_amplitude(time[inside], supply[inside], RIPPLE_HZ)
    if abs(amplitude - RIPPLE_V) > 0.05 * RIPPLE_V:
        raise SimulationError(f"supply ripple measures {amplitude * 1e3:.2f} mV, not {RIPPLE_V * 1e3:g} mV")
    if np.ptp(supply[before]) > 1e-3 * RIPPLE_V:
        raise SimulationError("supply moves before the ripple starts")
    print(f"ripple_mhz = {RIPPLE_HZ * 1e-6:g}")
    print(f"ripple_amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"ripple_pp_mv = {2 * amplitude * 1e3:.2f}")

    # ckout against ckref, before and during the ripple
    out = edge_times(waves, "ckout", vdd)
    ref = edge_times(waves, "ckref_p", vdd)
    ripple_period = 1 / RIPPLE_HZ
    quiet_pp = np.ptp(measure.paired_offsets(out, ref, period, *quiet))
    ripple_pp = measure.ripple_jitter_pp(out, ref, period, *rippled, ripple_period)
    offsets = measure.paired_offsets(out, ref, period, *rippled)
    reference = ref[(ref >= rippled[0]) & (ref < rippled[1])]
    tone = measure.tone_amplitude(reference, offsets, RIPPLE_HZ)
    quiet_ps = tuple(t * 1e12 for t in quiet)
    rippled_ps = tuple(t * 1e12 for t in rippled)
    locked = measure.loop_locked(trace, measure.paired_offsets(out, ref, period, *quiet) * 1e12, *quiet_ps,
                                 coin_span=3, max_offset_pp=4 * period / 192 * 1e12)
    print(f"locked_before_ripple = {locked}")
    print(f"no_ripple_jitter_pp_ps = {quiet_pp * 1e12:.4f}")
    print(f"ripple_jitter_pp_ps = {ripple_pp * 1e12:.4f}")
    print(f"ripple_tone_pp_ps = {2 * tone * 1e12:.4f}")
    print(f"no_ripple_position_range_steps = {measure.position_range(trace, *quiet_ps):g}")
    print(f"ripple_position_range_steps = {measure.position_range(trace, *rippled_ps):g}")
    print(f"ripple_cash_changes = {measure.cash_changes(trace, *rippled_ps)}")
    print(f"loop_cycles = {float(time[-1]) / period - 1:.1f}")


def compare_with_model(corner, fin, core, trace, window, flip):
    """The model, fitted to this corner's block runs, on the same step from the same preset.

    A run ended at relock holds only SETTLE_RECORDS records after it, so its code shift is taken
    from means over that many records, an even count that averages a one-step dither exactly.
    """
    from vilstrobedll import fit, model, modelbench
    parameters = fit.fit(corner, fin * 1e6, corner.folder / "model_fit", sweep=core["table"], flip=flip)
    records, step_time = modelbench.carry_step_trace(parameters, corner.folder / "model_step", core["band"],
                                                     core["vctrl"])
    try:
        model_relock, model_shift = model.relock_and_shift(records, step_time, window=window)
        error = model.model_error_pct(records, trace, step_time, window=window)
    except ModelError as problem:
        # the other figures stand, and the missing model_error_pct fails its row
        print(f"no model comparison: {problem}", file=sys.stderr)
        return
    print(f"model_relock_ns = {model_relock * 1e9:.4f}")
    print(f"model_code_shift_steps = {model_shift:.4f}")
    print(f"model_error_pct = {error:.2f}")


def report(corner, waves, trace, period, with_power=True):
    vdd = corner.vdd
    window = (WINDOW[0] * period, WINDOW[1] * period)
    window_ps = tuple(t * 1e12 for t in window)
    step_ps = (STEP_CYCLE + 1) * period * 1e12
    end_ps = float(waves["time"][-1]) * 1e12
    out = edge_times(waves, "ckout", vdd)
    ref = edge_times(waves, "ckref_p", vdd)
    offsets = measure.phase_offsets(out, ref, period, *window)
    spe = measure.static_phase_error(offsets)
    jitter = measure.jitter_pp(offsets)
    span = measure.position_range(trace, *window_ps)
    locked = measure.loop_locked(trace, offsets * 1e12, *window_ps, coin_span=3,
                                 max_offset_pp=4 * period / 192 * 1e12)
    relock = measure.relock_time(trace, step_ps, end_ps)
    shift = measure.code_shift(trace, step_ps, end_ps)
    expected = STEP_PS * 1e-12 / (period / 192)
    relocked = int(relock is not None and abs(shift - expected) <= max(2.0, 0.3 * expected))
    print(f"locked = {locked}")
    print(f"static_phase_error_ps = {spe * 1e12:.4f}")
    print(f"jitter_pp_ps = {jitter * 1e12:.4f}")
    print(f"cash_changes_before_step = {measure.cash_changes(trace, 0.0, step_ps)}")
    print(f"position_range_steps = {span:g}")
    print(f"code_shift_steps = {shift:g}")
    print(f"expected_shift_steps = {expected:.3f}")
    print(f"relocked = {relocked}")
    print(f"loop_cycles = {end_ps * 1e-12 / period - 1:.1f}")
    if relock is not None:
        print(f"relock_ns = {relock * 1e-3:.4f}")
    if with_power:
        power = measure.mean_power(waves["time"], -waves["i(vdut)"], vdd, *window)
        print(f"power_mw = {power * 1e3:.4f}")
        servo_report(waves, period, window)


def servo_report(waves, period, window):
    """Each servo's correction from the balanced start: when its cycle averages last left 3 mV of their
    mean over the quiet window, and the largest peak to peak of those averages from then to the window's
    end. The raw correction also carries the limiter's ripple at the input frequency, the same in every
    cycle.

    A servo still drifting out of that band at the window's end counts as unsettled, at the window's end.
    """
    times = waves["time"]
    cycles = int(round(window[1] / period))
    settled, ripple, unsettled = [], [], 0
    for servo in range(SERVOS):
        node = SERVO_NODE.format(servo)
        correction = waves[f"v({node}.control)"] - waves[f"v({node}.mirror)"]
        rows = benchmath.cycle_averages(times, correction, period, cycles)
        ends = np.array([cycle * period for cycle, _ in rows])
        averages = np.array([average for _, average in rows])
        final = float(np.mean(averages[ends > window[0]]))
        time, inside = benchmath.settle_time(ends, averages, final, SERVO_BAND_V)
        if not inside:
            unsettled += 1
            time = window[1]
        settled.append(time)
        # ripple after the settling, over at least the last 16 cycles, one repeat of the dither
        ripple_start = min(max(time, window[0]), window[1] - 16 * period)
        ripple.append(float(np.ptp(averages[ends > ripple_start + 0.5 * period])))
        print(f"servo {servo}: correction {1e3 * final:.1f} mV, "
              f"{'settled at' if inside else 'still outside 3 mV at'} {1e9 * time:.2f} ns, "
              f"ripple {1e3 * ripple[-1]:.1f} mV", file=sys.stderr)
    print(f"servo_settle_ns = {1e9 * max(settled):.3f}")
    print(f"servos_unsettled = {unsettled}")
    print(f"servo_ripple_mv = {1e3 * max(ripple):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
