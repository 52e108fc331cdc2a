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
    ("phase_decoder", ["rtl/phase_decoder.sv"]),
    ("zero_latency", RTL),
    ("registers", RTL),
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
