import importlib.util
from pathlib import Path

import pytest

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
