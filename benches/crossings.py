#!/usr/bin/env python3
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_DECK = ROOT / "benches" / "run_deck.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEXT = {
    "tt": ("tt", "1.80", "25", "typical"),
    "ss_cold": ("ss", "1.71", "-40", "low"),
    "ff_hot": ("ff", "1.71", "105", "high"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(.*?)\s*$")
MEASURE_NOTE = re.compile(r"^(\s+\w+=\s*\S+)*$")
FAILED_MEASURE = re.compile(r"(?im)^.*\bmeas\w*\b.*\bfailed\b.*$")
SPICE_ERROR = re.compile(r"(?m)^\s*(?:Error\b.*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$")
MEASURE_NAME = re.compile(r"(?i)\b(?:meas\w*\s+\w+|error:\s+measure)\s+(\w+)")


class CrossingError(ValueError):
    pass


@dataclass
class Target:
    figure: str
    kind: str
    low: float = None
    high: float = None
    source: str = "block"

    def text(self):
        if self.kind == "min":
            return f"at least {self.low:g}"
        if self.kind == "max":
            return f"at most {self.high:g}"
        if self.kind == "range":
            return f"{self.low:g} to {self.high:g}"
        if self.kind == "equal":
            return f"{self.low:g}"
        if self.kind == "magnitude":
            return f"within ±{self.high:g}"
        if self.kind == "near_tt":
            return f"within ±{100 * self.high:g}% of tt"
        raise CrossingError(f"unknown target kind {self.kind}")

    def met(self, value, reference=None):
        """True or False, or None where the target cannot be judged."""
        if value is None or not math.isfinite(value):
            return None
        if self.kind == "min":
            return value >= self.low
        if self.kind == "max":
            return value <= self.high
        if self.kind == "range":
            return self.low <= value <= self.high
        if self.kind == "equal":
            return value == self.low
        if self.kind == "magnitude":
            return abs(value) <= self.high
        if self.kind == "near_tt":
            if reference is None or not math.isfinite(reference) or reference == 0:
                return None
            return abs(value / reference - 1) <= self.high
        raise CrossingError(f"unknown target kind {self.kind}")


@dataclass
class Run:
    name: str
    bench: str
    command: bool = False
    fin_mhz: int = None
    show: list = field(default_factory=list)
    targets: list = field(default_factory=list)
    may_fail: tuple = ()

    def figures(self):
        names = list(self.show)
        for target in self.targets:
            if target.figure not in names:
                names.append(target.figure)
        return names


def deck(name, show, targets=(), may_fail=()):
    return Run(name, f"benches/{name}_test.sp", show=show, targets=list(targets), may_fail=may_fail)


# shortest bench of every block, with the limits and first-cut targets that apply
RUNS = [
    deck("bias_gen", ["nbias_current_ua", "supply_current_ua", "startup_ns"],
         [Target("nbias_current_ua", "near_tt", high=0.2)]),
    deck("charge_pump", ["up_min_ua", "up_max_ua", "dn_min_ua", "dn_max_ua"],
         [Target("mismatch_max_pct", "max", high=5)]),
    deck("loop_filter", ["filter_cap_pf", "preset_v", "preset_settle_5mv_ns", "leak_droop_mv_per_us"]),
    deck("pfd", ["gain_min", "gain_max", "offset_ps", "reset_width_up_ps"],
         [Target("wrong_sign", "equal", 0), Target("gain_min", "min", low=0.75), Target("gain_max", "max", high=1.25)]),
    deck("vctrl_window", ["hi_threshold_v", "lo_threshold_v", "quarter_threshold_v"],
         [Target("quarter_share", "range", 0.22, 0.28, "specification")]),
    deck("output_buffer", ["buffer_rise_delay_ps", "buffer_fall_delay_ps"],
         [Target("buffer_rise_time_ps", "max", high=80), Target("buffer_fall_time_ps", "max", high=80)]),
    deck("output_replica", ["buffer_delay_ps", "replica_delay_ps", "trim_step_ps"],
         [Target("mismatch_rise_ps", "magnitude", high=10), Target("mismatch_fall_ps", "magnitude", high=10)]),
    deck("bbpd", ["resolve_minus1_ps", "resolve_plus1_ps"],
         [Target("offset_ps", "magnitude", high=5),
          Target("correct_minus5", "equal", 1), Target("correct_minus1", "equal", 1),
          Target("correct_plus1", "equal", 1), Target("correct_plus5", "equal", 1)],
         # a decision that never flips leaves this measure empty and prints a resolve time of -1
         may_fail=("decided",)),
    deck("tspc_div8", ["out_duty_900", "out_delay_800_ps"],
         [Target("divide_ok_500", "equal", 1), Target("divide_ok_800", "equal", 1),
          Target("divide_ok_900", "equal", 1)]),
    Run("interpolator_800", "benches/interpolator.py", command=True, fin_mhz=800, show=["step_ps"],
        targets=[Target("dnl_max_lsb", "max", high=0.6, source="specification"),
                 Target("dnl_min_lsb", "min", low=-0.6, source="specification"),
                 Target("monotonic", "equal", 1, source="specification")]),
]
for fin in (600, 800):
    RUNS.append(Run(f"delay_line_{fin}", "benches/delay_line.py", command=True, fin_mhz=fin,
                    show=["band_lock", "vctrl_lock_v", "band_ratio_smallest", "band_ratio_largest",
                          "window_ratio_smallest", "window_ratio_largest", "supply_ma"],
                    targets=[Target("lock_low_mhz", "max", high=600, source="specification"),
                             Target("lock_high_mhz", "min", low=800, source="specification"),
                             Target("band_overlap_pct", "min", low=10, source="specification"),
                             Target("spacing_error_ps", "max", high=12, source="specification"),
                             Target("kdl_spread", "max", high=2.5),
                             Target("swing_share", "min", low=0.8),
                             Target("vctrl_room", "min", low=0.25, source="loop budget"),
                             Target("slow_limit_share", "max", high=1, source="loop budget"),
                             Target("kdl_ns_per_v", "range", 0.4, 1.2, "loop budget")]))
RUNS.append(Run("core_startup_800", "benches/core_startup.py", command=True, fin_mhz=800,
                show=["search_band", "search_settle_ns", "search_vctrl_v", "search_static_error_ps"],
                targets=[Target("search_wrong_way_cycles", "equal", 0), Target("search_locked", "equal", 1),
                         Target("search_beta", "range", 0.1, 0.3, "loop budget")]))

# the longest runs go first, and the tt runs of the command benches last
COST = {"core_startup_800": 3, "delay_line_600": 2, "delay_line_800": 2, "interpolator_800": 1}


def order(jobs):
    def key(job):
        run, corner = job
        cost = COST.get(run.name, 0)
        deferred = corner == "tt" and cost > 0
        return (deferred, cost if deferred else -cost)
    return sorted(jobs, key=key)


# parsing

def parse_figures(text):
    """The 'name = number' lines of a bench's output. A name without a number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()

        # ngspice's meas lines follow the value with its trig, targ or at times
        first, _, rest = value.partition(" ")
        try:
            number = float(first)
        except ValueError:
            raise CrossingError(f"unparsed figure line: {line.strip()!r}") from None
        if rest.strip() and not MEASURE_NOTE.match(" " + rest.strip()):
            raise CrossingError(f"unparsed figure line: {line.strip()!r}")
        if not math.isfinite(number):
            raise CrossingError(f"figure {name} is not finite: {value}")
        figures[name] = number
    if not figures:
        raise CrossingError("no figures printed")
    return figures


def log_faults(text, may_fail=()):
    """Failed measures and ngspice errors in a deck's log, leaving out the measures that a deck expects to fail."""
    faults = []
    for line in FAILED_MEASURE.findall(text) + SPICE_ERROR.findall(text):
        name = MEASURE_NAME.search(line)
        if name and name.group(1).lower() in may_fail:
            continue
        if line.strip() not in faults:
            faults.append(line.strip())
    return faults


# judging

SEVERITY = {"worked": 0, "met": 1, "missed": 2, "broke": 3}


def worst(statuses):
    if not statuses:
        raise CrossingError("no status to judge")
    return max(statuses, key=lambda status: SEVERITY[status])


def judge(run, result, reference=None):
    """Status and reason of one run. reference holds the tt figures for targets relative to tt."""
    if result.get("error"):
        return "broke", result["error"]
    figures = result["figures"]
    missing = [name for name in run.figures() if name not in figures]
    if missing:
        return "broke", "not printed: " + ", ".join(missing)
    if not run.targets:
        return "worked", "no numeric target"
    misses = []
    unjudged = []
    for target in run.targets:
        value = figures[target.figure]
        verdict = target.met(value, (reference or {}).get(target.figure))
        if verdict is None:
            unjudged.append(target.figure)
        elif not verdict:
            misses.append(f"{target.figure} {value:.4g} against {target.text()}")
    if unjudged:
        return "broke", "cannot judge " + ", ".join(unjudged) + " without its tt figure"
    if misses:
        return "missed", "; ".join(misses)
    return "met", ""


# running

def command_line(run, corner, folder):
    if run.command:
        return [sys.executable, str(RUN_DECK), "--out", str(folder), "--command", corner, sys.executable, run.bench]
    return [sys.executable, str(RUN_DECK), "--out", str(folder), str(ROOT / run.bench), corner]


def execute(run, corner, out):
    folder = Path(out) / f"{run.name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.pop("SIGNOFF_FIN_MHZ", None)
    if run.fin_mhz:
        environment["SIGNOFF_FIN_MHZ"] = str(run.fin_mhz)
    result = {"run": run.name, "corner": corner, "folder": str(folder), "figures": {}, "error": "", "cpu_s": 0.0}
    bench = ROOT / run.bench
    if not bench.is_file():
        result["error"] = f"missing bench {run.bench}"
        return result

    # wait4 gives the CPU time of this run alone when two run side by side
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
        try:
            process = subprocess.Popen(command_line(run, corner, folder), cwd=ROOT, env=environment,
                                       stdout=stdout, stderr=stderr)
        except OSError as error:
            result["error"] = f"cannot start: {error}"
            return result
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime

    text = (folder / "stdout.txt").read_text(errors="replace")
    try:
        result["figures"] = parse_figures(text)
    except CrossingError as error:
        result["error"] = str(error)
    if process.returncode != 0:
        lines = (folder / "stderr.txt").read_text(errors="replace").strip().splitlines()
        result["error"] = f"exit {process.returncode}" + (f": {lines[-1].strip()}" if lines else "")
    elif not run.command:
        log = folder / "log.txt"
        faults = log_faults(log.read_text(errors="replace"), run.may_fail) if log.is_file() else ["no ngspice log"]
        if faults and not result["error"]:
            result["error"] = "; ".join(faults[:3])
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


# report

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def value_text(run, name, result, reference):
    if result is None:
        return "not run"
    if name not in result["figures"]:
        return "none"
    value = result["figures"][name]
    text = f"{value:.4g}"
    for target in run.targets:
        if target.figure == name and target.met(value, reference.get(name) if reference else None) is False:
            text += " (miss)"
    return text


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def report(runs, corners, results, started, finished):
    commit = git("rev-parse", "--short", "HEAD")
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line.strip()]
    state = f"with {len(changed)} tracked files changed in the work tree" if changed else "with a clean work tree"
    ending = f"ended at {finished}." if finished else "had not all ended when it was written."
    paragraphs = [
        f"This file is generated by benches/crossings.py (make crossings). The runs started at {started} on "
        f"commit {commit}, {state}, and {ending} Every figure is a schematic figure from ngspice on the "
        "hand-written netlists with their wire-load estimates.",
        "Each block's shortest bench runs once at the two crossings of the specification's ranges, beside tt. "
        "The crossings put the passives at the opposite extreme to the transistors. The core start-up bench "
        "runs the band search from reset at 800 MHz alone.",
        "A run worked when it printed every figure without an ngspice error, met or missed its targets when it "
        "has any, and broke otherwise. The targets are the specification's limits, the first-cut targets of the "
        "architecture's Blocks table and, where marked, its loop budgets. The interpolator and the delay line "
        "run without mismatch here, although their rows hold the limits over the mismatch seeds. The pfd and pump "
        "are judged on the sign and gain of their net charge at the input rate, and the bias generator at "
        "±20% against its own tt run.",
    ]
    wrap = [textwrap.fill(paragraph, width=100) for paragraph in paragraphs]
    lines = [
        "Crossing runs",
        "=============",
        "",
        wrap[0],
        "",
        wrap[1],
        "",
        table(["corner", "process", "vdd (V)", "temperature (°C)", "resistors and capacitors"],
              [[corner, *CORNER_TEXT[corner]] for corner in corners]),
        "",
        wrap[2],
        "",
        "Figures",
        "-------",
        "",
    ]
    rows = []
    for run in runs:
        reference = (results.get((run.name, "tt")) or {}).get("figures", {})
        for name in run.figures():
            target = next((t for t in run.targets if t.figure == name), None)
            rows.append([run.name, name]
                        + [value_text(run, name, results.get((run.name, corner)), reference) for corner in corners]
                        + [target.text() if target else "", target.source if target else ""])
    lines += [table(["run", "figure", *corners, "target", "from"], rows), "", "Runs", "----", ""]
    rows = []
    for run in runs:
        reference = (results.get((run.name, "tt")) or {}).get("figures")
        for corner in corners:
            result = results.get((run.name, corner))
            if result is None:
                rows.append([run.name, corner, "not run", "", ""])
                continue
            status, reason = judge(run, result, reference)
            rows.append([run.name, corner, status, f"{result['cpu_s'] / 60:.1f}", reason or ""])
    lines.append(table(["run", "corner", "result", "CPU (min)", "reason"], rows))
    total = sum(result["cpu_s"] for result in results.values()) / 60
    lines += ["", f"The runs took {total:.0f} CPU minutes in all, one ngspice thread each.", ""]
    return "\n".join(lines)


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings, beside tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "crossing_runs.rst"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--only", default="", help="runs to do, with commas between them")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(arguments)

    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        parser.error(f"corners are {', '.join(CORNERS)}")
    names = [name for name in options.only.split(",") if name]
    runs = [run for run in RUNS if not names or run.name in names]
    if names and len(runs) != len(names):
        parser.error(f"runs are {', '.join(run.name for run in RUNS)}")
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = now()
    results = {}

    # the file is rewritten after every run, so a stopped batch still shows what it ran
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(execute, run, corner, options.out)
                   for run, corner in order([(run, corner) for run in runs for corner in corners])]
        for future in as_completed(futures):
            result = future.result()
            results[(result["run"], result["corner"])] = result
            Path(options.doc).write_text(report(runs, corners, results, started, None))

    text = report(runs, corners, results, started, now())
    Path(options.doc).write_text(text)
    print(text)
    statuses = [judge(run, results[(run.name, corner)], (results.get((run.name, "tt")) or {}).get("figures"))[0]
                for run in runs for corner in corners]
    return 1 if "broke" in statuses else 0


if __name__ == "__main__":
    sys.exit(main())
