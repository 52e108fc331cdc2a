import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(RuntimeError):
    pass


class Corner:
    """The sign-off tool's command-bench environment for one corner and sample."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("missing environment: " + ", ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")
        self.folder.mkdir(parents=True, exist_ok=True)

    def defines(self, name):
        """True when the cells netlist holds a subcircuit of that name."""
        return re.search(rf"^\s*\.subckt\s+{name}\s", self.netlist.read_text(), re.M | re.I) is not None

    def includes(self, *levels, stdcells=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if stdcells:
            lines.append(f".include {STDCELLS}")
        lines += [f".include {ROOT / 'circuits' / (level + '.sp')}" for level in levels]
        return "\n".join(lines)


def bench_setting(name, default, low, high, environment=None):
    """A number from the environment variable name, default when unset or empty, inside low to high."""
    text = (os.environ if environment is None else environment).get(name, "").strip()
    if not text:
        return float(default)
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} is not a number: {text!r}") from None
    if not low <= value <= high:
        raise SimulationError(f"{name} {value:g} lies outside {low:g} to {high:g}")
    return value


def input_duty(environment=None):
    """High time of the input clock as a share of its period, from SIGNOFF_DUTY_PCT (50 % when unset or empty)."""
    return bench_setting("SIGNOFF_DUTY_PCT", 50, 40, 60, environment) / 100


def bench_corner(bench, *files):
    """The corner of a command bench, or an exit with the bench's name when a variable or file is missing."""
    try:
        corner = Corner()
        for path in files:
            if not Path(path).is_file():
                raise SimulationError(f"missing file: {path}")
    except SimulationError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
    return corner


PASSIVE_CORNERS = ("low", "high")
PASSIVE_INCLUDES = {
    "resistor parameters": re.compile(r"^(\.include[ \t]+\S*/parameters_res_)(nom|low|high)(\.spice)[ \t]*$", re.M | re.I),
    "capacitor parameters": re.compile(r"^(\.include[ \t]+\S*/parameters_cap_)(nom|low|high)(\.spice)[ \t]*$", re.M | re.I),
    "resistor and capacitor models": re.compile(
        r"^(\.include[ \t]+\S*rescap/res_)(typical|low|high)(__cap_)(typical|low|high)(\.spice)[ \t]*$", re.M | re.I),
    "linear resistor and capacitor models": re.compile(
        r"^(\.include[ \t]+\S*rescap/res_)(typical|low|high)(__cap_)(typical|low|high)(__lin\.spice)[ \t]*$", re.M | re.I),
}
# the sign-off tool also writes the word as a parameter, which ngspice cannot read
PASSIVES_PARAMETER = re.compile(r"^\.param[ \t]+passives[ \t]*=.*\n?", re.M | re.I)


def switch_passives(header, passives):
    """The sign-off header with its resistor and capacitor corner files switched to passives, low or high.

    The tool's `at` cannot set the passive corner, so a bench switches the kit's include lines itself. Each
    of the four kinds must stand exactly once in the header. A `.param passives=` line is dropped.
    """
    if passives not in PASSIVE_CORNERS:
        raise SimulationError(f"passive corner {passives!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    for kind, pattern in PASSIVE_INCLUDES.items():
        found = len(pattern.findall(header))
        if found != 1:
            raise SimulationError(f"the header holds {found} include lines of {kind}, expected one")
    switched = PASSIVE_INCLUDES["resistor parameters"].sub(rf"\g<1>{passives}\g<3>", header)
    switched = PASSIVE_INCLUDES["capacitor parameters"].sub(rf"\g<1>{passives}\g<3>", switched)
    for kind in ("resistor and capacitor models", "linear resistor and capacitor models"):
        switched = PASSIVE_INCLUDES[kind].sub(rf"\g<1>{passives}\g<3>{passives}\g<5>", switched)
    switched = PASSIVES_PARAMETER.sub("", switched)
    return f"* resistors and capacitors {passives}\n" + switched


def passives_header(corner, environment=None):
    """Point the corner at its own copy of the header with the passive corner of SIGNOFF_PASSIVES, when set.

    Returns the passive corner, or None when the variable is unset or empty and the header stays.
    """
    passives = (os.environ if environment is None else environment).get("SIGNOFF_PASSIVES", "").strip()
    if not passives:
        return None
    text = switch_passives(corner.header.read_text(), passives)
    header = corner.folder / f"header_passives_{passives}.spice"
    header.write_text(text)
    corner.header = header
    return passives


LOG_PROBLEMS = (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"no such vector",
                r"doAnalyses: (?!pause requested)", r"measure .* failed", r"could not find",
                r"time is behind vtime", r"output in the past", r"impossible delay", r"event is in the past")


# a transient ended by `stop when`: with XSPICE in the circuit, ngspice 45 reports the pause as
# 'Too many iterations without convergence' rather than 'pause requested'
STOP_BLOCK = re.compile(r"^\s*\d+\s*: condition met: stop\s+when .*\n(?:doAnalyses: .*\n)?\s*\n?"
                        r"tran simulation interrupted\s*$", re.MULTILINE)


def log_problem(text):
    """The first line fragment of an ngspice log that makes its results worthless, or None.

    A transient ended by `stop when` is not a problem; the d_cosim warnings are, because they mean the
    logic and the analog side no longer share one time.
    """
    text = STOP_BLOCK.sub("", text)
    for pattern in LOG_PROBLEMS:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            return match.group(0).strip()
    return None


def run(deck_text, folder, name):
    """Write a deck into its own folder, run ngspice in batch mode and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    problem = log_problem(text)
    if problem:
        raise SimulationError(f"ngspice reported '{problem}' on {deck}; see {log}")
    return text


def measured(log, name):
    """A value printed by a .control meas or print line, which must be there and finite."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"measure {name} did not run")
    value = float(match.group(1))
    if value != value:
        raise SimulationError(f"measure {name} is not a number")
    return value


STATISTICS = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
              "iterations": "Transient iterations", "seconds": "Transient analysis time",
              "load_seconds": "Transient load time"}


def run_statistics(log):
    """Time points, iterations and seconds of the last transient, from the `rusage all` that follows it in a log."""
    values = {}
    for key, label in STATISTICS.items():
        found = re.findall(rf"^{re.escape(label)}(?: \(seconds\))? = (\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise SimulationError(f"no '{label}' line in the log; was rusage run after the transient?")
        try:
            value = float(found[-1])
        except ValueError:
            raise SimulationError(f"'{label}' is not a number: {found[-1]!r}") from None
        values[key] = value if key.endswith("seconds") else int(value)
    return values
