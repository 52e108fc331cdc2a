#!/usr/bin/env python3
"""Runs a block test deck, or a command bench, at one corner outside the sign-off tool.

    run_deck.py [--out FOLDER] DECK CORNER             a plain deck, in build/decks/NAME_CORNER
    run_deck.py [--out FOLDER] --command CORNER CMD..  a command bench, with the SIGNOFF_* variables it reads

CORNER is tt, ss, ff, or one of the crossings ss_cold and ff_hot.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
LEVELS = {"delay_line", "dll_core", "dll_top"}

# process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 1.80, 25, "typ"),
    "ss": ("ss", 1.71, 105, "high"),
    "ff": ("ff", 1.89, -40, "low"),
    "ss_cold": ("ss", 1.71, -40, "low"),
    "ff_hot": ("ff", 1.71, 105, "high"),
}

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def section(library, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        sys.exit(f"no section {name} in {library}")
    for line in match.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, passives):
    text = "\n".join(section(LIBRARY, process))

    # The kit pairs its passive corners with typical transistors only, so the
    # resistor and capacitor files of the process section are swapped here.
    if passives != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            sys.exit(f"section {process} of {LIBRARY} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text


def header(corner):
    process, vdd, temp, passives = CORNERS[corner]
    title = f"* {corner}: {process}, {vdd:g} V, {temp} C, res and cap {passives}"
    return f"{title}\n{models(process, passives)}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"


def prepare(name, corner, out=None):
    folder = Path(out).resolve() if out else ROOT / "build" / "decks" / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    leaves = [p for p in sorted((ROOT / "circuits").glob("*.sp")) if p.stem not in LEVELS]
    # every leaf is written out, so an .include of a sibling (phase_interp's) would define it twice
    text = "\n".join(p.read_text() for p in leaves)
    text = re.sub(r"^\.include \S+\.sp[ \t]*$", "", text, flags=re.M)
    (folder / "cells.spice").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
    return folder


def spice_environment(folder):
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")


def run_deck(deck, corner, out=None):
    deck = Path(deck)
    folder = prepare(deck.stem, corner, out)
    title, _, body = deck.read_text().partition("\n")
    body = body.replace("$PDK_ROOT", str(PDK_ROOT))
    (folder / "deck.sp").write_text(f"{title}\n.include header.spice\n.include cells.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice_environment(folder))
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines()
               if " = " in line and line.split(" = ")[0].strip().isidentifier()]
    print(f"{deck.stem} {corner}")
    print("\n".join(figures))
    if result.returncode != 0 or not figures:
        sys.exit(f"{deck} failed at {corner}; see {folder / 'log.txt'}")


def run_command(corner, command, out=None):
    process, vdd, temp, passives = CORNERS[corner]
    folder = prepare(Path(command[-1]).stem, corner, out)
    environment = dict(spice_environment(folder), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_RES=passives, SIGNOFF_CAP=passives,
                       SIGNOFF_SEED="", SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    sys.exit(subprocess.run(command, cwd=ROOT, env=environment).returncode)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    out = None
    if len(arguments) >= 2 and arguments[0] == "--out":
        out, arguments = arguments[1], arguments[2:]
    if len(arguments) >= 3 and arguments[0] == "--command" and arguments[1] in CORNERS:
        run_command(arguments[1], arguments[2:], out)
    elif len(arguments) == 2 and arguments[1] in CORNERS:
        run_deck(arguments[0], arguments[1], out)
    else:
        sys.exit(__doc__)
