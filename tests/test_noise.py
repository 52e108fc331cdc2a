import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vilstrobedll.measure import MeasureError, read_wrdata
from vilstrobedll.noise import (
    ancestor,
    band_integral,
    cell_widths,
    density_at,
    edge_shifts,
    flicker_variance,
    largest,
    linearity,
    loop_bandwidth,
    phase_noise_dbc,
    read_raw,
    sensitivities,
    split_density,
    static_gain,
    total_rms,
    transfer,
    white_variance,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FC = 1e-15
PERIOD = 1.25e-9


def rectangle(height, width, count, start=-300 * PS):
    """Kick times at the centres of count equal cells over width, with a flat sensitivity."""
    cell = width / count
    times = start + cell * (np.arange(count) + 0.5)
    return times, np.full(count, height)


# white noise, known answer

def test_rectangular_sensitivity_gives_closed_form_sigma():
    height, width, density = 2 * PS / FC, 200 * PS, 4e-24
    times, h = rectangle(height, width, 8)
    variance = white_variance(times, h, np.full(8, density))
    assert math.sqrt(variance) == pytest.approx(math.sqrt(0.5 * density * height ** 2 * width), rel=1e-9)


def test_a_doubled_kick_charge_halves_the_sigma():
    width, density = 200 * PS, 4e-24
    shifts = np.full(8, 3 * PS)
    times = rectangle(1.0, width, 8)[0]
    right = math.sqrt(white_variance(times, sensitivities(shifts, np.full(8, 1.5 * FC)), np.full(8, density)))
    wrong = math.sqrt(white_variance(times, sensitivities(shifts, np.full(8, 3 * FC)), np.full(8, density)))
    assert right == pytest.approx(math.sqrt(0.5 * density * (2 * PS / FC) ** 2 * width), rel=1e-9)
    assert wrong == pytest.approx(right / 2, rel=1e-9)


def test_cyclostationary_density_weights_each_cell():
    times = np.array([0.0, 10 * PS, 20 * PS, 30 * PS])
    h = np.ones(4)
    variance = white_variance(times, h, np.array([0.0, 0.0, 2.0, 2.0]))
    assert variance == pytest.approx(0.5 * 2.0 * 20 * PS)


def test_cell_widths_of_uneven_samples():
    assert cell_widths([0.0, 1.0, 3.0]) == pytest.approx([1.0, 1.5, 2.0])


# flicker noise, known answer

def test_flicker_of_a_short_sensitivity_is_its_area_squared_times_the_log_band():
    height, width, coefficient = 2 * PS / FC, 100 * PS, 1e-18
    times, h = rectangle(height, width, 10)
    variance = flicker_variance(times, h, np.full(10, coefficient), 1.0, 1e5, 1e7, points=2000)
    assert variance == pytest.approx((height * width) ** 2 * coefficient * math.log(100), rel=1e-3)


def test_a_swapped_sign_shows_in_the_flicker_transfer():
    times, h = rectangle(2 * PS / FC, 100 * PS, 10)
    coefficient = np.full(10, 1e-18)
    flipped = h.copy()
    flipped[5:] *= -1
    same = transfer(times, h, coefficient, [1e6])[0]
    opposed = transfer(times, flipped, coefficient, [1e6])[0]
    assert same == pytest.approx((2 * PS / FC * 100 * PS) ** 2 * 1e-18, rel=1e-6)
    assert opposed < 1e-6 * same


def test_split_density_recovers_white_and_flicker():
    frequencies = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
    white, coefficient = 3e-24, 2e-18
    density = white + coefficient / frequencies
    found = split_density(frequencies, density)
    assert found == pytest.approx((white, coefficient, 1.0), rel=1e-6)


def test_split_density_of_white_noise_has_no_flicker():
    assert split_density([1e5, 1e6, 1e9], [2e-24, 2e-24, 2e-24]) == (2e-24, 0.0, 1.0)


def test_phase_noise_of_white_jitter():
    sigma = 1 * PS
    level = phase_noise_dbc(PERIOD, sigma ** 2, [], [1e6])[0]
    expected = 10 * math.log10(0.5 * (2 * math.pi / PERIOD) ** 2 * 2 * PERIOD * sigma ** 2)
    assert level == pytest.approx(expected)
    assert phase_noise_dbc(PERIOD, 4 * sigma ** 2, [], [1e6])[0] == pytest.approx(expected + 10 * math.log10(4))


def test_phase_noise_above_half_the_clock_fails():
    with pytest.raises(MeasureError):
        phase_noise_dbc(PERIOD, 1e-24, [], [0.6 / PERIOD])


def test_band_integral_of_flat_and_falling_densities():
    frequencies = np.geomspace(1e5, 1e9, 9)
    assert band_integral(frequencies, np.full(9, 2e-20), 1e6, 1e8) == pytest.approx(2e-20 * (1e8 - 1e6), rel=1e-4)
    assert band_integral(frequencies, 1e-12 / frequencies, 1e6, 1e8, points=4000) == \
        pytest.approx(1e-12 * math.log(100), rel=1e-4)


def test_band_integral_outside_the_simulated_frequencies_fails():
    with pytest.raises(MeasureError):
        band_integral([1e5, 1e9], [1e-20, 1e-20], 1e4, 1e8)


def test_density_at_interpolates_on_log_scales():
    assert density_at([1e5, 1e7], [1e-16, 1e-18], [1e6])[0] == pytest.approx(1e-17)


# kicks and edges

def test_edge_shifts_sign_follows_the_kicked_run():
    reference = np.array([1.0, 2.0, 3.0]) * 1e-9
    kicked = reference + np.array([0.0, 2 * PS, -1 * PS])
    assert edge_shifts(reference, kicked, [2e-9, 3e-9], 0.3e-9) == pytest.approx([2 * PS, -1 * PS])
    assert edge_shifts(kicked, reference, [2e-9], 0.3e-9) == pytest.approx([-2 * PS])


def test_a_missing_kick_edge_fails():
    reference = np.array([1.0, 2.0, 3.0]) * 1e-9
    kicked = np.array([1.0, 3.0]) * 1e-9
    with pytest.raises(MeasureError, match="kicked"):
        edge_shifts(reference, kicked, [2e-9], 0.3e-9)


def test_sensitivity_needs_a_charge_for_every_shift():
    with pytest.raises(MeasureError):
        sensitivities([1 * PS, 2 * PS], [1 * FC])
    with pytest.raises(MeasureError):
        sensitivities([1 * PS], [0.0])


def test_linearity_of_a_half_kick():
    assert linearity(4 * PS, 2 * PS) == pytest.approx(1.0)
    assert linearity(4 * PS, 1.5 * PS) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        linearity(0.0, 1 * PS)


def test_ancestor_picks_the_crossing_next_to_the_child():
    edges = [1.0, 2.0, 3.0]
    assert ancestor(edges, 2.5) == 2.0
    assert ancestor(edges, 2.5, after=True) == 3.0
    with pytest.raises(MeasureError):
        ancestor(edges, 0.5)
    with pytest.raises(MeasureError):
        ancestor(edges, 3.5, after=True)


def test_static_gain_of_a_slow_node():
    voltages = np.array([0.010, 0.006, 0.003])
    assert static_gain(-2e-9 * voltages, voltages) == pytest.approx(-2e-9)
    with pytest.raises(MeasureError):
        static_gain([1 * PS], [0.0])


# totals and the largest group

def test_total_adds_variances():
    assert total_rms([9e-24, 16e-24]) == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        total_rms([1e-24, -2e-24])


@pytest.mark.parametrize("order", [("line", "converter"), ("converter", "line")])
def test_largest_share_in_both_orders(order):
    values = {"line": 0.4 * PS, "converter": 0.5 * PS}
    shares = {name: values[name] for name in order}
    assert largest(shares) == ("converter", 0.5 * PS)


def test_largest_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        largest({})
    with pytest.raises(MeasureError):
        largest({"line": float("nan"), "buffer": 1.0})


def test_loop_bandwidth_from_the_budget():
    bandwidth, beta = loop_bandwidth(250e-6, 1.0e-9, 1e-12, 800e6)
    assert beta == pytest.approx(0.25)
    assert bandwidth == pytest.approx(0.25 * 800e6 / (2 * math.pi))


# garbled inputs

def test_noise_table_with_nan_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "noise_density_nan.txt")
    with pytest.raises(MeasureError):
        split_density([1e5, 1e6, 1e9], [1e-20, float("nan"), 1e-24])


def test_noise_table_reads():
    table = read_wrdata(CASES / "noise_density.txt")
    white, coefficient, alpha = split_density(table["frequency"], table["onoise_spectrum"] ** 2)
    assert white == pytest.approx(1e-24, rel=1e-3)
    assert coefficient == pytest.approx(1e-18, rel=1e-3)
    assert alpha == pytest.approx(1.0, rel=1e-3)


def test_negative_density_fails():
    with pytest.raises(MeasureError):
        split_density([1e5, 1e6, 1e9], [1e-20, -1e-21, 1e-24])
    with pytest.raises(MeasureError):
        white_variance([0.0, 1.0], [1.0, 1.0], [1.0, -1.0])


def test_unordered_kick_times_fail():
    with pytest.raises(MeasureError):
        white_variance([1.0, 0.0], [1.0, 1.0], [1.0, 1.0])


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_file_reads(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(ph0)", "xline.startp"], [[0.0, 0.5, 0.6], [1e-12, 0.7, 0.8]])
    waves = read_raw(path)
    assert waves["ph0"] == pytest.approx([0.5, 0.7])
    assert waves["xline.startp"] == pytest.approx([0.6, 0.8])


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(ph0)"], [[0.0, 0.5], [1e-12, 0.7]], points=3)
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_file_with_nan_fails(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, ["time", "v(ph0)"], [[0.0, 0.5], [1e-12, float("nan")]])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")


# the adjuster group of the bench

BENCH = Path(__file__).resolve().parents[1] / "benches" / "noise.py"


def noise_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_timing(bench):
    chain = ["slowp", "gate", "start", "p0", "p1", "p2", "ev", "mix", "aout", "ainv", "mixout", "s1", "s2", "s3"]
    offsets = {name: -100 * PS * (len(chain) - k) for k, name in enumerate(chain)}
    offsets.update(slown=offsets["slowp"], od=offsets["ev"], bout=offsets["aout"], binv=offsets["ainv"], ckout=0.0,
                   p3=offsets["p2"] + 100 * PS, p4=offsets["p2"] + 200 * PS, p5=offsets["p2"] + 300 * PS)
    durations = {name: 50 * PS for name in bench.SIGNALS}
    return {sense: (10 * PERIOD, offsets, durations) for sense in ("rise", "fall")}


def test_adjuster_is_a_printed_group():
    bench = noise_bench()
    assert bench.GROUPS[-1] == "adjuster"
    assert set(bench.GROUPS) == {"line", "replica", "interpolator", "converter", "buffer", "adjuster"}


def test_adjuster_nodes_sense_their_own_kicks():
    bench = noise_bench()
    nodes = [entry for entry in bench.noise_nodes("odd", "even") if entry[0] == "adjuster"]
    assert {entry[1] for entry in nodes} == {"xline.xadjust.slowp", "xline.xadjust.slown", "xline.gatep",
                                             "xline.gaten"}
    for _, _, signal, kind, _, _ in nodes:
        assert bench.KIND_SIGNAL[kind] == signal
        assert bench.CHILD[signal] in bench.SIGNALS


def test_adjuster_kicks_follow_the_line_on_the_falling_edge():
    bench = noise_bench()
    plan = bench.kick_plan(bench_timing(bench), "odd", "even")
    kinds = [kick["kind"] for kick in plan["fall"]]
    adjuster = [k for k, kind in enumerate(kinds) if kind in bench.ADJUSTER_KINDS]
    line = [k for k, kind in enumerate(kinds) if kind in bench.LINE_KINDS]
    assert len(adjuster) == 9
    assert max(line) < min(adjuster) and max(adjuster) == len(line) + len(adjuster) - 1
    assert not any(kick["kind"] in bench.ADJUSTER_KINDS for kick in plan["rise"])
    offsets = bench_timing(bench)["fall"][1]
    for kick in plan["fall"]:
        if kick["kind"] == "gate":
            assert offsets["gate"] - 50 * PS < kick["tau"] < offsets["gate"] + 25 * PS


def test_starved_and_resistor_nodes_are_left_free_in_the_noise_deck():
    bench = noise_bench()
    holders = {"xline.xadjust.slowp": 0.9, "xline.xadjust.headerp": 1.7, "xline.xadjust.footern": 0.1,
               "xline.xliftp.x0.rb": 0.85}
    snapshot = {"state": holders, "nodes": ["xline.xadjust.slowp"], "detail": []}

    class Corner:
        vdd = 1.8

        def includes(self, *args, **kwargs):
            return ""

    deck, sense_of = bench.noise_deck(Corner(), {"band": 1, "vctrl": 0.8}, PERIOD, holders, [snapshot])
    assert "xline.xadjust.slowp 0 dc" in deck
    assert "headerp" not in deck and "footern" not in deck and "xliftp" not in deck
    assert sense_of == {"xline.xadjust.slowp": 0}


# the phase noise plot

PLOT = Path(__file__).resolve().parents[1] / "benches" / "plot_noise.py"


def phase_noise_data():
    offsets = [1e4, 1e6, 1e8]
    groups = {name: [-120.0, -135.0, -150.0] for name in ("line", "replica", "interpolator", "converter", "buffer", "adjuster")}
    return {"corner": "tt", "fin_mhz": 800, "views": "schematic", "loop_bandwidth_hz": 3e7,
            "offsets_hz": offsets, "random_jitter_rms_ps": 0.6, "groups": groups, "total": [-113.0, -128.0, -143.0]}


def plot(tmp_path, data):
    source = tmp_path / "phase_noise.json"
    source.write_text(json.dumps(data))
    picture = tmp_path / "picture.png"
    result = subprocess.run([sys.executable, str(PLOT), str(tmp_path), str(picture)], capture_output=True, text=True)
    return result, picture


def test_plot_draws_the_groups(tmp_path):
    result, picture = plot(tmp_path, phase_noise_data())
    assert result.returncode == 0, result.stderr
    assert picture.stat().st_size > 1000


def test_plot_with_a_missing_group_fails(tmp_path):
    data = phase_noise_data()
    del data["groups"]["buffer"]
    result, picture = plot(tmp_path, data)
    assert result.returncode != 0
    assert not picture.exists()


def test_plot_with_nan_fails(tmp_path):
    data = phase_noise_data()
    data["total"][1] = float("nan")
    result, picture = plot(tmp_path, data)
    assert result.returncode != 0
    assert not picture.exists()
