#!/usr/bin/env python3
"""Writes the datasheet plots (doc/*.png) from the results of make tuning, make loop
and make loop-full at the typical corner.

    python3 doc/plots.py [--tuning FILE] [--loop RUN] [--full RUN]

The defaults are where those targets leave their results under build/.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
CORNER = "tt_025C_1v80"
TOLERANCE_PS = 5.0
HOLD = 20
SWEEP = re.compile(r"^vco_sweep_(?:b(\d)_)?k(\d)_(mhz|vctrl_mv)$")

from kirlock import figures  # noqa: E402


def tuning_curves(sweep, target):
    curves, vctrl = {}, {}
    for name, value in figures.parse(sweep.read_text()).items():
        match = SWEEP.match(name)
        if not match:
            continue
        band, point, unit = match.groups()
        if unit == "vctrl_mv":
            vctrl[int(point)] = value / 1e3
        else:
            curves.setdefault(int(band), {})[int(point)] = value
    if sorted(curves) != list(range(8)) or len(vctrl) < 9:
        raise SystemExit(f"{sweep}: the sweep is incomplete")
    points = sorted(vctrl)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        ax.plot([vctrl[k] for k in points], [curves[band][k] for k in points], marker=".",
                label=f"band {band}")
    ax.axhline(1000, color="grey", lw=0.8, ls="--")
    ax.axhspan(570, 1030, color="grey", alpha=0.08, lw=0)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Tuning curves, schematic, {CORNER}, make tuning", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(target)


def settle_panel(ax, times, errors, title):
    times, errors = np.asarray(times), np.asarray(errors)
    final = float(np.mean(errors[-HOLD:]))
    ax.plot(times, errors, marker=".", ms=3, lw=0.7)
    ax.axhspan(final - TOLERANCE_PS, final + TOLERANCE_PS, color="green", alpha=0.15, lw=0,
               label="5 ps about the held mean")
    ax.axvspan(times[-HOLD], times[-1], color="orange", alpha=0.12, lw=0,
               label="last 20 reference cycles")
    ax.set_ylabel("FB - REF (ps)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    return final


def lock_transient(loop, full, run, target):
    summary = json.loads((loop / "loop_summary.json").read_text())
    settle, step = summary["settle"], summary["step"]
    fig, axes = plt.subplots(2, 2, figsize=(10, 6.5), dpi=100)
    (whole, zoom), (ten, allfets) = axes

    settle_panel(whole, settle["times_ns"], settle["errors_ps"],
                 f"Settling run, ring and divider fitted, {run}")
    whole.legend(fontsize=7)
    final = settle_panel(zoom, settle["times_ns"][-60:], settle["errors_ps"][-60:],
                         "Settling run, last 60 reference cycles")
    zoom.set_ylim(final - 4 * TOLERANCE_PS, final + 4 * TOLERANCE_PS)

    # offset plus one exponential, as the lock test fits it
    if "static_offset_ps" in settle:
        times = np.asarray(settle["times_ns"][-60:])
        fitted = settle["static_offset_ps"] + settle["tail_ps"] * np.exp(
            -(times - times[-1]) / settle["tail_ns"])
        zoom.plot(times, fitted, color="black", lw=1,
                  label=f"fit: offset {settle['static_offset_ps']:.1f} ps, "
                        f"tail {settle['tail_ps']:.1f} ps")
        zoom.legend(fontsize=7)

    cycles = np.arange(len(step.get("errors_ps", [])))
    ten.bar(cycles - 0.2, step.get("errors_ps", []), width=0.4, label="FB - REF (ps)")
    ten.bar(cycles + 0.2, np.asarray(step.get("charges_fc", [])) * 100, width=0.4,
            label="pump charge (fC x 100)")
    ten.axhline(0, color="black", lw=0.6)
    ten.set_xlabel("reference cycle")
    ten.set_title(f"Ten cycles on transistors from 300 ps, {run}", fontsize=9)
    ten.legend(fontsize=7)
    ten.grid(True, lw=0.3)

    full_summary = full / "full_summary.json"
    if full_summary.exists():
        data = json.loads(full_summary.read_text())
        settle_panel(allfets, data["times_ns"], data["errors_ps"],
                     "All-transistor settling run, extracted vco, make loop-full")
    else:
        allfets.text(0.5, 0.5, "make loop-full not run", ha="center", va="center")
        allfets.set_axis_off()
    for ax in (whole, zoom, allfets):
        ax.set_xlabel("time (ns)")
    fig.suptitle(f"Lock at {CORNER}, N = 10", fontsize=10)
    fig.tight_layout()
    fig.savefig(target)


def phase_noise(blocks, plant_file, run, target):
    from kirlock import loop, noise
    from kirlock.plant import Plant

    figures = json.loads((blocks / "figures.json").read_text())
    records = [json.loads(line) for line in
               (blocks / "model" / "records.jsonl").read_text().splitlines() if line.strip()]
    cold = [r for r in records if r.get("case") == "cold_start" and r.get("n") == 10]
    if not cold:
        raise SystemExit(f"{blocks}: no cold start at N = 10")
    params = tomllib.loads(plant_file.read_text())
    point = loop.lock_point(Plant(params), params, 10, cold[0]["band"], cold[0]["vctrl_mv"] / 1e3,
                            cold[0]["icp"])
    total, shares, levels = noise.jitter(figures, point)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    # the total goes underneath as a wide grey band, so a source that sets it stays visible
    ax.semilogx(levels["frequency"], levels["total"], color="0.75", lw=6, solid_capstyle="butt",
                label=f"total, {total:.2f} ps rms")
    for name in noise.SOURCES:
        ax.semilogx(levels["frequency"], levels[name], lw=1.8 if name == "regulator" else 1,
                    label=f"{name}, {shares[name]:.2f} ps")
    ax.set_ylim(-170, max(-60, float(np.max(levels["total"])) + 5))
    ax.set_xlabel("offset from 1.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source, N = 10, {CORNER}, estimate from device noise\n"
                 f"extracted vco, blocks bench of {run}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", default=str(ROOT / "build" / "tuning" / f"{CORNER}.txt"))
    parser.add_argument("--loop", default=str(ROOT / "build" / "loop" / CORNER))
    parser.add_argument("--full", default=str(ROOT / "build" / "loop-full" / CORNER))
    parser.add_argument("--blocks", default=str(ROOT / "build" / "blocks" / CORNER))
    parser.add_argument("--plant", default=str(ROOT / "build" / "blocks" / CORNER / "model" / "plant.toml"))
    parser.add_argument("--run", default="make blocks", help="the run named in the phase-noise title")
    parser.add_argument("--loop-run", default="schematic, make loop",
                        help="the run named in the lock transient's titles")
    args = parser.parse_args()
    tuning_curves(Path(args.tuning), ROOT / "doc" / "tuning_curves.png")
    lock_transient(Path(args.loop), Path(args.full), args.loop_run, ROOT / "doc" / "lock_transient.png")
    phase_noise(Path(args.blocks), Path(args.plant), args.run, ROOT / "doc" / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
