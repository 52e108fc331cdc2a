import cocotb
import numpy as np

from vilstrobedll import closed_loop, model, modelbench


@cocotb.test()
async def one_step_dither(dut):
    bench, lock_time = await modelbench.cold_start(dut, model.nominal_parameters(800e6), 800e6, noise_rms=0.0)
    assert lock_time is not None and lock_time < 3e-6, f"lock time {lock_time}"
    await bench.run(64)
    tail = bench.trace[-64:]
    positions = np.array([r.position for r in tail])
    assert np.ptp(positions) == 1, f"positions {sorted(set(positions.tolist()))}"
    assert len({r.cash for r in tail}) == 1
    assert all(r.lock for r in tail)
    assert bench.measure_trace()["time_ps"][-1] == round(tail[-1].time * 1e12)


@cocotb.test()
async def manual_load_resumes_from_the_loaded_code(dut):
    loop = model.Loop(model.nominal_parameters(800e6), 1)
    bench = closed_loop.ClosedLoop(dut, loop)
    await bench.start()
    await bench.write(closed_loop.MODE, closed_loop.MODE_MANUAL)
    await bench.write(closed_loop.CASH, 126)
    await bench.write(closed_loop.COIN_BAND, 1 << 4 | 2)
    assert await bench.read(closed_loop.POSITION) == 128
    assert await bench.read(closed_loop.COIN_BAND) == 1 << 4 | 2
    await bench.write(closed_loop.MODE, closed_loop.MODE_RUN)
    first = bench.trace[-1]
    assert first.band == 1 and first.position == 128


@cocotb.test()
async def fails_on_purpose(dut):
    await closed_loop.ClosedLoop(dut, model.Loop(model.nominal_parameters(800e6), 1)).start()
    assert False, "this case must fail"
