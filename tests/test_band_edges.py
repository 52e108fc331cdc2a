import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from fakes import Stop, stop  # noqa: E402
import delay_line  # noqa: E402
from vilstrobedll import fit  # noqa: E402
from vilstrobedll.measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
FAST, SLOW = 0.55, 0.89


def pwl_points(deck, source):
    match = re.search(rf"^{source} \S+ 0 pwl\((.*?)\)", deck, re.M | re.S)
    assert match, f"no pwl source {source}"
    words = match.group(1).replace("+", " ").split()
    return np.array([float(w.rstrip("p")) * PS for w in words[0::2]]), np.array([float(w) for w in words[1::2]])


def mid_crossings(times, values, rising):
    above = values > VDD / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    found = [times[k] + (VDD / 2 - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k])
             for k in changes if above[k + 1] == rising]
    return np.array(found)


# the clock

@pytest.mark.parametrize("percent", [47, 53])
def test_clock_pwl_keeps_each_cycles_period_and_duty(monkeypatch, percent):
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", str(percent))
    cycles = [(0.1 * NS, 1.0 * NS), (1.1 * NS, 1.0 * NS), (2.1 * NS, 2.5 * NS), (4.6 * NS, 2.5 * NS)]
    positive, negative = delay_line.clock_pwl(VDD, cycles)
    times, values = pwl_points("vclockp clockp 0 " + positive, "vclockp")
    rises, falls = mid_crossings(times, values, True), mid_crossings(times, values, False)
    assert rises == pytest.approx([0.115 * NS, 1.115 * NS, 2.115 * NS, 4.615 * NS], abs=0.01 * PS)
    assert falls - rises == pytest.approx([percent / 100 * p for _, p in cycles], abs=0.01 * PS)
    times_n, values_n = pwl_points("vclockn clockn 0 " + negative, "vclockn")
    assert times_n == pytest.approx(times)
    assert values_n == pytest.approx(VDD - values)


def test_plateaus_at_their_own_periods(bench, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    plateaus = [(0, SLOW), (1, SLOW), (1, FAST)]
    periods = [2.0 * NS, 1.0 * NS, 1.6 * NS]
    with pytest.raises(Stop):
        delay_line.plateau_run(VDD, str(bench), plateaus, "edges", periods, [6 * NS, 3 * NS, 8 * NS], coarse=True)
    deck = (bench / "edges.sp").read_text()
    times, values = pwl_points(deck, "vclockp")
    rises = mid_crossings(times, values, True)
    # plateaus end at 11, 16.5 and 28.5 ns; a cycle keeps the period of the plateau in which it starts
    assert np.diff(rises[rises < 11 * NS]) == pytest.approx(2.0 * NS)
    assert np.diff(rises[(rises > 11.1 * NS) & (rises < 16.5 * NS)]) == pytest.approx(1.0 * NS)
    assert np.diff(rises[rises > 16.6 * NS]) == pytest.approx(1.6 * NS)
    assert rises[-1] > 26.5 * NS
    assert re.search(r"^tran 20p 28\.5n$", deck, re.M)
    assert "pulse" not in deck.split("vclockp")[1].split("\n")[0]


def test_the_sweep_keeps_its_pulse_clock(bench, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    with pytest.raises(Stop):
        delay_line.plateau_run(VDD, str(bench), [(0, FAST), (0, SLOW)], "sweep")
    deck = (bench / "sweep.sp").read_text()
    assert "vclockp clockp 0 pulse(0 {vdd} 0.1n 30p 30p 1.63667n 3.33333n)" in deck
    assert re.search(r"^tran 33\.33p 24\.6667n$", deck, re.M)


def test_plateaus_need_one_period_each(bench, monkeypatch, capsys):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    with pytest.raises(SystemExit):
        delay_line.plateau_run(VDD, str(bench), [(0, FAST), (0, SLOW)], "edges", [1 * NS])
    assert "1 periods and 2 settling times for 2 plateaus" in capsys.readouterr().err


def clock_waves(edges, period, delays, stop):
    """ref rising at edges, and fb rising delays later than half a period after each."""
    time = np.arange(0, stop, 1 * PS)
    ref = np.zeros(time.size)
    fb = np.zeros(time.size)
    for edge, delay in zip(edges, delays):
        ref[(time >= edge) & (time < edge + 0.25 * period)] = VDD
        start = edge + 0.5 * period + delay
        fb[(time >= start) & (time < start + 0.25 * period)] = VDD
    return {"time": time, "v(ref)": ref, "v(fb)": fb}


def test_plateau_delays_take_each_plateaus_period(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    # two plateaus, 2 ns then 1 ns periods, the line 700 then 450 ps long
    edges = [0.3 * NS + 2 * NS * k for k in range(5)] + [10.3 * NS + 1 * NS * k for k in range(8)]
    delays = [700 * PS] * 5 + [450 * PS] * 8
    periods = [2 * NS] * 5 + [1 * NS] * 8
    parts = [clock_waves([e], p, [d], 20 * NS) for e, p, d in zip(edges, periods, delays)]
    waves = {"time": parts[0]["time"], "v(ref)": np.maximum.reduce([w["v(ref)"] for w in parts]),
             "v(fb)": np.maximum.reduce([w["v(fb)"] for w in parts])}
    spans = [(0, SLOW, 10 * NS - 2.5 * 2 * NS, 10 * NS), (1, FAST, 18 * NS - 2.5 * NS, 18 * NS)]
    table = delay_line.plateau_delays(waves, VDD, spans, [2 * NS, 1 * NS])
    assert table[(0, SLOW)] == pytest.approx(700 * PS, abs=2 * PS)
    assert table[(1, FAST)] == pytest.approx(450 * PS, abs=2 * PS)
    # the sweep's own period would move the span off the plateau's reference rises
    with pytest.raises(MeasureError):
        delay_line.plateau_delays(waves, VDD, spans[1:])


# the edges

def test_edge_plan_steps_vctrl_once_towards_the_fast_end():
    plateaus, settles, cycles = delay_line.edge_plan(FAST, SLOW)
    assert plateaus == [(0, SLOW), (1, SLOW), (2, SLOW), (3, SLOW), (3, FAST), (2, FAST), (1, FAST), (0, FAST)]
    assert settles == pytest.approx([6 * NS, 3 * NS, 3 * NS, 3 * NS, 8 * NS, 3 * NS, 3 * NS, 3 * NS])
    assert cycles == [3, 3, 3, 3, 6, 3, 3, 3]


def sweep_table(vdd=VDD):
    """Band delays doubling over the nominal window, band k 1.3 ** k times band 0."""
    points = delay_line.sweep_points(vdd)
    fast, slow = delay_line.window(vdd)
    return {(band, v): 400 * PS * 1.3 ** band * 2 ** ((v - fast) / (slow - fast)) for band in range(4) for v in points}


def test_edge_periods_are_twice_the_delay_at_the_window_ends():
    fast, slow = delay_line.window(VDD)
    step = 0.1 * (slow - fast)
    periods = delay_line.edge_periods(sweep_table(), VDD, [(0, fast - step), (2, slow + step), (3, fast)])
    assert periods == pytest.approx([800 * PS * 2 ** -0.1, 800 * PS * 1.69 * 2 ** 1.1, 800 * PS * 1.3 ** 3])


def test_band_edges_at_the_comparators_thresholds(monkeypatch, tmp_path):
    """The window's thresholds set the plateaus, the sweep their periods, and the run's delays the edges."""
    fast, slow = 0.55, 0.87
    monkeypatch.setattr(delay_line, "window_thresholds", lambda corner, folder, low, high: {
        "v_lo": fast, "v_hi": slow, "v_quarter": 0.8, "quarter_above": True})
    asked = {}

    def run(vdd, folder, plateaus, name, periods, settles, coarse, measure_cycles):
        asked.update(plateaus=plateaus, periods=periods, settles=settles, coarse=coarse, measure=measure_cycles)
        return {}, [(band, v, 0, 0) for band, v in plateaus]

    # the line at its own frequency runs 2 % faster than the sweep says
    monkeypatch.setattr(delay_line, "plateau_run", run)
    monkeypatch.setattr(delay_line, "edge_delays", lambda waves, vdd, spans, periods: {
        (band, v): 0.49 * period for (band, v, _, _), period in zip(spans, periods)})
    corner = types.SimpleNamespace(vdd=VDD)
    ranges = delay_line.band_edges(corner, sweep_table(), str(tmp_path))
    assert asked["coarse"]
    assert asked["measure"] == 2 * delay_line.EDGE_HALF_CYCLES + 1
    # every plateau settles for its nanoseconds and for at least its count of its own cycles
    _, minimum, cycles = delay_line.edge_plan(fast, slow)
    assert asked["settles"] == pytest.approx([max(m, c * p) for m, c, p in zip(minimum, cycles, asked["periods"])])
    assert any(settle > m for settle, m in zip(asked["settles"], minimum))
    assert asked["settles"][4] >= 6 * asked["periods"][4]
    assert {v for _, v in asked["plateaus"]} == {fast, slow}
    nominal_fast, nominal_slow = delay_line.window(VDD)
    for band, (low, high) in enumerate(ranges):
        delay = [400 * PS * 1.3 ** band * 2 ** ((v - nominal_fast) / (nominal_slow - nominal_fast)) for v in (slow, fast)]
        assert (low, high) == pytest.approx((0.5 / (0.98 * delay[0]), 0.5 / (0.98 * delay[1])), rel=1e-9)
    assert ranges[0][0] > ranges[1][0] > ranges[2][0] > ranges[3][0]


def test_band_edges_stop_on_a_band_faster_at_its_slow_end(monkeypatch, tmp_path):
    monkeypatch.setattr(delay_line, "window_thresholds", lambda corner, folder, low, high: {
        "v_lo": 0.55, "v_hi": 0.87, "v_quarter": 0.8, "quarter_above": True})
    monkeypatch.setattr(delay_line, "plateau_run", lambda *arguments, **keywords: (
        {}, [(band, v, 0, 0) for band, v in arguments[2]]))
    monkeypatch.setattr(delay_line, "edge_delays", lambda waves, vdd, spans, periods: {
        (band, v): (500 if v == 0.87 and band == 2 else 600) * PS for band, v, _, _ in spans})
    with pytest.raises(MeasureError):
        delay_line.band_edges(types.SimpleNamespace(vdd=VDD), sweep_table(), str(tmp_path))


def edge_waves(delays, period=1 * NS):
    """One plateau from 0.3 ns with the line delay of each cycle in delays, and its span of 7 cycles."""
    edges = [0.3 * NS + period * k for k in range(len(delays))]
    parts = [clock_waves([e], period, [d], (len(delays) + 2) * period) for e, d in zip(edges, delays)]
    waves = {"time": parts[0]["time"], "v(ref)": np.maximum.reduce([w["v(ref)"] for w in parts]),
             "v(fb)": np.maximum.reduce([w["v(fb)"] for w in parts])}
    stop = edges[-1] + 1.6 * period
    return waves, [(1, FAST, stop - delay_line.EDGE_MEASURE_CYCLES * period, stop)]


def test_edge_delays_read_the_mean_of_the_last_six_rises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    # settling from 300 ps, then a 2 ps wobble about 452 ps that the halves average out
    waves, spans = edge_waves([300 * PS, 400 * PS] + [(451 + 2 * (k % 2)) * PS for k in range(7)])
    table = delay_line.edge_delays(waves, VDD, spans, [1 * NS])
    assert table[(1, FAST)] == pytest.approx(452 * PS, abs=0.5 * PS)


def test_edge_delays_take_a_settled_wander_of_2_ps():
    # a step of 2 ps between the halves, as the line wanders when settled, is inside the 3 ps
    waves, spans = edge_waves([300 * PS, 400 * PS, 450 * PS] + [450 * PS] * 3 + [452 * PS] * 3)
    assert delay_line.edge_delays(waves, VDD, spans, [1 * NS])[(1, FAST)] == pytest.approx(451 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_delays_stop_while_the_line_moves_either_way(monkeypatch, sign):
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    # 2 ps a cycle moves the mean by 6 ps between the halves, over the 3 ps allowed
    waves, spans = edge_waves([(450 + 2 * sign * k) * PS for k in range(9)])
    with pytest.raises(MeasureError, match=r"band 1 at .* has not settled") as raised:
        delay_line.edge_delays(waves, VDD, spans, [1 * NS])
    # the waves' 1 ps grid reads a delay to within 1 ps
    moved = float(re.search(r"moved (-?[\d.]+) ps", str(raised.value)).group(1))
    assert moved == pytest.approx(6.0 * sign, abs=0.5)


def test_edge_delays_stop_on_too_few_rises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    waves, spans = edge_waves([450 * PS] * 9)
    band, v, start, stop = spans[0]
    with pytest.raises(MeasureError, match="6 needed"):
        delay_line.edge_delays(waves, VDD, [(band, v, stop - 3 * NS, stop)], [1 * NS])


# the window thresholds

def test_window_thresholds_ramp_the_asked_share_at_the_same_rate(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(fit, "run", lambda deck, folder, name: decks.append(deck) or stop())
    corner = types.SimpleNamespace(vdd=VDD, includes=lambda *levels, **keywords: "")
    for shares in ((), (0.2, 0.6)):
        with pytest.raises(Stop):
            fit.window_thresholds(corner, tmp_path, *shares)
    full, narrow = (re.search(r"pwl\(0 (\S+) 0\.1u \S+ (\S+) (\S+) (\S+) \S+\)", deck).groups() for deck in decks)
    assert [float(value) for value in full] == pytest.approx([0.27, 1.6e-6, 1.53, 3.1e-6])
    assert [float(value) for value in narrow] == pytest.approx([0.36, 0.1e-6 + 0.4 / 0.7 * 1.5e-6, 1.08,
                                                                0.1e-6 + 0.8 / 0.7 * 1.5e-6])
    assert all("\ntran 100p " in deck for deck in decks)
