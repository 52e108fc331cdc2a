#!/usr/bin/env python3
"""Tuning curves of the delay line from a delay_line run folder at tt, ss and ff."""
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import delay_line  # noqa: E402
from vilstrobedll.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CORNER_STYLES = {"tt": "-", "ss": "--", "ff": ":"}
TARGET_STYLES = {600: (0, (6, 2, 1, 2)), 800: (0, (2, 2))}


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not a finite number: {value!r}")
    return float(value)


def _numbers(path, name, values):
    if not isinstance(values, list):
        raise MeasureError(f"{path}: {name} is not a list")
    return [_number(path, name, value) for value in values]


def read_sweep(path, corner):
    """Window and each band's (vctrl in V, line delay in ps) from one corner's sweep table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no sweep table for {corner}: {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not a sweep table ({error})") from None
    if not isinstance(record, dict):
        raise MeasureError(f"{path}: not a sweep table")
    for key in ("corner", "window_v", "sweep_mhz", "bands"):
        if key not in record:
            raise MeasureError(f"{path}: no {key}")
    if record["corner"] != corner:
        raise MeasureError(f"{path}: table of corner {record['corner']!r} in the {corner} folder")

    window = _numbers(path, "window_v", record["window_v"])
    if len(window) != 2 or not window[0] < window[1]:
        raise MeasureError(f"{path}: window_v must be the fast and the slow limit, fast first")
    sweep_mhz = _number(path, "sweep_mhz", record["sweep_mhz"])
    if sweep_mhz <= 0:
        raise MeasureError(f"{path}: sweep_mhz must be positive")

    bands = {}
    if not isinstance(record["bands"], list):
        raise MeasureError(f"{path}: bands is not a list")
    for entry in record["bands"]:
        if not isinstance(entry, dict) or not {"band", "vctrl_v", "delay_ps"} <= set(entry):
            raise MeasureError(f"{path}: a band entry lacks band, vctrl_v or delay_ps")
        band = entry["band"]
        if isinstance(band, bool) or not isinstance(band, int):
            raise MeasureError(f"{path}: band {band!r} is not a band number")
        vctrls = _numbers(path, f"band {band} vctrl_v", entry["vctrl_v"])
        delays = _numbers(path, f"band {band} delay_ps", entry["delay_ps"])
        if len(vctrls) < 2 or len(vctrls) != len(delays):
            raise MeasureError(f"{path}: band {band} has {len(vctrls)} vctrl and {len(delays)} delay values")
        if any(b <= a for a, b in zip(vctrls, vctrls[1:])):
            raise MeasureError(f"{path}: band {band} vctrl does not rise")
        if min(delays) <= 0:
            raise MeasureError(f"{path}: band {band} has a delay that is not positive")
        if window[0] < vctrls[0] - 1e-6 or window[1] > vctrls[-1] + 1e-6:
            raise MeasureError(f"{path}: band {band} sweep does not span the window")
        if band in bands:
            raise MeasureError(f"{path}: band {band} appears twice")
        bands[band] = (vctrls, delays)
    if sorted(bands) != list(range(delay_line.BANDS)):
        raise MeasureError(f"{path}: bands {sorted(bands)} instead of 0 to {delay_line.BANDS - 1}")
    return {"window": tuple(window), "sweep_mhz": sweep_mhz, "bands": bands}


def read_netlist(folder):
    """The netlist kind that signoff names in the run's values.csv (schematic or extracted)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"no {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    kinds = {row.get("netlist") for row in rows}
    if not rows or None in kinds or "" in kinds:
        raise MeasureError(f"{path}: no netlist column or no rows")
    return ", ".join(sorted(kinds))


def read_run(folder, corners=CORNERS):
    """Sweep tables of the corners in a signoff sim run folder of the delay_line bench, and its netlist."""
    folder = Path(folder)
    tables = {corner: read_sweep(folder / "spec" / "delay_line" / corner / "delay_line_sweep.json", corner)
              for corner in corners}
    return tables, read_netlist(folder)


def plot(tables, netlist, output):
    figure, axis = plt.subplots(figsize=(9, 5.6))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    handles = []
    for band in range(delay_line.BANDS):
        handles.append(Line2D([], [], color=colours[band], marker="o", markersize=3, label=f"band {band}"))
    for corner, table in tables.items():
        style = CORNER_STYLES.get(corner, "-.")
        for band, (vctrls, delays) in sorted(table["bands"].items()):
            axis.plot(vctrls, delays, style, marker="o", markersize=3, color=colours[band])
        fast, slow = table["window"]
        for limit in (fast, slow):
            axis.axvline(limit, color="grey", linewidth=1, linestyle=style)
        handles.append(Line2D([], [], color="black", linestyle=style, label=f"{corner} line delay (ps)"))
        handles.append(Line2D([], [], color="grey", linestyle=style,
                              label=f"{corner} vctrl window, {fast:.4g} to {slow:.4g} V"))

    for fin in delay_line.TEST_MHZ:
        half = 0.5e6 / fin
        handles.append(axis.axhline(half, color="firebrick", linewidth=1, linestyle=TARGET_STYLES.get(fin, "--"),
                                    label=f"{fin} MHz half period, {half:.0f} ps"))

    sweeps = sorted({table["sweep_mhz"] for table in tables.values()})
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("line delay (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)
    axis.set_title(f"delay-line bench sweep at {', '.join(f'{s:.0f}' for s in sweeps)} MHz, "
                   f"{', '.join(tables)}, {netlist}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    try:
        tables, netlist = read_run(argv[1])
    except MeasureError as error:
        sys.exit(f"plot_tuning: {error}")
    plot(tables, netlist, argv[2])


if __name__ == "__main__":
    main(sys.argv)
