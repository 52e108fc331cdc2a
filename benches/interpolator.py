#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vilstrobedll import benchmath  # noqa: E402
from vilstrobedll.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from vilstrobedll.spice import bench_corner  # noqa: E402

POSITIONS = 33
SETTLE_CYCLES = 2
CYCLES_PER_POSITION = 2
SLOW_CYCLES_PER_POSITION = 3
UPDATE_PHASE = 0.9
THERMOMETER_LAG = 0.5
CODE_EDGE = 50e-12
SOURCE_START = 200e-12
# the step is fixed in time, because T/200 moved the first step by 0.5 ps at 600 MHz
MAX_STEP = 5.5e-12
ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "interpolator_positions.sp"


def fail(message):
    print(f"interpolator: {message}", file=sys.stderr)
    sys.exit(1)


def code(position):
    interval, remainder = divmod(position, 16)
    first, second = interval % 12, (interval + 1) % 12
    even_phase, odd_phase = (first, second) if first % 2 == 0 else (second, first)
    odd_weight = remainder if interval % 2 == 0 else 16 - remainder
    return even_phase // 2, (odd_phase - 1) // 2, odd_weight


def slow_position(position):
    # A select that moves after the thermometer, or the first unit on a pair that carried none, settles
    # slower than a plain unit step (up to 0.76 ps over the third cycle at ss and 800 MHz), so these
    # positions keep a third cycle.
    if position == 0:
        return False
    even_before, odd_before, weight_before = code(position - 1)
    even_select, odd_select, weight = code(position)
    late_select = (weight == 16 and even_select != even_before) or (weight == 0 and odd_select != odd_before)
    first_unit = weight_before in (0, 16) and weight != weight_before
    return late_select or first_unit


def cycles(position):
    return SLOW_CYCLES_PER_POSITION if slow_position(position) else CYCLES_PER_POSITION


def update_time(position, period):
    elapsed = sum(cycles(earlier) for earlier in range(position))
    return SOURCE_START + (SETTLE_CYCLES + elapsed + UPDATE_PHASE) * period


def code_sources(vdd, period):
    # A select that gains weight moves before the thermometer and one that loses it moves after,
    # so no unit is steered through a mux that is switching.
    lines = {}
    for position in range(POSITIONS):
        even_select, odd_select, weight = code(position)
        selects_at = update_time(position, period) if position else 0.0
        thermometer_at = selects_at + THERMOMETER_LAG * period if position else 0.0
        late_at = thermometer_at + THERMOMETER_LAG * period if position else 0.0
        even_at = late_at if weight == 16 else selects_at
        odd_at = late_at if weight == 0 else selects_at
        values = {}
        for j in range(6):
            values[f"seleven{j}"] = (even_at, vdd if j == even_select else 0.0)
            values[f"selodd{j}"] = (odd_at, vdd if j == odd_select else 0.0)
        for k in range(16):
            values[f"t{k}"] = (thermometer_at, vdd if k < weight else 0.0)
        for name, (at, value) in values.items():
            points = lines.setdefault(name, [])
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points.append((at, points[-1][1]))
                points.append((at + CODE_EDGE, value))
    # Only the moving select lines get kit buffers. The thermometer lines are driven straight from
    # their sources, because 16 more buffers cost a third of the run time and the edge is measured settled.
    sources = []
    for name, points in lines.items():
        if len(points) == 1:
            sources.append(f"v{name} {name} 0 {points[0][1]:g}")
        elif name.startswith("sel"):
            sources.append(f"v{name} {name}_in 0 pwl({' '.join(f'{t:.6e} {v:g}' for t, v in points)})")
            sources.append(f"xbuffer{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
        else:
            sources.append(f"v{name} {name} 0 pwl({' '.join(f'{t:.6e} {v:g}' for t, v in points)})")
    return "\n".join(sources)


def analysis(period, output):
    stop = update_time(POSITIONS, period)
    begin = update_time(0, period)
    step = MAX_STEP
    return f"tran {step:.4e} {stop:.6e} {begin:.6e} {step:.4e}\nwrdata {output} v(out)"


def settled_edges(edges, period):
    """The settled edge of each position, timed from the update phase of its last cycle, and the largest change over the last cycle of a slow position."""
    # The last edge before each update is the settled one. In a slow position the edge a cycle earlier
    # shows the settling, while in the others it lies within a quarter cycle of the thermometer edge.
    times = []
    settling = []
    for position in range(POSITIONS):
        update = update_time(position, period)
        last = update + (cycles(position) - 1) * period
        settled = edges[(edges > last) & (edges <= last + period)]
        earlier = edges[(edges > last - period) & (edges <= last)]
        if settled.size != 1 or earlier.size != 1:
            raise MeasureError(f"expected one output edge a cycle at position {position}, found {earlier.size} and {settled.size}")
        if settled[0] - last < 0.15 * period or settled[0] - last > 0.95 * period:
            raise MeasureError(f"the output edge at position {position} lies too close to a code update")
        times.append(settled[0] - last)
        if slow_position(position):
            settling.append(abs(settled[0] - earlier[0] - period))
    return times, max(settling)


def main():
    converter_schematic = ROOT / "circuits" / "cml_to_cmos.sp"
    bench = bench_corner("interpolator", TEMPLATE, converter_schematic)
    header, netlist, run_dir, corner, vdd = bench.header, bench.netlist, bench.folder.resolve(), bench.name, bench.vdd
    fin_mhz = float(os.environ.get("SIGNOFF_FIN_MHZ") or 800)
    pdk_root = os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")

    if not bench.defines("phase_interp"):
        fail(f"phase_interp is not in {netlist}")
    # the drawn cell's own configuration holds phase_interp alone, so its converter load comes from the schematic
    converter = "" if bench.defines("cml_to_cmos") else f".include {converter_schematic}"

    period = 1e-6 / fin_mhz
    deck = TEMPLATE.read_text()
    deck = deck.replace(".include header.spice", f".include {header}")
    deck = deck.replace(".include cells.spice", f".include {netlist}\n{converter}")
    deck = deck.replace("$PDK_ROOT", pdk_root)
    deck = deck.replace(".param fin_mhz=800", f".param fin_mhz={fin_mhz:g}")
    output = run_dir / "output.txt"
    if output.exists():
        output.unlink()
    deck = deck.replace("* code sources", code_sources(vdd, period))
    deck = deck.replace("* analysis", analysis(period, output))
    deck_path = run_dir / "interpolator.sp"
    deck_path.write_text(deck)

    print(f"corner {corner}, fin {fin_mhz:g} MHz, vdd {vdd:g} V")
    if converter:
        print("converter load: the cml_to_cmos schematic with its wire loads")
    print("phases from the bench generator, not the delay line: six square-wave pairs through kit inverters into CML stages of 0.7 V swing")
    started = time.time()
    log = run_dir / "interpolator.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=stream, stderr=subprocess.STDOUT, cwd=run_dir)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"timestep too small|singular matrix|error", text, re.I):
        fail(f"ngspice failed, see {log}")
    print(f"simulation {time.time() - started:.0f} s")

    waves = read_wrdata(output)
    edges = crossings(waves["time"], waves["v(out)"], vdd / 2, "rise")
    times, settling = settled_edges(edges, period)

    dnl_max, dnl_min = benchmath.dnl_extremes(times)
    for position in range(POSITIONS):
        print(f"position {position:2d} edge {1e12 * (times[position] - times[0]):8.2f} ps", file=sys.stderr)
    print(f"settling_ps = {1e12 * settling:.4f}")
    print(f"dnl_max_lsb = {dnl_max:.4f}")
    print(f"dnl_min_lsb = {dnl_min:.4f}")
    print(f"dnl_abs_max_lsb = {max(abs(dnl_max), abs(dnl_min)):.4f}")
    print(f"monotonic = {benchmath.monotonic(times)}")
    print(f"step_ps = {1e12 * benchmath.average_step(times):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
