#!/usr/bin/env python3
"""Lock-transient plot from a loop-bench run folder: code position, output phase error and vctrl."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vilstrobedll import measure  # noqa: E402


STEP_CYCLE = 128


def main(folder, output):
    folder = Path(folder)
    waves = measure.read_wrdata(folder / "waves.txt")
    trace = measure.read_trace(folder / "trace.txt")
    vdd = float(np.max(waves["v(ckin_p)"]))
    time = waves["time"]
    inputs = measure.crossings(time, waves["v(ckin_p)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    if inputs.size < 3:
        raise measure.MeasureError(f"{folder}: fewer than three input edges")
    period = float(np.median(np.diff(inputs)))
    out = measure.crossings(time, waves["v(ckout)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    ref = measure.crossings(time, waves["v(ckref_p)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    ref = ref[(ref > 2 * period) & (ref < time[-1] - period)]
    offsets = measure.phase_offsets(out, ref, period, ref[0], ref[-1] + period / 2)

    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    axes[0].step(trace["time_ps"] * 1e-3, trace["position"], where="post", label="position")
    axes[0].step(trace["time_ps"] * 1e-3, trace["cash"], where="post", label="cash")
    axes[0].set_ylabel("code")
    axes[0].legend(loc="upper left")
    axes[1].plot(ref * 1e9, offsets * 1e12, ".", markersize=3)
    axes[1].set_ylabel("ckout - ckref (ps)")
    axes[2].plot(time * 1e9, waves["v(vctrl)"])
    axes[2].set_ylabel("vctrl (V)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.axvline((STEP_CYCLE + 1) * period * 1e9, color="grey", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"lock transient, {folder.parent.name.split('_')[0]} corner, {1e-6 / period:.0f} MHz, "
                    f"60 ps step at cycle {STEP_CYCLE}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
