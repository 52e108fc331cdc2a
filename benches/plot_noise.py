#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"line": "delay line stages", "replica": "replica bias and vctrl", "interpolator": "phase interpolator",
          "converter": "CML to CMOS converter", "buffer": "output buffer", "adjuster": "duty adjuster"}


def fail(message):
    print(f"plot_noise: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 3:
        fail("usage: plot_noise.py RUN_FOLDER_OR_JSON OUTPUT.png")
    source = Path(sys.argv[1])
    if source.is_dir():
        source = source / "phase_noise.json"
    if not source.is_file():
        fail(f"{source}: no such file")
    try:
        data = json.loads(source.read_text())
        offsets = [float(f) for f in data["offsets_hz"]]
        groups = {name: [float(v) for v in values] for name, values in data["groups"].items()}
        total = [float(v) for v in data["total"]]
        bandwidth = float(data["loop_bandwidth_hz"])
        jitter = float(data["random_jitter_rms_ps"])
        corner = data["corner"]
        fin = float(data["fin_mhz"])
        views = data["views"]
    except (ValueError, KeyError, TypeError) as error:
        fail(f"{source}: garbled phase noise data ({error})")
    if set(groups) != set(LABELS):
        fail(f"{source}: groups {sorted(groups)} are not {sorted(LABELS)}")
    for name, values in list(groups.items()) + [("total", total)]:
        if len(values) != len(offsets) or any(v != v for v in values):
            fail(f"{source}: the {name} curve does not match the offsets or holds NaN")

    figure, axes = plt.subplots(figsize=(7.0, 4.4), dpi=120)
    for name, label in LABELS.items():
        axes.semilogx(offsets, groups[name], label=label, linewidth=1.2)
    axes.semilogx(offsets, total, color="black", linewidth=2.0, label="total")
    axes.axvline(bandwidth, color="grey", linestyle="--", linewidth=1.0)
    axes.text(bandwidth * 1.08, max(total) - 2, "core loop\nbandwidth", fontsize=8, color="grey", va="top")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("SSB phase noise of ckout (dBc/Hz)")
    axes.set_title(f"ckout at {fin:.0f} MHz, noise bench at {corner} ({views})\n"
                   f"{jitter:.2f} ps rms estimated, flicker counted from the core loop bandwidth", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.text(0.01, 0.01, "Estimate from transient kick sensitivities and .noise at sampled bias points, "
                "not a periodic noise analysis.\nCurves below the core loop bandwidth are open loop.",
                fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
