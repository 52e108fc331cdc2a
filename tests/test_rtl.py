import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"


def run_icarus(tmp_path, sources, name, include_dirs=()):
    includes = [f"-I{d}" for d in (BENCHES, *include_dirs)]
    image = tmp_path / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", *includes, "-o", str(image), *map(str, sources)],
        cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert "error" not in compiled.stderr.lower(), compiled.stderr

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    output = ran.stdout + ran.stderr
    print(output)
    assert ran.returncode == 0, output
    failures = [line for line in output.splitlines() if "FAIL" in line]
    assert not failures, "\n".join(failures)
    assert re.search(rf"^PASS {name}$", output, re.M), f"no PASS {name} line"
    return output


@pytest.mark.parametrize("bench, sources", [
    ("escalator_counter", ["rtl/escalator_counter.sv"]),
    ("phase_decoder", ["rtl/phase_decoder.sv", "rtl/code_select.sv"]),
    ("zero_latency", RTL),
    ("registers", RTL),
    ("sequencer", RTL),
])
def test_bench(tmp_path, bench, sources):
    testbench = BENCHES / f"{bench}_tb.sv"
    run_icarus(tmp_path, [testbench, *[ROOT / s for s in sources]], bench)


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_icarus(tmp_path, [BENCHES / "reset_tb.sv", *RTL], "reset")
    found = re.search(r"^reset_unknown_outputs = (\d+)$", output, re.M)
    assert found, "no reset_unknown_outputs line"
    assert int(found.group(1)) == 0


@pytest.mark.parametrize("program", ["example", "held"])
def test_loop_cosim(tmp_path, program):
    shutil.copy(CASES / f"loop_program_{program}.vh", tmp_path / "loop_program.vh")
    sources = [ROOT / "benches" / "loop_cosim.sv", BENCHES / "loop_cosim_tb.sv", *RTL]
    run_icarus(tmp_path, sources, "loop_cosim", include_dirs=[tmp_path])
    assert (tmp_path / "loop_trace.txt").stat().st_size > 0


def test_synthesis(tmp_path):
    script = f"read_slang -top dll_ctrl {' '.join(map(str, RTL))}; synth -top dll_ctrl; stat"
    ran = subprocess.run(["yosys", "-p", script], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0, output[-4000:]
    problems = re.findall(r"^(?:ERROR|Warning).*$", output, re.M)
    assert not problems, "\n".join(problems)
    assert re.search(r"Found and reported 0 problems", output)
    cells = re.findall(r"^\s+(\d+) cells$", output, re.M)
    assert cells and int(cells[-1]) > 0
    print(f"dll_ctrl_cells = {cells[-1]}")


SEQUENCER_TRANSITIONS = {
    ("reset", "preset"), ("preset", "settle"), ("settle", "preset"), ("settle", "core_lock"),
    ("settle", "failed"), ("core_lock", "fast_step"), ("core_lock", "single_step"),
    ("core_lock", "failed"), ("core_lock", "preset"), ("fast_step", "single_step"),
    ("fast_step", "failed"), ("fast_step", "preset"), ("single_step", "locked"),
    ("single_step", "failed"), ("single_step", "preset"), ("locked", "preset"),
    ("locked", "fast_step"), ("failed", "preset"), ("failed", "manual"), ("failed", "standby"),
    ("locked", "standby"), ("settle", "standby"), ("single_step", "standby"),
    ("standby", "preset"), ("standby", "manual"), ("locked", "manual"), ("preset", "manual"),
    ("single_step", "manual"), ("manual", "single_step"), ("manual", "standby"), ("manual", "preset"),
}


def test_sequencer_transitions_covered(tmp_path):
    seen = set()
    for bench in ("sequencer", "registers", "zero_latency", "reset"):
        folder = tmp_path / bench
        folder.mkdir()
        output = run_icarus(folder, [BENCHES / f"{bench}_tb.sv", *RTL], bench)
        seen |= set(re.findall(r"^transition (\w+) -> (\w+)$", output, re.M))
    missing = sorted(SEQUENCER_TRANSITIONS - seen)
    assert not missing, f"transitions never taken: {missing}"


# logic bench

def load_module(name, path):
    import importlib.util
    import sys
    sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def logic_bench():
    return load_module("logic_bench", ROOT / "benches" / "logic.py")


@pytest.fixture(scope="module")
def logic_cases():
    return load_module("logic_cases", ROOT / "benches" / "cocotb" / "test_logic_bench.py")


def test_band_search_reference(logic_cases):
    from vilstrobedll import model
    nominal = model.nominal_parameters()
    assert logic_cases.expected_search(nominal, 800e6) == ([0, 1], 1)
    assert logic_cases.expected_search(nominal, 600e6) == ([0, 1, 2], 2)
    top = 0.5 / nominal.delay(nominal.v_lo, 0)
    bottom = 0.5 / nominal.delay(nominal.v_hi, 3)
    assert logic_cases.expected_search(nominal, 1.15 * top) == ([0], None)
    assert logic_cases.expected_search(nominal, 0.85 * bottom) == ([0, 1, 2, 3], None)
    # bands 2.2 times apart leave a gap: band 0 quarter, band 1 lo, back to band 0
    spread = logic_cases.scaled_bands(nominal, [1.0, 2.2, 2.2 ** 2, 2.2 ** 3])
    assert logic_cases.expected_search(spread, 0.5 / 560e-12) == ([0, 1, 0], 0)
    # band 0 too fast and band 1 too slow at 1.1 ns: no return after a move on hi
    gap = logic_cases.scaled_bands(nominal, [1.0, 3.0, 4.0, 5.0])
    assert logic_cases.expected_search(gap, 0.5 / 1.1e-9) == ([0, 1], None)


def samples(logic_cases, rows):
    return [logic_cases.Sample(state=state, band=0, cash=cash, coin=coin, position=(cash + coin) % 192,
                               lock=0, settled=0, loss_of_lock=0, cal_fail=0, vctrl=0.8, late=late)
            for state, cash, coin, late in rows]


def update_problems(logic_cases, rows):
    case = logic_cases.Case.__new__(logic_cases.Case)
    case.problems, case.figures = [], {}
    case.samples = samples(logic_cases, rows)
    case.check_updates()
    return case.problems


def test_update_rule(logic_cases):
    single, locked, fast, manual = 5, 6, 4, 9
    good = [(fast, 100, 2, 0), (fast, 108, 2, 1), (single, 100, 2, 0), (single, 100, 3, 0),
            (locked, 101, 3, 1), (locked, 101, 2, 1), (locked, 101, 1, 1), (locked, 101, 0, 1),
            (locked, 100, 0, 0), (manual, 100, 1, 1), (manual, 150, 2, 0)]
    assert update_problems(logic_cases, good) == []
    # carry from the second coin unit: two steps and an early cash change
    assert update_problems(logic_cases, [(locked, 100, 2, 0), (locked, 101, 3, 0)])
    # a move against late
    assert update_problems(logic_cases, [(single, 100, 1, 1), (single, 100, 2, 0)])
    assert update_problems(logic_cases, [(single, 100, 2, 0), (single, 100, 1, 1)])
    # a fast step of one, and one that moves the coin
    assert update_problems(logic_cases, [(fast, 100, 1, 0), (fast, 100, 2, 0)])
    assert update_problems(logic_cases, [(fast, 100, 1, 0), (fast, 107, 2, 0)])
    # a borrow from a coin that is not empty
    assert update_problems(logic_cases, [(single, 100, 1, 1), (single, 99, 3, 1)])


def verdict(name, passed, **figures):
    return {"case": name, "passed": passed, "problems": [] if passed else ["x"], "figures": figures}


def test_tally(logic_bench):
    verdicts = {name: verdict(name, True) for name in logic_bench.CASES}
    for name in logic_bench.OUT_OF_BAND:
        verdicts[name] = verdict(name, True, cal_fail=1)
    failures, flagged, lines = logic_bench.tally(verdicts)
    assert (failures, flagged, len(lines)) == (0, 1, len(logic_bench.CASES))

    first, second = logic_bench.OUT_OF_BAND
    for failed, passed in ((first, second), (second, first)):
        partial = dict(verdicts)
        partial[failed] = verdict(failed, False, cal_fail=0)
        assert logic_bench.tally(partial)[:2] == (1, 0)

    missing = dict(verdicts)
    del missing["cold_start_800"]
    failures, _, lines = logic_bench.tally(missing)
    assert failures == 1 and "cold_start_800: FAIL, no verdict" in lines


def test_read_verdicts(logic_bench, tmp_path):
    path = tmp_path / "cases.jsonl"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_verdicts(path)
    path.write_text('{"case": "cold_start_600", "passed": true, "problems": [], "figures": {}}\n')
    assert logic_bench.read_verdicts(path)["cold_start_600"]["passed"]
    path.write_text('{"case": "cold_start_600", "passed": tr\n')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_verdicts(path)
    path.write_text('{"case": "nokit_case", "passed": true, "problems": [], "figures": {}}\n')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_verdicts(path)


def bench_tree(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("benches", "vilstrobedll", "rtl", "tests/rtl"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tree


def run_logic_bench(tree, tmp_path):
    return subprocess.run(["python3", str(tree / "benches" / "logic.py")], capture_output=True, text=True,
                          timeout=300, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})


def test_logic_bench_stops_on_a_build_failure(tmp_path):
    tree = bench_tree(tmp_path)
    broken = tree / "rtl" / "startup_seq.sv"
    broken.write_text(broken.read_text().replace("endmodule", ""))
    ran = run_logic_bench(tree, tmp_path)
    assert ran.returncode != 0
    assert "failures =" not in ran.stdout


def test_logic_bench_stops_when_cocotb_cannot_run(tmp_path):
    tree = bench_tree(tmp_path)
    cases = tree / "benches" / "cocotb" / "test_logic_bench.py"
    cases.write_text(cases.read_text().replace("async def cold_start_600(dut):", "async def cold_start_600(dut)"))
    ran = run_logic_bench(tree, tmp_path)
    assert ran.returncode != 0
    assert "cocotb" in ran.stderr
    assert "failures =" not in ran.stdout


def test_loop_cosim_start_outside_window(tmp_path):
    """A window reading taken before the run write must not stop the dither."""
    program = (CASES / "loop_program_example.vh").read_text().replace("PROGRAM_RUN_AT 12", "PROGRAM_RUN_AT 1")
    assert "PROGRAM_RUN_AT 1\n" in program
    program += "`define START_OUTSIDE_EDGES 2\n"
    (tmp_path / "loop_program.vh").write_text(program)
    sources = [ROOT / "benches" / "loop_cosim.sv", BENCHES / "loop_cosim_tb.sv", *RTL]
    run_icarus(tmp_path, sources, "loop_cosim", include_dirs=[tmp_path])
