#!/usr/bin/env python3
"""Supply-ripple bench: vco and clkbuf at the 1 GHz point, 20 mV peak-to-peak at
10 MHz on VDD against a clean run from the same start. The point is that of the
committed parameter set of the corner, with VCTRL trimmed on the netlist being
run. With --alone, the vco by itself, its loads on a clean supply.

    python3 benches/supply.py [--corner NAME] [--alone]
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import ROOT, BenchError, corner_values, current_corner, run_deck  # noqa: E402
from blocks import bits  # noqa: E402
from kirlock import measure  # noqa: E402

RIPPLE = 0.01
RIPPLE_START = 100e-9
RIPPLE_PERIODS = 3
RIPPLE_FREQ = 10e6
TARGET_HZ = 1e9
TRIM = 0.005
TRIMS = 5
TRIM_START = 40e-9
TRIM_STOP = 120e-9


def one_ghz_point(params):
    """Band and VCTRL at which the committed band curves reach 1 GHz nearest
    mid-window, with the gain there."""
    window = np.array([params[f"window_{name}_mv"] for name in ("vwl", "mid", "vwh")]) / 1e3
    best = None
    for band in range(8):
        freq = np.array([params[f"band_{name}_mhz"][band] for name in ("vwl", "mid", "vwh")]) * 1e6
        curve = np.polyfit(window, freq, 2)
        for root in np.roots(curve - np.array([0, 0, TARGET_HZ])):
            if abs(root.imag) > 0 or not window[0] <= root.real <= window[2]:
                continue
            distance = abs(root.real - window[1])
            if best is None or distance < best[0]:
                best = (distance, band, root.real, np.polyval(np.polyder(curve), root.real))
    if best is None:
        raise BenchError("no band reaches 1 GHz inside the window")
    return best[1:]


def ring_node(netlist):
    """The first ring node's name for the start-up condition: flat in an extraction."""
    if netlist and "xcore_n1" in Path(netlist).read_text():
        return "xvco.xcore_n1"
    return "xvco.xcore.n1"


def trimmed_ripple(deck, node, corner, vdd, out):
    """Added TIE at the 1 GHz point of the committed parameter set of the corner,
    with VCTRL trimmed on the netlist being run."""
    path = ROOT / "tests" / "cases" / f"plant_{corner}.toml"
    if not path.exists():
        raise BenchError(f"{path.name} is missing")
    params = tomllib.loads(path.read_text())
    band, vctrl, gain = one_ghz_point(params)
    low, high = (params[f"window_{name}_mv"] / 1e3 for name in ("vwl", "vwh"))
    base = dict(bits("b", band, 3), n1=ring_node(os.environ.get("SIGNOFF_NETLIST")),
                spice=ROOT / "spice")
    stop = RIPPLE_START + RIPPLE_PERIODS / RIPPLE_FREQ

    def run(name, vctrl, ripple, stop):
        params = dict(base, vctrl=f"{vctrl:.5f}", ripple=ripple, stop=f"{stop * 1e9:.0f}n")
        _, folder = run_deck(ROOT / "benches" / deck, out / name, corner, params,
                             require_figures=False)
        wave = measure.read_wrdata(folder / f"{Path(deck).stem}_out.txt")
        return measure.crossings(wave["time"], wave[node], vdd / 2)

    def frequency(edges):
        edges = edges[edges >= TRIM_START]
        return (edges.size - 1) / (edges[-1] - edges[0])

    # secant steps from the committed gain, on short runs
    points = []
    for trim in range(TRIMS):
        freq = frequency(run(f"trim{trim}", vctrl, 0.0, TRIM_STOP))
        if abs(freq / TARGET_HZ - 1) <= TRIM:
            break
        points.append((vctrl, freq))
        if len(points) > 1:
            (v0, f0), (v1, f1) = points[-2:]
            gain = (f1 - f0) / (v1 - v0)
        vctrl += (TARGET_HZ - freq) / gain
    else:
        raise BenchError(f"vco at {freq / 1e6:.1f} MHz after {TRIMS} trims")
    if not low <= vctrl <= high:
        raise BenchError(f"1 GHz needs VCTRL {vctrl:.3f} V, outside the window in band {band}")
    clean = run("clean", vctrl, 0.0, stop)
    rippled = run("rippled", vctrl, RIPPLE, stop)
    tie = measure.added_tie(clean, rippled, RIPPLE_START, stop, 1 / RIPPLE_FREQ)
    return band, vctrl, freq, tie


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--alone", action="store_true")
    args = parser.parse_args()
    corner = current_corner(args.corner)
    vdd, _ = corner_values(corner)
    bench = "ripple" if args.alone else "supply"
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / corner)
    out.mkdir(parents=True, exist_ok=True)
    if args.alone:
        band, vctrl, freq, tie = trimmed_ripple("ripple.sp", "v(bufout)", corner, vdd, out)
    else:
        band, vctrl, freq, tie = trimmed_ripple("supply.sp", "v(out)", corner, vdd, out)
    print(f"{bench}_band = {band}")
    print(f"{bench}_vctrl_v = {vctrl:.4f}")
    print(f"{bench}_freq_mhz = {freq / 1e6:.2f}")
    print(f"tie_pp_ps = {tie * 1e12:.2f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
