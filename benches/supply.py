#!/usr/bin/env python3
"""Supply-ripple bench: vco and clkbuf at the 1 GHz lock point, 20 mV peak-to-peak
at 10 MHz on VDD against a clean run from the same start.

    python3 benches/supply.py [--corner NAME]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import ROOT, BenchError, corner_values, current_corner, run_deck  # noqa: E402
from blocks import bits, lock_band, run_blocks  # noqa: E402
from kirlock import measure  # noqa: E402

RIPPLE = 0.01
RIPPLE_START = 100e-9
RIPPLE_PERIODS = 3
RIPPLE_FREQ = 10e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    args = parser.parse_args()
    corner = current_corner(args.corner)
    vdd, _ = corner_values(corner)
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "supply" / corner)
    out.mkdir(parents=True, exist_ok=True)

    figures = run_blocks(out, corner, ["monitor_bias", "vco"])
    band, vctrl = lock_band(figures)
    edges = {}
    for name, ripple in (("clean", 0.0), ("rippled", RIPPLE)):
        params = dict(bits("b", band, 3), vctrl=f"{vctrl:.4f}", ripple=ripple)
        _, run = run_deck(ROOT / "benches" / "supply.sp", out / name, corner, params,
                          require_figures=False)
        wave = measure.read_wrdata(run / "supply_out.txt")
        node = [key for key in wave if key != "time"][0]
        edges[name] = measure.crossings(wave["time"], wave[node], vdd / 2)
    stop = RIPPLE_START + RIPPLE_PERIODS / RIPPLE_FREQ
    tie = measure.added_tie(edges["clean"], edges["rippled"], RIPPLE_START, stop,
                           1 / RIPPLE_FREQ)
    print(f"supply_band = {band}")
    print(f"supply_vctrl_v = {vctrl:.4f}")
    print(f"tie_pp_ps = {tie * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
