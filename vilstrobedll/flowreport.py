import math
import re


class FlowReportError(ValueError):
    """A flow log or report is missing, incomplete or garbled."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is not finite: {text!r}")
    return value


def section(text, name):
    """The lines between 'section NAME' and the next 'section' line, which must exist."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"section {name}"]
    if len(starts) != 1:
        raise FlowReportError(f"expected one section {name}, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("section "):
            return "\n".join(body)
        body.append(line)
    raise FlowReportError(f"section {name} is not closed; the report was cut short")


# detailed routing

def route_violations(log_text):
    """Violations left after the last iteration of the detailed router."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log_text, re.M)
    if not counts:
        raise FlowReportError("the detailed-route log has no violation count")
    if "DRT-0198" not in log_text:
        raise FlowReportError("the detailed-route log does not reach the end of routing")
    last = counts[-1]
    if not last.isdigit():
        raise FlowReportError(f"violation count is not a whole number: {last!r}")
    return int(last)


# timing

def worst_path_slack(text):
    """The least slack among the paths of a report_checks listing."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        found = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not found:
            raise FlowReportError(f"unreadable slack line: {line.strip()!r}")
        value = _number(found.group(1), "path slack")
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise FlowReportError(f"slack and verdict disagree: {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise FlowReportError("the listing holds no timed path")
    return min(slacks)


def worst_slacks(text):
    """Worst setup and hold slack (ns) of one corner's report, checked against its path listings."""
    summary = section(text, "slack")
    found = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side} (\S+)\s*$", summary, re.M)
        if len(lines) != 1:
            raise FlowReportError(f"expected one 'worst slack {side}' line, found {len(lines)}")
        found[side] = _number(lines[0], f"worst {side} slack")

    # the summary must be the worst of the listed paths, so no path group went unread
    for side, name in (("max", "setup"), ("min", "hold")):
        listed = worst_path_slack(section(text, name))
        if abs(listed - found[side]) > 1.5e-3:
            raise FlowReportError(f"worst {name} slack {found[side]} is not the worst listed path {listed}")
    return {"setup": found["max"], "hold": found["min"]}


# power and size

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def power_groups(text, name="power"):
    """Power of each group of a report_power section and its total, in mW, keyed in lower case."""
    body = section(text, name)
    if "(Watts)" not in body:
        raise FlowReportError(f"the {name} report does not state its unit as Watts")
    rows = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0] not in POWER_GROUPS + ("Total",):
            continue
        if fields[0] in rows:
            raise FlowReportError(f"two {fields[0]} rows in the {name} report")
        if len(fields) != 6 or not fields[5].endswith("%"):
            raise FlowReportError(f"unreadable {fields[0]} row: {line!r}")
        internal, switching, leakage, total = (_number(value, "power") for value in fields[1:5])
        if min(internal, switching, leakage, total) < 0:
            raise FlowReportError(f"negative power in {line!r}")
        if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
            raise FlowReportError(f"{fields[0]} row does not add up: {line!r}")
        rows[fields[0]] = total * 1e3
    missing = [group for group in POWER_GROUPS + ("Total",) if group not in rows]
    if missing:
        raise FlowReportError(f"the {name} report has no {', '.join(missing)} row")
    total = rows["Total"]
    if total <= 0:
        raise FlowReportError(f"the {name} report gives no power")
    if abs(sum(rows[group] for group in POWER_GROUPS) - total) > 1e-3 * total:
        raise FlowReportError(f"the groups of the {name} report do not add up to its total")
    return {group.lower(): value for group, value in rows.items()}


def total_power_mw(text, name="power"):
    """Total power of a report_power section, in mW."""
    return power_groups(text, name)["total"]


def activity_annotation(text):
    """Pins by the source of their activity, from report_activity_annotation; the VCD must cover some."""
    counts = {}
    for line in section(text, "annotation").splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s+(\d+)\s*", line)
        if not found or found.group(1) in counts:
            raise FlowReportError(f"unreadable annotation line: {line.strip()!r}")
        counts[found.group(1)] = int(found.group(2))
    if counts.get("vcd", 0) == 0:
        raise FlowReportError("no pin activity came from the VCD")
    return counts


def design_size(text):
    """Logic cells (fill, tap and decap left out), flops and the cells' area in um2."""
    body = section(text, "size")
    values = {}
    for name in ("cells", "flops", "area_um2"):
        lines = re.findall(rf"^{name} (\S+)\s*$", body, re.M)
        if len(lines) != 1:
            raise FlowReportError(f"expected one {name} line, found {len(lines)}")
        values[name] = _number(lines[0], name)
    for name in ("cells", "flops"):
        if values[name] <= 0 or values[name] != int(values[name]):
            raise FlowReportError(f"implausible size {values}")
        values[name] = int(values[name])
    if values["area_um2"] <= 0 or values["flops"] > values["cells"]:
        raise FlowReportError(f"implausible size {values}")
    return values


# gate-level simulation

def gate_level_updates(text):
    """Updates simulated by a gate-level power testbench that passed its checks."""
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    if failures:
        raise FlowReportError(f"the gate-level simulation failed: {failures[0]}")
    if not re.search(r"^PASS power_tb$", text, re.M):
        raise FlowReportError("the gate-level simulation did not finish")
    lines = re.findall(r"^updates = (\S+)$", text, re.M)
    if len(lines) != 1 or not lines[0].isdigit():
        raise FlowReportError(f"expected one whole updates line, found {lines}")
    return int(lines[0])
