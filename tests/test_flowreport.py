import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vilstrobedll.flowreport import (
    FlowReportError,
    activity_annotation,
    design_size,
    gate_level_updates,
    power_groups,
    route_violations,
    section,
    total_power_mw,
    worst_path_slack,
    worst_slacks,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "flow_route.log").read_text()
TIMING = (CASES / "flow_timing_slow.txt").read_text()
POWER = (CASES / "flow_power_typical.txt").read_text()
GATE_LEVEL = (CASES / "flow_power_tb.log").read_text()
SEQUENTIAL_ROW = "Sequential           5.797894e-04 3.310076e-05 1.563845e-09 6.128917e-04  42.6%"
COMBINATIONAL_ROW = "Combinational        1.359957e-04 1.553936e-04 3.443503e-09 2.913927e-04  20.2%"


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# routing

def test_route_violations_are_the_last_count():
    assert route_violations(ROUTE) == 4


def test_route_violations_zero():
    assert route_violations(ROUTE.replace("= 4.", "= 0.")) == 0


def test_route_without_count_fails():
    with pytest.raises(FlowReportError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_cut_short_fails():
    with pytest.raises(FlowReportError):
        route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_route_garbled_count_fails():
    with pytest.raises(FlowReportError):
        route_violations(ROUTE.replace("= 4.", "= four."))


# timing

def test_worst_slacks_known_answer():
    slacks = worst_slacks(TIMING)
    assert slacks["setup"] == pytest.approx(-0.412, abs=1e-4)
    assert slacks["hold"] == pytest.approx(0.178, abs=1e-4)


@pytest.mark.parametrize("first, second", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_path_slack_either_order(first, second):
    verdicts = {value: "VIOLATED" if value < 0 else "MET" for value in (first, second)}
    listing = "\n".join(f"   {value:.3f}   slack ({verdicts[value]})" for value in (first, second))
    assert worst_path_slack(listing) == pytest.approx(-0.25)


def test_worst_path_slack_of_two_positive_values_either_order():
    assert worst_path_slack("  1.200   slack (MET)\n  0.300   slack (MET)\n") == pytest.approx(0.3)
    assert worst_path_slack("  0.300   slack (MET)\n  1.200   slack (MET)\n") == pytest.approx(0.3)


def test_summary_that_misses_the_worst_path_fails():
    with pytest.raises(FlowReportError, match="worst listed path"):
        worst_slacks(TIMING.replace("worst slack max -0.4120", "worst slack max 0.0110"))


def test_sign_and_verdict_must_agree():
    with pytest.raises(FlowReportError):
        worst_slacks(TIMING.replace("-0.412   slack (VIOLATED)", "0.412   slack (VIOLATED)"))


@pytest.mark.parametrize("name", ["setup", "hold", "slack"])
def test_missing_timing_section_fails(name):
    with pytest.raises(FlowReportError):
        worst_slacks(TIMING.replace(f"section {name}\n", ""))


def test_report_cut_short_fails():
    with pytest.raises(FlowReportError):
        worst_slacks(TIMING.replace("section end\n", ""))


def test_unconstrained_summary_fails():
    with pytest.raises(FlowReportError):
        worst_slacks(TIMING.replace("worst slack min 0.1780", "worst slack min INF"))


def test_garbled_slack_line_fails():
    with pytest.raises(FlowReportError):
        worst_slacks(TIMING.replace("0.011   slack (MET)", "0.0.11   slack (MET)"))


def test_section_must_be_unique():
    with pytest.raises(FlowReportError):
        section(TIMING + "section slack\nsection end\n", "slack")


# power and size

def test_power_groups_known_answer():
    power = power_groups(POWER)
    assert power["total"] == pytest.approx(1.439898, rel=1e-6)
    assert power["sequential"] == pytest.approx(0.6128917, rel=1e-6)
    assert power["combinational"] == pytest.approx(0.2913927, rel=1e-6)
    assert power["clock"] == pytest.approx(0.5356135, rel=1e-6)


def test_vectorless_power_is_its_own_section():
    assert total_power_mw(POWER, "power_vectorless") == pytest.approx(2.798363, rel=1e-6)
    assert total_power_mw(POWER) == pytest.approx(1.439898, rel=1e-6)


def test_power_row_that_does_not_add_up_fails():
    with pytest.raises(FlowReportError, match="does not add up"):
        total_power_mw(POWER.replace("1.439898e-03 100.0%", "2.879796e-03 100.0%"))


def test_groups_that_miss_the_total_fail():
    doubled = "Combinational        2.719914e-04 3.107872e-04 6.887006e-09 5.827854e-04  20.2%"
    with pytest.raises(FlowReportError, match="groups"):
        power_groups(POWER.replace(COMBINATIONAL_ROW, doubled))


def test_power_without_a_group_fails():
    with pytest.raises(FlowReportError, match="Sequential"):
        power_groups(POWER.replace(SEQUENTIAL_ROW + "\n", ""))


def test_power_with_a_garbled_row_fails():
    with pytest.raises(FlowReportError):
        power_groups(POWER.replace(SEQUENTIAL_ROW, SEQUENTIAL_ROW.replace("6.128917e-04", "6.128917e-0x")))


def test_power_without_unit_fails():
    with pytest.raises(FlowReportError):
        total_power_mw(POWER.replace("(Watts)", ""))


def test_power_without_total_fails():
    with pytest.raises(FlowReportError):
        total_power_mw("\n".join(line for line in POWER.splitlines() if not line.startswith("Total")))


def test_power_without_its_section_fails():
    with pytest.raises(FlowReportError):
        power_groups(POWER.replace("section power\n", ""))


def test_activity_annotation():
    assert activity_annotation(POWER) == {"vcd": 3856, "unannotated": 0}


@pytest.mark.parametrize("before, after", [("vcd          3856", "vcd          0"),
                                           ("vcd          3856", "vcd          38x6"),
                                           ("section annotation\n", "")])
def test_activity_annotation_without_vcd_activity_fails(before, after):
    with pytest.raises(FlowReportError):
        activity_annotation(POWER.replace(before, after))


def test_design_size():
    assert design_size(POWER) == {"cells": 1094, "flops": 130, "area_um2": pytest.approx(10528.8)}


@pytest.mark.parametrize("before, after", [("cells 1094", "cells many"), ("flops 130", "flops 12.5"),
                                           ("flops 130\n", ""), ("flops 130", "flops 3000")])
def test_design_size_garbled_fails(before, after):
    with pytest.raises(FlowReportError):
        design_size(POWER.replace(before, after))


# gate-level simulation

def test_gate_level_updates():
    assert gate_level_updates(GATE_LEVEL) == 256


@pytest.mark.parametrize("before, after", [("PASS power_tb", "FAIL power_tb: 1 errors"),
                                           ("PASS power_tb\n", ""),
                                           ("updates = 256", "updates = many"),
                                           ("updates = 256\n", "")])
def test_gate_level_failure_or_garble_fails(before, after):
    with pytest.raises(FlowReportError):
        gate_level_updates(GATE_LEVEL.replace(before, after))


def simulate_power_testbench(tmp_path, rtl):
    image = tmp_path / "power_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "flow" / "power_tb.sv"),
                               *map(str, sorted(rtl.glob("*.sv")))], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image), f"+vcd={tmp_path / 'activity.vcd'}"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    return ran.stdout


def test_power_testbench_locks_the_rtl(tmp_path):
    output = simulate_power_testbench(tmp_path, ROOT / "rtl")
    assert gate_level_updates(output) >= 200
    assert (tmp_path / "activity.vcd").stat().st_size > 0


def test_power_testbench_catches_a_counting_slip(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_carry_second_coin.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    with pytest.raises(FlowReportError, match="failed"):
        gate_level_updates(simulate_power_testbench(tmp_path, tree / "rtl"))


# bench

def test_bench_fails_on_an_empty_run(tmp_path):
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--reuse", str(tmp_path / "none")],
                         cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run")})
    assert ran.returncode != 0
    assert "route_violations" not in ran.stdout


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    bench = load_bench()
    script = tmp_path / "run_flow.sh"
    script.write_text("echo synthesis failed >&2\nexit 2\n")
    monkeypatch.setattr(bench, "RUN_SCRIPT", script)
    with pytest.raises(bench.BenchError, match="status 2"):
        bench.run_flow(tmp_path / "work", tmp_path / "flow.log")


def test_bench_fails_without_the_routed_netlist(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="6_final.v"):
        bench.gate_level_activity(tmp_path, tmp_path)


def stub_simulation(tmp_path, monkeypatch, printed):
    bench = load_bench()
    (tmp_path / "6_final.v").write_text("module dll_ctrl; endmodule\n")
    testbench = tmp_path / "power_tb.sv"
    lines = "".join(f'    $display("{line}");\n' for line in printed)
    testbench.write_text(f"module power_tb;\n  dll_ctrl dut ();\n  initial begin\n{lines}    $finish;\n  end\nendmodule\n")
    monkeypatch.setattr(bench, "POWER_TESTBENCH", testbench)
    return bench


def test_bench_fails_on_a_simulation_without_a_vcd(tmp_path, monkeypatch):
    bench = stub_simulation(tmp_path, monkeypatch, ["updates = 256", "PASS power_tb"])
    with pytest.raises(bench.BenchError, match="no VCD"):
        bench.gate_level_activity(tmp_path, tmp_path)


def test_bench_fails_on_a_short_simulation(tmp_path, monkeypatch):
    bench = stub_simulation(tmp_path, monkeypatch, ["updates = 100", "PASS power_tb"])
    with pytest.raises(bench.BenchError, match="fewer than"):
        bench.gate_level_activity(tmp_path, tmp_path)


def test_bench_fails_on_a_failed_simulation(tmp_path, monkeypatch):
    bench = stub_simulation(tmp_path, monkeypatch, ["updates = 256", "FAIL position 128"])
    with pytest.raises(FlowReportError, match="failed"):
        bench.gate_level_activity(tmp_path, tmp_path)
