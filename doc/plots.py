#!/usr/bin/env python3
"""Writes the datasheet plots (doc/*.png) from a loop run's folder.

    python3 doc/plots.py [RUN]

RUN defaults to build/loop/tt_025C_1v80, where `make loop` leaves its results;
a signoff run leaves them in build/signoff/kirlock/spec/loop/tt_025C_1v80.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from kirlock import measure  # noqa: E402

CORNER = "tt_025C_1v80"
WINDOW = (0.85, 1.05, 1.25)


def tuning_curves(run, target):
    figures = json.loads((run / "figures.json").read_text())
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        points = [figures[f"vco_f_b{band}_{p}_mhz"] for p in ("vwl", "mid", "vwh")]
        ax.plot(WINDOW, points, marker="o", label=f"band {band}")
    ax.axhline(1000, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Tuning curves, schematic, {CORNER}, blocks bench")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(target)


def lock_transient(run, target):
    summary = json.loads((run / "loop_summary.json").read_text())
    wave = measure.read_wrdata(run / "settle" / "loop" / "loop_out.txt")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(summary["times_ns"], summary["errors_ps"], marker=".", lw=0.8)
    top.set_ylabel("FB - REF (ps)")
    top.set_title(f"Lock from a 1 ns phase error, schematic, {CORNER}, N = 10, loop bench")
    top.grid(True, lw=0.3)
    bottom.plot(wave["time"] * 1e9, wave["v(vctrl)"], lw=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("VCTRL (V)")
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(target)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "loop" / CORNER
    tuning_curves(run, ROOT / "doc" / "tuning_curves.png")
    lock_transient(run, ROOT / "doc" / "lock_transient.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
