#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the cocotb cases that close dll_ctrl around the model."""
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vilstrobedll import closed_loop  # noqa: E402

CASES = [
    "cold_start_600", "cold_start_700", "cold_start_800",
    "faster_than_band_0", "slower_than_band_3", "rejects_bands_600", "return_at_minimum_overlap",
    "standby_exit_fast_rail", "standby_exit_slow_rail", "standby_exit_longest_line", "standby_exit_harmonic",
    "loss_on_vctrl", "loss_on_position", "manual_load",
    "carry_lock_point", "carry_lock_point_one_step_up", "carry_lock_point_one_step_down",
]
OUT_OF_BAND = ["faster_than_band_0", "slower_than_band_3"]


class BenchError(RuntimeError):
    pass


def reset_test(folder):
    """Unknown output bits and failed checks of the Icarus reset test."""
    sources = [ROOT / "tests/rtl/reset_tb.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'tests/rtl'}", "-o", str(image)]
                              + [str(s) for s in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed on the reset test\n" + compiled.stdout + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = folder / "reset.log"
    log.write_text(ran.stdout + ran.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", ran.stdout, re.M)
    finished = re.search(r"^(PASS|FAIL) reset", ran.stdout, re.M)
    if ran.returncode != 0 or not found or not finished:
        raise BenchError(f"the reset test did not finish; see {log}")
    failed_checks = [line for line in ran.stdout.splitlines()
                     if line.startswith("FAIL") and not line.startswith("FAIL reset:")]
    return int(found.group(1)), failed_checks


def read_verdicts(path):
    if not path.is_file():
        raise BenchError(f"the cocotb cases wrote no verdicts to {path}")
    verdicts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            verdict = json.loads(line)
            verdicts[verdict["case"]] = verdict
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"{path}:{number}: unreadable verdict {line!r}") from None
    unknown = sorted(set(verdicts) - set(CASES))
    if unknown:
        raise BenchError(f"verdicts from cases the bench does not list: {unknown}")
    return verdicts


def tally(verdicts):
    """Failed cases (a case without a verdict counts), the cal_fail figure and one line per case."""
    failures, lines = 0, []
    for name in CASES:
        verdict = verdicts.get(name)
        if verdict is None:
            failures += 1
            lines.append(f"{name}: FAIL, no verdict")
            continue
        failures += not verdict["passed"]
        figures = " ".join(f"{key}={value}" for key, value in verdict["figures"].items())
        problems = "; ".join(verdict["problems"])
        lines.append(f"{name}: {'pass' if verdict['passed'] else 'FAIL'} {figures}"
                     + (f" ({problems})" if problems else ""))
    flagged = all(verdicts.get(name, {}).get("passed") and verdicts[name]["figures"].get("cal_fail") == 1
                  for name in OUT_OF_BAND)
    return failures, int(flagged), lines


def main():
    began = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    unknown_outputs, reset_failures = reset_test(folder)
    for line in reset_failures:
        print(f"reset: {line}", file=sys.stderr)
    print(f"reset: {'pass' if not reset_failures and unknown_outputs == 0 else 'FAIL'}", file=sys.stderr)

    verdict_file = folder / "cases.jsonl"
    if verdict_file.exists():
        verdict_file.unlink()
    closed_loop.run_cocotb("test_logic_bench", folder / "cocotb", test_dir=ROOT / "benches" / "cocotb",
                           extra_env={"LOGIC_RESULTS": str(verdict_file)})
    verdicts = read_verdicts(verdict_file)

    failures, flagged, lines = tally(verdicts)
    for line in lines:
        print(line, file=sys.stderr)
    failures += len(reset_failures)
    print(f"failures = {failures}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"reset_unknown_outputs = {unknown_outputs}")
    print(f"logic bench took {time.time() - began:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, closed_loop.ClosedLoopError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")
