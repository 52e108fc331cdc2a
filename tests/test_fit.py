import types

import numpy as np
import pytest

from vilstrobedll import fit
from vilstrobedll.measure import MeasureError
from vilstrobedll.spice import SimulationError


def corner(tmp_path):
    return types.SimpleNamespace(vdd=1.8, folder=tmp_path, includes=lambda *levels, **options: "* includes")


# pump

def write_sweep(path, vctrl, current):
    rows = "\n".join(f"{v:.6e} {i:.6e}" for v, i in zip(vctrl, current))
    path.write_text(f"v-sweep i(vout)\n{rows}\n")


def pump_log(idle, up, both, down, preset=0.49):
    return (f"idle_current = {idle}\npreset_v = {preset}\nup_current = {up}\n"
            f"both_current = {both}\ndown_current = {down}\n")


def fake_pump_runs(tmp_path, monkeypatch, log, capacitance="vctrl_c = 1.2e-12\n", up_scale=1.0):
    vctrl = np.arange(0.1, 1.705, 0.01)
    # up sources 250 uA that falls off above 1.4 V, down sinks 250 uA that falls off below 0.3 V
    up = 250e-6 * up_scale * np.clip((1.6 - vctrl) / 0.2, 0, 1)
    down = -250e-6 * np.clip((vctrl - 0.1) / 0.2, 0, 1)
    folder = tmp_path / "pump"
    folder.mkdir(exist_ok=True)

    def run(deck, where, name):
        if name == "pump":
            write_sweep(folder / "pump_up_sweep.txt", vctrl, up + 1e-6)
            write_sweep(folder / "pump_down_sweep.txt", vctrl, down + 1e-6)
            write_sweep(folder / "pump_idle_sweep.txt", vctrl, np.full(vctrl.size, 1e-6))
            return log
        return capacitance

    monkeypatch.setattr(fit, "run", run)
    return folder


def test_pump_currents_are_taken_from_the_idle_current(tmp_path, monkeypatch):
    folder = fake_pump_runs(tmp_path, monkeypatch, pump_log(1e-6, 251e-6, 3e-6, -249e-6))
    pump = fit.pump_and_filter(corner(tmp_path), folder, 0.8, 0)
    assert pump["pump_up"] == pytest.approx(250e-6)
    assert pump["pump_down"] == pytest.approx(250e-6)
    assert pump["both"] == pytest.approx(2e-6)
    assert pump["capacitance"] == pytest.approx(1.2e-12)
    assert pump["v_preset"] == pytest.approx(0.49)
    # half current at 1.5 V on the up side and at 0.2 V on the down side
    assert pump["v_max"] == pytest.approx(1.5, abs=0.011)
    assert pump["v_min"] == pytest.approx(0.2, abs=0.011)


def test_a_pump_that_sources_on_down_fails(tmp_path, monkeypatch):
    folder = fake_pump_runs(tmp_path, monkeypatch, pump_log(1e-6, 251e-6, 3e-6, 250e-6))
    with pytest.raises(SimulationError):
        fit.pump_and_filter(corner(tmp_path), folder, 0.8, 0)


@pytest.mark.parametrize("log", ["", "idle_current = 1e-6\npreset_v = 0.5\nup_current = abc\n",
                                 pump_log(1e-6, 251e-6, 3e-6, -249e-6).replace("both_current", "bothcurrent")])
def test_a_missing_or_garbled_pump_log_fails(tmp_path, monkeypatch, log):
    folder = fake_pump_runs(tmp_path, monkeypatch, log)
    with pytest.raises(SimulationError):
        fit.pump_and_filter(corner(tmp_path), folder, 0.8, 0)


def test_a_missing_pump_sweep_fails(tmp_path, monkeypatch):
    folder = fake_pump_runs(tmp_path, monkeypatch, pump_log(1e-6, 251e-6, 3e-6, -249e-6))
    original = fit.run

    def run(deck, where, name):
        text = original(deck, where, name)
        (folder / "pump_up_sweep.txt").unlink(missing_ok=True)
        return text

    monkeypatch.setattr(fit, "run", run)
    with pytest.raises(MeasureError):
        fit.pump_and_filter(corner(tmp_path), folder, 0.8, 0)


def test_compliance_follows_the_share_and_the_weaker_side():
    vctrl = np.linspace(0.0, 1.8, 181)
    current = 200e-6 * np.clip((1.6 - vctrl) / 0.4, 0, 1)
    idle = np.zeros(vctrl.size)
    assert fit.compliance(vctrl, current, idle, 0.8) == pytest.approx((0.0, 1.4), abs=0.011)
    assert fit.compliance(vctrl, current, idle, 0.8, share=0.25) == pytest.approx((0.0, 1.5), abs=0.011)
    with pytest.raises(SimulationError):
        fit.compliance(vctrl, idle, idle, 0.8)
    with pytest.raises(SimulationError):
        fit.compliance(vctrl[::-1], current, idle, 0.8)


def test_offset_charge_keeps_its_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "run", lambda deck, where, name: "offset_charge = -2.5e-15\n")
    assert fit.offset_charge(corner(tmp_path), tmp_path, 0.8, 1.25e-9) == pytest.approx(-2.5e-15)
    monkeypatch.setattr(fit, "run", lambda deck, where, name: "offset charge = -2.5e-15\n")
    with pytest.raises(SimulationError):
        fit.offset_charge(corner(tmp_path), tmp_path, 0.8, 1.25e-9)


# window

def ramp(threshold, above, vdd=1.8, begin=0.1e-6, turn=1.6e-6):
    time = np.linspace(0, 2 * turn - begin, 6001)
    vctrl = np.interp(time, [0, begin, turn, 2 * turn - begin], [0.3, 0.3, 1.5, 0.3])
    flag = np.where((vctrl > threshold) == above, vdd, 0.0)
    # the first clock settles the latch from the other state
    flag[time < 0.01e-6] = vdd - flag[time < 0.01e-6]
    return time, vctrl, flag


@pytest.mark.parametrize("threshold, above", [(1.1, True), (0.5, False), (0.95, False), (0.95, True)])
def test_flag_threshold_and_sense(threshold, above):
    time, vctrl, flag = ramp(threshold, above)
    found, sense = fit.flag_threshold(time, vctrl, flag, 1.8, 0.1e-6, 1.6e-6)
    assert found == pytest.approx(threshold, abs=2e-3)
    assert sense is above


def test_a_flag_that_chatters_fails():
    time, vctrl, flag = ramp(1.1, True)
    flag[(time > 0.5e-6) & (time < 0.52e-6)] = 1.8
    with pytest.raises(SimulationError):
        fit.flag_threshold(time, vctrl, flag, 1.8, 0.1e-6, 1.6e-6)


def test_a_flag_that_toggles_at_its_threshold_is_averaged():
    time, vctrl, flag = ramp(1.1, True)
    near = (vctrl > 1.105) & (vctrl < 1.115) & (time < 1.6e-6)
    flag[near] = 0.0
    found, sense = fit.flag_threshold(time, vctrl, flag, 1.8, 0.1e-6, 1.6e-6)
    assert found == pytest.approx(1.1 + 0.01 / 4, abs=2e-3)
    assert sense


def test_a_flag_that_never_moves_fails():
    time, vctrl, _ = ramp(1.1, True)
    with pytest.raises(SimulationError):
        fit.flag_threshold(time, vctrl, np.zeros(time.size), 1.8, 0.1e-6, 1.6e-6)


# interpolator

def interpolator_text(count=33, step=6.5):
    return "\n".join(f"position {k:2d} edge {k * step:8.2f} ps" for k in range(count)) + "\nother line\n"


def test_garbled_text_is_really_in_the_case():
    assert "edge 2x6" in interpolator_text().replace("edge    26.00", "edge 2x6")


def test_interpolator_edges_are_read_in_seconds():
    edges = fit.interpolator_edges(interpolator_text())
    assert len(edges) == 33
    assert edges[32] == pytest.approx(32 * 6.5e-12)


@pytest.mark.parametrize("text", [interpolator_text(32), interpolator_text().replace("edge    26.00", "edge 2x6"), ""])
def test_missing_or_garbled_interpolator_lines_fail(text):
    with pytest.raises(SimulationError):
        fit.interpolator_edges(text)


# line

def test_band_table_sorts_samples_and_needs_every_band():
    table = {(band, v): 400e-12 + band * 100e-12 + v * 1e-10 for band in range(4) for v in (1.1, 0.5, 0.8)}
    bands = fit.band_table(table)
    assert bands[2][0] == [0.5, 0.8, 1.1]
    assert bands[2][1][0] == pytest.approx(400e-12 + 200e-12 + 0.5e-10)
    del table[(3, 0.5)], table[(3, 0.8)], table[(3, 1.1)]
    with pytest.raises(SimulationError):
        fit.band_table(table)
