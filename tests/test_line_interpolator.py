import sys
import types

import numpy as np
import pytest

from vilstrobedll import fit
from vilstrobedll.measure import MeasureError
from vilstrobedll.spice import ROOT, SimulationError

sys.path.insert(0, str(ROOT / "benches"))
import interpolator  # noqa: E402

PS = 1e-12
PERIOD = 1.25e-9
VCTRL = [0.55, 0.7, 0.85, 1.0]
BANDS = {0: (VCTRL, [400e-12, 500e-12, 600e-12, 700e-12]),
         1: (VCTRL, [500e-12, 600e-12, 700e-12, 800e-12]),
         2: (VCTRL, [560e-12, 650e-12, 740e-12, 830e-12])}


def corner(tmp_path):
    return types.SimpleNamespace(vdd=1.8, folder=tmp_path, header=tmp_path / "header.spice",
                                 netlist=tmp_path / "cells.spice")


# lock point

def test_line_lock_takes_the_band_nearest_the_middle():
    band, vctrl = fit.line_lock(BANDS, 0.55, 1.0, 625e-12)
    assert band == 1
    assert vctrl == pytest.approx(0.7 + 0.15 * 25 / 100)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_line_lock_does_not_depend_on_band_order(order):
    bands = {band: BANDS[band] for band in order}
    assert fit.line_lock(bands, 0.55, 1.0, 625e-12)[0] == 1
    # a lower window middle moves the choice to the slower band
    assert fit.line_lock(bands, 0.55, 0.7, 625e-12)[0] == 2


def test_line_lock_picks_the_band_the_delay_line_bench_presets():
    sys.path.insert(0, str(ROOT / "benches"))
    import delay_line
    from vilstrobedll import benchmath
    fast, slow = delay_line.window(1.8)
    points = delay_line.sweep_points(1.8)
    table = {(band, v): (400 + 150 * band + 500 * (v - fast)) * PS for band in range(4) for v in points}
    bands = fit.band_table(table)
    for delay in (560e-12, 625e-12, 714e-12, 833e-12):
        expected, _, _ = benchmath.lock_band(table, points, delay, 0.5 * (fast + slow))
        assert fit.line_lock(bands, fast, slow, delay)[0] == expected


def test_line_lock_outside_every_band_fails():
    with pytest.raises(SimulationError, match="no line lock"):
        fit.line_lock(BANDS, 0.55, 1.0, 1000e-12)


# deck

def test_line_deck_replaces_the_generator_with_the_line(tmp_path):
    deck = fit.line_interpolator_deck(corner(tmp_path), 2, 0.7345, tmp_path / "output.txt", 800e6)
    assert "bclockp0" not in deck and "xpairp0" not in deck
    assert "xline ckin_p ckin_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ref fb vbp vbn band1 band0" in deck
    assert "vctrl vctrl 0 0.73450" in deck
    # band 2 sets band1 and clears band0
    assert "vband1 band1 0 1.8" in deck and "vband0 band0 0 0" in deck
    assert f".include {tmp_path / 'header.spice'}" in deck and f".include {tmp_path / 'cells.spice'}" in deck
    assert "* code sources" not in deck and "* analysis" not in deck and "$PDK_ROOT" not in deck
    assert f"wrdata {tmp_path / 'output.txt'} v(out)" in deck
    assert "xinterp ph0 ph1" in deck and "xconverter mixp mixn out" in deck


# edges

def square_wave(edges, vdd=1.8, ramp=10 * PS):
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge - ramp / 2, edge + ramp / 2, edge + PERIOD / 2 - ramp / 2, edge + PERIOD / 2 + ramp / 2]
        values += [0.0, vdd, vdd, 0.0]
    return np.array(times), np.array(values)


def fake_line_run(tmp_path, monkeypatch, delays, drop=None):
    """A run whose output edges sit 0.4 period after each cycle's start plus the delay of the position then held."""
    stop = interpolator.update_time(interpolator.POSITIONS, PERIOD)
    starts = interpolator.SOURCE_START + PERIOD * np.arange(int(stop / PERIOD) + 1)
    updates = [interpolator.update_time(p, PERIOD) for p in range(interpolator.POSITIONS)]
    edges = []
    for start in starts:
        edge = start + 0.4 * PERIOD
        held = [p for p, update in enumerate(updates) if update <= edge]
        edges.append(edge + delays[held[-1] if held else 0])
    if drop is not None:
        edges = [edge for edge in edges if not updates[drop] < edge <= updates[drop] + 2 * PERIOD]

    def run(deck, folder, name):
        time, out = square_wave(edges)
        rows = "\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, out))
        (folder / "output.txt").write_text(f"time v(out)\n{rows}\n")
        return ""

    monkeypatch.setattr(fit, "run", run)
    monkeypatch.setattr(fit, "line_interpolator_deck", lambda *arguments: "deck")


def test_line_run_returns_the_settled_edges_from_position_zero(tmp_path, monkeypatch):
    delays = [6.5 * PS * p + (2 * PS if p % 16 == 1 else 0.0) for p in range(33)]
    fake_line_run(tmp_path, monkeypatch, delays)
    edges = fit.line_interpolator_run(corner(tmp_path), tmp_path / "line", BANDS, 800e6)
    assert len(edges) == 33
    np.testing.assert_allclose(edges, delays, atol=0.05 * PS)
    assert edges[1] - edges[0] > edges[2] - edges[1]


def test_line_run_with_a_missing_edge_fails(tmp_path, monkeypatch):
    fake_line_run(tmp_path, monkeypatch, [6.5 * PS * p for p in range(33)], drop=7)
    with pytest.raises(MeasureError, match="position 7"):
        fit.line_interpolator_run(corner(tmp_path), tmp_path / "line", BANDS, 800e6)


def test_line_run_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "run", lambda deck, folder, name: "")
    monkeypatch.setattr(fit, "line_interpolator_deck", lambda *arguments: "deck")
    with pytest.raises(MeasureError):
        fit.line_interpolator_run(corner(tmp_path), tmp_path / "line", BANDS, 800e6)


def test_line_deck_runs_at_the_fitted_frequency(tmp_path):
    deck = fit.line_interpolator_deck(corner(tmp_path), 1, 0.7, tmp_path / "output.txt", 600e6)
    assert ".param fin_mhz=600\n" in deck and ".param fin_mhz=800" not in deck
    # the clock starts 230 ps before its old 100 ps in the period, 1.5367 ns at 600 MHz
    assert "pulse(0 1.8 1.536667e-09 30p 30p 8.033333e-10 1.666667e-09)" in deck
    assert "pulse(1.8 0 1.536667e-09 30p 30p 8.033333e-10 1.666667e-09)" in deck
    stop = interpolator.update_time(interpolator.POSITIONS, 1 / 600e6)
    assert f"tran {interpolator.MAX_STEP:.4e} {stop:.6e}" in deck
