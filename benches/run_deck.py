#!/usr/bin/env python3
"""Runs a block test deck, or a command bench, at one corner outside the sign-off tool.

    run_deck.py DECK CORNER             a plain deck, in build/decks/NAME_CORNER
    run_deck.py --command CORNER CMD..  a command bench, with the SIGNOFF_* variables it reads
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": ("tt", 1.80, 25, "typ"), "ss": ("ss", 1.71, 105, "high"), "ff": ("ff", 1.89, -40, "low")}
LEVELS = {"delay_line", "dll_core", "dll_top"}


def prepare(name, corner):
    process, vdd, temp, _ = CORNERS[corner]
    folder = ROOT / "build" / "decks" / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(
        f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
        f".temp {temp}\n.param vdd={vdd}\n")
    leaves = [p for p in sorted((ROOT / "circuits").glob("*.sp")) if p.stem not in LEVELS]
    (folder / "cells.spice").write_text("\n".join(p.read_text() for p in leaves))
    return folder


def run_deck(deck, corner):
    deck = Path(deck)
    folder = prepare(deck.stem, corner)
    title, _, body = deck.read_text().partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines()
               if " = " in line and line.split(" = ")[0].strip().isidentifier()]
    print(f"{deck.stem} {corner}")
    print("\n".join(figures))
    if result.returncode != 0 or not figures:
        sys.exit(f"{deck} failed at {corner}; see {folder / 'log.txt'}")


def run_command(corner, command):
    process, vdd, temp, rc = CORNERS[corner]
    folder = prepare(Path(command[-1]).stem, corner)
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd),
                       SIGNOFF_TEMP=str(temp), SIGNOFF_RES=rc, SIGNOFF_CAP=rc, SIGNOFF_SEED="",
                       SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    sys.exit(subprocess.run(command, cwd=ROOT, env=environment).returncode)


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "--command" and sys.argv[2] in CORNERS:
        run_command(sys.argv[2], sys.argv[3:])
    elif len(sys.argv) == 3 and sys.argv[2] in CORNERS:
        run_deck(sys.argv[1], sys.argv[2])
    else:
        sys.exit(__doc__)
