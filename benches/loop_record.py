#!/usr/bin/env python3
"""Appends the loop-bench runs under signoff output folders to doc/loop_runs.rst, failed runs too."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "loop_runs.rst"

TITLE = """Loop runs
=========

Every section below is one run of the loop bench (benches/loop.py) on schematic netlists, with every
analog block as transistors and the logic co-simulated in d_cosim. ``make loop``, ``make loop-corners``
and ``make loop-duty`` append a section for each run through benches/loop_record.py, which writes this
file, so it is not edited by hand. A run whose bench failed is recorded with the error it printed. The
commit is the one the work tree stood on, and the number of changed files counts the files under
circuits, rtl, benches and vilstrobedll that differed from it or were not in it yet.
"""

FIGURES = [
    ("locked", "locked", ""),
    ("static_phase_error_ps", "static phase error, cycles 32 to 127", "ps"),
    ("jitter_pp_ps", "deterministic jitter, peak to peak, cycles 32 to 127", "ps"),
    ("position_range_steps", "position range, cycles 32 to 127", "steps"),
    ("cash_changes_before_step", "cash changes before the step", ""),
    ("code_shift_steps", "code shift after the 60 ps step", "steps"),
    ("expected_shift_steps", "expected code shift", "steps"),
    ("relocked", "relocked", ""),
    ("relock_ns", "relock time after the step", "ns"),
    ("loop_cycles", "cycles simulated", ""),
    ("power_mw", "supply power, locked", "mW"),
    ("model_relock_ns", "model relock time after the step", "ns"),
    ("model_code_shift_steps", "model code shift after the step", "steps"),
    ("model_error_pct", "model against transistors, larger difference", "%"),
    ("band_preset", "band preset", ""),
    ("vctrl_preset_v", "vctrl preset", "V"),
    ("beta", "core gain per cycle", ""),
    ("hold_step_ps", "step from 127 to 128", "ps"),
    ("detector_flip_ps", "detector flip point", "ps"),
    ("loop_timepoints", "loop run, accepted time points", ""),
    ("loop_rejected", "loop run, rejected time points", ""),
    ("cpu_minutes_fit", "CPU minutes, fit", "min"),
    ("cpu_minutes_hold", "CPU minutes, held-code runs", "min"),
    ("cpu_minutes_detector", "CPU minutes, detector runs", "min"),
    ("cpu_minutes_loop", "CPU minutes, loop run", "min"),
    ("cpu_minutes_total", "CPU minutes, whole bench", "min"),
]


def values(text):
    """name = number lines of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def provenance(path):
    """The fields of a run's provenance.txt, whole lines after the equals sign."""
    if not path.is_file():
        return {}
    return dict(re.findall(r"^(\w+) = (.*\S)\s*$", path.read_text(), re.MULTILINE))


def failure(text):
    """The error a failed bench printed, or None when it printed its last figure."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith("loop bench failed:"):
            return line
    if "cpu_minutes_total" in values(text):
        return None
    if any(line.startswith("Traceback") for line in lines):
        return lines[-1]
    return "the bench stopped before its last figure" + (f" after '{lines[-1]}'" if lines else "")


def table(rows):
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = "=" * width + "  " + "=" * value_width
    lines = [rule, f"{'figure':<{width}}  value", rule]
    lines += [f"{name:<{width}}  {value}" for name, value in rows]
    lines.append(rule)
    return "\n".join(lines)


def section(point):
    """One run's section from its folder (spec/loop/POINT under a signoff output folder)."""
    log = point / "command.log"
    if not log.is_file():
        raise SystemExit(f"{point}: no command.log, so the bench never ran there")
    text = log.read_text(errors="replace")
    run = provenance(point / "provenance.txt")
    found = values(text)
    corner = point.name.split("_")[0]
    fin = run.get("fin_mhz", found.get("fin_mhz", "unknown"))
    duty = run.get("duty_pct", found.get("duty_pct"))
    duty = f"{duty}% input duty" if duty else "input duty not recorded"
    if run.get("ends") == "relock":
        length = f"ended at relock (at most {run.get('cycles', 'unknown')} cycles)"
    else:
        length = f"{run.get('cycles', 'unknown')} cycles"
    heading = f"{corner}, {fin} MHz, {duty}, {length}, {run.get('date', 'date unknown')}"
    where = point.relative_to(ROOT) if point.is_relative_to(ROOT) else point
    lines = [heading, "-" * len(heading), "",
             f"Commit {run.get('commit', 'unknown')} with {run.get('changed', 'an unknown number of')} changed files "
             f"in the work tree, run folder {where}.", ""]
    error = failure(text)
    if error:
        lines += [f"The bench failed: ``{error}``", ""]
    skipped = [line.strip() for line in text.splitlines() if line.startswith("no model comparison:")]
    if skipped:
        lines += [f"The model comparison was not made: ``{skipped[0]}``", ""]
    rows = []
    for key, name, unit in FIGURES:
        if key in found:
            if unit == "steps" and found[key] == "1":
                unit = "step"
            rows.append((name, f"{found[key]} {unit}".strip()))
    if rows:
        lines += [table(rows), ""]
    return "\n".join(lines)


def main(folders):
    if not folders:
        raise SystemExit("usage: loop_record.py SIGNOFF_OUTPUT_FOLDER...")
    sections = []
    for folder in folders:
        points = sorted(p for p in (Path(folder).resolve() / "spec" / "loop").glob("*") if p.is_dir())
        if not points:
            raise SystemExit(f"{folder}: no loop run under spec/loop")
        sections += [section(point) for point in points]
    text = RECORD.read_text() if RECORD.is_file() else TITLE
    RECORD.write_text(text.rstrip("\n") + "\n\n" + "\n".join(sections).rstrip("\n") + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
