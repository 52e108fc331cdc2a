#!/usr/bin/env python3
"""Mean supply current of each block of dll_top, from a held-code run of the loop deck."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from vilstrobedll import measure  # noqa: E402
from vilstrobedll.spice import ROOT, SimulationError, run  # noqa: E402

HOLD_CASH, HOLD_COIN = 126, 1
CYCLES = 32
# two whole control periods, so the divider and the sampling flops are averaged over their own cycle
WINDOW = (16, 32)
UNMETERED_SHARE = 1e-3

# block of each instance that draws from vdd, by level; an instance not listed here fails the run
BLOCKS = {
    "delay_line": {"xref": "converters", "xfb": "converters", "xadjust": "duty adjuster", "xservo*": "duty servos",
                   "*": "line and replica bias"},
    "dll_core": {"xbias": "bias_gen", "xreplica": "line and replica bias", "xline": None, "xpfd": "pfd",
                 "xpump": "charge pump", "xfilter": "loop filter", "xwindow": "vctrl window"},
    "dll_top": {"xcore": None, "xinterp": "phase_interp", "xconvert": "converters", "xbuffer": "output buffer",
                "xreplica": "output replica", "xbbpd": "bbpd", "xdivider": "divider",
                "xbufclk": "sampling flops and clock buffer", "xsampleclock": "sampling flops and clock buffer",
                "xsamplelate": "sampling flops and clock buffer", "xsamplehi": "sampling flops and clock buffer",
                "xsamplelo": "sampling flops and clock buffer",
                "xsamplequarter": "sampling flops and clock buffer",
                "xthermclock": "sampling flops and clock buffer", "xbuf*": "logic buffers"},
}


class AmmeterError(ValueError):
    pass


def slug(block):
    return re.sub(r"\W+", "_", block).strip("_")


def meter_node(block):
    return f"am_{slug(block)}"


def meter_source(block):
    return f"vam_{slug(block)}"


def block_of(level, instance):
    table = BLOCKS[level]
    if instance in table:
        return table[instance]
    for pattern, block in table.items():
        if pattern.endswith("*") and instance.startswith(pattern[:-1]):
            return block
    raise AmmeterError(f"{level}: instance {instance} draws from vdd but belongs to no block")


def metered(text, level):
    """A level's subcircuit with each instance's vdd taken to its block's meter node.

    Returns the new text and the blocks it meters. An instance that stands for a lower level (block
    None) keeps vdd, because its contents are metered there.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    blocks, result = set(), []
    for line in lines:
        body, mark, comment = line.partition("$")
        words = body.split()
        if not words or words[0].startswith(("*", ".")) or "vdd" not in words[1:]:
            result.append(line)
            continue
        if not words[0].lower().startswith("x"):
            raise AmmeterError(f"{level}: {words[0]} ties vdd to something that is not an instance")
        block = block_of(level, words[0].lower())
        if block is None:
            result.append(line)
            continue
        node = meter_node(block)
        blocks.add(block)
        words = [words[0]] + [node if word == "vdd" else word for word in words[1:]]
        result.append(" ".join(words) + (f" {mark}{comment}" if mark else ""))
    return "\n".join(result) + "\n", blocks


def metered_deck(deck, folder):
    """The loop deck with metered copies of the three levels and a zero-volt source for each block."""
    folder = Path(folder)
    blocks = set()
    for level in ("delay_line", "dll_core", "dll_top"):
        include = f".include {ROOT / 'circuits' / (level + '.sp')}"
        if include not in deck.splitlines():
            raise AmmeterError(f"the loop deck does not include {level}")
        text, found = metered((ROOT / "circuits" / f"{level}.sp").read_text(), level)
        copy = folder / f"{level}_metered.sp"
        copy.write_text(text)
        deck = deck.replace(include, f".include {copy}")
        blocks |= found
    names = sorted(blocks)
    lines = deck.splitlines()
    supply = [k for k, line in enumerate(lines) if line.startswith("vdut vdd_dut 0 ")]
    write = [k for k, line in enumerate(lines) if line.startswith("wrdata waves.txt")]
    if len(supply) != 1 or len(write) != 1:
        raise AmmeterError("the loop deck has no single supply source and wrdata line to meter")
    saves = [k for k, line in enumerate(lines) if line.startswith("save ")]
    if len(saves) != 1:
        raise AmmeterError("the loop deck has no single save line to add the meters to")
    probes = " ".join(f"i({meter_source(name)})" for name in names)
    lines[saves[0]] += " " + " ".join(f"{meter_source(name)}#branch" for name in names)
    lines.insert(write[0] + 1, f"wrdata ammeter.txt i(vdut) {probes}")
    sources = [f"{meter_source(name)} vdd_dut {meter_node(name)} 0" for name in names]
    lines[supply[0]:supply[0]] = [".global " + " ".join(meter_node(name) for name in names)] + sources
    return "\n".join(lines) + "\n", names


def mean_currents(waves, names, start, stop):
    """Mean current (A) into each named block and the whole supply's over [start, stop].

    The sum of the blocks must equal the supply's current, so a supply path that no meter sees fails.
    """
    time = np.asarray(waves["time"], float)
    if not (time[0] <= start < stop <= time[-1]):
        raise AmmeterError(f"window {start:.4g} to {stop:.4g} s lies outside the run, "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))

    def mean(values):
        values = np.interp(grid, time, np.asarray(values, float))
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))

    for name in ["i(vdut)"] + [f"i({meter_source(n)})" for n in names]:
        if name not in waves:
            raise AmmeterError(f"no vector {name} in the run")
    total = -mean(waves["i(vdut)"])
    if not total > 0:
        raise AmmeterError(f"the supply delivers {total:.4g} A")
    currents = {name: mean(waves[f"i({meter_source(name)})"]) for name in names}
    unmetered = total - sum(currents.values())
    if abs(unmetered) > UNMETERED_SHARE * total:
        raise AmmeterError(f"{unmetered * 1e3:.4f} mA of the {total * 1e3:.4f} mA supply passes no meter")
    return currents, total


def table(currents, total, vdd):
    """Rows of (block, mA, mW, share %), largest first, and the total row."""
    if not currents:
        raise AmmeterError("no block currents")
    if not (np.isfinite(vdd) and vdd > 0):
        raise AmmeterError(f"vdd {vdd} is not positive")
    rows = [(name, current * 1e3, current * vdd * 1e3, 100 * current / total)
            for name, current in sorted(currents.items(), key=lambda item: -item[1])]
    rows.append(("total", total * 1e3, total * vdd * 1e3, 100.0))
    return rows


def shown(value):
    """A figure to four places, leakage-sized negatives shown as zero."""
    return f"{0.0 if abs(value) < 5e-5 else value:.4f}"


def text_table(rows, fin):
    width = max(len(row[0]) for row in rows + [("block",)])
    rule = f"{'=' * width}  ========  ========  ======"
    lines = [rule, f"{'block':<{width}}  mA        mW        share", rule]
    for name, milliamps, milliwatts, share in rows:
        if name == "total":
            lines.append(rule)
        share = 0.0 if abs(share) < 0.05 else share
        lines.append(f"{name:<{width}}  {shown(milliamps):<8}  {shown(milliwatts):<8}  {share:.1f}%")
    lines.append(rule)
    return f"held code 127 at {fin:g} MHz, mean over cycles {WINDOW[0]} to {WINDOW[1]}\n" + "\n".join(lines)


def main():
    import delay_line
    import loop
    from vilstrobedll.spice import Corner

    corner = Corner()
    fin = loop.input_mhz()
    period = 1e-6 / fin
    fit_folder = corner.folder / "fit"
    fit_folder.mkdir(parents=True, exist_ok=True)
    lock = delay_line.lock_point(delay_line.sweep(corner.vdd, str(fit_folder)), corner.vdd, str(fit_folder), fin)

    folder = corner.folder / "ammeter"
    folder.mkdir(parents=True, exist_ok=True)
    loop.compile_logic(folder, HOLD_CASH, HOLD_COIN, lock["band"], run_at=1 << 20)
    deck = loop.loop_deck(corner, folder, behavioural=False, period=period, cycles=CYCLES, ref_offset=0.0,
                          step_at=None, vctrl0=lock["vctrl"], max_step=period / 100)
    deck, names = metered_deck(deck, folder)
    run(deck, folder, "ammeter")
    waves = measure.read_wrdata(folder / "ammeter.txt")
    currents, total = mean_currents(waves, names, WINDOW[0] * period, WINDOW[1] * period)

    rows = table(currents, total, corner.vdd)
    print(text_table(rows, fin))
    print(f"fin_mhz = {fin:g}")
    print(f"band = {lock['band']}")
    print(f"vctrl_v = {lock['vctrl']:.4f}")
    for name, milliamps, _, _ in rows:
        print(f"{slug(name)}_ma = {shown(milliamps)}")
    print(f"power_mw = {rows[-1][2]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, AmmeterError) as error:
        print(f"ammeter failed: {error}", file=sys.stderr)
        sys.exit(1)
