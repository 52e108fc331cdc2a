import json
import os
from pathlib import Path

import cocotb

from vilstrobedll import model, modelbench


def parameters():
    return model.LoopParameters.from_json(Path(os.environ["MODEL_PARAMETERS"]).read_text())


def store(case, value):
    path = Path(os.environ["MODEL_RESULTS"])
    values = json.loads(path.read_text()) if path.exists() else {}
    values[case] = value
    path.write_text(json.dumps(values))


@cocotb.test()
async def cold_start(dut):
    _, lock_time = await modelbench.cold_start(dut, parameters(), modelbench.COLD_START_HZ)
    store("cold_start", lock_time)


@cocotb.test()
async def step_relock(dut):
    store("step_relock", await modelbench.step_relock(dut, parameters()))


@cocotb.test()
async def held_cash(dut):
    store("held_cash", await modelbench.held_cash(dut, parameters()))


@cocotb.test()
async def sweep(dut):
    store("sweep", await modelbench.frequency_sweep(dut, parameters()))


@cocotb.test()
async def carry_step(dut):
    preset = json.loads((Path(os.environ["MODEL_RESULTS"]).parent / "carry.json").read_text())
    records, step_time = await modelbench.carry_step(dut, parameters(), preset["band"], preset["vctrl"])
    store("carry_step", [records, step_time])
