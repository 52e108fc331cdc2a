import importlib.util
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

RUN_600 = """fin_mhz = 600
locked = 1
static_phase_error_ps = 1.1264
code_shift_steps = 6
relocked = 1
relock_ns = 87.2180
power_mw = 11.4559
model_relock_ns = 93.3333
model_code_shift_steps = 7.0000
model_error_pct = 16.67
cpu_minutes_model = 1.3
cpu_minutes_total = 22.3
"""


def loop_record():
    path = Path(__file__).parents[1] / "benches" / "loop_record.py"
    spec = importlib.util.spec_from_file_location("loop_record", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(tmp_path, log, fin="600"):
    point = tmp_path / "out" / "spec" / "loop" / "tt"
    point.mkdir(parents=True)
    (point / "command.log").write_text(log)
    (point / "provenance.txt").write_text(f"date = 2026-12-22 10:00 UTC\ncommit = 0123456789\nchanged = 0\n"
                                          f"fin_mhz = {fin}\ncycles = 320\nends = relock\n")
    return tmp_path / "out"


def recorded(tmp_path, monkeypatch, log):
    record = loop_record()
    monkeypatch.setattr(record, "RECORD", tmp_path / "loop_runs.rst")
    record.main([str(run_folder(tmp_path, log))])
    return (tmp_path / "loop_runs.rst").read_text()


def row(text, name):
    lines = [line for line in text.splitlines() if line.startswith(name + "  ")]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0][len(name):].strip()


def test_record_keeps_the_model_comparison(tmp_path, monkeypatch):
    text = recorded(tmp_path, monkeypatch, RUN_600)
    assert row(text, "model against transistors, larger difference") == "16.67 %"
    assert row(text, "model relock time after the step") == "93.3333 ns"
    assert row(text, "model code shift after the step") == "7.0000 steps"
    assert row(text, "relock time after the step") == "87.2180 ns"
    assert "tt, 600 MHz" in text
    assert "The bench failed" not in text and "not made" not in text


def test_record_names_a_comparison_that_was_not_made(tmp_path, monkeypatch):
    log = "\n".join(line for line in RUN_600.splitlines() if not line.startswith("model_"))
    log += "\nno model comparison: the trace does not hold its final code for a window before its end\n"
    text = recorded(tmp_path, monkeypatch, log)
    assert "The model comparison was not made: ``no model comparison: the trace does not hold" in text
    assert "model against transistors" not in text
    assert "The bench failed" not in text


def test_record_without_the_bench_log_fails(tmp_path, monkeypatch):
    record = loop_record()
    monkeypatch.setattr(record, "RECORD", tmp_path / "loop_runs.rst")
    folder = tmp_path / "out"
    (folder / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no command.log"):
        record.main([str(folder)])
    assert not (tmp_path / "loop_runs.rst").exists()

# input duty in the record

def duty_run_folder(tmp_path, log, provenance=None):
    point = tmp_path / "spec" / "loop" / "tt"
    point.mkdir(parents=True)
    (point / "command.log").write_text(log)
    if provenance is not None:
        (point / "provenance.txt").write_text(provenance)
    return point


FINISHED = "fin_mhz = 800\nduty_pct = 45\nlocked = 1\ncpu_minutes_total = 20.1\n"
PROVENANCE = ("date = 2027-01-05 10:00 UTC\ncommit = abc\nchanged = 3\nfin_mhz = 800\nduty_pct = {duty}\n"
              "cycles = 320\nends = relock\n")


@pytest.mark.parametrize("duty", ["45", "55"])
def test_record_heading_names_the_duty(tmp_path, duty):
    point = duty_run_folder(tmp_path, FINISHED.replace("45", duty), PROVENANCE.format(duty=duty))
    heading = loop_record().section(point).splitlines()[0]
    assert heading.startswith(f"tt, 800 MHz, {duty}% input duty, ended at relock")


def test_record_takes_the_duty_from_the_figures_without_provenance(tmp_path):
    point = duty_run_folder(tmp_path, FINISHED.replace("45", "55"))
    assert ", 55% input duty, " in loop_record().section(point).splitlines()[0]


def test_record_of_a_run_without_duty_says_so(tmp_path):
    point = duty_run_folder(tmp_path, FINISHED.replace("duty_pct = 45\n", ""),
                       PROVENANCE.format(duty="").replace("duty_pct = \n", ""))
    assert ", input duty not recorded, " in loop_record().section(point).splitlines()[0]


def test_loop_provenance_records_the_duty(tmp_path):
    loop.write_provenance(tmp_path, 800.0, 0.45, 320, True)
    assert "duty_pct = 45\n" in (tmp_path / "provenance.txt").read_text()
    assert loop_record().provenance(tmp_path / "provenance.txt")["duty_pct"] == "45"
