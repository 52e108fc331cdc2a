#!/usr/bin/env python3
"""Flow bench: dll_ctrl through the kit's stock OpenROAD flow, then timing of the routed block and its
power from a gate-level simulation in lock."""
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vilstrobedll import flowreport  # noqa: E402

DEFAULT_WORK = ROOT / "build" / "flow"
DESIGN = Path("sky130hd") / "dll_ctrl" / "base"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_SCRIPT = ROOT / "flow" / "corner_report.tcl"
RUN_SCRIPT = ROOT / "flow" / "run_flow.sh"
POWER_TESTBENCH = ROOT / "flow" / "power_tb.sv"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
MIN_UPDATES = 200
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
FLOW_TIMEOUT_S = 3 * 3600
REPORT_TIMEOUT_S = 600
SIMULATION_TIMEOUT_S = 900


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(work, log):
    with open(log, "w") as output:
        try:
            ran = subprocess.run(["bash", str(RUN_SCRIPT)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                 env={**os.environ, "FLOW_WORK_HOME": str(work)}, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow ran past {FLOW_TIMEOUT_S} s; see {log}") from None
    if ran.returncode != 0:
        raise BenchError(f"the flow failed with status {ran.returncode}; see {log}")


def kit_library():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    return Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def require(paths, tools=()):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    missing += [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing: {', '.join(missing)}")


def gate_level_activity(results, folder):
    """Simulate the routed netlist in lock with the kit's functional cell models; returns the VCD and updates."""
    models = [kit_library() / "verilog" / name for name in CELL_MODELS]
    netlist = results / "6_final.v"
    require([POWER_TESTBENCH, netlist, *models], tools=("iverilog", "vvp"))

    image = folder / "power_tb.vvp"
    vcd = folder / "activity.vcd"
    log = folder / "power_tb.log"
    for stale in (image, vcd):
        stale.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
                               str(POWER_TESTBENCH), *map(str, models), str(netlist)],
                              cwd=folder, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on the routed netlist; see {log}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image), f"+vcd={vcd}"], cwd=folder, capture_output=True,
                             text=True, timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the gate-level simulation ran past {SIMULATION_TIMEOUT_S} s") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the gate-level simulation failed with status {ran.returncode}; see {log}")
    updates = flowreport.gate_level_updates(ran.stdout)
    if updates < MIN_UPDATES:
        raise BenchError(f"the gate-level simulation ran {updates} updates, fewer than {MIN_UPDATES}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError(f"the gate-level simulation wrote no VCD to {vcd}")
    return vcd, updates


def corner_report(results, corner, mode, folder, vcd=None):
    """Run the report script on the routed block with one corner's Liberty loaded."""
    liberty = kit_library() / "lib" / LIBERTY[corner]
    needed = [liberty, results / "6_final.odb", results / "6_final.spef", SDC]
    if mode == "power":
        needed.append(vcd)
    require(needed, tools=("openroad",))

    log = folder / f"{mode}_{corner}.txt"
    environment = {**os.environ, "FLOW_REPORT_LIBERTY": str(liberty), "FLOW_REPORT_ODB": str(results / "6_final.odb"),
                   "FLOW_REPORT_SPEF": str(results / "6_final.spef"), "FLOW_REPORT_SDC": str(SDC),
                   "FLOW_REPORT_MODE": mode, "FLOW_REPORT_VCD": str(vcd or "")}
    try:
        ran = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(REPORT_SCRIPT)],
                             cwd=folder, env=environment, capture_output=True, text=True, timeout=REPORT_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the {corner} {mode} report ran past {REPORT_TIMEOUT_S} s") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the {corner} {mode} report failed with status {ran.returncode}; see {log}")
    return ran.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", metavar="WORK", type=Path,
                        help="read a finished flow run in WORK instead of running the flow")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow" / "bench")
    folder.mkdir(parents=True, exist_ok=True)

    began = time.monotonic()
    cpu_before = cpu_seconds()
    if options.reuse:
        work = options.reuse.resolve()
        print(f"flow: reading the earlier run in {work}; the flow was not run", file=sys.stderr)
    else:
        work = DEFAULT_WORK
        run_flow(work, folder / "flow.log")
    flow_minutes = (time.monotonic() - began) / 60
    flow_cpu_minutes = (cpu_seconds() - cpu_before) / 60

    route_log = work / "logs" / DESIGN / "5_2_route.log"
    if not route_log.is_file():
        raise BenchError(f"missing: {route_log}")
    violations = flowreport.route_violations(route_log.read_text())

    results = work / "results" / DESIGN
    slacks = {corner: flowreport.worst_slacks(corner_report(results, corner, "timing", folder))
              for corner in ("slow", "fast")}
    vcd, updates = gate_level_activity(results, folder)
    typical = corner_report(results, "typical", "power", folder, vcd)
    annotation = flowreport.activity_annotation(typical)
    if annotation.get("unannotated", 0):
        raise BenchError(f"{annotation['unannotated']} pins have no activity from the VCD; "
                         f"see {folder / 'power_typical.txt'}")
    power = flowreport.power_groups(typical)
    vectorless = flowreport.total_power_mw(typical, "power_vectorless")
    size = flowreport.design_size(typical)

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"power_mw = {power['total']:.4f}")
    for group in ("sequential", "combinational", "clock"):
        print(f"power_{group}_mw = {power[group]:.4f}")
    print(f"power_vectorless_mw = {vectorless:.4f}")
    print(f"simulated_updates = {updates}")
    print(f"annotated_pins = {annotation['vcd']}")
    print(f"cells = {size['cells']}")
    print(f"flops = {size['flops']}")
    print(f"area_um2 = {size['area_um2']:.1f}")
    print(f"flow: power_mw is the typical-corner power of the routed netlist at 100 MHz with the activity of a "
          f"gate-level simulation in lock ({updates} updates of locked dither); power_vectorless_mw propagates "
          f"late at 0.5 with the other inputs held", file=sys.stderr)
    if not options.reuse:
        print(f"flow_wall_minutes = {flow_minutes:.2f}")
        print(f"cpu_minutes = {flow_cpu_minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, flowreport.FlowReportError, OSError) as error:
        sys.exit(f"flow bench: {error}")
