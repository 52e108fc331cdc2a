"""Results table of the datasheet from a sign-off run's values.csv and the configuration's rows."""

import csv
import json
import math
import sys
import tomllib
from pathlib import Path

# what each bench simulates
SOURCES = {
    "delay_line": "schematic",
    "core_startup": "schematic",
    "pfd": "schematic",
    "window": "schematic",
    "interpolator": "extracted",
    "dither": "extracted",
    "mixer": "extracted",
    "loop": "extracted",
    "supply": "extracted",
    "noise": "estimate",
    "model": "model",
    "logic": "RTL",
    "flow": "flow",
}
CORNERS = ("tt", "ss", "ff")


class TableError(ValueError):
    pass


def source(bench):
    """What a bench simulates, with its name; a bench with no entry in SOURCES is an error."""
    if bench not in SOURCES:
        raise TableError(f"bench {bench} has no source (schematic, extracted, model, ...) in SOURCES")
    return f"{SOURCES[bench]} ({bench})"


def load_rows(config):
    """[[spec]] rows of a configuration and every file it includes, in file order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"missing configuration {config}")
    data = tomllib.loads(config.read_text())
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += load_rows(config.parent.parent / name if not Path(name).is_absolute() else name)
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise TableError(f"row without name or figure in {config}")
        rows.append(row)
    return rows


def load_values(path):
    """row name -> corner -> list of values, from values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing values file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"unparsed value {line['value']!r} of row {line['row']}") from None
            if math.isnan(value):
                raise TableError(f"row {line['row']} has no number at {line['where']}")
            corner = line["where"].split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(row, numbers):
    """The value nearest to failing the row, or beyond it."""
    if not numbers:
        raise TableError(f"no values for row {row['name']}")
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return max(numbers)
    if low is not None and high is None:
        return min(numbers)
    if low is None:
        raise TableError(f"row {row['name']} has neither min nor max")
    return min(numbers, key=lambda value: min(value - low, high - value))


def margin(row, value):
    """Distance inside the limit, negative when the row is missed."""
    sides = []
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if row.get("min") is not None:
        sides.append(value - row["min"])
    return min(sides)


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if row.get("min") is not None and row.get("max") is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row.get("max") is not None:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return "%d" % value
    return "%.4g" % value


def summarise(rows, values):
    """One line a row: worst value a corner, least margin, source and status."""
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        per_corner = values.get(row["name"], {})
        cells = {}
        margins = []
        for corner in CORNERS:
            if corner in per_corner:
                value = worst(row, per_corner[corner])
                cells[corner] = number(value)
                margins.append(margin(row, value))
            else:
                cells[corner] = ""
        if margins:
            least = min(margins)
            status = "met" if least >= 0 else "missed"
        else:
            least = None
            status = "not measured"
        if row.get("stretch") and status != "not measured":
            status += " (stretch)"
        lines.append({
            "name": row["name"], "limit": limit_text(row), **cells,
            "margin": "" if least is None else number(least),
            "source": source(bench),
            "status": status,
        })
    return lines


def goal_lines(report):
    """Goals as judged in the run's report.json."""
    path = Path(report)
    if not path.is_file():
        raise TableError(f"missing report {path}")
    checks = json.loads(path.read_text()).get("checks")
    if not isinstance(checks, dict) or "goals" not in checks:
        raise TableError(f"{path} has no goals check")
    return [(item["name"], item["status"], item["text"]) for item in checks["goals"].get("items", [])]


def render(lines, goals, heading):
    columns = ("name", "limit", "tt", "ss", "ff", "margin", "source", "status")
    titles = {"name": "row", "margin": "least margin"}
    widths = {c: max(len(titles.get(c, c)), *(len(line[c]) for line in lines)) for c in columns}
    rule = "  ".join("=" * widths[c] for c in columns)
    out = [heading, "", rule, "  ".join(titles.get(c, c).ljust(widths[c]) for c in columns).rstrip(), rule]
    out += ["  ".join(line[c].ljust(widths[c]) for c in columns).rstrip() for line in lines]
    out += [rule, ""]
    for name, status, text in goals:
        out.append(f"Goal {name}: {status}, {text}.")
        out.append("")
    return "\n".join(out)


def main(argv):
    if len(argv) != 5:
        print("usage: datasheet.py CONFIG RUN_FOLDER OUTPUT RUN_NAME", file=sys.stderr)
        return 2
    config, folder, output, run = argv[1:]
    try:
        rows = load_rows(config)
        values = load_values(Path(folder) / "spec" / "values.csv")
        goals = goal_lines(Path(folder) / "report.json")
    except TableError as error:
        print("datasheet: " + str(error), file=sys.stderr)
        return 1
    heading = (f".. generated by vilstrobedll/datasheet.py from the sign-off run {run}; rerun it, do not edit\n")
    Path(output).write_text(render(summarise(rows, values), goals, heading))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
