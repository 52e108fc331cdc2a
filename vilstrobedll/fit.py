import re
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vilstrobedll import measure
from vilstrobedll.model import LoopParameters
from vilstrobedll.spice import ROOT, STDCELLS, SimulationError, measured, run

BENCHES = ROOT / "benches"
INTERPOLATOR_MHZ = 800.0
COMPLIANCE_SHARE = 0.5
DETECTOR_NOISE_RMS = 1e-12
FIT_RUNS = 5


def _benches_on_path():
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))


def band_levels(band, high):
    return (high if band & 2 else 0), (high if band & 1 else 0)


# line

def line_sweep(corner, folder):
    """{band: (vctrl samples, delays)} from the delay-line bench's own sweep."""
    _benches_on_path()
    import delay_line
    folder.mkdir(parents=True, exist_ok=True)
    try:
        table = delay_line.sweep(corner.vdd, str(folder))
    except SystemExit:
        raise SimulationError(f"the delay-line sweep failed; see {folder}") from None
    return band_table(table)


def band_table(table):
    bands = {}
    for (band, vctrl), delay in table.items():
        bands.setdefault(int(band), []).append((float(vctrl), float(delay)))
    if sorted(bands) != [0, 1, 2, 3]:
        raise SimulationError(f"the sweep holds bands {sorted(bands)}, expected 0 to 3")
    result = {}
    for band, points in bands.items():
        points.sort()
        result[band] = ([v for v, _ in points], [d for _, d in points])
    return result


# pump and filter

def pump_deck(corner, vctrl):
    """Pump currents at vctrl, the pump's output sweeps and the preset voltage of a loop filter."""
    high = corner.vdd
    sweep = f"dc vout 0.1 {high - 0.1:.3f} 0.01"
    return f"""pump currents, compliance and preset voltage
{corner.includes()}
vdd vdd 0 {high}
xbias nbias vdd 0 bias_gen
vup up 0 0
vdn dn 0 0
vout out 0 {vctrl:.4f}
xpump up dn out nbias vdd 0 charge_pump
vpreset presethigh 0 {high}
xfilter presetnode presethigh vdd 0 loop_filter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let current = i(vout)
echo "idle_current = $&current"
let preset = v(presetnode)
echo "preset_v = $&preset"
alter vup dc={high}
op
let current = i(vout)
echo "up_current = $&current"
alter vdn dc={high}
op
let current = i(vout)
echo "both_current = $&current"
alter vup dc=0
op
let current = i(vout)
echo "down_current = $&current"
{sweep}
wrdata pump_down_sweep.txt i(vout)
alter vdn dc=0
{sweep}
wrdata pump_idle_sweep.txt i(vout)
alter vup dc={high}
{sweep}
wrdata pump_up_sweep.txt i(vout)
.endc
.end
"""


def capacitance_deck(corner, vctrl, band):
    """The whole capacitance on vctrl in the core, from its admittance at 100 MHz."""
    high = corner.vdd
    band1, band0 = band_levels(band, high)
    phases = " ".join(f"ph{k}" for k in range(12))
    return f"""capacitance on vctrl in the core
{corner.includes("delay_line", "dll_core", stdcells=True)}
vdd vdd 0 {high}
vckin_p ckin_p 0 0
vckin_n ckin_n 0 {high}
vband1 band1 0 {band1}
vband0 band0 0 {band0}
vctrl vctrl 0 {vctrl:.4f} ac 1
xcore ckin_p ckin_n {phases} vctrl band1 band0 0 0 0 hi lo quarter corenbias vdd 0 dll_core
.control
set num_threads=1
ac lin 1 100meg 100meg
let capacitance = -imag(i(vctrl)) / (2 * pi * 100e6)
echo "vctrl_c = $&capacitance"
.endc
.end
"""


def compliance(vctrl, current, idle, reference_v, share=COMPLIANCE_SHARE):
    """The vctrl span around reference_v where |current - idle| keeps share of its value there."""
    vctrl, net = np.asarray(vctrl, float), np.abs(np.asarray(current, float) - np.asarray(idle, float))
    if vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
        raise SimulationError("a pump sweep needs rising vctrl samples")
    centre = int(np.argmin(np.abs(vctrl - reference_v)))
    floor = share * net[centre]
    if floor <= 0:
        raise SimulationError(f"the pump gives no current at {reference_v:.3f} V")
    low = centre
    while low > 0 and net[low - 1] >= floor:
        low -= 1
    high = centre
    while high < vctrl.size - 1 and net[high + 1] >= floor:
        high += 1
    return float(vctrl[low]), float(vctrl[high])


def read_sweep(path):
    waves = measure.read_wrdata(path)
    names = list(waves)
    if len(names) != 2:
        raise SimulationError(f"{path}: expected the sweep and one current, found {names}")
    sweep, current = names[0], names[1]
    return np.asarray(waves[sweep], float), np.asarray(waves[current], float)


def pump_and_filter(corner, folder, vctrl, band):
    log = run(pump_deck(corner, vctrl), folder, "pump")
    idle = measured(log, "idle_current")
    up = measured(log, "up_current") - idle
    down = idle - measured(log, "down_current")
    both = measured(log, "both_current") - idle
    preset = measured(log, "preset_v")
    capacitance = measured(run(capacitance_deck(corner, vctrl, band), folder, "capacitance"), "vctrl_c")
    for name, value in (("up", up), ("down", down), ("capacitance", capacitance)):
        if not value > 0:
            raise SimulationError(f"pump {name} {value:.4g} is not positive at {vctrl:.3f} V")
    v_up, i_up = read_sweep(folder / "pump_up_sweep.txt")
    v_down, i_down = read_sweep(folder / "pump_down_sweep.txt")
    v_idle, i_idle = read_sweep(folder / "pump_idle_sweep.txt")
    if not (np.allclose(v_up, v_idle) and np.allclose(v_down, v_idle)):
        raise SimulationError("the pump sweeps do not share their vctrl points")
    up_span = compliance(v_up, i_up, i_idle, vctrl)
    down_span = compliance(v_down, i_down, i_idle, vctrl)
    return {"pump_up": up, "pump_down": down, "both": both, "idle": idle, "capacitance": capacitance,
            "v_preset": preset, "v_min": max(up_span[0], down_span[0]), "v_max": min(up_span[1], down_span[1])}


def offset_deck(corner, vctrl, period, cycles):
    """PFD and pump with ref and fb from one source, into a held vctrl, for the charge of a locked cycle."""
    high = corner.vdd
    return f"""pump offset charge at zero phase error
{corner.includes(stdcells=True)}
.include {BENCHES / 'loop_clocks.sp'}
vdd vdd 0 {high}
vbench vdd_bench 0 {high}
xbias nbias vdd 0 bias_gen
vsource source 0 pulse(0 {high} {period / 4:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})
xref source ref vdd_bench clock_driver
xfb source fb vdd_bench clock_driver
xckin source ckin vdd_bench clock_driver
xpfd ref fb vdd ckin up dn vdd 0 pfd
xpump up dn vctrl nbias vdd 0 charge_pump
vhold vctrl 0 {vctrl:.4f}
.control
set num_threads=1
option method=trap
tran {period / 200:.4e} {cycles * period:.6e} 0 {period / 200:.4e}
meas tran charge integ i(vhold) from={2 * period:.6e} to={cycles * period:.6e}
let per_cycle = charge / {cycles - 2}
echo "offset_charge = $&per_cycle"
.endc
.end
"""


def offset_charge(corner, folder, vctrl, period):
    """Charge the pump leaves on vctrl each locked cycle, positive towards slow."""
    log = run(offset_deck(corner, vctrl, period, 10), folder, "offset")
    return measured(log, "offset_charge")


# window

def window_deck(corner, low, high, ramp):
    vdd = corner.vdd
    return f"""window thresholds at the corner
{corner.includes(stdcells=True)}
vdd vdd 0 {vdd}
vclksource clksource 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclkinv clksource 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vctrl vctrl 0 pwl(0 {low:.4f} 0.1u {low:.4f} {0.1e-6 + ramp:.6e} {high:.4f} {0.1e-6 + 2 * ramp:.6e} {low:.4f})
xwindow vctrl clk hi lo quarter vdd 0 vctrl_window
.control
set num_threads=1
option method=trap
tran 100p {0.1e-6 + 2 * ramp:.6e}
set wr_singlescale
set wr_vecnames
wrdata window.txt v(vctrl) v(hi) v(lo) v(quarter)
.endc
.end
"""


def flag_threshold(time, vctrl, flag, vdd, begin, turn, spread=0.05):
    """vctrl where a flag changes on the rising and on the falling ramp, averaged, and whether it is
    high at the top of the ramp. The ramps start at begin, after the comparators' first decisions.

    A comparator may toggle for a clock or two while vctrl passes its threshold, so every change on a
    ramp counts, and the changes of one ramp must lie within spread volts of each other.
    """
    crossings = [measure.crossings(time, flag, vdd / 2, edge) for edge in ("rise", "fall")]
    edges = np.sort(np.concatenate(crossings))
    edges = edges[edges > begin]
    levels = []
    for ramp in (edges[edges < turn], edges[edges >= turn]):
        if ramp.size == 0:
            raise SimulationError("a window flag does not change on one of the ramps")
        at = np.interp(ramp, time, vctrl)
        if at.max() - at.min() > spread:
            raise SimulationError(f"a window flag changes {ramp.size} times over "
                                  f"{1e3 * (at.max() - at.min()):.0f} mV of one ramp")
        levels.append(float(np.mean(at)))
    above = bool(np.interp(turn, time, flag) > vdd / 2)
    return float(np.mean(levels)), above


# vctrl ramps 0.47 vdd a microsecond, about 8 mV a clock at 1.8 V
WINDOW_RAMP_SHARE_PER_S = 0.7 / 1.5e-6


def window_thresholds(corner, folder, low_share=0.15, high_share=0.85):
    """hi, lo and quarter thresholds of vctrl_window and the quarter flag's sense, from vctrl ramped from
    low_share to high_share of vdd and back."""
    vdd = corner.vdd
    low, high, ramp = low_share * vdd, high_share * vdd, (high_share - low_share) / WINDOW_RAMP_SHARE_PER_S
    run(window_deck(corner, low, high, ramp), folder, "window")
    waves = measure.read_wrdata(folder / "window.txt")
    time, vctrl = waves["time"], waves["v(vctrl)"]
    begin, turn = 0.1e-6, 0.1e-6 + ramp
    hi, hi_above = flag_threshold(time, vctrl, waves["v(hi)"], vdd, begin, turn)
    lo, lo_above = flag_threshold(time, vctrl, waves["v(lo)"], vdd, begin, turn)
    quarter, quarter_above = flag_threshold(time, vctrl, waves["v(quarter)"], vdd, begin, turn)
    if not hi_above or lo_above:
        raise SimulationError("hi must be set above its threshold and lo below its own")
    return {"v_hi": hi, "v_lo": lo, "v_quarter": quarter, "quarter_above": quarter_above}


# interpolator

EDGE_LINE = re.compile(r"^position\s+(\d+)\s+edge\s+([-+0-9.eE]+)\s*ps\s*$")


def interpolator_edges(text):
    """The 33 edges (s) of the interpolator bench's 'position N edge X ps' lines."""
    edges = {}
    for line in text.splitlines():
        if not line.startswith("position "):
            continue
        match = EDGE_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"unreadable interpolator line {line!r}")
        edges[int(match.group(1))] = float(match.group(2)) * 1e-12
    if sorted(edges) != list(range(33)):
        raise SimulationError(f"the interpolator gave edges for positions {sorted(edges)}, not 0 to 32")
    return [edges[k] for k in range(33)]


def line_lock(bands, fast, slow, delay):
    """The band that the delay-line bench presets for this delay, the one whose lock lies nearest the
    middle of its vctrl window, and the vctrl of that delay on the band's monotone cubic, as the model
    takes the curve.
    """
    from scipy.interpolate import PchipInterpolator
    from vilstrobedll import benchmath
    table = {(band, v): d for band, (vctrl, delays) in bands.items() for v, d in zip(vctrl, delays)}
    points = sorted({v for _, v in table})
    try:
        band, _, _ = benchmath.lock_band(table, points, delay, 0.5 * (fast + slow))
    except measure.MeasureError as error:
        raise SimulationError(f"no line lock for the interpolator run: {error}") from None
    vctrl, delays = bands[band]
    grid = np.linspace(vctrl[0], vctrl[-1], 2001)
    return band, float(np.interp(delay, PchipInterpolator(vctrl, delays)(grid), grid))


LINE_INPUT_DELAY = 230e-12


def line_interpolator_deck(corner, band, vctrl, output, fin_hz):
    """The interpolator bench's deck with its phase generator replaced by the corner's delay line."""
    _benches_on_path()
    import interpolator
    period = 1.0 / fin_hz
    vdd = corner.vdd
    head, generator, rest = interpolator.TEMPLATE.read_text().partition("* phase generator\n")
    _, codes, tail = rest.partition("* code lines")
    if not generator or not codes:
        raise SimulationError(f"{interpolator.TEMPLATE} has no phase generator to replace")
    band1, band0 = band_levels(band, vdd)
    phases = " ".join(f"ph{k}" for k in range(12))

    # The duty adjuster and the input stage's gate divider put about 230 ps ahead of the line, so the
    # clock starts that much earlier in its period and the output edges keep their place between the
    # code updates.
    start = 100e-12 + period - LINE_INPUT_DELAY
    line = f"""* phases from the line at its lock point
.include {ROOT / 'circuits' / 'delay_line.sp'}
vdrive vdrive 0 {vdd}
vctrl vctrl 0 {vctrl:.5f}
vband1 band1 0 {band1}
vband0 band0 0 {band0}
vclockp clockp 0 pulse(0 {vdd} {start:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
vclockn clockn 0 pulse({vdd} 0 {start:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
xdrivep clockn vss vss vdrive vdrive ckin_p sky130_fd_sc_hd__inv_2
xdriven clockp vss vss vdrive vdrive ckin_n sky130_fd_sc_hd__inv_2
xreplicabias vctrl vbp vbn vdd vss replica_bias
* duty-cycle servos in reset, on the bench's own nbias
vservopreset servopreset 0 {vdd}
xline ckin_p ckin_n {phases} ref fb vbp vbn band1 band0 nbias servopreset vdd vss delay_line
xrefload ref vss vss vdrive vdrive refload sky130_fd_sc_hd__inv_1
xfbload fb vss vss vdrive vdrive fbload sky130_fd_sc_hd__inv_1

"""
    deck = head + line + codes + tail
    deck = deck.replace(".include header.spice", f".include {corner.header}")
    deck = deck.replace(".include cells.spice", f".include {corner.netlist}")
    deck = deck.replace("$PDK_ROOT", str(STDCELLS.parents[4]))
    deck = deck.replace(".param fin_mhz=800", f".param fin_mhz={fin_hz / 1e6:g}")
    deck = deck.replace("* code sources", interpolator.code_sources(vdd, period))
    return deck.replace("* analysis", interpolator.analysis(period, output))


def line_interpolator_run(corner, folder, bands, fin_hz):
    """Output edges of positions 0 to 32 at fin_hz with the phases of the corner's own line, in seconds from
    position 0.

    The bench generator's fixed 0.7 V swing and edge rate, at 800 MHz whatever the loop's frequency, put
    positions 129 to 137 up to 2.2 ps early against the loop's own phases at 800 MHz and 6.1 ps at 600 MHz,
    which after the 60 ps step left the model's code one position above the transistors'. With the line
    at the loop's frequency they lie within 1.3 ps. bands may still be running when this starts.
    """
    _benches_on_path()
    import delay_line
    import interpolator
    bands = bands.result() if isinstance(bands, Future) else bands
    band, vctrl = line_lock(bands, *delay_line.window(corner.vdd), 0.5 / fin_hz)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "output.txt"
    run(line_interpolator_deck(corner, band, vctrl, output, fin_hz), folder, "line_interpolator")
    waves = measure.read_wrdata(output)
    times, _ = interpolator.settled_edges(measure.crossings(waves["time"], waves["v(out)"], corner.vdd / 2, "rise"),
                                          1.0 / fin_hz)
    return [time - times[0] for time in times]


# detector and output path

def output_deck(corner, period, cycles):
    vdd = corner.vdd
    return f"""output buffer against its replica
{corner.includes(stdcells=True)}
.include {BENCHES / 'loop_clocks.sp'}
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsource source 0 pulse({vdd} 0 {period / 4:.6e} 60p 60p {period / 2 - 60e-12:.6e} {period:.6e})
xdrive source mixout vdd_bench clock_driver
xreplica mixout 0 0 0 0 fb vdd 0 output_replica
xbuffer mixout ckout vdd 0 output_buffer
cload ckout 0 100f
.control
set num_threads=1
option method=trap
tran {period / 200:.4e} {cycles * period:.6e} 0 {period / 200:.4e}
set wr_singlescale
set wr_vecnames
wrdata output.txt v(mixout) v(fb) v(ckout)
.endc
.end
"""


def output_path(corner, folder, period):
    """Replica delay (mixout to fb) and the output buffer less the replica (ckout less fb)."""
    cycles = 6
    run(output_deck(corner, period, cycles), folder, "output")
    waves = measure.read_wrdata(folder / "output.txt")
    vdd = corner.vdd
    edges = {node: measure.crossings(waves["time"], waves[f"v({node})"], vdd / 2, "rise", hysteresis=0.1 * vdd)
             for node in ("mixout", "fb", "ckout")}
    start, stop = 2 * period, cycles * period
    replica = measure.phase_offsets(edges["fb"], edges["mixout"], period, start, stop)
    buffer = measure.phase_offsets(edges["ckout"], edges["mixout"], period, start, stop)
    return float(np.mean(replica)), float(np.mean(buffer) - np.mean(replica))


def detector_flip(corner, folder, period):
    _benches_on_path()
    import loop
    return loop.detector_flip(corner, folder, period)


# the whole fit

def fit(corner, fin_hz, folder=None, sweep=None, flip=None, tap_high=None):
    """LoopParameters of the corner from its own block runs, at input frequency fin_hz.

    A caller that has run the delay-line sweep or the detector runs at 800 MHz in the same bench passes
    their results (sweep as delay_line.sweep returns it, flip in seconds) so they are not run twice.
    tap_high is the taps' measured high time at fin_hz; without it the taps sit at half the period,
    where the line's duty-cycle servos hold them whatever the input's duty.
    """
    folder = Path(folder or corner.folder / "fit")
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / fin_hz
    if tap_high is None:
        tap_high = period / 2
    # imported here, once, so no two threads import them at the same time
    _benches_on_path()
    import delay_line  # noqa: F401
    import loop  # noqa: F401

    # the block runs share nothing but the window's middle, so they run side by side, each in its own folder
    with ThreadPoolExecutor(max_workers=FIT_RUNS) as pool:
        # line delay of every band against vctrl: the delay-line bench's sweep
        bands = pool.submit(line_sweep, corner, folder / "line") if sweep is None else None

        # hi, lo and quarter thresholds and the quarter flag's sense: vctrl ramped through vctrl_window
        window = pool.submit(window_thresholds, corner, folder / "window")

        # interpolator steps: the interpolator bench's positions on the corner's own line at fin_hz
        edges = pool.submit(line_interpolator_run, corner, folder / "interpolator",
                            band_table(sweep) if bands is None else bands, fin_hz)

        # detector flip point: the loop bench's detector runs; replica and output offset: output deck
        if flip is None:
            flip = pool.submit(detector_flip, corner, folder / "detector", 1e-6 / INTERPOLATOR_MHZ)
        output = pool.submit(output_path, corner, folder / "output", 1e-6 / INTERPOLATOR_MHZ)

        # pump currents, compliance and preset voltage: pump deck; capacitance on vctrl: the core at
        # 100 MHz; offset charge per cycle: PFD and pump at zero phase error
        middle = 0.5 * (window.result()["v_lo"] + window.result()["v_hi"])
        pump = pool.submit(pump_and_filter, corner, folder / "pump", middle, 0)
        charge = pool.submit(offset_charge, corner, folder / "offset", middle, period)

    bands = band_table(sweep) if bands is None else bands.result()
    window, edges, output, pump, charge = (job.result() for job in (window, edges, output, pump, charge))
    flip = flip.result() if isinstance(flip, Future) else flip
    replica, offset = output

    return LoopParameters(
        fin_hz=fin_hz, band_delay=bands, pump_up=pump["pump_up"], pump_down=pump["pump_down"],
        capacitance=pump["capacitance"], offset_charge=charge, v_lo=window["v_lo"], v_hi=window["v_hi"],
        v_quarter=window["v_quarter"], quarter_above=window["quarter_above"], v_preset=pump["v_preset"],
        v_min=pump["v_min"], v_max=pump["v_max"], interpolator_edges=edges, interpolator_hz=fin_hz,
        detector_flip=flip, path_delay=replica, output_offset=offset, noise_rms=DETECTOR_NOISE_RMS,
        leakage_current=0.0, tap_high=tap_high)
