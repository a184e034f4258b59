#!/usr/bin/env python3
"""Settling of the behavioural loop from a 1 ns phase error (design aid, not sign-off)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import ROOT, BenchError, run_deck  # noqa: E402
from kirlock import lock, measure  # noqa: E402


def main():
    out = ROOT / "build" / "loop_behavioural"
    try:
        _, run = run_deck(ROOT / "benches" / "loop_behavioural.sp", out, "tt_025C_1v80",
                          require_figures=False)
    except BenchError as exc:
        print(f"loop_behavioural failed: {exc}", file=sys.stderr)
        return 1
    wave = measure.read_wrdata(run / "loop_behavioural.txt")
    ref = measure.crossings(wave["time"], wave["v(ref)"], 0.5)
    fb = measure.crossings(wave["time"], wave["v(fb)"], 0.5)
    result = lock.judge(ref, fb, 10)
    print(f"behavioural_initial_error_ps = {result.initial_error_ps:.1f}")
    print(f"behavioural_settle_ns = {result.settle_ns:.1f}")
    print(f"behavioural_final_error_ps = {result.final_error_ps:.2f}")
    print(f"behavioural_hold_cycles = {result.hold_cycles}")
    print(f"behavioural_locked = {int(result.locked)}")
    peak = max(result.errors, key=abs)
    print(f"behavioural_peak_error_ps = {peak * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
