"""Model bench: the corner's block runs, the fit, then the model closed around the RTL."""
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

from vilstrobedll import closed_loop, model

STEP = 60e-12
COLD_START_HZ = 600e6
HELD_HZ = 800e6
HELD_UPDATES = 10_000
HELD_NOISE_RMS = 1e-12
COLD_START_PERIODS = 800
STEP_SETTLE_PERIODS = 32
STEP_PERIODS = 48
SWEEP_STEPS = 29
CARRY_CASH, CARRY_COIN = 126, 0
CARRY_STEP_CYCLE = 128
CARRY_CYCLES = 320
SEED = 7


def sweep_frequencies():
    """600 MHz rising in 1% steps, with 800 MHz itself last."""
    values = [COLD_START_HZ * 1.01 ** k for k in range(SWEEP_STEPS)]
    return [f for f in values if f < HELD_HZ] + [HELD_HZ]


def place_carry(loop, band, below=127, settle_cycles=800):
    """Reference delay that puts the detector's flip midway between positions below and below + 1.

    The phases are taken with the core settled in the band, as it will be once the loop runs.
    """
    probe = model.Loop(loop.parameters)
    probe.fin_hz, probe.vctrl, probe.band, probe.armed = loop.fin_hz, loop.vctrl, band, True
    for _ in range(settle_cycles):
        probe.core_cycle(preset=False, pfd_en=True)
    phases = [probe.output_phase(*code(position)) for position in (below, below + 1)]
    step = (phases[1] - phases[0] + probe.period / 2) % probe.period - probe.period / 2
    middle = phases[0] + step / 2
    return (middle - loop.parameters.detector_flip) % probe.period


def code(position):
    """Selects and thermometer of a settled position, folded as in the decoder."""
    interval, remainder = divmod(position % model.POSITIONS, model.UNITS)
    odd_weight = remainder if interval % 2 == 0 else model.UNITS - remainder
    odd_input = interval // 2
    even_input = (odd_input + interval % 2) % 6
    return 1 << even_input, 1 << odd_input, (1 << odd_weight) - 1


# cases, each a coroutine on a ClosedLoop

async def cold_start(dut, parameters, fin_hz, seed=SEED, limit=COLD_START_PERIODS, noise_rms=None):
    """Reset, band search and acquisition to the lock flag. Returns the ClosedLoop and the lock time or None."""
    loop = model.Loop(parameters, seed)
    loop.fin_hz = fin_hz
    if noise_rms is not None:
        loop.noise_rms = noise_rms
    bench = closed_loop.ClosedLoop(dut, loop)
    await bench.start()
    record = await bench.run(limit, until=lambda r: r.lock == 1 or r.cal_fail == 1)
    locked = record is not None and record.lock == 1
    return bench, (record.time - bench.released if locked else None)


async def step_relock(dut, parameters, fin_hz=COLD_START_HZ, seed=SEED):
    """A 60 ps reference step from lock. Returns relock time (s) and code shift, or None when never locked."""
    bench, lock_time = await cold_start(dut, parameters, fin_hz, seed)
    if lock_time is None:
        return None
    await bench.run(STEP_SETTLE_PERIODS)
    step_time = bench.time
    bench.loop.reference_delay += STEP
    await bench.run(STEP_PERIODS)
    records = [(r.time, r.position, r.cash) for r in bench.trace]
    try:
        return model.relock_and_shift(records, step_time)
    except model.ModelError:
        return float("inf"), float("nan")


async def load_carry(bench, band):
    """Manual load of cash 126, coin 0 in a band with the reference on the 127 to 128 carry, then run mode."""
    await bench.write(closed_loop.MODE, closed_loop.MODE_MANUAL)
    await bench.write(closed_loop.CASH, CARRY_CASH)
    await bench.write(closed_loop.COIN_BAND, band << 4 | CARRY_COIN)
    bench.loop.reference_delay = place_carry(bench.loop, band)
    await bench.write(closed_loop.MODE, closed_loop.MODE_RUN)


async def held_cash(dut, parameters, seed=SEED):
    """Cash changes over 10,000 locked updates at 800 MHz on the carry, with detector noise."""
    bench, lock_time = await cold_start(dut, parameters, HELD_HZ, seed, noise_rms=HELD_NOISE_RMS)
    if lock_time is None:
        return None
    await load_carry(bench, bench.trace[-1].band)
    await bench.run(64)
    first = len(bench.trace)
    await bench.run(HELD_UPDATES)
    cash = np.array([r.cash for r in bench.trace[first - 1:]])
    positions = np.array([r.position for r in bench.trace[first:]])
    return int(np.count_nonzero(np.diff(cash))), int(positions.min()), int(positions.max())


async def frequency_sweep(dut, parameters, seed=SEED):
    """Cold start at each sweep frequency. Returns (fin, kept band or None, least room to a limit) rows."""
    rows = []
    p = parameters
    for fin_hz in sweep_frequencies():
        bench, lock_time = await cold_start(dut, parameters, fin_hz, seed)
        if lock_time is None:
            rows.append((fin_hz, None, None))
            continue
        await bench.run(16)
        tail = [r.vctrl for r in bench.trace[-16:]]
        room = min(min(tail) - p.v_lo, p.v_hi - max(tail))
        rows.append((fin_hz, bench.trace[-1].band, room))
    return rows


async def carry_step(dut, parameters, band, vctrl, seed=SEED):
    """The loop bench's step at the fitted input frequency without detector noise, from cash 126, coin 0 on
    the carry.

    The band and vctrl come preset, the step is applied 128 input cycles after run mode and the run
    lasts 320 cycles. Returns (time s, position, cash) records and the step time, placed at input
    cycle 129 as in the loop bench.
    """
    fin_hz = parameters.fin_hz
    loop = model.Loop(parameters, seed)
    loop.fin_hz = fin_hz
    loop.noise_rms = 0.0
    bench = closed_loop.ClosedLoop(dut, loop)
    await bench.start()
    await bench.write(closed_loop.MODE, closed_loop.MODE_MANUAL)
    loop.vctrl = vctrl
    await load_carry(bench, band)
    start = bench.time
    step_time = start + CARRY_STEP_CYCLE / fin_hz
    periods = CARRY_CYCLES // model.CYCLES_PER_UPDATE
    for k in range(periods):
        if k == CARRY_STEP_CYCLE // model.CYCLES_PER_UPDATE:
            loop.reference_delay += STEP
        await bench.period()
    # the loop bench steps its reference at input cycle 129 of its own time, so the trace is moved to match
    shift = (CARRY_STEP_CYCLE + 1) / fin_hz - (step_time - start)
    records = [(r.time - start + shift, r.position, r.cash) for r in bench.trace if r.time >= start]
    return records, step_time - start + shift


def sweep_summary(rows, parameters):
    """Frequencies that failed to lock, and the least vctrl room to either window limit in volts and
    as a share of the window, from the (fin, kept band or None, room) rows of frequency_sweep.

    With no locked frequency the room is given as zero.
    """
    if not rows:
        raise model.ModelError("the frequency sweep gave no rows")
    window = parameters.v_hi - parameters.v_lo
    failures, rooms = 0, []
    for fin_hz, band, room in rows:
        if band is None:
            failures += 1
            continue
        if room is None or not np.isfinite(room):
            raise model.ModelError(f"no vctrl room at {fin_hz / 1e6:.1f} MHz")
        rooms.append(float(room))
    least = min(rooms) if rooms else 0.0
    return failures, least, least / window


# bench driver

def cocotb_module_folder():
    return Path(__file__).resolve().parents[1] / "benches" / "cocotb"


def run_cases(parameters, folder, cases):
    """Runs the named cases of the model bench's cocotb module and returns their results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "parameters.json"
    parameter_file.write_text(parameters.to_json())
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    closed_loop.run_cocotb("test_model_bench", folder / "sim", test_dir=cocotb_module_folder(),
                           testcase=list(cases),
                           extra_env={"MODEL_PARAMETERS": str(parameter_file), "MODEL_RESULTS": str(results)})
    if not results.is_file():
        raise closed_loop.ClosedLoopError(f"the model cases wrote no results to {results}")
    values = json.loads(results.read_text())
    missing = [case for case in cases if case not in values]
    if missing:
        raise closed_loop.ClosedLoopError(f"no result from {', '.join(missing)}")
    return values


def carry_step_trace(parameters, folder, band, vctrl):
    """Model position trace of the loop bench's 60 ps step at 800 MHz, for model_error_pct.

    Returns the (time s, position, cash) records from run mode on and the step time in seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "carry.json").write_text(json.dumps({"band": band, "vctrl": vctrl}))
    values = run_cases(parameters, folder, ["carry_step"])
    records, step_time = values["carry_step"]
    return [tuple(r) for r in records], step_time


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60


def print_parameters(parameters):
    p = parameters
    for band, (vctrl, delay) in sorted(p.band_delay.items()):
        print(f"band {band}: line delay {' '.join(f'{d * 1e12:.0f}' for d in delay)} ps "
              f"at {' '.join(f'{v:.3g}' for v in vctrl)} V", file=sys.stderr)
    print(f"pump_up_ua = {p.pump_up * 1e6:.2f}")
    print(f"pump_down_ua = {p.pump_down * 1e6:.2f}")
    print(f"vctrl_pf = {p.capacitance * 1e12:.4f}")
    print(f"offset_charge_fc = {p.offset_charge * 1e15:.4f}")
    print(f"window_lo_v = {p.v_lo:.4f}")
    print(f"window_quarter_v = {p.v_quarter:.4f}")
    print(f"window_hi_v = {p.v_hi:.4f}")
    print(f"window_quarter_above = {int(p.quarter_above)}")
    if not p.quarter_above:
        print("the quarter flag is set towards fast, while the band search reads it as room towards slow",
              file=sys.stderr)
    print(f"preset_v = {p.v_preset:.4f}")
    print(f"compliance_low_v = {p.v_min:.4f}")
    print(f"compliance_high_v = {p.v_max:.4f}")
    steps = np.diff(p.interpolator_edges)
    print(f"interpolator_step_ps = {np.mean(steps) * 1e12:.4f}")
    print(f"interpolator_step_min_ps = {steps.min() * 1e12:.4f}")
    print(f"interpolator_step_max_ps = {steps.max() * 1e12:.4f}")
    print(f"detector_flip_ps = {p.detector_flip * 1e12:.4f}")
    print(f"replica_delay_ps = {p.path_delay * 1e12:.4f}")
    print(f"output_offset_ps = {p.output_offset * 1e12:.4f}")
    print(f"detector_noise_ps = {p.noise_rms * 1e12:.4f}")
    print(f"taps high for {p.high_time() * 1e12:.1f} ps of the {1e12 / p.fin_hz:.1f} ps period", file=sys.stderr)


def core_gain(parameters, fin_hz):
    """beta and core bandwidth in the band whose lock point lies nearest the middle of the window.

    None when no band settles inside the pump's compliance range.
    """
    middle = 0.5 * (parameters.v_lo + parameters.v_hi)
    candidates = [(abs(v - middle), band) for band in range(4)
                  if (v := parameters.lock_vctrl(band, fin_hz)) is not None]
    if not candidates:
        return None
    band = min(candidates)[1]
    beta = parameters.beta(band, fin_hz)
    return band, beta, beta * fin_hz / (2 * np.pi)


def main():
    from vilstrobedll import fit
    from vilstrobedll.spice import bench_corner

    began = time.time()
    corner = bench_corner("model")
    try:
        parameters = fit.fit(corner, COLD_START_HZ)
    except Exception as error:
        print(f"model bench: the fit failed: {error}", file=sys.stderr)
        sys.exit(1)
    fit_minutes = cpu_minutes()
    print_parameters(parameters)
    for fin_hz in (COLD_START_HZ, HELD_HZ):
        gain = core_gain(parameters, fin_hz)
        if gain is None:
            print(f"no band settles inside the pump's compliance at {fin_hz / 1e6:.0f} MHz, so beta is not given",
                  file=sys.stderr)
            continue
        band, beta, bandwidth = gain
        suffix = "" if fin_hz == HELD_HZ else "_600"
        print(f"beta{suffix} = {beta:.4f}")
        print(f"core_bandwidth_mhz{suffix} = {bandwidth / 1e6:.3f}")
        print(f"core gain at {fin_hz / 1e6:.0f} MHz in band {band}", file=sys.stderr)
    sys.stdout.flush()

    try:
        values = run_cases(parameters, corner.folder / "cocotb", ["cold_start", "step_relock", "held_cash", "sweep"])
    except (closed_loop.ClosedLoopError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

    lock_time = values["cold_start"]
    if lock_time is None:
        limit = COLD_START_PERIODS * model.CYCLES_PER_UPDATE / COLD_START_HZ
        print(f"model bench: no lock flag within {limit * 1e6:.2f} us at 600 MHz", file=sys.stderr)
        lock_time = limit
    print(f"lock_time_us = {lock_time * 1e6:.4f}")

    relock = values["step_relock"]
    if relock is None:
        print("model bench: the step case never locked, so relock is given as the run's length", file=sys.stderr)
        relock = (STEP_PERIODS * model.CYCLES_PER_UPDATE / COLD_START_HZ, float("nan"))
    elif not np.isfinite(relock[0]):
        print("model bench: the code did not settle after the step", file=sys.stderr)
        relock = (STEP_PERIODS * model.CYCLES_PER_UPDATE / COLD_START_HZ, relock[1])
    print(f"relock_ns = {relock[0] * 1e9:.4f}")
    if np.isfinite(relock[1]):
        print(f"step_code_shift_steps = {relock[1]:.3f}")

    held = values["held_cash"]
    if held is None:
        print(f"model bench: no lock at 800 MHz, so the held cash is given as {HELD_UPDATES} changes",
              file=sys.stderr)
        print(f"held_cash_changes = {HELD_UPDATES}")
    else:
        print(f"held_cash_changes = {held[0]}")
        print(f"held positions {held[1]} to {held[2]} over {HELD_UPDATES} updates, "
              f"noise {HELD_NOISE_RMS * 1e12:g} ps rms, seed {SEED}", file=sys.stderr)

    window = parameters.v_hi - parameters.v_lo
    for fin_hz, band, room in values["sweep"]:
        if band is None:
            print(f"sweep {fin_hz / 1e6:.1f} MHz: no lock", file=sys.stderr)
        else:
            print(f"sweep {fin_hz / 1e6:.1f} MHz: band {band}, room {room * 1e3:.0f} mV, "
                  f"{room / window:.3f} of the window", file=sys.stderr)
    failures, room, share = sweep_summary(values["sweep"], parameters)
    print(f"sweep_lock_failures = {failures}")
    print(f"sweep_room_v = {room:.4f}")
    print(f"sweep_room_share = {share:.4f}")
    print(f"fit_cpu_minutes = {fit_minutes:.3f}")
    print(f"model_cpu_minutes = {cpu_minutes():.3f}")
    print(f"model bench took {time.time() - began:.0f} s", file=sys.stderr)
