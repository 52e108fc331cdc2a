import dataclasses
import json
import os

import cocotb

from vilstrobedll import closed_loop, model
from vilstrobedll.closed_loop import CASH, COIN_BAND, MODE, MODE_MANUAL, MODE_RUN, MODE_STANDBY

SEED = 11
PRESET, SETTLE, CORE_LOCK, FAST_STEP, SINGLE_STEP, LOCKED, FAILED, STANDBY, MANUAL = range(1, 10)
LOCK_BUDGET = 3e-6
HELD_PERIODS = 64
CARRY_CASH = 126
RESET_RELEASE = 3


@dataclasses.dataclass
class Sample:
    """dll_ctrl just before a clk_ctrl edge, after a control period."""

    state: int
    band: int
    cash: int
    coin: int
    position: int
    lock: int
    settled: int
    loss_of_lock: int
    cal_fail: int
    vctrl: float
    late: int


class Case:
    """One closed-loop case: a ClosedLoop, the samples it took and the problems found."""

    latest = None

    def __init__(self, dut, parameters, fin_hz, seed=SEED):
        self.dut = dut
        self.parameters = parameters
        self.loop = model.Loop(parameters, seed)
        self.loop.fin_hz = fin_hz
        self.bench = closed_loop.ClosedLoop(dut, self.loop)
        self.samples = []
        self.problems = []
        self.figures = {}
        Case.latest = self

    def check(self, condition, message):
        if not condition:
            self.problems.append(message)
        return condition

    def sample(self):
        dut = self.dut
        value = self.bench._value
        coin = value(dut.coin)
        record = Sample(state=value(dut.state), band=value(dut.band), cash=value(dut.cash),
                        coin=bin(coin).count("1"), position=value(dut.position), lock=value(dut.lock),
                        settled=value(dut.settled), loss_of_lock=value(dut.loss_of_lock),
                        cal_fail=value(dut.cal_fail), vctrl=float(self.loop.vctrl),
                        late=int(self.bench._inputs[0]))
        self.samples.append(record)
        return record

    async def start(self):
        await self.bench.start()
        self.start_time = self.bench.time

    async def run(self, periods, until=None):
        for _ in range(periods):
            await self.bench.period()
            record = self.sample()
            if until is not None and until(record):
                return record
        return None

    async def write(self, address, value):
        await self.bench.write(address, value)
        return self.sample()

    @property
    def step(self):
        return 1.0 / (self.loop.fin_hz * model.POSITIONS)

    def phase_error(self):
        """Output phase less the detector's flip point, in seconds, folded into half a period."""
        dut = self.dut
        value = self.bench._value
        phase = self.loop.output_phase(value(dut.sel_even), value(dut.sel_odd), value(dut.therm))
        target = self.loop.reference_delay + self.parameters.detector_flip
        period = self.loop.period
        return (phase - target + period / 2) % period - period / 2

    async def hold_lock(self, periods=HELD_PERIODS, cash_changes=None):
        """Run on in lock and check the flag, the dither and the phase.

        Cash changes are checked only where the case has placed the lock point inside the coin, since
        a lock point next to a coin boundary carries now and then under detector noise.
        """
        first = len(self.samples)
        await self.run(periods)
        held = self.samples[first:]
        positions = [r.position for r in held]
        span = (max(positions) - min(positions)) % model.POSITIONS
        changes = sum(1 for a, b in zip(held, held[1:]) if a.cash != b.cash)
        self.check(all(r.state == LOCKED and r.lock for r in held), "lock not held")
        self.check(span <= 3, f"position range {span} steps in lock")
        if cash_changes is not None:
            self.check(changes <= cash_changes, f"{changes} cash changes in lock")
        error = self.phase_error()
        self.check(abs(error) <= 2 * self.step, f"phase error {error * 1e12:.1f} ps in lock")
        half = 0.5 * self.loop.period
        self.check(abs(self.loop.line_delay() - half) <= 0.02 * half,
                   f"line {self.loop.line_delay() * 1e12:.0f} ps against T/2 {half * 1e12:.0f} ps")
        self.figures.update(position_range=span, held_cash_changes=changes, phase_error_ps=round(error * 1e12, 2))

    def check_updates(self):
        """Every update acts on the code in place: one step (eight in fast steps) the way late says,
        and the cash moves only on a carry from a full coin or a borrow from an empty one."""
        wrong = []
        for before, after in zip(self.samples, self.samples[1:]):
            if before.state not in (FAST_STEP, SINGLE_STEP, LOCKED):
                continue
            size = 8 if before.state == FAST_STEP else 1
            moved = (after.position - before.position) % model.POSITIONS
            expected = (-size if before.late else size) % model.POSITIONS
            if before.state == FAST_STEP:
                legal = after.coin == before.coin
            elif before.late:
                legal = (after.cash != before.cash) == (before.coin == 0)
            else:
                legal = (after.cash != before.cash) == (before.coin == 3)
            if moved != expected or not legal:
                wrong.append(f"{before.position} ({before.cash}+{before.coin}) to {after.position} "
                             f"({after.cash}+{after.coin}) with late {before.late} in state {before.state}")
        if wrong:
            self.problems.append(f"{len(wrong)} updates off the counting rule, first {wrong[0]}")
        self.figures["updates_checked"] = sum(1 for r in self.samples[:-1]
                                              if r.state in (FAST_STEP, SINGLE_STEP, LOCKED))

    def bands_tried(self, since=0):
        """Band of every trial entered after sample index since."""
        tried = []
        previous = self.samples[since - 1].state if since > 0 else None
        for record in self.samples[since:]:
            if record.state == PRESET and previous != PRESET:
                tried.append(record.band)
            previous = record.state
        return tried


def window_reading(parameters, band, fin_hz):
    """hi, lo, quarter or in for a band trial that settles, from the line curves alone."""
    p = parameters
    half = 0.5 / fin_hz
    if half < p.delay(p.v_lo, band):
        return "lo"
    if half > p.delay(p.v_hi, band):
        return "hi"
    return "quarter" if half > p.delay(p.v_quarter, band) else "in"


def expected_search(parameters, fin_hz):
    """Bands tried and the band kept (None for failed) by the band-trial table."""
    tried, band, moved_for_room = [], 0, False
    while True:
        tried.append(band)
        reading = window_reading(parameters, band, fin_hz)
        if reading == "lo":
            if moved_for_room:
                tried.append(band - 1)
                return tried, (band - 1 if window_reading(parameters, band - 1, fin_hz) in ("in", "quarter") else None)
            return tried, None
        if reading == "hi":
            if band == 3:
                return tried, None
            band, moved_for_room = band + 1, False
        elif reading == "quarter" and band < 3:
            band, moved_for_room = band + 1, True
        else:
            return tried, band


def scaled_bands(parameters, factors):
    """Parameters whose four bands are band 0's delay curve scaled by the given factors."""
    bands = {band: (vctrl, [d * factors[band] for d in parameters.band_delay[0][1]])
             for band, (vctrl, _) in parameters.band_delay.items()}
    values = {field.name: getattr(parameters, field.name) for field in dataclasses.fields(parameters)}
    values["band_delay"] = {band: (list(v), list(d)) for band, (v, d) in bands.items()}
    return model.LoopParameters(**values)


def code(position):
    """Selects and thermometer of a settled position, as the decoder folds them."""
    interval, remainder = divmod(position % model.POSITIONS, model.UNITS)
    if interval % 2 == 0:
        even, odd, weight = interval, interval + 1, remainder
    else:
        odd, even, weight = interval, (interval + 1) % model.PHASES, model.UNITS - remainder
    return 1 << (even // 2), 1 << ((odd - 1) // 2), (1 << weight) - 1


def flip_between(loop, band, vctrl, below):
    """Reference delay that puts the decision's flip midway between positions below and below + 1."""
    probe = model.Loop(loop.parameters)
    probe.fin_hz, probe.vctrl, probe.band = loop.fin_hz, vctrl, band
    first, second = (probe.output_phase(*code(p)) for p in (below, below + 1))
    middle = first + ((second - first + probe.period / 2) % probe.period - probe.period / 2) / 2
    return (middle - loop.parameters.detector_flip) % probe.period


def report(name, case, problem=None):
    problems = list(case.problems) if case else ["no case ran"]
    if problem:
        problems.append(problem)
    figures = case.figures if case else {}
    line = {"case": name, "passed": not problems, "problems": problems, "figures": figures}
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(line) + "\n")


def logic_case(function):
    """A cocotb test that records the case's verdict; the test itself fails only when the bench breaks.

    An unknown logic output or a code the model cannot mix is a failure of the case, not of the bench.
    """
    async def test(dut):
        Case.latest = None
        problem = None
        try:
            await function(dut)
        except (closed_loop.ClosedLoopError, model.ModelError) as error:
            problem = f"{type(error).__name__}: {error}"
        if Case.latest is not None:
            Case.latest.check_updates()
        report(function.__name__, Case.latest, problem)

    test.__name__ = test.__qualname__ = function.__name__
    return cocotb.test()(test)


# cases

async def acquire(case, limit=600):
    """Reset and run to the lock flag or to failed."""
    await case.start()
    record = await case.run(limit, until=lambda r: r.lock or r.cal_fail)
    locked = case.check(record is not None and record.lock == 1 and record.cal_fail == 0,
                        f"no lock within {limit} control periods, state {case.samples[-1].state}")
    if locked:
        case.figures["lock_time_us"] = round((case.bench.time - case.start_time) * 1e6, 3)
    return locked


async def cold_start(dut, fin_hz, parameters=None):
    parameters = parameters or model.nominal_parameters(fin_hz)
    case = Case(dut, parameters, fin_hz)
    tried, kept = expected_search(parameters, fin_hz)
    case.check(kept is not None, f"no band keeps {fin_hz / 1e6:.0f} MHz in the bench's parameters")
    if await acquire(case):
        case.check(case.figures["lock_time_us"] <= LOCK_BUDGET * 1e6,
                   f"lock after {case.figures['lock_time_us']} us")
        case.check(case.bands_tried() == tried, f"bands tried {case.bands_tried()}, expected {tried}")
        case.check(case.samples[-1].band == kept, f"band {case.samples[-1].band} kept, expected {kept}")
        await case.hold_lock()
    case.figures["bands_tried"] = case.bands_tried()
    return case


@logic_case
async def cold_start_600(dut):
    await cold_start(dut, 600e6)


@logic_case
async def cold_start_700(dut):
    await cold_start(dut, 700e6)


@logic_case
async def cold_start_800(dut):
    await cold_start(dut, 800e6)


async def out_of_band(dut, fin_hz, tried):
    parameters = model.nominal_parameters(fin_hz)
    case = Case(dut, parameters, fin_hz)
    case.check(expected_search(parameters, fin_hz) == (tried, None), "the input is not out of band")
    await case.start()
    record = await case.run(400, until=lambda r: r.cal_fail or r.lock)
    if case.check(record is not None and record.cal_fail and record.state == FAILED and not record.lock,
                  "no failed state with cal_fail"):
        await case.run(24)
        held = case.samples[-25:]
        case.check(all(r.state == FAILED and r.cal_fail and (r.position, r.band) == (record.position, record.band)
                       for r in held), "failed did not hold its codes")
    case.check(case.bands_tried() == tried, f"bands tried {case.bands_tried()}, expected {tried}")
    case.figures.update(fin_mhz=round(fin_hz / 1e6, 1), bands_tried=case.bands_tried(),
                        cal_fail=int(bool(record and record.cal_fail and record.state == FAILED)))


@logic_case
async def faster_than_band_0(dut):
    parameters = model.nominal_parameters()
    top = 0.5 / parameters.delay(parameters.v_lo, 0)
    await out_of_band(dut, 1.15 * top, [0])


@logic_case
async def slower_than_band_3(dut):
    parameters = model.nominal_parameters()
    bottom = 0.5 / parameters.delay(parameters.v_hi, 3)
    await out_of_band(dut, 0.85 * bottom, [0, 1, 2, 3])


@logic_case
async def rejects_bands_600(dut):
    # bands 20% faster than nominal, so 600 MHz finds band 0 too fast and band 1 short of slow room
    parameters = scaled_bands(model.nominal_parameters(600e6), [0.8, 0.8 * 1.3, 0.8 * 1.3 ** 2, 0.8 * 1.3 ** 3])
    case = await cold_start(dut, 600e6, parameters)
    case.check(len(case.bands_tried()) >= 3, f"bands tried {case.bands_tried()}, expected two rejected")


@logic_case
async def return_at_minimum_overlap(dut):
    # adjacent bands overlap by 10% of a band's delay span over the window; the input sits in the
    # slow quarter of band 0 and below the fastest delay of band 1
    nominal = model.nominal_parameters()
    low, high = nominal.delay(nominal.v_lo, 0), nominal.delay(nominal.v_hi, 0)
    ratio = (high - 0.1 * (high - low)) / low
    parameters = scaled_bands(nominal, [1.0, ratio, ratio ** 2, ratio ** 3])
    half = 0.5 * (parameters.delay(parameters.v_quarter, 0) + parameters.delay(parameters.v_lo, 1))
    fin_hz = 0.5 / half
    case = await cold_start(dut, fin_hz, parameters)
    case.check(case.bands_tried() == [0, 1, 0], f"bands tried {case.bands_tried()}, expected 0, 1, 0")
    case.figures["fin_mhz"] = round(fin_hz / 1e6, 1)


async def standby_exit(dut, vctrl_left, parameters=None):
    fin_hz = 800e6
    case = await cold_start(dut, fin_hz, parameters)
    if case.problems:
        return
    kept = await case.write(MODE, MODE_STANDBY)
    case.check(kept.state == STANDBY, "no standby on the mode write")
    await case.run(8)
    case.check(all(r.state == STANDBY and (r.position, r.band) == (kept.position, kept.band)
                   for r in case.samples[-8:]), "standby did not hold band and code")
    case.check(not case.bench._value(case.dut.pfd_en), "pfd_en set in standby")
    case.loop.vctrl = vctrl_left
    await case.run(8)
    exit_index = len(case.samples)
    await case.write(MODE, MODE_RUN)
    record = await case.run(200, until=lambda r: r.lock)
    if not case.check(record is not None, "no lock after standby"):
        return
    after = case.samples[exit_index:]
    resumed = next(i for i, r in enumerate(after) if r.state == SINGLE_STEP)
    case.check(case.bands_tried(exit_index) == [kept.band], f"trials {case.bands_tried(exit_index)} after standby")
    case.check(all(r.position == kept.position for r in after[:resumed + 1]), "code moved before single steps")
    case.check(all(r.state != FAST_STEP for r in after), "fast steps after standby")
    case.check(after[0].state == PRESET, "no preset at the exit")
    await case.hold_lock()
    case.figures.update(vctrl_left=round(vctrl_left, 3), exit_periods=len(after))


@logic_case
async def standby_exit_fast_rail(dut):
    await standby_exit(dut, model.nominal_parameters().v_min)


@logic_case
async def standby_exit_slow_rail(dut):
    await standby_exit(dut, model.nominal_parameters().v_max)


@logic_case
async def standby_exit_longest_line(dut):
    await standby_exit(dut, model.nominal_parameters().v_hi - 1e-3)


@logic_case
async def standby_exit_harmonic(dut):
    # band 0 stretched so that its line passes T inside the window and reaches 3T/2 near the slow
    # limit, where a PFD re-armed without a preset would hold a false lock that hi and lo never see
    nominal = model.nominal_parameters(800e6)
    vctrl, delays = nominal.band_delay[0]
    values = {field.name: getattr(nominal, field.name) for field in dataclasses.fields(nominal)}
    values["band_delay"] = {band: (list(v), list(d)) for band, (v, d) in nominal.band_delay.items()}
    values["band_delay"][0] = (list(vctrl), list(delays[:3]) + [560e-12, 700e-12, 1400e-12, 2000e-12])
    parameters = model.LoopParameters(**values)
    await standby_exit(dut, parameters.v_hi - 1e-3, parameters)
    Case.latest.figures["line_left_ps"] = round(parameters.delay(parameters.v_hi - 1e-3, 0) * 1e12)


@logic_case
async def loss_on_vctrl(dut):
    # the input slows from 800 to 565 MHz in lock, past the slow limit of band 0
    case = await cold_start(dut, 800e6)
    if case.problems:
        return
    kept = case.samples[-1]
    slow_hz = 565e6
    tried, band = expected_search(case.parameters, slow_hz)
    case.loop.fin_hz = slow_hz
    first = len(case.samples)
    record = await case.run(400, until=lambda r: r.state == LOCKED and r.lock and r.loss_of_lock)
    if not case.check(record is not None, "no relock after the vctrl excursion"):
        return
    after = case.samples[first:]
    lost = next(i for i, r in enumerate(after) if r.state == PRESET)
    resumed = next(i for i, r in enumerate(after) if r.state == SINGLE_STEP)
    case.check(case.bands_tried(first) == tried[tried.index(kept.band):],
               f"trials {case.bands_tried(first)} after the excursion, expected from band {kept.band}")
    case.check(record.band == band, f"band {record.band} kept, expected {band}")
    case.check(len({r.position for r in after[lost:resumed + 1]}) == 1, "code moved during the band search")
    case.check(all(r.state != FAST_STEP for r in after), "fast steps after the vctrl excursion")
    await case.hold_lock()
    case.check(case.samples[-1].loss_of_lock == 1, "loss of lock not sticky")
    case.figures["periods_to_relock"] = len(after)


@logic_case
async def loss_on_position(dut):
    case = await cold_start(dut, 800e6)
    if case.problems:
        return
    shift = 40
    case.loop.reference_delay += shift * case.step
    first = len(case.samples)
    record = await case.run(200, until=lambda r: r.state == LOCKED and r.lock and r.loss_of_lock)
    if not case.check(record is not None, "no relock after the position excursion"):
        return
    after = case.samples[first:]
    case.check(any(r.state == FAST_STEP for r in after), "no fast steps after the position excursion")
    case.check(case.bands_tried(first) == [], "band search after a position excursion")
    await case.hold_lock()
    case.figures["periods_to_relock"] = len(after)


@logic_case
async def manual_load(dut):
    fin_hz = 800e6
    parameters = model.nominal_parameters(fin_hz)
    case = Case(dut, parameters, fin_hz)
    _, band = expected_search(parameters, fin_hz)
    await case.start()
    await case.run(RESET_RELEASE)
    await case.write(MODE, MODE_MANUAL)
    await case.write(CASH, 150)
    await case.write(COIN_BAND, band << 4 | 2)
    case.loop.vctrl = parameters.lock_vctrl(band, fin_hz)
    await case.run(12)
    case.check(all(r.state == MANUAL and r.position == 152 and r.band == band for r in case.samples[-12:]),
               "manual mode did not hold the loaded code")
    first = len(case.samples)
    await case.write(MODE, MODE_RUN)
    await case.run(1)
    record = case.samples[-1]
    case.check(record.state == SINGLE_STEP and record.position in (151, 153),
               f"first update after the run write at {record.position}, state {record.state}")
    record = await case.run(300, until=lambda r: r.lock)
    if not case.check(record is not None, "no lock from the loaded code"):
        return
    after = case.samples[first:]
    case.check(all(r.state in (SINGLE_STEP, LOCKED) and r.band == band for r in after),
               "the loaded code did not go straight to single steps")
    await case.hold_lock()


async def carry_hold(dut, offset):
    fin_hz = 800e6
    parameters = model.nominal_parameters(fin_hz)
    case = Case(dut, parameters, fin_hz)
    _, band = expected_search(parameters, fin_hz)
    vctrl = parameters.lock_vctrl(band, fin_hz)
    await case.start()
    await case.run(RESET_RELEASE)
    await case.write(MODE, MODE_MANUAL)
    await case.write(CASH, CARRY_CASH)
    await case.write(COIN_BAND, band << 4)
    case.loop.vctrl = vctrl
    case.loop.reference_delay = flip_between(case.loop, band, vctrl, 127 + offset)
    await case.run(4)
    first = len(case.samples)
    await case.write(MODE, MODE_RUN)
    await case.run(24)
    locked_at = next((i for i, r in enumerate(case.samples[first:]) if r.lock), None)
    case.check(locked_at is not None and locked_at <= 20, f"lock at update {locked_at}")
    await case.hold_lock(cash_changes=0)
    after = case.samples[first:]
    changes = sum(1 for a, b in zip(after, after[1:]) if a.cash != b.cash)
    positions = {r.position for r in after}
    case.check(changes == 0, f"{changes} cash changes from the load at cash {CARRY_CASH}")
    dither = {r.position for r in after[-16:]}
    case.check(positions <= set(range(CARRY_CASH, CARRY_CASH + 4)), f"positions {sorted(positions)}")
    case.check(dither <= {127 + offset, 128 + offset}, f"dither over {sorted(dither)}")
    case.figures.update(cash_changes=changes, positions=sorted(positions))


@logic_case
async def carry_lock_point(dut):
    await carry_hold(dut, 0)


@logic_case
async def carry_lock_point_one_step_up(dut):
    await carry_hold(dut, 1)


@logic_case
async def carry_lock_point_one_step_down(dut):
    await carry_hold(dut, -1)
