#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of the specification's ranges,
run outside signoff on the schematic.

    python3 benches/crossings.py [--crossing NAME ...] [--out DIR]
"""

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench  # noqa: E402
from bench import ROOT, BenchError, run_deck  # noqa: E402
from blocks import deck_params  # noqa: E402
from kirlock import measure  # noqa: E402
from kirlock.ring import band_curves  # noqa: E402

CROSSINGS = [
    {"name": "ss_n40C_1v71", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high",
     "cap": "high", "label": "ss, -40 C, 1.71 V, passives high"},
    {"name": "ff_105C_1v71", "process": "ff", "vdd": 1.71, "temp": 105, "res": "low",
     "cap": "low", "label": "ff, 105 C, 1.71 V, passives low"},
    {"name": "ss_105C_1v71_rclow", "process": "ss", "vdd": 1.71, "temp": 105, "res": "low",
     "cap": "low", "label": "ss, 105 C, 1.71 V, passives low"},
    {"name": "ff_n40C_1v89_rchigh", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high",
     "cap": "high", "label": "ff, -40 C, 1.89 V, passives high"},
]

# block: deck, decks it needs first, and the ranges that a working block keeps
BLOCKS = {
    "bias": ("bias", [], [
        ("bias_ibcp_ua", 7.5, 12.5), ("bias_ibreg_ua", 7.5, 12.5), ("bias_ibmon_ua", 7.5, 12.5),
        ("bias_ramp_ua", 7.5, None), ("bias_standby_ua", None, 60)]),
    "refrx": ("refrx", [], [
        ("refrx_duty_pct", 45, 55), ("refrx_duty_cm10_pct", 45, 55),
        ("refrx_duty_cm14_pct", 45, 55)]),
    "pfd": ("pfd", [], [
        ("pfd_net_lead100_ps", 90, 110), ("pfd_net_lead10_ps", 5, 15),
        ("pfd_net_aligned_ps", -10, 10)]),
    "chargepump": ("chargepump", [], [
        ("chargepump_iup_11_1050_ua", 9.9, 12.1), ("chargepump_idn_11_1050_ua", 9.9, 12.1),
        ("chargepump_charge_error_pct", -10, 10), ("chargepump_leak_off_na", None, 1)]),
    "loopfilter": ("loopfilter", [], [
        ("loopfilter_r_kohm", 8.4, 15.6), ("loopfilter_c1_pf", 42, 78),
        ("loopfilter_c2_pf", 0.84, 1.56)]),
    "vco": ("vco", ["monitor_bias"], [
        ("vco_f_check_mhz", 970, 1030), ("vco_reg_error_mv", -20, 20)]),
    "clkbuf": ("clkbuf", [], [("clkbuf_duty_pct", 45, 55)]),
    "divider": ("divider", [], [
        ("divider_ratio_n6", 5.95, 6.05), ("divider_ratio_n8", 7.95, 8.05),
        ("divider_ratio_n10", 9.95, 10.05), ("divider_duty_pct", 45, 55)]),
    "monitor": ("monitor", [], [
        ("monitor_dnl_lsb", None, 0.5), ("monitor_decoder_err_mv", None, 1),
        ("monitor_hi_offset_mv", -6.25, 6.25), ("monitor_lo_offset_mv", -6.25, 6.25),
        ("monitor_sar_offset_mv", -6.25, 6.25), ("monitor_hi_delay_ns", None, 5),
        ("monitor_lo_delay_ns", None, 5)]),
}

# figures shown in the table, with their headings
SHOWN = {
    "bias": [("bias_ibcp_ua", "Icp bias {:.2f} uA"), ("bias_start_ns", "start {:.0f} ns")],
    "refrx": [("refrx_delay_ps", "delay {:.0f} ps"), ("refrx_duty_pct", "duty {:.1f} %")],
    "pfd": [("pfd_reset_pulse_ps", "reset {:.0f} ps"), ("pfd_net_lead10_ps", "10 ps lead {:.1f} ps")],
    "chargepump": [("chargepump_iup_11_1050_ua", "up {:.2f} uA"),
                   ("chargepump_mismatch_pct", "mismatch {:.2f} %"),
                   ("chargepump_charge_error_pct", "charge {:+.1f} %")],
    "loopfilter": [("loopfilter_r_kohm", "R {:.2f} kOhm"), ("loopfilter_c1_pf", "C1 {:.1f} pF")],
    "vco": [("ring_low_mhz", "band 7 at VWL {:.0f} MHz"), ("ring_high_mhz", "band 0 at VWH {:.0f} MHz"),
            ("band_overlap_pct", "overlap {:.1f} %"), ("vco_reg_error_mv", "VREG at 1.71 V {:+.1f} mV")],
    "clkbuf": [("clkbuf_delay_ps", "delay {:.0f} ps"), ("clkbuf_duty_pct", "duty {:.1f} %")],
    "divider": [("divider_ratio_n10", "N = 10 {:.3f}"), ("divider_duty_pct", "duty {:.1f} %")],
    "monitor": [("monitor_tap0_mv", "VWL {:.0f} mV"), ("monitor_vwh_mv", "VWH {:.0f} mV"),
                ("monitor_lo_offset_mv", "lo offset {:+.2f} mV")],
}


def limit_rows():
    """Rows of the specification that the block figures can judge at any corner."""
    limits = tomllib.loads((ROOT / "signoff" / "kirlock.limits.toml").read_text())
    rows = []
    for row in limits["spec"]:
        bench_name, _, figure = row["figure"].partition(".")
        if bench_name != "blocks" or row.get("stretch") or row.get("corners") or row.get("samples"):
            continue
        rows.append((row["name"], figure, row.get("min"), row.get("max")))
    return rows


def outside(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def run_block(block, folder, corner):
    """Figures of one block and the checks that it missed."""
    deck, first, checks = BLOCKS[block]
    figures = {}
    for name in first + [deck]:
        params = deck_params(name, figures, False)
        result, _ = run_deck(ROOT / "benches" / f"{name}.sp", folder, corner, params)
        bench.merge(figures, result, name)
    if block == "vco":
        try:
            bench.merge(figures, measure.band_figures(band_curves(figures)), "band curves")
        except measure.MeasureError as exc:
            raise BenchError(f"band curves: {exc}") from exc
    missed = []
    for figure, low, high in checks:
        if figure not in figures:
            raise BenchError(f"{deck} printed no {figure}")
        if outside(figures[figure], low, high):
            missed.append(figure)
    rows = [name for name, figure, low, high in limit_rows()
            if figure in figures and outside(figures[figure], low, high)]
    return figures, missed, rows


def cpu_seconds(folder):
    total = 0.0
    for log in Path(folder).glob("*/run.log"):
        match = re.search(r"ngspice cpu seconds: ([\d.]+)", log.read_text())
        if match:
            total += float(match.group(1))
    return total


def shown(block, figures):
    return ", ".join(text.format(figures[name]) for name, text in SHOWN[block] if name in figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=[c["name"] for c in CROSSINGS])
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("the crossings are hand-made corners and run outside signoff only")

    # the hand-made corners join the specification's own, so that bench.py builds their models
    known = bench.corners()
    crossings = [c for c in CROSSINGS if not args.crossing or c["name"] in args.crossing]
    bench.corners = lambda: {**known, **{c["name"]: c for c in CROSSINGS}}

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary, failures, table = {}, 0, []

    def say(line):
        print(line, flush=True)
        table.append(line)

    for crossing in crossings:
        name = crossing["name"]
        say(f"{name} ({crossing['label']})")
        results = {}
        for block in BLOCKS:
            folder = out / name / block
            try:
                figures, missed, rows = run_block(block, folder, name)
                verdict = "works" if not missed else "fails"
                note = ", ".join(missed + [f"row {row}" for row in rows])
                results[block] = {"deck": BLOCKS[block][0], "figures": figures, "missed": missed,
                                  "rows": rows, "verdict": verdict}
            except BenchError as exc:
                figures, missed, rows, verdict, note = {}, [], [], "fails", str(exc)
                results[block] = {"deck": BLOCKS[block][0], "error": note, "verdict": verdict}
            results[block]["cpu_s"] = cpu_seconds(folder)
            failures += verdict != "works" or bool(rows)
            say(f"  {block:<11} {BLOCKS[block][0]:<11} {verdict:<6} {shown(block, figures)}"
                + (f"  [{note}]" if note else ""))
        summary[name] = {"label": crossing["label"], "blocks": results}
        (out / name / "results.json").write_text(json.dumps(results, indent=1))
    say(f"crossings_failures = {failures}")
    (out / "crossings.json").write_text(json.dumps(summary, indent=1))
    (out / "table.txt").write_text("\n".join(table) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"crossings failed: {exc}", file=sys.stderr)
        sys.exit(1)
