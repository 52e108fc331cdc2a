#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vilstrobedll.dither import bracket_excursions, edges_outside  # noqa: E402
from vilstrobedll.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from vilstrobedll.spice import bench_corner  # noqa: E402

TEMPLATE = Path(__file__).resolve().with_name("dither_positions.sp")
SETS = ((127, 128, 129), (15, 16, 17))
CYCLES_PER_UPDATE = 8
# held codes: the low code from the start, the middle code from below, the high code, the middle code from above
HELD = 4
DITHER_MOVES = 3
# The clock edge of an update leads the generator phase that carries the middle code by two, one or no
# twelfths of a period, in turn. At tt and 800 MHz the code lines then switch about 200, 100 and 0 ps
# before the mixer output crosses zero, where a switching mux or a unit landing on an idle pair moves
# an edge most. The spread also covers the flop and buffer delays of the other corners.
LEADS = (2, 1, 0)
SOURCE_START = 200e-12
LOAD_AT = 100e-12
CODE_EDGE = 50e-12
CLOCK_EDGE = 30e-12
MAX_STEP = 5.5e-12
# An edge may lie this far outside its bracket for numerical noise. At the 5.5 ps step a held edge
# wanders by up to 0.15 ps from cycle to cycle, against 0.02 ps at half the step.
TOLERANCE = 0.5e-12
SETTLED_DRIFT = 0.25e-12


def fail(message):
    print(f"dither: {message}", file=sys.stderr)
    sys.exit(1)


def decode(position, even_select, odd_select):
    """Selects and odd weight of a position, as the phase decoder registers them."""
    interval, remainder = divmod(position, 16)
    odd_weight = 16 - remainder if interval % 2 else remainder
    odd_input = interval // 2
    even_input = (odd_input + interval % 2) % 6
    if odd_weight != 0:
        odd_select = odd_input
    if odd_weight != 16:
        even_select = even_input
    return even_select, odd_select, odd_weight


def schedule(codes_set, period):
    """Codes of one run and the clk_ctrl edge of every update after the first code."""
    low, middle, high = codes_set
    swing = [low, middle, high, middle]
    codes = [swing[move % 4] for move in range(HELD + DITHER_MOVES)]
    carrier = middle // 16
    updates = []
    for index in range(1, len(codes)):
        lead = LEADS[(index - 1) % len(LEADS)]
        updates.append(SOURCE_START + (CYCLES_PER_UPDATE * index + (carrier - lead) / 12) * period)
    stop = SOURCE_START + (CYCLES_PER_UPDATE * len(codes) + 1) * period
    return codes, updates, stop


def line_values(codes, vdd):
    """Flop input levels of every code line for each code in turn."""
    even_select, odd_select, _ = decode(codes[0], 0, 0)
    table = []
    for position in codes:
        even_select, odd_select, weight = decode(position, even_select, odd_select)
        values = {}
        for j in range(6):
            values[f"even{j}"] = vdd if j == even_select else 0.0
            values[f"odd{j}"] = vdd if j == odd_select else 0.0
        for k in range(16):
            values[f"t{k}"] = vdd if k < weight else 0.0
        table.append(values)
    return table


def pwl(points):
    return f"pwl({' '.join(f'{t:.6e} {v:g}' for t, v in points)})"


def code_lines(codes, updates, vdd, period):
    # A line that holds still in a run is driven by a DC source at its buffer input, because its flop
    # would only hold a rail there and 25 idle flops triple the run time.
    table = line_values(codes, vdd)
    lines = []
    for name in table[0]:
        clock = "clk_therm" if name.startswith("t") else "clk_ctrl"
        register = f"therm{name[1:]}" if name.startswith("t") else f"sel_{name}"
        levels = [values[name] for values in table]
        if len(set(levels)) == 1:
            lines.append(f"v{register} {register} 0 {levels[0]:g}")
        else:
            points = [(0.0, levels[0])]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    # the flop input moves half a cycle ahead of clk_ctrl
                    at = updates[index - 1] - period / 2
                    points += [(at, levels[index - 1]), (at + CODE_EDGE, levels[index])]
            lines.append(f"vd_{name} d_{name} 0 {pwl(points)}")
            lines.append(f"xflop{name} {clock} d_{name} vss vss vdd vdd {register} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"xbuf{name} {register} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
        lines.append(f"cw_{name} {name} vss 4f")
    return "\n".join(lines)


def clock_source(name, edges, vdd, period):
    # idles high and pulls low for half a control period, so the kit inverter gives the rising edges
    points = [(0.0, vdd)]
    for edge in edges:
        release = edge + CYCLES_PER_UPDATE * period / 2
        points += [(edge - CLOCK_EDGE / 2, vdd), (edge + CLOCK_EDGE / 2, 0.0)]
        points += [(release - CLOCK_EDGE / 2, 0.0), (release + CLOCK_EDGE / 2, vdd)]
    return f"v{name} {name} 0 {pwl(points)}"


def build_deck(header, netlist, pdk_root, fin_mhz, vdd, codes, updates, stop, output):
    period = 1e-6 / fin_mhz
    # the first edge of each clock loads the low code before the phases start
    ctrl_edges = [LOAD_AT] + updates
    therm_edges = [LOAD_AT] + [update + period for update in updates]
    deck = TEMPLATE.read_text()
    deck = deck.replace(".include header.spice", f".include {header}")
    deck = deck.replace(".include cells.spice", f".include {netlist}")
    deck = deck.replace("$PDK_ROOT", pdk_root)
    deck = deck.replace(".param fin_mhz=800", f".param fin_mhz={fin_mhz:g}")
    clocks = [clock_source("clkctrl_in", ctrl_edges, vdd, period),
              clock_source("clktherm_in", therm_edges, vdd, period)]
    deck = deck.replace("* clock sources", "\n".join(clocks))
    deck = deck.replace("* registers and buffers", code_lines(codes, updates, vdd, period))
    begin = SOURCE_START + CYCLES_PER_UPDATE / 2 * period
    analysis = f"tran {MAX_STEP:.4e} {stop:.6e} {begin:.6e} {MAX_STEP:.4e}\nwrdata {output} v(out)"
    return deck.replace("* analysis", analysis)


def simulate(deck_path, log):
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=stream, stderr=subprocess.STDOUT,
                                cwd=deck_path.parent)
    if result.returncode != 0 or re.search(r"timestep too small|singular matrix|error", log.read_text(), re.I):
        fail(f"ngspice failed, see {log}")


def settled_edges(edges, codes, updates, stop, period):
    """Last edge of each held code, with the largest change of a held edge over its last cycle."""
    boundaries = [SOURCE_START] + updates + [stop]
    settled = {}
    drift = 0.0
    for index in range(HELD):
        inside = edges[(edges >= boundaries[index]) & (edges < boundaries[index + 1])]
        if inside.size < 2:
            raise MeasureError(f"fewer than two edges while code {codes[index]} is held")
        drift = max(drift, abs(inside[-1] - inside[-2] - period))
        settled.setdefault(codes[index], []).append(inside[-1])
    return settled, drift


def relative(edge, reference, period):
    return (edge - reference + period / 2) % period - period / 2


def judge(edges, codes, updates, stop, period):
    """Settled edges, the excursion of every edge after the first update, and the settled drift."""
    settled, drift = settled_edges(edges, codes, updates, stop, period)
    if drift > SETTLED_DRIFT:
        raise MeasureError(f"a held edge still moves {1e12 * drift:.2f} ps a cycle")
    excursions = bracket_excursions(edges, updates, codes, settled, period, stop)
    return settled, excursions, drift


def report(codes_set, codes, updates, stop, period, edges, settled, excursions):
    low = codes_set[0]
    reference = settled[low][0]
    for code in codes_set:
        places = ", ".join(f"{1e12 * relative(edge, reference, period):.2f}" for edge in settled[code])
        print(f"settled edge of {code}: {places} ps from {low}")
    boundaries = updates + [stop]
    checked = edges[(edges >= updates[0]) & (edges < stop)]
    for index, update in enumerate(updates):
        mine = checked[(checked >= update) & (checked < boundaries[index + 1])]
        places = " ".join(f"{1e12 * relative(edge, reference, period):7.2f}" for edge in mine)
        lead = LEADS[index % len(LEADS)]
        print(f"update {codes[index]:3d} -> {codes[index + 1]:3d}, lead {lead}/12: {places}", file=sys.stderr)
    count, largest = edges_outside(excursions, TOLERANCE)
    print(f"set {low} to {codes_set[-1]}: {excursions.size} edges checked, {count} outside, "
          f"largest excursion {1e12 * largest:.3f} ps")
    return count, largest


def main():
    bench = bench_corner("dither", TEMPLATE)
    header, netlist, run_dir, corner, vdd = bench.header, bench.netlist, bench.folder.resolve(), bench.name, bench.vdd
    pdk_root = os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")
    fin_mhz = float(os.environ.get("SIGNOFF_FIN_MHZ") or 800)
    for block in ("phase_interp", "cml_to_cmos"):
        if not bench.defines(block):
            fail(f"{block} is not in {netlist}")
    period = 1e-6 / fin_mhz
    print(f"corner {corner}, fin {fin_mhz:g} MHz, vdd {vdd:g} V")
    print("phases from the bench generator, not the delay line")
    print("the code lines that move pass through kit flops, and every code line through a kit buf_2")

    outside = 0
    worst = 0.0
    checked = 0
    drift = 0.0
    for codes_set in SETS:
        name = f"dither_{codes_set[1]}"
        codes, updates, stop = schedule(codes_set, period)
        output = run_dir / f"{name}.txt"
        if output.exists():
            output.unlink()
        deck_path = run_dir / f"{name}.sp"
        deck_path.write_text(build_deck(header, netlist, pdk_root, fin_mhz, vdd, codes, updates, stop, output))
        simulate(deck_path, run_dir / f"{name}.log")

        waves = read_wrdata(output)
        edges = crossings(waves["time"], waves["v(out)"], vdd / 2, "rise")
        settled, excursions, set_drift = judge(edges, codes, updates, stop, period)
        count, largest = report(codes_set, codes, updates, stop, period, edges, settled, excursions)
        outside += count
        worst = max(worst, largest)
        checked += excursions.size
        drift = max(drift, set_drift)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"largest change of a held edge over its last cycle {1e12 * drift:.3f} ps")
    print(f"edges may lie {1e12 * TOLERANCE:g} ps outside the settled edges of their two codes")
    print(f"dither_edges_checked = {checked}")
    print(f"dither_edges_outside = {outside}")
    print(f"dither_worst_excursion_ps = {1e12 * worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
