import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from fakes import Stop, stop  # noqa: E402
import core_startup  # noqa: E402
import delay_line  # noqa: E402
import loop  # noqa: E402
from vilstrobedll import fit  # noqa: E402
from vilstrobedll.spice import SimulationError, input_duty  # noqa: E402

PS = 1e-12
PERIOD = 1.25e-9


# the variable

@pytest.mark.parametrize(("text", "duty"), [(None, 0.5), ("", 0.5), (" ", 0.5), ("50", 0.5), ("47", 0.47),
                                            ("53.5", 0.535), ("40", 0.4), ("60", 0.6)])
def test_input_duty_reads_a_percentage(text, duty):
    environment = {} if text is None else {"SIGNOFF_DUTY_PCT": text}
    assert input_duty(environment) == pytest.approx(duty, abs=1e-15)


def test_input_duty_at_50_is_exactly_half():
    assert input_duty({"SIGNOFF_DUTY_PCT": "50"}) == 0.5
    assert input_duty({}) == 0.5


@pytest.mark.parametrize("text", ["forty-seven", "47%", "0,47", "4 7"])
def test_garbled_duty_fails(text):
    with pytest.raises(SimulationError, match="not a number"):
        input_duty({"SIGNOFF_DUTY_PCT": text})


@pytest.mark.parametrize("text", ["39.9", "60.1", "0.47", "100", "-50", "nan", "inf"])
def test_duty_outside_40_to_60_fails(text):
    with pytest.raises(SimulationError, match="outside 40 to 60"):
        input_duty({"SIGNOFF_DUTY_PCT": text})


def test_input_duty_reads_the_process_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", "53")
    assert input_duty() == pytest.approx(0.53)


# rendered decks

def pulse_high(deck, source):
    """High time at mid swing of a pulse source with 30 ps edges, in s."""
    match = re.search(rf"^{source} \S+ 0 pulse\(\S+ \S+ \S+ 30p 30p ([0-9.]+)n ([0-9.]+)n\)", deck, re.M)
    assert match, f"no pulse source {source}"
    return float(match.group(1)) * 1e-9 + 30e-12


def pwl_low(deck, source, vdd=1.8):
    """Time the PWL source spends below mid swing in its first whole pulse, in s."""
    match = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", deck, re.M)
    assert match, f"no pwl source {source}"
    words = match.group(1).split()
    times = np.array([float(w.rstrip("p")) * 1e-12 for w in words[0::2]])
    values = np.array([float(w) for w in words[1::2]])
    above = values > vdd / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    crossings = [times[k] + (vdd / 2 - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k])
                 for k in changes]
    falls = [t for t, k in zip(crossings, changes) if above[k]]
    rises = [t for t, k in zip(crossings, changes) if not above[k]]
    return min(r for r in rises if r > falls[0]) - falls[0]


def line_decks(folder, fin_mhz=800):
    """The lock and sweep decks of the delay-line bench, written but not run."""
    texts = []
    for run in (lambda: delay_line.lock_run(1.8, str(folder), fin_mhz, 1, 0.75, "test"),
                lambda: delay_line.plateau_run(1.8, str(folder), [(0, 0.6), (1, 0.6)], "test_sweep")):
        with pytest.raises(Stop):
            run()
    for name in ("delay_line_lock_test.sp", "test_sweep.sp"):
        texts.append((folder / name).read_text())
    return texts


def startup_deck(folder, fin=800):
    with pytest.raises(Stop):
        core_startup.run("preset", fin, 1, 0.6, True, 64, 1.8, str(folder))
    return (folder / ("core_startup_preset_%d.sp" % fin)).read_text()


def loop_decks(folder):
    corner = types.SimpleNamespace(vdd=1.8, header=folder / "header.spice", includes=lambda *levels, **k: "")
    return [loop.loop_deck(corner, folder, behavioural=behavioural, period=PERIOD, cycles=12, ref_offset=0.0,
                           step_at=None, vctrl0=0.7, max_step=PERIOD / 100) for behavioural in (False, True)]


@pytest.mark.parametrize("order", [(47, 53), (53, 47)])
def test_delay_line_decks_follow_the_duty(bench, monkeypatch, order):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    for percent in order:
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", str(percent))
        lock, sweep = line_decks(bench)
        for source in ("vclockp", "vclockn"):
            assert pulse_high(lock, source) == pytest.approx(percent / 100 * PERIOD, abs=0.01 * PS)
        assert re.search(r"30p 30p [0-9.]+n 3\.33333n\)", sweep)
        assert pulse_high(sweep, "vclockp") == pytest.approx(percent / 100 / 300e6, abs=0.01 * PS)


@pytest.mark.parametrize("order", [(47, 53), (53, 47)])
def test_core_startup_deck_follows_the_duty(bench, monkeypatch, order):
    monkeypatch.setattr(core_startup.subprocess, "run", stop)
    for percent in order:
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", str(percent))
        deck = startup_deck(bench)
        for source in ("vclockp", "vclockn"):
            assert pulse_high(deck, source) == pytest.approx(percent / 100 * PERIOD, abs=0.01 * PS)
        # the control clock keeps its half period
        assert "pulse(0 {vdd} 0.1n 50p 50p 4.95n 10n)" in deck


@pytest.mark.parametrize("order", [(47, 53), (53, 47)])
def test_loop_deck_moves_the_input_pair_alone(bench, monkeypatch, order):
    for percent in order:
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", str(percent))
        for deck in loop_decks(bench):
            # src_p is low while ckin_p is high, after the clock driver's inverter
            assert pwl_low(deck, "vsrc_p") == pytest.approx(percent / 100 * PERIOD, abs=0.01 * PS)
            assert PERIOD - pwl_low(deck, "vsrc_n") == pytest.approx(percent / 100 * PERIOD, abs=0.01 * PS)
            assert pwl_low(deck, "vref_p") == pytest.approx(PERIOD / 2, abs=0.01 * PS)
            assert PERIOD - pwl_low(deck, "vref_n") == pytest.approx(PERIOD / 2, abs=0.01 * PS)


def test_decks_at_50_are_those_without_a_duty(bench, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    monkeypatch.setattr(core_startup.subprocess, "run", stop)
    unset = line_decks(bench) + [startup_deck(bench)] + loop_decks(bench)
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", "50")
    assert line_decks(bench) + [startup_deck(bench)] + loop_decks(bench) == unset
    assert "pulse(0 {vdd} 0.1n 30p 30p 0.595n 1.25n)" in unset[0]
    assert "pulse(0 {vdd} 0.1n 30p 30p 0.595n 1.25n)" in unset[2]


def test_a_garbled_duty_stops_the_deck(bench, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", "half")
    with pytest.raises(SimulationError):
        delay_line.lock_run(1.8, str(bench), 800, 1, 0.75, "test")


# line delay and lock target

def test_line_delay_is_timed_from_the_input_fall(monkeypatch):
    time = np.linspace(0.0, 10 * PERIOD, 20001)
    ref = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    fb = np.where(((time - 0.9 * PERIOD) % PERIOD) < PERIOD / 2, 1.8, 0.0)
    waves = {"time": time, "v(ref)": ref, "v(fb)": fb}
    for percent, delay in (("47", 0.43), ("53", 0.37), ("50", 0.4)):
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", percent)
        delays = delay_line.locked_delays(waves, 1.8, 2 * PERIOD, 6 * PERIOD, PERIOD)
        assert np.mean(delays) == pytest.approx(delay * PERIOD, abs=1 * PS)


@pytest.mark.parametrize(("percent", "share"), [("47", 0.53), ("53", 0.47), ("50", 0.5)])
def test_lock_target_is_the_period_less_the_high_time(monkeypatch, percent, share):
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", percent)
    assert delay_line.lock_target(800) == pytest.approx(share * PERIOD, abs=1e-6 * PS)


@pytest.mark.parametrize("percent", ["47", "53", "50"])
def test_search_target_is_half_the_period_whatever_the_duty(monkeypatch, percent):
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", percent)
    assert delay_line.search_target(800) == pytest.approx(PERIOD / 2, abs=1e-6 * PS)
    assert delay_line.search_target(600) == pytest.approx(0.5 / 600e6, abs=1e-6 * PS)


# short paths

def fake_corner(folder):
    return lambda *arguments: types.SimpleNamespace(vdd=1.8, folder=folder, seed="")


@pytest.mark.parametrize(("percent", "short"), [("47", True), ("53", True), ("50", False), (None, False)])
def test_delay_line_takes_the_sample_path_off_50(bench, monkeypatch, capsys, percent, short):
    if percent:
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", percent)
    monkeypatch.setattr(delay_line, "bench_corner", fake_corner(bench))
    taken = []

    def figures(path, value):
        return lambda *arguments: taken.append(path) or [("spacing_error_ps", value, "%.2f")]

    monkeypatch.setattr(delay_line, "sample_figures", figures("sample", 1.0))
    monkeypatch.setattr(delay_line, "nominal_figures", figures("nominal", 2.0))
    delay_line.main()
    assert taken == ["sample" if short else "nominal"]
    assert "spacing_error_ps = %s" % ("1.00" if short else "2.00") in capsys.readouterr().out


def test_delay_line_stops_on_a_garbled_duty(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", "61")
    monkeypatch.setattr(delay_line, "bench_corner", fake_corner(bench))
    with pytest.raises(SystemExit) as stopped:
        delay_line.main()
    assert stopped.value.code == 1
    assert "SIGNOFF_DUTY_PCT 61 lies outside 40 to 60" in capsys.readouterr().err


@pytest.mark.parametrize(("percent", "fin", "frequencies"),
                         [("45", None, [800]), ("55", "600", [600]), ("50", None, [800, 600]),
                          (None, None, [800, 600])])
def test_core_startup_frequencies(bench, monkeypatch, percent, fin, frequencies):
    if percent:
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", percent)
    if fin:
        monkeypatch.setenv("SIGNOFF_FIN_MHZ", fin)
    monkeypatch.setattr(core_startup, "bench_corner", fake_corner(bench))
    assert core_startup.environment()[0] == frequencies


def test_core_startup_stops_on_a_garbled_duty(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", "fifty")
    monkeypatch.setattr(core_startup, "bench_corner", fake_corner(bench))
    with pytest.raises(SystemExit):
        core_startup.environment()
    assert "SIGNOFF_DUTY_PCT is not a number" in capsys.readouterr().err


def test_core_startup_runs_the_preset_case_alone_off_50(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DUTY_PCT", "45")
    monkeypatch.setenv("SIGNOFF_FIN_MHZ", "800")
    monkeypatch.setattr(core_startup, "bench_corner", fake_corner(bench))
    monkeypatch.setattr(core_startup, "searched_bands", lambda v, f, fins: {800: 2})
    monkeypatch.setattr(core_startup, "band_search", lambda *arguments: pytest.fail("no band search off 50 %"))
    ran = []

    def run(case, fin, band, vstart, preset, cycles, vdd, folder):
        ran.append((case, band, cycles))
        return {"settle_ns": "1.00"}, 0.7

    monkeypatch.setattr(core_startup, "run", run)
    core_startup.main()
    assert ran == [("preset", 2, 96)]
    out = capsys.readouterr().out
    assert "band = 2" in out and "settle_ns = 1.00" in out


@pytest.mark.parametrize(("fin", "cases"), [("800", []), (None, ["longest", "above", "below"])])
def test_core_startup_at_50_runs_the_band_search(bench, monkeypatch, capsys, fin, cases):
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    if fin:
        monkeypatch.setenv("SIGNOFF_FIN_MHZ", fin)
    else:
        monkeypatch.delenv("SIGNOFF_FIN_MHZ", raising=False)
    monkeypatch.setattr(core_startup, "bench_corner", fake_corner(bench))
    searched, ran = [], []

    def band_search(frequency, vdd, folder):
        searched.append(frequency)
        return {"search_band": "2", "search_vctrl_v": "0.7000", "search_locked": "1"}

    def run(case, frequency, band, vstart, preset, cycles, vdd, folder):
        ran.append((case, frequency, band, round(vstart, 3)))
        return {"settled": "1"}, 0.7

    monkeypatch.setattr(core_startup, "band_search", band_search)
    monkeypatch.setattr(core_startup, "run", run)
    core_startup.main()
    out = capsys.readouterr().out
    if fin:
        assert searched == [800] and ran == []
        assert "search_locked = 1" in out
    else:
        assert searched == [800, 600]
        assert [case for case, frequency, _, _ in ran if frequency == 800] == cases
        assert ("above", 600, 2, 0.75) in ran and ("below", 600, 2, 0.65) in ran
        assert "search_locked_600 = 1" in out and "above_settled_800 = 1" in out


def test_searched_bands_come_from_the_three_point_search(bench, monkeypatch):
    asked = []
    monkeypatch.setattr(delay_line, "search_point", lambda vdd, folder, fin: asked.append(fin) or (3, 0.7, 1e-9))
    assert core_startup.searched_bands(1.8, str(bench), [800]) == {800: 3}
    assert asked == [800]


# fit

def fake_block_runs(monkeypatch):
    monkeypatch.setattr(fit, "window_thresholds",
                        lambda corner, folder: {"v_hi": 0.9, "v_lo": 0.56, "v_quarter": 0.81, "quarter_above": True})
    monkeypatch.setattr(fit, "line_interpolator_run", lambda corner, folder, bands, fin: [k * PERIOD / 192 for k in range(33)])
    monkeypatch.setattr(fit, "output_path", lambda corner, folder, period: (200e-12, 3e-12))
    monkeypatch.setattr(fit, "pump_and_filter", lambda corner, folder, vctrl, band: {
        "pump_up": 250e-6, "pump_down": 250e-6, "capacitance": 1.2e-12, "v_preset": 0.53, "v_min": 0.2,
        "v_max": 1.6})
    monkeypatch.setattr(fit, "offset_charge", lambda corner, folder, vctrl, period: 1e-15)


def sweep_table():
    vctrl = [0.56, 0.73, 0.9]
    return {(band, v): (400 + 200 * band + 300 * (v - 0.56)) * PS for band in range(4) for v in vctrl}


@pytest.mark.parametrize("percent", ["47", "53", None])
def test_fit_holds_the_taps_at_half_the_period_whatever_the_input_duty(tmp_path, monkeypatch, percent):
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    if percent:
        monkeypatch.setenv("SIGNOFF_DUTY_PCT", percent)
    fake_block_runs(monkeypatch)
    corner = types.SimpleNamespace(folder=tmp_path)
    parameters = fit.fit(corner, 800e6, tmp_path / "fit", sweep=sweep_table(), flip=2e-12)
    assert parameters.tap_high == pytest.approx(0.5 * PERIOD, abs=1e-6 * PS)
    measured = fit.fit(corner, 800e6, tmp_path / "fit", sweep=sweep_table(), flip=2e-12, tap_high=0.6 * PERIOD)
    assert measured.tap_high == pytest.approx(0.6 * PERIOD)


def test_bench_setting_reads_its_own_variable_and_range():
    from vilstrobedll.spice import bench_setting
    assert bench_setting("SIGNOFF_FIN_MHZ", 800, 600, 800, {}) == 800.0
    assert bench_setting("SIGNOFF_FIN_MHZ", 800, 600, 800, {"SIGNOFF_FIN_MHZ": "650"}) == 650.0
    with pytest.raises(SimulationError, match="SIGNOFF_FIN_MHZ 599 lies outside 600 to 800"):
        bench_setting("SIGNOFF_FIN_MHZ", 800, 600, 800, {"SIGNOFF_FIN_MHZ": "599"})
    with pytest.raises(SimulationError, match="not a number"):
        bench_setting("SIGNOFF_FIN_MHZ", 800, 600, 800, {"SIGNOFF_FIN_MHZ": "8e2x"})


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_lock_run_releases_the_servos_or_holds_them(bench, monkeypatch, order):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    for servos in order:
        with pytest.raises(Stop):
            delay_line.lock_run(1.8, str(bench), 800, 1, 0.75, "test", servos=servos)
        deck = (bench / "delay_line_lock_test.sp").read_text()
        release = float(re.search(r"^vpresetn presetn 0 pulse\(0 \{vdd\} ([0-9.e+-]+)n ", deck, re.M).group(1)) * 1e-9
        stop_time = float(re.search(r"^tran \S+ ([0-9.e+-]+)n", deck, re.M).group(1)) * 1e-9
        if servos:
            assert stop_time == pytest.approx(50 * PERIOD, rel=1e-5)
            assert release == pytest.approx(0.1e-9 + 3 * PERIOD, rel=1e-5)
        else:
            assert stop_time == pytest.approx(10 * PERIOD, rel=1e-5)
            assert release > stop_time


@pytest.mark.parametrize("servos", [True, False])
def test_lock_refine_places_the_lock_from_one_coarse_run(monkeypatch, servos):
    calls = []

    def line(vdd, folder, fin_mhz, band, v, tag, servos=True, coarse=False):
        calls.append((tag, v, servos, coarse))
        # a line of 1 ns/V that the sweep's slope overstates by a fifth
        delay = 0.5 * PERIOD + (v - 0.70) * 1e-9
        return delay, 1e-12, 3e-3, 0.0

    monkeypatch.setattr(delay_line, "lock_run", line)
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    result = delay_line.lock_refine(1.8, "unused", 800, 1, 0.72, 1.2e-9, servos=servos)
    assert [(tag, held, coarse) for tag, _, held, coarse in calls] == [("first", servos, True), ("lock", servos, False)]

    # 20 mV too slow: the first run reads 20 ps long and the sweep's slope asks for 16.7 mV less
    assert calls[1][1] == pytest.approx(0.72 - 20e-12 / 1.2e-9, abs=1e-9)
    assert result["lock_error"] == pytest.approx(20e-12 - 20e-12 / 1.2, abs=1e-15)


def test_coarse_lock_run_takes_half_the_time_points(bench, monkeypatch):
    monkeypatch.setattr(delay_line, "ngspice", stop)
    steps = []
    for coarse in (False, True):
        with pytest.raises(Stop):
            delay_line.lock_run(1.8, str(bench), 800, 1, 0.75, "test", coarse=coarse)
        deck = (bench / "delay_line_lock_test.sp").read_text()
        steps.append(float(re.search(r"^tran ([0-9.]+)p ", deck, re.M).group(1)) * 1e-12)
    assert steps == [pytest.approx(PERIOD / 100), pytest.approx(PERIOD / 50)]


def trial_results(outcomes):
    """A stand-in for core_startup.trial that ends band b in outcomes[b]."""
    tried = []

    def trial(fin, band, vstart, vdd, folder):
        tried.append((band, round(vstart, 3)))
        outcome, wrong = outcomes[band]
        return outcome, {"wrong": wrong, "settled": True, "settle": 2e-8, "error": -1e-12,
                         "vctrl": 0.6 + 0.1 * band, "beta": 0.2}
    return trial, tried


@pytest.mark.parametrize(("outcomes", "bands", "kept", "locked"), [
    ({0: ("hi", 0), 1: ("inside", 0)}, [0, 1], 1, 1),
    ({0: ("quarter", 0), 1: ("inside", 0)}, [0, 1], 1, 1),
    ({0: ("quarter", 0), 1: ("lo", 0)}, [0, 1, 0], 0, 1),
    ({0: ("lo", 0)}, [0], -1, 0),
    ({0: ("hi", 0), 1: ("hi", 0), 2: ("hi", 0), 3: ("hi", 0)}, [0, 1, 2, 3], -1, 0),
])
def test_band_search_follows_the_sequencer(monkeypatch, outcomes, bands, kept, locked):
    trial, tried = trial_results(outcomes)
    monkeypatch.setattr(core_startup, "trial", trial)
    figures = core_startup.band_search(800, 1.8, "folder")
    assert [band for band, _ in tried] == bands
    assert figures["search_band"] == str(kept)
    assert figures["search_locked"] == str(locked)
    assert figures["search_bands_tried"] == str(len(bands))


def test_band_search_adds_wrong_way_cycles_and_starts_each_trial_where_the_last_ended(monkeypatch):
    trial, tried = trial_results({0: ("hi", 2), 1: ("hi", 1), 2: ("inside", 0)})
    monkeypatch.setattr(core_startup, "trial", trial)
    figures = core_startup.band_search(800, 1.8, "folder")
    assert figures["search_wrong_way_cycles"] == "3"
    assert [vstart for _, vstart in tried] == [0.9, 0.6, 0.7]


def test_band_search_keeps_no_band_outside_the_window(monkeypatch):
    trial, _ = trial_results({0: ("hi", 0), 1: ("hi", 0), 2: ("hi", 0), 3: ("inside", 0)})
    monkeypatch.setattr(core_startup, "trial", trial)
    monkeypatch.setattr(core_startup.delay_line, "window", lambda vdd: (0.5, 0.85))
    assert core_startup.band_search(800, 1.8, "folder")["search_locked"] == "0"
