#!/usr/bin/env python3
"""Logic bench: the Icarus reset test of dll_ctrl (the cocotb bench around the model comes with the model)."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "tests/rtl/reset_tb.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'tests/rtl'}", "-o", str(image)]
                              + [str(s) for s in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit("logic bench: iverilog failed\n" + compiled.stdout + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", ran.stdout, re.M)
    if ran.returncode != 0 or not found or not re.search(r"^PASS reset$", ran.stdout, re.M):
        sys.exit(f"logic bench: the reset test did not finish cleanly; see {folder / 'reset.log'}")
    print(f"reset_unknown_outputs = {found.group(1)}")


if __name__ == "__main__":
    main()
