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

    def includes(self, *levels, stdcells=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if stdcells:
            lines.append(f".include {STDCELLS}")
        lines += [f".include {ROOT / 'circuits' / (level + '.sp')}" for level in levels]
        return "\n".join(lines)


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
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"no such vector",
                    r"doAnalyses: ", r"measure .* failed", r"could not find"):
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            raise SimulationError(f"ngspice reported '{match.group(0).strip()}' on {deck}; see {log}")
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
