#!/usr/bin/env python3
import importlib.util
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vilstrobedll import noise  # noqa: E402
from vilstrobedll.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from vilstrobedll.spice import SimulationError, bench_corner, measured, run  # noqa: E402

FIN_MHZ = 800
SETTLE_CYCLES = 3
BIAS_CYCLES = 2
STEPS_PER_CYCLE = 200
# the middle of interval 7, phases 7 and 8 at equal weight, the slowest mixer edge near the carry
POSITION = 120
KICK_RAMP = 5e-12
KICK_FLAT = 10e-12
BANDS = 4
NOMINAL_KDL = 1e-9
LOCK_TOLERANCE = 2e-12
# pump current and the whole capacitance on vctrl at tt (filter and the core's own), as the loop bench reads them
PUMP_CURRENT = 100e-6
FILTER_CAPACITANCE = 0.52e-12
HELD_FREQUENCIES = "dec 1 1e5 1e9"
BIAS_FREQUENCIES = "dec 5 1e4 1e9"
PLOT_OFFSETS = np.geomspace(1e4, 4e8, 120)
LINEARITY_LIMIT = 0.1
HOLD_RESISTANCE = 1e-3
GROUPS = noise.GROUPS

# crossing signals: a differential pair crosses zero, a single node its mid level
SIGNALS = {
    "slowp": ("xline.xadjust.slowp",), "slown": ("xline.xadjust.slown",),
    "gate": ("xline.gatep", "xline.gaten"),
    "start": ("xline.startp", "xline.startn"),
    "p0": ("ph0", "ph6"), "p1": ("ph1", "ph7"), "p2": ("ph2", "ph8"),
    "p3": ("ph3", "ph9"), "p4": ("ph4", "ph10"), "p5": ("ph5", "ph11"),
    "ev": ("xinterp.evp", "xinterp.evn"), "od": ("xinterp.odp", "xinterp.odn"),
    "mix": ("mixp", "mixn"),
    "aout": ("xconvert.aout",), "ainv": ("xconvert.ainv",),
    "bout": ("xconvert.bout",), "binv": ("xconvert.binv",),
    "mixout": ("mixout",), "s1": ("xbuffer.s1",), "s2": ("xbuffer.s2",), "s3": ("xbuffer.s3",),
    "ckout": ("ckout",),
}

# each signal's next signal towards ckout, walked backwards from a ckout edge
CHILD = {"slowp": "gate", "slown": "gate", "gate": "start",
         "start": "p0", "p0": "p1", "p1": "p2", "p2": "ev", "od": "mix", "ev": "mix", "mix": "aout",
         "aout": "ainv", "ainv": "mixout", "bout": "binv", "binv": "mixout", "mixout": "s1",
         "s1": "s2", "s2": "s3", "s3": "ckout"}
# the line's end, walked forwards from stage 3
LINE_END = ("p3", "p4", "p5")
BIAS_NETWORK = ("xbias.", "xbiasgen.", "vbn", "vbp", "nbias", "pbias")
# Nodes between the adjuster's starving devices and switches, and inside the gate resistors, stay free in
# the noise deck, so that their noise reaches slowp, slown and the gates through what lies between.
# Held, they would give slowp the switches' whole noise, and they gave each gate the 4kT/R of a resistor's
# 590 ohm head alone.
FREE_NODES = ("xline.xadjust.header", "xline.xadjust.footer", "xline.xdivide", "xline.xlift")

# Kicks on the differential path aim at the falling ckout edge and those on the CMOS nodes at the
# rising one, so two land in each cycle. A timing shift through a differential stage does not
# depend on the edge's sense, and each side of a pair is sensed for noise.
# The adjuster's CMOS nodes are kicked with the line, on the falling edge, because they move the line
# and leave it a residual on the next edge. Each ckout edge takes one header-driven and one
# footer-driven slow edge, one on each side.
# kind, node, timing signal, window start and end in its edge times, kicks, charge, ckout edge
WINDOWS = [
    ("stage", "ph0", "p0", -1.0, 0.4, 6, 0.6e-15, "fall"),
    ("tail", "xline.xstage1.tail", "p0", -0.9, 0.3, 3, 0.6e-15, "fall"),
    ("slowp", "xline.xadjust.slowp", "slowp", -0.8, 0.8, 3, 0.3e-15, "fall"),
    ("slown", "xline.xadjust.slown", "slown", -0.8, 0.8, 3, 0.3e-15, "fall"),
    ("gate", "xline.gatep", "gate", -0.9, 0.4, 3, 0.6e-15, "fall"),
    ("mux", "xinterp.evp", "ev", -0.7, 0.3, 4, 0.5e-15, "fall"),
    ("mix", "mixp", "mix", -0.8, 0.7, 4, 2e-15, "fall"),
    ("dac_odd", "DAC_ODD", "mix", -0.8, 0.6, 2, 2e-15, "fall"),
    ("dac_even", "DAC_EVEN", "mix", -0.8, 0.6, 2, 2e-15, "fall"),
    ("aout", "xconvert.aout", "aout", -0.7, 0.5, 4, 0.4e-15, "rise"),
    ("ainv", "xconvert.ainv", "ainv", -0.8, 0.9, 3, 0.4e-15, "rise"),
    ("bout", "xconvert.bout", "bout", -0.7, 0.5, 2, 0.4e-15, "rise"),
    ("binv", "xconvert.binv", "binv", -0.8, 0.9, 2, 0.4e-15, "rise"),
    ("mixout", "mixout", "mixout", -0.9, 0.9, 3, 0.4e-15, "rise"),
    ("s1", "xbuffer.s1", "s1", -0.8, 1.2, 2, 0.4e-15, "rise"),
    ("s2", "xbuffer.s2", "s2", -0.8, 1.2, 2, 0.5e-15, "rise"),
    ("s3", "xbuffer.s3", "s3", -0.8, 0.9, 2, 2.5e-15, "rise"),
    ("ckout", "ckout", "ckout", -1.0, 0.0, 2, 6e-15, "rise"),
]
# nodes kicked once, at the place of the middle kick of the shape they borrow
GAINS = [("start", "xline.startp", "stage", 0.6e-15, "fall"), ("p1", "ph1", "stage", 0.6e-15, "fall"),
         ("p2", "ph2", "stage", 0.6e-15, "fall")]
BIAS = [("vbn", 10e-15, "replica", "start", "p2"), ("vbp", 5e-15, "replica", "start", "p2"),
        ("nbias", 10e-15, "interpolator", "ev", "aout")]

STAGES = ["start"] + [f"p{k}" for k in range(6)]
LINE_KINDS = ("stage", "tail", "half", "gain_start", "gain_p1", "gain_p2")
ADJUSTER_KINDS = ("slowp", "slown", "gate")
STAGE_NODES = ("ph0", "ph6", "xline.xstage1.tail")
KIND_SIGNAL = {window[0]: window[2] for window in WINDOWS}


def fail(message):
    print(f"noise: {message}", file=sys.stderr)
    sys.exit(1)


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lock_search(line, vdd, folder, fin_mhz):
    """Band, vctrl and K_DL of the line locked to fin_mhz, by a short search on the delay-line bench's lock runs.

    Bands are tried from the fastest at the middle of the window until the delay passes half a period.
    The duty-cycle servos stay in reset, as in the noise deck.
    As in the band search of the logic, the faster of the last two bands is kept unless it locks in the
    slow quarter of the window. Two secant steps and a neighbour for the gain follow.
    """
    target = 0.5e-6 / fin_mhz
    fast, slow = line.window(vdd)
    middle = 0.5 * (fast + slow)
    quarter = slow - 0.25 * (slow - fast)
    delays = []
    for band in range(BANDS):
        delay = line.lock_run(vdd, folder, fin_mhz, band, middle, f"band{band}", servos=False)[0]
        if delays and delay <= delays[-1]:
            # a delay past one period reads short, and the bands only grow slower
            break
        delays.append(delay)
        if delay >= target:
            break
    band = len(delays) - 2 if delays[-1] >= target and len(delays) > 1 else len(delays) - 1
    while True:
        vctrl, delay, slope = middle, delays[band], NOMINAL_KDL
        for tag in ("first", "second", "lock"):
            step = min(max(vctrl + (target - delay) / slope, fast - 0.05), slow + 0.05)
            measured_delay = line.lock_run(vdd, folder, fin_mhz, band, step, f"{tag}{band}", servos=False)[0]
            if abs(step - vctrl) > 1e-4 and measured_delay != delay:
                slope = (measured_delay - delay) / (step - vctrl)
            vctrl, delay = step, measured_delay
        if vctrl <= quarter or band == len(delays) - 1:
            break
        band += 1
    gain_delay = line.lock_run(vdd, folder, fin_mhz, band, vctrl + line.KDL_STEP_V, "gain", servos=False)[0]
    kdl = (gain_delay - delay) / line.KDL_STEP_V
    if kdl <= 0:
        raise MeasureError(f"the line delay does not grow with vctrl in band {band}")
    if abs(delay - target) > LOCK_TOLERANCE:
        raise MeasureError(f"the line misses half a period by {1e12 * (delay - target):.1f} ps in band {band}")
    return {"band": band, "vctrl": vctrl, "kdl": kdl, "lock_error": abs(delay - target), "delay": delay}


def dac_nodes(corner):
    # the drawn phase_interp is flat, the schematic keeps the dac as an instance
    text = corner.netlist.read_text()
    prefix = "xinterp.xdac_drain" if "xdac_drain0" in text else "xinterp.xdac.drain"
    return prefix + "0", prefix + "15", prefix == "xinterp.xdac_drain"


# decks

def code_lines(vdd):
    even_select, odd_select, odd_weight = bench_module("interpolator").code(POSITION)
    lines = []
    for k in range(6):
        lines.append(f"vseleven{k} seleven{k} 0 {vdd if k == even_select else 0}")
        lines.append(f"vselodd{k} selodd{k} 0 {vdd if k == odd_select else 0}")
    for k in range(16):
        lines.append(f"vtherm{k} t{k} 0 {vdd if k < odd_weight else 0}")
    return "\n".join(lines)


def circuit(corner, lock, period, clock=True):
    vdd = corner.vdd
    band1 = vdd if lock["band"] & 2 else 0.0
    band0 = vdd if lock["band"] & 1 else 0.0
    if clock:
        high = period / 2 - 30e-12
        sources = (f"vsrc_p src_p 0 pulse({vdd} 0 0.2n 30p 30p {high * 1e9:.6f}n {period * 1e9:.6f}n)\n"
                   f"vsrc_n src_n 0 pulse(0 {vdd} 0.2n 30p 30p {high * 1e9:.6f}n {period * 1e9:.6f}n)")
    else:
        sources = ""
    return f"""{corner.includes("delay_line", stdcells=True)}
.include {ROOT / 'benches' / 'loop_clocks.sp'}

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vctrl vctrl 0 {lock['vctrl']:.5f}
vband1 band1 0 {band1}
vband0 band0 0 {band0}
vtrim trim 0 0

* duty-cycle servos held at their reset state, so they carry no correction
vservopreset servopreset 0 {vdd}

* input clock through 50 ohm and kit inverters
{sources}
xck_p src_p ckin_p vdd_bench clock_driver
xck_n src_n ckin_n vdd_bench clock_driver

* core
xbias vctrl vbp vbn vdd 0 replica_bias
xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0 nbias servopreset vdd 0 delay_line
xrefload ref 0 0 vdd_bench vdd_bench refload sky130_fd_sc_hd__inv_1
xfbload fb 0 0 vdd_bench vdd_bench fbload sky130_fd_sc_hd__inv_1
xbiasgen nbias vdd 0 bias_gen
cw_vbp vbp 0 15f
cw_vbn vbn 0 15f
cw_ref ref 0 3f
cw_fb fb 0 3f
cw_nbias nbias 0 40f

* position {POSITION}
{code_lines(vdd)}

* output path
xinterp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ seleven0 seleven1 seleven2 seleven3 seleven4 seleven5 selodd0 selodd1 selodd2 selodd3 selodd4 selodd5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 nbias mixp mixn vdd 0 phase_interp
cw_mixp mixp 0 3f
cw_mixn mixn 0 3f
xconvert mixp mixn mixout vdd 0 cml_to_cmos
cw_mixout mixout 0 5f
xbuffer mixout ckout vdd 0 output_buffer
cload ckout 0 100f
xreplica mixout trim trim trim trim replica_fb vdd 0 output_replica
cw_replica_fb replica_fb 0 4f
"""


def transient_deck(corner, lock, period, cycles, kicks, scale, save_from=None):
    step = period / STEPS_PER_CYCLE
    stop = (cycles + 1) * period
    if save_from is None:
        analysis = f"""tran {step * 1e12:.4f}p {stop * 1e9:.5f}n 0 {step * 1e12:.4f}p
rusage all
set wr_singlescale
set wr_vecnames
let last = v(ph5) - v(ph11)
wrdata edges.txt v(ckout) last v(vbn) v(vbp) v(nbias)"""
    else:
        analysis = f"""tran {step * 1e12:.4f}p {stop * 1e9:.5f}n {save_from * 1e9:.5f}n {step * 1e12:.4f}p
rusage all
linearize
set filetype=binary
write pilot.raw"""
    return f"""noise bench transient
{circuit(corner, lock, period)}
{kick_sources(kicks, scale)}

* KLU: the same time points and edges within 0.1 uV as the default solver, and about 15% less CPU (scratch rerun at tt)
.options method=trap klu reltol=1e-4
.control
set num_threads=1
{analysis}
.endc
.end
"""


# pilot: the settled cycle of every node

def signal_wave(waves, signal):
    nodes = SIGNALS[signal]
    for node in nodes:
        if node not in waves:
            raise MeasureError(f"the pilot run has no node {node}")
    if len(nodes) == 2:
        return waves[nodes[0]] - waves[nodes[1]], 0.0
    wave = waves[nodes[0]]
    return wave, 0.5 * (wave.max() + wave.min())


def signal_edges(waves, signal):
    wave, level = signal_wave(waves, signal)
    times = waves["time"]
    return np.sort(np.concatenate([crossings(times, wave, level, "rise"), crossings(times, wave, level, "fall")]))


def edge_duration(waves, signal, at):
    """Swing over the slope at a crossing, the length of an equivalent ramp."""
    wave, _ = signal_wave(waves, signal)
    times = waves["time"]
    rate = abs(float(np.interp(at, times, np.gradient(wave, times))))
    swing = float(wave.max() - wave.min())
    if rate <= 0 or swing <= 0:
        raise MeasureError(f"signal {signal} does not switch in the pilot run")
    return swing / rate


def pilot_timing(waves, period, vdd, sense):
    """Crossing of every signal behind one ckout edge, and of the line's end, relative to that edge."""
    times = waves["time"]
    edges = crossings(times, waves["ckout"], 0.5 * vdd, sense)
    edges = edges[(edges > times[0] + 1.2 * period) & (edges < times[-1] - 0.05 * period)]
    if edges.size == 0:
        raise MeasureError(f"no ckout {sense} late enough in the pilot run")
    root = float(edges[-1])
    every = {name: signal_edges(waves, name) for name in SIGNALS}
    found = {"ckout": root}

    def walk(signal):
        if signal not in found:
            found[signal] = noise.ancestor(every[signal], walk(CHILD[signal]))
        return found[signal]

    for name in CHILD:
        walk(name)
    previous = found["p2"]
    for name in LINE_END:
        previous = found[name] = noise.ancestor(every[name], previous, after=True)
    if found["od"] < found["p1"]:
        raise MeasureError("the odd mux output crosses before its phase")
    offsets = {name: at - root for name, at in found.items()}
    durations = {name: edge_duration(waves, name, at) for name, at in found.items()}
    return root, offsets, durations


# kicks

def kick_plan(timing, dac_odd, dac_even):
    """Kick offsets from their target ckout edge, in windows across each kicked node's edge."""
    plan = {"rise": [], "fall": []}
    twins = {}
    for kind, node, signal, start_share, end_share, count, charge, sense in WINDOWS:
        node = {"DAC_ODD": dac_odd, "DAC_EVEN": dac_even}.get(node, node)
        _, offsets, durations = timing[sense]
        start = offsets[signal] + start_share * durations[signal]
        cell = (end_share - start_share) * durations[signal] / count
        taus = [start + (k + 0.5) * cell for k in range(count)]
        for tau in taus:
            plan[sense].append({"kind": kind, "node": node, "tau": tau, "charge": charge, "sense": sense})
        middle = offsets[signal] - 0.25 * durations[signal]
        twins[kind] = min(taus, key=lambda tau: abs(tau - middle)) - offsets[signal]
    _, offsets, _ = timing["fall"]
    plan["fall"].append({"kind": "half", "node": "ph0", "tau": offsets["p0"] + twins["stage"], "charge": 0.3e-15,
                         "sense": "fall"})
    for signal, node, shape, charge, sense in GAINS:
        _, offsets, _ = timing[sense]
        plan[sense].append({"kind": f"gain_{signal}", "node": node, "tau": offsets[signal] + twins[shape],
                            "charge": charge, "sense": sense})
    # the line and the adjuster kick first, so that the last one before the bias kicks leaves no residual
    plan["fall"].sort(key=lambda kick: (kick["kind"] not in LINE_KINDS, kick["kind"] not in ADJUSTER_KINDS))
    return plan


def edge_time(timing, sense, cycle, period):
    root = timing[sense][0]
    return root + (cycle - round(root / period)) * period


def schedule(plan, timing, period):
    """Two kicks a cycle, one aimed at each ckout edge, then the bias kicks each alone for a few cycles."""
    kicks = []
    cycle = SETTLE_CYCLES + 1
    pairs = max(len(plan["rise"]), len(plan["fall"]))
    for index in range(pairs):
        for sense in ("fall", "rise"):
            if index < len(plan[sense]):
                kick = dict(plan[sense][index], cycles=1, cycle=cycle)
                kick["edge"] = edge_time(timing, sense, cycle, period)
                kick["time"] = kick["edge"] + kick["tau"]
                kicks.append(kick)
        cycle += 1
    for node, charge, _, _, _ in BIAS:
        edge = edge_time(timing, "rise", cycle, period)
        tau = timing["rise"][1]["p0"]
        kicks.append({"kind": node, "node": node, "tau": tau, "charge": charge, "sense": "rise",
                      "cycles": BIAS_CYCLES, "cycle": cycle, "edge": edge, "time": edge + tau})
        cycle += BIAS_CYCLES
    if min(kick["time"] for kick in kicks) < SETTLE_CYCLES * period:
        raise MeasureError("a kick lands before the line has settled")
    return kicks, cycle + 1


def kick_sources(kicks, scale):
    """One PWL current source a kicked node, each kick a 20 ps trapezoid of the kick's charge."""
    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick["node"], []).append(kick)
    lines = []
    for number, (node, group) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for kick in sorted(group, key=lambda item: item["time"]):
            current = scale * kick["charge"] / (KICK_FLAT + KICK_RAMP)
            start = kick["time"] - KICK_FLAT / 2 - KICK_RAMP
            for at, value in ((start, 0.0), (start + KICK_RAMP, current),
                              (start + KICK_RAMP + KICK_FLAT, current), (start + 2 * KICK_RAMP + KICK_FLAT, 0.0)):
                points.append(f"{at * 1e12:.4f}p {value:.6e}")
        lines.append(f"ikick{number} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines)


def run_edges(path, vdd):
    data = read_wrdata(path)
    for column in ("v(ckout)", "last", "v(vbn)", "v(vbp)", "v(nbias)"):
        if column not in data:
            raise MeasureError(f"{path}: no column {column}")
    times = data["time"]
    return {"rise": crossings(times, data["v(ckout)"], 0.5 * vdd, "rise"),
            "fall": crossings(times, data["v(ckout)"], 0.5 * vdd, "fall"),
            "last": np.sort(np.concatenate([crossings(times, data["last"], 0.0, "rise"),
                                            crossings(times, data["last"], 0.0, "fall")])),
            "time": times, "vbn": data["v(vbn)"], "vbp": data["v(vbp)"], "nbias": data["v(nbias)"]}


def excursion(runs, node, start, stop):
    """Mean of the kicked less the reference voltage of a node over a span."""
    grid = np.linspace(start, stop, 50)
    kicked = np.interp(grid, runs["kicked"]["time"], runs["kicked"][node])
    reference = np.interp(grid, runs["reference"]["time"], runs["reference"][node])
    return float(np.mean(kicked - reference))


# noise at the bias points

def pilot_state(waves, at, period, fixed):
    """Every free node's voltage at a time, folded into the pilot's span."""
    times = waves["time"]
    while at < times[0]:
        at += period
    while at > times[-1]:
        at -= period
    return {name: float(np.interp(at, times, values)) for name, values in waves.items()
            if name != "time" and name not in fixed and "#" not in name}


def in_bias_network(name):
    return name.startswith(BIAS_NETWORK[:2]) or name in BIAS_NETWORK[2:]


def noise_deck(corner, lock, period, holders, snapshots):
    """Every node held at its bias point, and the noise current each hold takes from the node's devices.

    The bias networks are held through noiseless resistors, which are opened at the end to take
    the noise voltage of vbn, vbp and nbias with their own impedances.
    """
    lines = []
    index = {}
    for number, (name, value) in enumerate(holders.items()):
        if name.startswith(FREE_NODES):
            continue
        index[name] = number
        if in_bias_network(name):
            lines.append(f"vh{number} hold{number} 0 dc {value:.6f}")
            lines.append(f"rh{number} hold{number} {name} {HOLD_RESISTANCE} noisy=0")
        else:
            lines.append(f"vh{number} {name} 0 dc {value:.6f}")
    senses = sorted({node for snapshot in snapshots for node in snapshot["nodes"] + snapshot["detail"]})
    for node in senses:
        if node not in index or in_bias_network(node):
            raise MeasureError(f"no held bias point for node {node}")
    sense_of = {node: number for number, node in enumerate(senses)}
    lines += [f"hsense{number} sense{number} 0 vh{index[node]} 1" for node, number in sense_of.items()]
    control = []
    for number, snapshot in enumerate(snapshots):
        for name, value in snapshot["state"].items():
            if name.startswith(FREE_NODES):
                continue
            control.append(f"alter vh{index[name]} dc = {value:.6f}")
        for node in snapshot["nodes"]:
            control += [f"noise v(sense{sense_of[node]}) vdummy {HELD_FREQUENCIES}", "setplot previous",
                        f"wrdata held_{number}_{sense_of[node]}.txt onoise_spectrum", "destroy all"]
        for node in snapshot["detail"]:
            control += [f"noise v(sense{sense_of[node]}) vdummy {HELD_FREQUENCIES} 1", "setplot previous",
                        f"write detail_{number}_{sense_of[node]}.raw", "destroy all"]
    control += [f"alter rh{number} = 1e12" for name, number in index.items() if in_bias_network(name)]
    control += ["op", "print v(vbn) v(vbp) v(nbias)", "destroy all"]
    for node, *_ in BIAS:
        control += [f"noise v({node}) vdummy {BIAS_FREQUENCIES}", "setplot previous",
                    f"wrdata bias_{node}.txt onoise_spectrum", "destroy all"]
    return f"""noise bench bias points
{circuit(corner, lock, period, clock=False)}
{chr(10).join(lines)}
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary
{chr(10).join(control)}
.endc
.end
""", sense_of


def read_density(path):
    waves = read_wrdata(path)
    if "onoise_spectrum" not in waves:
        raise MeasureError(f"{path}: no onoise_spectrum column")
    return waves["frequency"], waves["onoise_spectrum"] ** 2


# noise nodes: group, node, timing signal, sensitivity kind, gain key, count

def noise_nodes(dac_odd, dac_even):
    nodes = []
    for node, signal in (("xinterp.evp", "ev"), ("xinterp.evn", "ev"), ("xinterp.odp", "od"), ("xinterp.odn", "od")):
        nodes.append(("interpolator", node, signal, "mux", None, 1))
    nodes += [("interpolator", "mixp", "mix", "mix", None, 1), ("interpolator", "mixn", "mix", "mix", None, 1),
              ("interpolator", dac_odd, "mix", "dac_odd", None, 8),
              ("interpolator", dac_even, "mix", "dac_even", None, 8)]
    nodes += [("converter", "xconvert.aout", "aout", "aout", None, 1),
              ("converter", "xconvert.amirror", "aout", "aout", None, 1),
              ("converter", "xconvert.ainv", "ainv", "ainv", None, 1),
              ("converter", "xconvert.bout", "bout", "bout", None, 1),
              ("converter", "xconvert.bmirror", "bout", "bout", None, 1),
              ("converter", "xconvert.binv", "binv", "binv", None, 1),
              ("converter", "mixout", "mixout", "mixout", None, 1)]
    nodes += [("buffer", node, name, name, None, 1)
              for name, node in (("s1", "xbuffer.s1"), ("s2", "xbuffer.s2"), ("s3", "xbuffer.s3"), ("ckout", "ckout"))]
    nodes += [("adjuster", "xline.xadjust.slowp", "slowp", "slowp", None, 1),
              ("adjuster", "xline.xadjust.slown", "slown", "slown", None, 1),
              ("adjuster", "xline.gatep", "gate", "gate", None, 1),
              ("adjuster", "xline.gaten", "gate", "gate", None, 1)]
    return nodes


def device_density(waves, path):
    """The density of one device's share of a held node's noise current."""
    pattern = re.compile(rf"^onoise\.m\.{re.escape(path)}\.[^.]+$")
    found = [name for name in waves if pattern.match(name)]
    if len(found) != 1:
        raise MeasureError(f"no single noise share of {path} ({len(found)} found)")
    return waves[found[0]] ** 2


def line_terms(waves_of, taus):
    """Per kick time, the density of each line noise source at stage 1, split so that the input pair,
    which sits between an output and the tail, is counted once with the difference of their sensitivities."""
    terms = {key: [] for key in ("load_p", "load_n", "tail", "input_n", "input_p")}
    frequencies = None
    for tau in taus:
        output_p, output_n, tail = (waves_of(tau, node) for node in STAGE_NODES)
        frequencies = output_p["frequency"]
        input_n = device_density(tail, "xline.xstage1.xinputn")
        input_p = device_density(tail, "xline.xstage1.xinputp")
        spectra = {"load_p": output_p["onoise_spectrum"] ** 2 - device_density(output_p, "xline.xstage1.xinputn"),
                   "load_n": output_n["onoise_spectrum"] ** 2 - device_density(output_n, "xline.xstage1.xinputp"),
                   "tail": tail["onoise_spectrum"] ** 2 - input_n - input_p,
                   "input_n": input_n, "input_p": input_p}
        for key, spectrum in spectra.items():
            terms[key].append(noise.split_density(frequencies, np.clip(spectrum, 0.0, None)))
    return {key: np.array(values) for key, values in terms.items()}


def main():
    began = time.time()
    corner = bench_corner("noise", ROOT / "circuits" / "delay_line.sp", ROOT / "benches" / "loop_clocks.sp")
    folder = corner.folder.resolve()
    fin_mhz = float(os.environ.get("SIGNOFF_FIN_MHZ") or FIN_MHZ)
    period = 1e-6 / fin_mhz
    for cell in ("delay_stage", "replica_bias", "bias_gen", "phase_interp", "cml_to_cmos", "line_converter",
                 "output_buffer", "output_replica", "duty_servo", "duty_adjust"):
        if not corner.defines(cell):
            fail(f"{cell} is not in {corner.netlist}")
    print("noise: the random jitter is an estimate from simulated kick sensitivities and .noise densities at "
          "sampled bias points, because ngspice has no periodic noise analysis and its devices are silent in "
          "a transient", file=sys.stderr)

    # lock point
    line = bench_module("delay_line")
    lock_folder = folder / "lock"
    lock_folder.mkdir(exist_ok=True)
    lock = lock_search(line, corner.vdd, str(lock_folder), fin_mhz)
    bandwidth, beta = noise.loop_bandwidth(PUMP_CURRENT, lock["kdl"], FILTER_CAPACITANCE, fin_mhz * 1e6)
    top = 0.5 * fin_mhz * 1e6
    print(f"lock: band {lock['band']} vctrl {lock['vctrl']:.4f} V, line delay {lock['delay'] * 1e12:.1f} ps, "
          f"K_DL {lock['kdl'] * 1e9:.3f} ns/V, "
          f"beta {beta:.3f}, core loop bandwidth {bandwidth / 1e6:.1f} MHz", file=sys.stderr)

    # pilot
    dac_odd, dac_even, drawn = dac_nodes(corner)
    pilot_cycles = SETTLE_CYCLES + 2
    run(transient_deck(corner, lock, period, pilot_cycles, [], 0.0, save_from=(pilot_cycles - 1.3) * period),
        folder, "pilot")
    waves = noise.read_raw(folder / "pilot.raw")
    timing = {sense: pilot_timing(waves, period, corner.vdd, sense) for sense in ("rise", "fall")}
    offsets = timing["rise"][1]
    print(f"pilot: ckout rises {1e12 * -offsets['start']:.0f} ps after the input stage output, "
          f"stages 1 to 6 take {1e12 * (offsets['p5'] - offsets['p0']):.0f} ps", file=sys.stderr)
    kicks, cycles = schedule(kick_plan(timing, dac_odd, dac_even), timing, period)

    # reference and kicked runs
    runs = {}
    for name, scale in (("reference", 0.0), ("kicked", 1.0)):
        run(transient_deck(corner, lock, period, cycles, kicks, scale), folder / name, name)
        runs[name] = run_edges(folder / name / "edges.txt", corner.vdd)
    samples = {}
    gains_static = {}
    for kick in kicks:
        if kick["kind"] in {node for node, *_ in BIAS}:
            node, _, _, first, final = next(entry for entry in BIAS if entry[0] == kick["kind"])
            shifts, last_shifts, swings, last_swings = [], [], [], []
            for m in range(kick["cycles"]):
                for sense in ("rise", "fall"):
                    edge = edge_time(timing, sense, kick["cycle"] + m, period)
                    if edge < kick["time"]:
                        continue
                    offsets = timing[sense][1]
                    shifts.append(noise.edge_shifts(runs["reference"][sense], runs["kicked"][sense], [edge],
                                                    period / 4)[0])
                    swings.append(excursion(runs, node, edge + offsets[first], edge + offsets[final]))
                    last_shifts.append(noise.edge_shifts(runs["reference"]["last"], runs["kicked"]["last"],
                                                         [edge + offsets["p5"]], period / 4)[0])
                    last_swings.append(excursion(runs, node, edge + offsets["start"], edge + offsets["p5"]))
            gains_static[node] = {"ckout": noise.static_gain(shifts, swings),
                                  "last": noise.static_gain(last_shifts, last_swings)}
            continue
        offsets = timing[kick["sense"]][1]
        kick["shift"] = noise.edge_shifts(runs["reference"][kick["sense"]], runs["kicked"][kick["sense"]],
                                          [kick["edge"]], period / 4)[0]
        kick["last"] = noise.edge_shifts(runs["reference"]["last"], runs["kicked"]["last"],
                                         [kick["edge"] + offsets["p5"]], period / 4)[0]
        # the line's next opposite edge, which a slow settling of the stage outputs moves a little
        kick["residual"] = noise.edge_shifts(runs["reference"]["last"], runs["kicked"]["last"],
                                             [kick["edge"] + offsets["p5"] + period / 2], period / 4)[0]

    # A kick on the line or the adjuster also moves the next, opposite edge by about a tenth, and that edge
    # carries the kick of a CMOS node. Its share is taken off by the residual seen at the line's end.
    line_kicks = [kick for kick in kicks if kick["kind"] in LINE_KINDS + ADJUSTER_KINDS]
    for kick in kicks:
        if kick["kind"] in {node for node, *_ in BIAS}:
            continue
        if kick["sense"] == "rise":
            before = [other for other in line_kicks
                      if 0.25 * period < kick["edge"] - other["edge"] < 0.75 * period]
            for other in before:
                correction = other["residual"] * other["shift"] / other["last"]
                print(f"{kick['kind']} kick at {1e12 * kick['tau']:.0f} ps: {1e12 * correction:+.3f} ps from the "
                      f"{other['kind']} kick half a period earlier taken off {1e12 * kick['shift']:+.3f} ps",
                      file=sys.stderr)
                kick["shift"] -= correction
        ckout, last = noise.sensitivities([kick["shift"], kick["last"]], [kick["charge"]] * 2)
        samples.setdefault(kick["kind"], []).append(
            {"time": kick["tau"], "ckout": ckout, "last": last, "shift": kick["shift"], "sense": kick["sense"]})
    for entries in samples.values():
        entries.sort(key=lambda item: item["time"])

    def twin(kind, tau):
        found = [s for s in samples[kind] if abs(s["time"] - tau) < 1e-15]
        if len(found) != 1:
            raise MeasureError(f"no single {kind} kick at {tau:.4e} s")
        return found[0]

    half = samples["half"][0]
    ratio = noise.linearity(twin("stage", half["time"])["shift"], half["shift"])
    print(f"linearity: a half-charge kick moves ckout {ratio:.3f} of half the full kick's shift", file=sys.stderr)
    if abs(ratio - 1) > LINEARITY_LIMIT:
        fail(f"the kicks are not small enough: a half-charge kick moved ckout {ratio:.3f} of half as far")
    for kind in sorted(samples):
        text = " ".join(f"{1e12 * s['time']:.0f}:{s['ckout'] * 1e-3:.3g}/{s['last'] * 1e-3:.3g}"
                        for s in samples[kind])
        print(f"sensitivity {kind} (ps before the {samples[kind][0]['sense']} of ckout: ckout/line end ps per fC): "
              f"{text}", file=sys.stderr)
    for node, gain in gains_static.items():
        print(f"static gain {node}: ckout {gain['ckout'] * 1e9:.4f} ps/mV, line end {gain['last'] * 1e9:.4f} ps/mV",
              file=sys.stderr)

    # gains of the nodes kicked once against the shape they borrow
    gains = {"p0": {"ckout": 1.0, "last": 1.0}}
    for signal in LINE_END:
        gains[signal] = {"ckout": 0.0, "last": 1.0}
    for signal, _, shape, _, sense in GAINS:
        sample = samples[f"gain_{signal}"][0]
        timing_offsets = timing[sense][1]
        reference = twin(shape, sample["time"] - timing_offsets[signal] + timing_offsets[KIND_SIGNAL[shape]])
        gains[signal] = {key: sample[key] / reference[key] for key in ("ckout", "last")}
    for signal, gain in gains.items():
        print(f"gain {signal}: ckout {gain['ckout']:.3f}, line end {gain['last']:.3f}", file=sys.stderr)

    # densities at the bias points of every kick
    fixed = {"vdd", "vdd_bench", "vctrl", "band1", "band0", "trim", "servopreset"} | \
        {f"seleven{k}" for k in range(6)} | {f"selodd{k}" for k in range(6)} | {f"t{k}" for k in range(16)}
    snapshots = {}
    requests = []

    def snapshot(at):
        key = round(at * 1e15)
        return key, snapshots.setdefault(key, {"at": at, "nodes": set(), "detail": set()})

    for group, node, signal, kind, gain_key, count in noise_nodes(dac_odd, dac_even):
        for sample in samples[kind]:
            root, offsets, _ = timing[sample["sense"]]
            key, entry = snapshot(root + offsets[signal] + sample["time"] - offsets[KIND_SIGNAL[kind]])
            entry["nodes"].add(node)
            requests.append((group, node, kind, gain_key, count, sample, key))
    stage_keys = []
    for sample in samples["stage"]:
        key, entry = snapshot(timing[sample["sense"]][0] + sample["time"])
        entry["detail"].update(STAGE_NODES)
        stage_keys.append(key)
    ordered = sorted(snapshots)
    for key in ordered:
        snapshots[key]["state"] = pilot_state(waves, snapshots[key]["at"], period, fixed)
        snapshots[key]["nodes"] = sorted(snapshots[key]["nodes"])
        snapshots[key]["detail"] = sorted(snapshots[key]["detail"])
    deck, sense_of = noise_deck(corner, lock, period, snapshots[ordered[0]]["state"],
                                [snapshots[key] for key in ordered])
    densities = folder / "densities"
    log = run(deck, densities, "densities")
    for node, *_ in BIAS:
        settled = measured(log, f"v({node})")
        expected = float(np.mean(waves[node]))
        if abs(settled - expected) > 0.05:
            fail(f"{node} settles at {settled:.3f} V with its network free, {expected:.3f} V in the pilot run")

    variances = {group: {"white": 0.0, "flicker": 0.0, "bias": 0.0, "wide": 0.0, "last": 0.0}
                 for group in GROUPS}
    white_plot = {group: 0.0 for group in GROUPS}
    spectra = {group: np.zeros(PLOT_OFFSETS.size) for group in GROUPS}

    def add(group, times, h, terms, count=1):
        """Accumulate one noise source's variance at ckout and at the line's end."""
        white, coefficient, alpha = terms[:, 0], terms[:, 1], float(np.median(terms[:, 2]))
        for target, values in h.items():
            if target == "last" and group != "line" or not np.any(values):
                continue
            white_part = count * noise.white_variance(times, values, white)
            flicker_part = count * noise.flicker_variance(times, values, coefficient, alpha, bandwidth, top)
            if target == "last":
                variances[group]["last"] += white_part + flicker_part
                continue
            variances[group]["white"] += white_part
            variances[group]["flicker"] += flicker_part
            variances[group]["wide"] += white_part + count * noise.flicker_variance(
                times, values, coefficient, alpha, 1e6, top)
            white_plot[group] += white_part
            spectra[group] += count * noise.transfer(times, values, coefficient, PLOT_OFFSETS) / PLOT_OFFSETS ** alpha

    # line stages, every stage with stage 1's densities and its own gain
    stage = samples["stage"]
    taus = np.array([sample["time"] for sample in stage])
    _, offsets, durations = timing["fall"]
    window = next(entry for entry in WINDOWS if entry[0] == "tail")
    edges = [offsets["p0"] + window[3] * durations["p0"], offsets["p0"] + window[4] * durations["p0"]]
    tail_taus = [edges[0]] + [sample["time"] for sample in samples["tail"]] + [edges[1]]

    def detail(tau, node):
        key = stage_keys[int(np.argmin(np.abs(taus - tau)))]
        return noise.read_raw(densities / f"detail_{ordered.index(key)}_{sense_of[node]}.raw")

    terms = line_terms(detail, taus)
    for signal in STAGES:
        combinations = {key: {} for key in terms}
        for target in ("ckout", "last"):
            output = gains[signal][target] * np.array([sample[target] for sample in stage])
            tail = gains[signal][target] * np.interp(
                taus, tail_taus, [0.0] + [sample[target] for sample in samples["tail"]] + [0.0], left=0.0, right=0.0)
            for key, values in (("load_p", output), ("load_n", -output), ("tail", tail),
                                ("input_n", output - tail), ("input_p", -output - tail)):
                combinations[key][target] = values
        for key, values in combinations.items():
            add("line", taus, values, terms[key])

    # other nodes, their densities from every device on the node
    parts = {}
    for group, node, kind, gain_key, count, sample, key in requests:
        name = f"held_{ordered.index(key)}_{sense_of[node]}.txt"
        parts.setdefault((group, node, kind, gain_key, count), []).append(
            (sample, noise.split_density(*read_density(densities / name))))
    for (group, node, kind, gain_key, count), entries in parts.items():
        times = np.array([entry[0]["time"] for entry in entries])
        scales = gains[gain_key] if gain_key else {"ckout": 1.0, "last": 1.0}
        h = {target: scales[target] * np.array([entry[0][target] for entry in entries]) for target in ("ckout", "last")}
        add(group, times, h, np.array([entry[1] for entry in entries]), count)

    # bias nodes, slow against an edge: static gain times their noise voltage
    for node, _, group, _, _ in BIAS:
        frequencies, density = read_density(folder / "densities" / f"bias_{node}.txt")
        gain = gains_static[node]
        variances[group]["bias"] += gain["ckout"] ** 2 * noise.band_integral(frequencies, density, bandwidth, top)
        variances[group]["wide"] += gain["ckout"] ** 2 * noise.band_integral(frequencies, density, 1e6, top)
        if group == "replica":
            variances[group]["last"] += gain["last"] ** 2 * noise.band_integral(frequencies, density, bandwidth, top)
        spectra[group] += gain["ckout"] ** 2 * noise.density_at(frequencies, density, PLOT_OFFSETS)
        print(f"{node}: {1e6 * math.sqrt(noise.band_integral(frequencies, density, bandwidth, top)):.1f} uV rms "
              f"from {bandwidth / 1e6:.1f} to {top / 1e6:.0f} MHz", file=sys.stderr)

    shares = {group: math.sqrt(v["white"] + v["flicker"] + v["bias"]) for group, v in variances.items()}
    total = noise.total_rms(v["white"] + v["flicker"] + v["bias"] for v in variances.values())
    worst, _ = noise.largest(shares)

    views = "schematic, phase_interp extracted" if drawn else "schematic"
    plot = {"corner": corner.name, "fin_mhz": fin_mhz, "views": views, "loop_bandwidth_hz": bandwidth,
            "offsets_hz": PLOT_OFFSETS.tolist(), "random_jitter_rms_ps": total * 1e12,
            "groups": {group: noise.phase_noise_dbc(period, white_plot[group], [spectra[group]],
                                                    PLOT_OFFSETS).tolist() for group in noise.GROUPS},
            "total": noise.phase_noise_dbc(period, sum(white_plot.values()), list(spectra.values()),
                                           PLOT_OFFSETS).tolist()}
    (folder / "phase_noise.json").write_text(json.dumps(plot, indent=1))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    print(f"runtime {time.time() - began:.0f} s, {views}, largest group {worst}", file=sys.stderr)
    print(f"random_jitter_rms_ps = {total * 1e12:.4f}")
    for group in GROUPS:
        print(f"random_jitter_{group}_ps = {shares[group] * 1e12:.4f}")
    print(f"random_jitter_white_ps = {noise.total_rms(v['white'] for v in variances.values()) * 1e12:.4f}")
    print(f"random_jitter_flicker_ps = {noise.total_rms(v['flicker'] for v in variances.values()) * 1e12:.4f}")
    print(f"random_jitter_bias_nodes_ps = {noise.total_rms(v['bias'] for v in variances.values()) * 1e12:.4f}")
    print(f"random_jitter_flicker_1mhz_ps = {noise.total_rms(v['wide'] for v in variances.values()) * 1e12:.4f}")
    print(f"line_end_jitter_rms_ps = {noise.total_rms(v['last'] for v in variances.values()) * 1e12:.4f}")
    print(f"flicker_from_mhz = {bandwidth / 1e6:.2f}")
    print(f"kick_linearity = {ratio:.4f}")
    print(f"kicks = {len(kicks)}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        fail(str(error))
