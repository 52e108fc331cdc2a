"""The RTL of dll_ctrl under cocotb and Icarus, closed around the model's analog side."""
import dataclasses
import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL_SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))

MODE, TRIM, CASH, COIN_BAND, STATUS, POSITION = range(6)
MODE_RUN, MODE_STANDBY, MODE_MANUAL = 0, 1, 2
RESTART = 0x4


class ClosedLoopError(RuntimeError):
    pass


@dataclasses.dataclass
class Record:
    """State after one clk_ctrl edge. time is the model's time in seconds since the first edge."""

    time: float
    cash: int
    coin: int
    position: int
    band: int
    state: int
    lock: int
    settled: int
    cal_fail: int
    loss_of_lock: int
    late: int
    vctrl: float


def _ones(value):
    return bin(value).count("1")


class ClosedLoop:
    """dll_ctrl (the cocotb dut) closed around a model.Loop, one control period per call.

    Each control period drives clk_ctrl high, clk_therm one input cycle later, hands the logic's
    outputs to the Loop, and applies the Loop's late, hi, lo and quarter about six input cycles in, so
    they are steady at the next clk_ctrl edge. Register writes go out on the next edge. The trace holds
    a Record for every edge, taken half an input cycle after it.
    """

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.trace = []
        self.time = 0.0
        self.released = None
        self._write = None
        self._inputs = (0, 0, 0, 0)

    @property
    def cycle_ps(self):
        return max(4, int(round(1e12 / self.loop.fin_hz)))

    async def _wait(self, ps):
        from cocotb.triggers import Timer
        await Timer(ps, unit="ps")

    def _apply_inputs(self):
        dut = self.dut
        late, hi, lo, quarter = self._inputs
        dut.late.value = int(late)
        dut.vc_hi.value = int(hi)
        dut.vc_lo.value = int(lo)
        dut.vc_quarter.value = int(quarter)
        if self._write is not None:
            address, value = self._write
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_we.value = 1
        else:
            dut.reg_we.value = 0
            dut.reg_addr.value = STATUS

    async def start(self, reset_periods=2, sync_periods=3):
        """Clocks low, reset asserted for reset_periods control periods, then released.

        Returns after sync_periods more periods, once the logic's reset synchronizer has let go, so a
        register write can follow at once. released keeps the time of the release.
        """
        dut = self.dut
        dut.clk_ctrl.value = 0
        dut.clk_therm.value = 0
        dut.rst_n.value = 0
        dut.reg_wdata.value = 0
        self._apply_inputs()
        await self._wait(self.cycle_ps)
        for _ in range(reset_periods):
            await self.period()
        dut.rst_n.value = 1
        self.released = self.time
        for _ in range(sync_periods):
            await self.period()

    async def write(self, address, value):
        """A register write on the next clk_ctrl edge, the loop running meanwhile."""
        self._write = (address, value & 0xFF)
        self._apply_inputs()
        await self._wait(1)
        await self.period()

    async def read(self, address):
        """A register read; reg_rdata follows reg_addr at once."""
        if self._write is not None:
            raise ClosedLoopError("read during a pending write")
        self.dut.reg_addr.value = address
        await self._wait(1)
        value = self._value(self.dut.reg_rdata)
        self.dut.reg_addr.value = STATUS
        await self._wait(1)
        return value

    def _value(self, signal):
        value = signal.value
        if not value.is_resolvable:
            raise ClosedLoopError(f"{signal._name} is {value} at {self.time * 1e9:.2f} ns")
        return int(value)

    async def period(self):
        """One control period: an edge, the record, the model's 8 input cycles, the next inputs."""
        dut = self.dut
        cycle = self.cycle_ps
        dut.clk_ctrl.value = 1
        await self._wait(cycle // 2)
        if self._write is not None:
            self._write = None
            self._apply_inputs()
            await self._wait(1)
        self._record()
        await self._wait(cycle - cycle // 2)
        dut.clk_therm.value = 1
        await self._wait(cycle // 2)

        outputs = (self._value(dut.band), self._value(dut.preset), self._value(dut.pfd_en),
                   self._value(dut.sel_even), self._value(dut.sel_odd), self._value(dut.therm))
        self._inputs = self.loop.control_period(*outputs)

        await self._wait(cycle - cycle // 2)
        await self._wait(2 * cycle)
        dut.clk_ctrl.value = 0
        dut.clk_therm.value = 0
        await self._wait(2 * cycle)
        self._apply_inputs()
        await self._wait(2 * cycle)
        self.time += 8.0 / self.loop.fin_hz

    def _record(self):
        dut = self.dut
        if not self._value(dut.rst_n):
            return
        status = self._value(dut.reg_rdata) if self._value(dut.reg_addr) == STATUS else 0
        coin = _ones(self._value(dut.coin))
        self.trace.append(Record(
            time=self.time, cash=self._value(dut.cash), coin=coin, position=self._value(dut.position),
            band=self._value(dut.band), state=status >> 4 & 0xF, lock=self._value(dut.lock),
            settled=self._value(dut.settled), cal_fail=status >> 2 & 1, loss_of_lock=status >> 1 & 1,
            late=int(self._inputs[0]), vctrl=float(self.loop.vctrl)))

    async def run(self, periods, until=None):
        """Run up to periods control periods, or until until(record) is true for a new record."""
        for _ in range(periods):
            await self.period()
            if until is not None and self.trace and until(self.trace[-1]):
                return self.trace[-1]
        return None

    def measure_trace(self, since=0.0):
        """The trace from since on as the structured array of measure.read_trace (time in ps)."""
        from vilstrobedll import measure
        rows = [(int(round(r.time * 1e12)), r.cash, r.coin, r.position, r.late, r.lock, r.settled)
                for r in self.trace if r.time >= since]
        return np.array(rows, dtype=measure.TRACE_DTYPE)


def run_cocotb(test_module, build_dir, *, test_dir, extra_env=None, testcase=None, toplevel="dll_ctrl",
               sources=None):
    """Build the RTL with Icarus and run a cocotb test module on it, raising on any failure.

    test_dir holds the module; extra_env reaches the test's process. Returns the results file.
    """
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = build_dir / "build.log"
    try:
        runner.build(sources=sources or RTL_SOURCES, hdl_toplevel=toplevel, build_dir=build_dir,
                     timescale=("1ps", "1ps"), always=True, log_file=log)
    except (Exception, SystemExit) as error:
        raise ClosedLoopError(f"Icarus build of {toplevel} failed ({error}); see {log}") from None
    environment = {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), str(Path(test_dir).resolve()),
                                                               os.environ.get("PYTHONPATH", "")]))}
    environment.update(extra_env or {})
    results = build_dir / f"{test_module}.results.xml"
    if results.exists():
        results.unlink()
    log = build_dir / f"{test_module}.log"
    try:
        results = runner.test(test_module=test_module, hdl_toplevel=toplevel, test_dir=Path(test_dir).resolve(),
                              build_dir=build_dir, extra_env=environment, testcase=testcase,
                              results_xml=str(results), seed=1, log_file=log)
    except (Exception, SystemExit) as error:
        raise ClosedLoopError(f"cocotb run of {test_module} failed ({error}); see {log}") from None
    if not Path(results).is_file():
        raise ClosedLoopError(f"cocotb wrote no results for {test_module}; see {log}")
    total, failed = get_results(Path(results))
    if total == 0 or failed:
        raise ClosedLoopError(f"{failed} of {total} cocotb tests failed in {test_module}; see {log}")
    return Path(results)
