import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402
from crossings import CrossingError, Run, Target, judge, log_faults, parse_figures, worst  # noqa: E402


# parsing

def test_figures_from_echo_and_meas_lines():
    text = "\n".join([
        "bbpd_test ss_cold",
        "offset_ps = -3.25",
        "detector_current    =  -7.281923e-05 from=  3.000000e-10 to=  1.550500e-09",
        "buffer_rise_delay   =  2.210000e-10 targ=  3.321000e-09 trig=  3.100000e-09",
        "corner tt, fin 800 MHz, vdd 1.8 V",
        "monotonic = 1",
    ])
    figures = parse_figures(text)
    assert figures == {"offset_ps": -3.25, "detector_current": -7.281923e-05,
                       "buffer_rise_delay": 2.21e-10, "monotonic": 1.0}


def test_later_line_of_a_name_wins():
    assert parse_figures("gain = 1.0\ngain = 2.0\n") == {"gain": 2.0}


@pytest.mark.parametrize("text", [
    "offset_ps = failed",
    "offset_ps = 4.0 ps",
    "offset_ps = nan",
    "offset_ps = inf",
    "",
    "no figures at all\n",
])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(CrossingError):
        parse_figures(text)


def test_failed_measure_and_error_are_found():
    log = "\n".join([
        "Error: measure  never  when(WHEN) : out of interval",
        " meas tran never when v(a)=5 rise=1 failed!",
        "fine = 1.5E-09",
    ])
    faults = log_faults(log)
    assert len(faults) == 2
    assert any("never" in fault and "failed" in fault for fault in faults)


def test_expected_failed_measure_is_left_out():
    log = "\n".join([
        "Error: measure  decided  when(WHEN) : out of interval",
        " meas tran decided when v(xdut.decision)=8.550000e-01 cross=1 failed!",
        "Error: measure  fb_mid  when(WHEN) : out of interval",
    ])
    assert log_faults(log, ("decided",)) == ["Error: measure  fb_mid  when(WHEN) : out of interval"]
    assert len(log_faults(log)) == 3


def test_ngspice_abort_is_a_fault():
    assert log_faults("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n", ("decided",))


def test_clean_log_has_no_faults():
    assert log_faults("Note: Simulation executed from .control section\nfine = 1.5E-09\n") == []


# targets

def test_max_catches_a_factor_of_two():
    target = Target("buffer_rise_time_ps", "max", high=80)
    assert target.met(53)
    assert not target.met(2 * 53)
    assert not target.met(80.5)


def test_min_catches_a_factor_of_two():
    target = Target("gain_at_10ps", "min", low=0.5)
    assert target.met(0.9)
    assert not target.met(0.9 / 2)


def test_magnitude_holds_both_signs():
    target = Target("offset_ps", "magnitude", high=5)
    assert target.met(4.9) and target.met(-4.9)
    assert not target.met(5.1) and not target.met(-5.1)


def test_range_and_equal():
    assert Target("quarter_share", "range", 0.22, 0.28).met(0.25)
    assert not Target("quarter_share", "range", 0.22, 0.28).met(0.5)
    assert not Target("quarter_share", "range", 0.22, 0.28).met(0.125)
    assert Target("monotonic", "equal", 1).met(1.0)
    assert not Target("monotonic", "equal", 1).met(0.0)


def test_near_tt_is_relative_to_the_reference():
    target = Target("nbias_current_ua", "near_tt", high=0.2)
    assert target.met(60.0, 52.7)
    assert not target.met(64.0, 52.7)
    assert not target.met(42.0, 52.7)
    assert not target.met(2 * 52.7, 52.7)
    assert target.met(52.7, 60.0)
    assert not target.met(52.7, 2 * 52.7)


def test_target_without_a_value_or_reference_is_not_judged():
    assert Target("offset_ps", "max", high=5).met(float("nan")) is None
    assert Target("nbias_current_ua", "near_tt", high=0.2).met(50.0, None) is None


# judging

@pytest.mark.parametrize("statuses, expected", [
    (["met", "missed"], "missed"),
    (["missed", "met"], "missed"),
    (["broke", "met", "missed"], "broke"),
    (["missed", "met", "broke"], "broke"),
    (["worked", "met"], "met"),
    (["met", "worked"], "met"),
])
def test_worst_status_in_any_order(statuses, expected):
    assert worst(statuses) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(CrossingError):
        worst([])


RUN = Run("output_buffer", "benches/output_buffer_test.sp", show=["buffer_rise_delay_ps"],
          targets=[Target("buffer_rise_time_ps", "max", high=80)])


def test_judge_met_and_missed():
    met = {"figures": {"buffer_rise_delay_ps": 221, "buffer_rise_time_ps": 53}, "error": ""}
    missed = {"figures": {"buffer_rise_delay_ps": 221, "buffer_rise_time_ps": 106}, "error": ""}
    assert judge(RUN, met) == ("met", "")
    status, reason = judge(RUN, missed)
    assert status == "missed"
    assert "buffer_rise_time_ps 106" in reason and "at most 80" in reason


def test_judge_broke_on_error_or_missing_figure():
    assert judge(RUN, {"figures": {}, "error": "exit 1"}) == ("broke", "exit 1")
    status, reason = judge(RUN, {"figures": {"buffer_rise_time_ps": 53}, "error": ""})
    assert status == "broke" and "buffer_rise_delay_ps" in reason


def test_judge_relative_target_without_tt_breaks():
    run = Run("bias_gen", "benches/bias_gen_test.sp", targets=[Target("nbias_current_ua", "near_tt", high=0.2)])
    result = {"figures": {"nbias_current_ua": 50.0}, "error": ""}
    assert judge(run, result, None)[0] == "broke"
    assert judge(run, result, {"nbias_current_ua": 52.7})[0] == "met"
    assert judge(run, result, {"nbias_current_ua": 70.0})[0] == "missed"


# running

def test_missing_bench_breaks(tmp_path):
    run = Run("nokit", "benches/nokit_test.sp")
    result = crossings.execute(run, "ss_cold", tmp_path)
    assert "missing bench" in result["error"]
    assert judge(run, result)[0] == "broke"


def test_failing_command_breaks(tmp_path, monkeypatch):
    script = "import sys; print('offset_ps = 1.0'); print('late bench', file=sys.stderr); sys.exit(3)"
    monkeypatch.setattr(crossings, "command_line", lambda run, corner, folder: [sys.executable, "-c", script])
    run = Run("pfd", "benches/pfd_test.sp", command=True, show=["offset_ps"])
    result = crossings.execute(run, "ff_hot", tmp_path)
    assert result["error"] == "exit 3: late bench"
    assert judge(run, result)[0] == "broke"


def test_command_figures_are_read(tmp_path, monkeypatch):
    script = "print('corner ff_hot'); print('offset_ps = -2.5')"
    monkeypatch.setattr(crossings, "command_line", lambda run, corner, folder: [sys.executable, "-c", script])
    run = Run("pfd", "benches/pfd_test.sp", command=True, show=["offset_ps"])
    result = crossings.execute(run, "ff_hot", tmp_path)
    assert result["error"] == ""
    assert result["figures"] == {"offset_ps": -2.5}
    assert judge(run, result) == ("worked", "no numeric target")


def test_deck_without_log_breaks(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "command_line",
                        lambda run, corner, folder: [sys.executable, "-c", "print('offset_ps = 1.0')"])
    run = Run("pfd", "benches/pfd_test.sp", show=["offset_ps"])
    result = crossings.execute(run, "tt", tmp_path)
    assert result["error"] == "no ngspice log"


def test_report_marks_misses_and_broken_runs():
    results = {
        ("output_buffer", "tt"): {"figures": {"buffer_rise_delay_ps": 221, "buffer_rise_time_ps": 53},
                                  "error": "", "cpu_s": 30.0},
        ("output_buffer", "ss_cold"): {"figures": {"buffer_rise_delay_ps": 250, "buffer_rise_time_ps": 95},
                                       "error": "", "cpu_s": 30.0},
        ("output_buffer", "ff_hot"): {"figures": {}, "error": "exit 1: ngspice failed", "cpu_s": 6.0},
    }
    text = crossings.report([RUN], ["tt", "ss_cold", "ff_hot"], results, "start", "end")
    assert "95 (miss)" in text
    assert "53 (miss)" not in text
    assert "exit 1: ngspice failed" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("output_buffer")]
    assert ["output_buffer", "ff_hot", "broke"] == rows[-1][:3]
    assert ["output_buffer", "ss_cold", "missed"] == rows[-2][:3]


def test_order_puts_long_crossings_first_and_long_tt_runs_last():
    runs = {run.name: run for run in crossings.RUNS}
    jobs = [(runs[name], corner) for name in ("bbpd", "core_startup_800", "interpolator_800")
            for corner in ("tt", "ss_cold", "ff_hot")]
    ordered = [(run.name, corner) for run, corner in crossings.order(jobs)]
    assert ordered[:2] == [("core_startup_800", "ss_cold"), ("core_startup_800", "ff_hot")]
    assert ordered[-1] == ("core_startup_800", "tt")
    assert ordered.index(("interpolator_800", "ff_hot")) < ordered.index(("bbpd", "tt"))
    assert sorted(ordered) == sorted((run.name, corner) for run, corner in jobs)


def test_unfinished_batch_lists_runs_not_run():
    results = {("output_buffer", "tt"): {"figures": {"buffer_rise_delay_ps": 221, "buffer_rise_time_ps": 53},
                                         "error": "", "cpu_s": 30.0}}
    text = crossings.report([RUN], ["tt", "ss_cold"], results, "start", None)
    assert "had not all ended" in text
    rows = [line.split() for line in text.splitlines() if line.startswith("output_buffer  ss_cold")]
    assert rows and rows[0][2:4] == ["not", "run"]
