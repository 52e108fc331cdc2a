import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from fakes import Stop, stop  # noqa: E402
import delay_line  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 1.25e-9
VDD = 1.8


def core_deck(folder, band=1, vctrl=0.75):
    with pytest.raises(Stop):
        delay_line.core_run(VDD, str(folder), 800, band, vctrl)
    return (folder / "delay_line_core.sp").read_text()


def source_time(deck, source):
    match = re.search(rf"^{source} \S+ 0 pulse\(\S+ \S+ ([0-9.e+-]+)n ", deck, re.M)
    assert match, f"no pulse source {source}"
    return float(match.group(1)) * NS


# the deck

@pytest.mark.parametrize("order", [(47, 53), (53, 47)])
def test_core_deck_follows_the_duty(bench, monkeypatch, order):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    for percent in order:
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", str(percent))
        deck = core_deck(bench)
        for source in ("vclockp", "vclockn"):
            high = re.search(rf"^{source} \S+ 0 pulse\(\S+ \S+ \S+ 30p 30p ([0-9.]+)n 1\.25n\)", deck, re.M)
            assert float(high.group(1)) * NS + 30 * PS == pytest.approx(percent / 100 * PERIOD, abs=0.01 * PS)


def test_core_deck_starts_at_the_estimate_and_enables_the_detector_after_the_preset(bench, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    deck = core_deck(bench, band=2, vctrl=0.7123)
    assert ".ic v(vctrl)=0.71230" in deck.splitlines()
    preset_end = source_time(deck, "vpresetn")
    enable = source_time(deck, "venablen")
    assert preset_end == pytest.approx(0.1 * NS + delay_line.PRESET_CYCLES * PERIOD, rel=1e-5)
    assert preset_end < enable < preset_end + PERIOD
    stop_time = float(re.search(r"^tran \S+ ([0-9.e+-]+)n", deck, re.M).group(1)) * NS
    assert stop_time == pytest.approx(delay_line.CORE_CYCLES * PERIOD, rel=1e-5)
    assert float(re.search(r"^tran ([0-9.]+)p ", deck, re.M).group(1)) * PS == pytest.approx(PERIOD / 100)
    assert "vband1 band1 0 1.8" in deck and "vband0 band0 0 0.0" in deck


def test_core_deck_closes_the_product_loop_on_its_own_supply(bench, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    lines = core_deck(bench).splitlines()
    instances = {line.split()[0]: line.split()[1:] for line in lines if line[:1] == "x"}
    assert instances["xpfd"] == ["ref", "fb", "en", "ckin_p", "up", "dn", "loopsupply", "0", "pfd"]
    assert instances["xpump"] == ["up", "dn", "vctrl", "nbias", "loopsupply", "0", "charge_pump"]
    assert instances["xfilter"] == ["vctrl", "filterpreset", "loopsupply", "0", "loop_filter"]
    assert instances["xline"][-4:] == ["preset", "vdd", "0", "delay_line"]
    assert instances["xbias"] == ["vctrl", "vbp", "vbn", "vdd", "0", "replica_bias"]
    # the filter's preset is a kit inverter's output with its input at the supply
    assert instances["xdrivehold"][:6] == ["vdrive", "0", "0", "vdrive", "vdrive", "filterpreset"]
    # no source on vctrl
    assert not [line for line in lines if line[:1] in "vebgi" and " vctrl " in line + " "]
    assert "supply = -i(vdd)" in "\n".join(lines)


# the settling check, on the waves of an ideal locked line

def trapezoid(times, first, high, period, edge=20 * PS):
    """0 to 1 wave rising at first + k period through edge, high for high."""
    phase = np.mod(times - first + edge / 2, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - high) / edge, 0.0, 1.0)
    return rise - fall


def locked_waves(cycles, delay_slope=0.0, correction_slope=0.0):
    """Waves of a line whose phases sit at k T/12, fb slipping by delay_slope s each s."""
    times = np.arange(0.0, cycles * PERIOD + 1 * PS, PERIOD / 400)
    first = 0.3 * NS
    waves = {"time": times, "v(ref)": VDD * trapezoid(times, first, 0.5 * PERIOD, PERIOD)}
    fb = trapezoid(times - delay_slope * times, first, 0.5 * PERIOD, PERIOD)
    waves["v(fb)"] = VDD * fb
    waves["start"] = 2 * trapezoid(times, first + 0.1 * NS, 0.5 * PERIOD, PERIOD) - 1
    for k in range(6):
        waves["phase%d" % k] = 2 * trapezoid(times, first + 0.1 * NS + (k + 1) * PERIOD / 12, 0.5 * PERIOD, PERIOD) - 1
    waves["supply"] = np.full(times.size, 3e-3)
    waves["v(vctrl)"] = np.full(times.size, 0.76)
    for servo in range(delay_line.SERVOS):
        waves["correction%d" % servo] = 0.01 * servo + (correction_slope if servo == 3 else 0.0) * times
    return waves


def run_on(bench, monkeypatch, waves):
    monkeypatch.setattr(delay_line, "ngspice", lambda deck, log: None)
    monkeypatch.setattr(delay_line, "read_wrdata", lambda path: waves)
    monkeypatch.setattr(delay_line, "CORE_CYCLES", 30)
    return delay_line.core_run(VDD, str(bench), 800, 1, 0.75)


def test_core_run_reads_a_settled_line(bench, monkeypatch):
    result = run_on(bench, monkeypatch, locked_waves(30))
    assert result["error"] == pytest.approx(0.0, abs=0.05 * PS)
    assert result["delay"] == pytest.approx(0.5 * PERIOD, abs=0.05 * PS)
    assert result["lock_error"] == pytest.approx(0.0, abs=0.05 * PS)
    assert result["vctrl"] == pytest.approx(0.76)
    assert result["current"] == pytest.approx(3e-3)
    assert result["settled"] is True


def test_core_run_flags_a_delay_that_still_moves(bench, monkeypatch, capsys):
    # 0.1 ps a cycle is 0.5 ps between two groups of 5 cycles, over the 0.3 ps allowed
    waves = locked_waves(30, delay_slope=0.1 * PS / PERIOD)
    result = run_on(bench, monkeypatch, waves)
    assert result["settled"] is False
    assert re.search(r"not settled in 30 cycles: .* line delay moved 0\.50 ps", capsys.readouterr().err)


def test_core_run_flags_a_servo_that_still_moves(bench, monkeypatch, capsys):
    # 1 mV a cycle is 5 mV between two groups of 5 cycles, over the 4 mV allowed
    waves = locked_waves(30, correction_slope=1e-3 / PERIOD)
    result = run_on(bench, monkeypatch, waves)
    assert result["settled"] is False
    assert "servo 3's correction 5.00 mV" in capsys.readouterr().err


def test_core_run_settles_just_inside_both_limits(bench, monkeypatch):
    # 0.05 ps and 0.7 mV a cycle are 0.25 ps and 3.5 mV between the groups, inside 0.3 ps and 4 mV
    waves = locked_waves(30, delay_slope=0.05 * PS / PERIOD, correction_slope=0.7e-3 / PERIOD)
    assert run_on(bench, monkeypatch, waves)["settled"] is True


def test_core_run_fails_on_a_missing_servo(bench, monkeypatch):
    waves = locked_waves(30)
    del waves["correction6"]
    with pytest.raises(KeyError):
        run_on(bench, monkeypatch, waves)


# the paths

def test_sample_figures_lock_through_the_core_from_the_search(monkeypatch):
    calls = []
    monkeypatch.setattr(delay_line, "core_start", lambda vdd, folder, fin: calls.append("search") or (2, 0.71))
    monkeypatch.setattr(delay_line, "lock_refine", stop)
    monkeypatch.setattr(delay_line, "lock_run", stop)

    def core(vdd, folder, fin, band, v):
        calls.append(("core", band, v))
        return {"band": band, "vctrl": 0.73, "delay": 0.5 * PERIOD, "error": 4e-12, "current": 3.1e-3,
                "lock_error": 0.6e-12, "gap_error": -1e-12, "settled": False}

    monkeypatch.setattr(delay_line, "core_run", core)
    rows = {name: value for name, value, _ in delay_line.sample_figures(VDD, "unused", 800)}
    assert calls == ["search", ("core", 2, 0.71)]
    assert rows["spacing_error_ps"] == pytest.approx(4.0)
    assert rows["vctrl_lock_v"] == pytest.approx(0.73)
    assert rows["lock_error_ps"] == pytest.approx(0.6)
    assert rows["supply_ma"] == pytest.approx(3.1)
    assert rows["core_settled"] == 0


def test_nominal_gain_is_one_open_run_against_the_core_delay(monkeypatch, capsys):
    points = delay_line.sweep_points(VDD)
    table = {(band, v): (400 + 250 * band + 800 * (v - points[0])) * PS for band in range(4) for v in points}
    swings = {pair: 0.5 for pair in table}
    monkeypatch.setattr(delay_line, "measured_sweep", lambda vdd, folder: (table, swings))
    monkeypatch.setattr(delay_line, "write_sweep", lambda *arguments: None)
    monkeypatch.setattr(delay_line, "band_edges", lambda corner, table, folder: [(700e6, 1000e6), (600e6, 750e6),
                                                                              (450e6, 650e6), (300e6, 480e6)])
    monkeypatch.setattr(delay_line, "lock_refine", stop)
    runs = []

    def core(vdd, folder, fin, band, v):
        runs.append(("core", band))
        return {"band": band, "vctrl": 0.73, "delay": 0.5 * PERIOD, "error": 2e-12, "current": 3e-3,
                "lock_error": 0.2e-12, "gap_error": 0.5e-12, "settled": True}

    def line(vdd, folder, fin, band, v, tag, servos=True, coarse=False):
        runs.append((tag, band, round(v, 6), servos, coarse))
        return 0.5 * PERIOD + 22 * PS, 0.0, 0.0, 0.0

    monkeypatch.setattr(delay_line, "core_run", core)
    monkeypatch.setattr(delay_line, "lock_run", line)
    rows = {name: value for name, value, _ in delay_line.nominal_figures(
        types.SimpleNamespace(vdd=VDD), "unused", 800)}
    band = runs[0][1]
    assert runs == [("core", band), ("gain", band, 0.75, True, False)]
    assert rows["kdl_ns_per_v"] == pytest.approx(22 * PS / delay_line.KDL_STEP_V * 1e9)
    assert rows["spacing_error_ps"] == pytest.approx(2.0)
    assert rows["vctrl_lock_v"] == pytest.approx(0.73)
    assert rows["core_settled"] == 1
    # the overlap comes from the edges: bands 2 and 3 share 30 of band 3's 180 MHz
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["band_overlap_pct"]) == pytest.approx(16.7)
    assert float(printed["band2_low_mhz"]) == pytest.approx(450)
    assert float(printed["band0_high_mhz"]) == pytest.approx(1000)


def test_core_start_takes_the_band_locking_nearest_the_middle(monkeypatch):
    fast, slow = delay_line.window(VDD)
    target = 0.5e-6 / 800

    def plateaus(vdd, folder, pairs, name):
        assert len(pairs) == 8 and {v for _, v in pairs} == {fast, slow}
        return {}, [(band, v, 0, 0) for band, v in pairs]

    def delays(band, v):
        # band 0 reaches half a period just above the middle of the window, band 1 near its fast end
        return target * (0.85 + 0.1 * band) * (1 + 0.3 * (v - fast) / (slow - fast))

    monkeypatch.setattr(delay_line, "plateau_run", plateaus)
    monkeypatch.setattr(delay_line, "plateau_delays",
                        lambda waves, vdd, spans: {(band, v): delays(band, v) for band, v, _, _ in spans})
    band, vctrl = delay_line.core_start(VDD, "unused", 800)
    assert band == 0
    assert 0.5 * (fast + slow) < vctrl < fast + 0.65 * (slow - fast)


def test_core_start_stops_on_a_band_that_does_not_slow_down(monkeypatch):
    monkeypatch.setattr(delay_line, "plateau_run", lambda vdd, folder, pairs, name: ({}, [(b, v, 0, 0) for b, v in pairs]))
    monkeypatch.setattr(delay_line, "plateau_delays", lambda waves, vdd, spans: {(b, v): 600e-12 for b, v, _, _ in spans})
    with pytest.raises(delay_line.MeasureError):
        delay_line.core_start(VDD, "unused", 800)
