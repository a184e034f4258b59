#!/usr/bin/env python3
"""Block benches at one corner, and with `loop` the closed loop on transistors.

    python3 benches/blocks.py blocks|loop [--corner NAME]

Under signoff the corner, header and netlist come from the SIGNOFF_* variables
and the runs go to $SIGNOFF_DIR. Exits non-zero when any simulation fails.
"""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import ROOT, BenchError, corner_values, current_corner, run_deck  # noqa: E402
from kirlock import lock, measure  # noqa: E402

BLOCK_DECKS = ["bias", "refrx", "pfd", "chargepump", "loopfilter", "vco", "clkbuf",
               "divider", "divider_fmax", "divider_recover", "monitor", "monitor_precharge",
               "monitor_bias"]
MISMATCH_DECKS = ["chargepump", "monitor"]
LOOP_DECKS = ["vco", "refrx"]
WINDOW = (0.85, 1.05, 1.25)
FREF = 100e6
RATIO = 10
LAG = 1e-9
SETTLE_RUN = 3.2e-6
PROBE_RUN = 110e-9
RESET_RELEASE = 100e-9
LVDS_EDGE = 100e-12
PLAN_ICP_UA = 11.0
LOGIC_BUDGET_MW = 0.5
PLAN_KVCO_MHZ_PER_V = 1150.0


def band_curves(figures):
    curves = {}
    for band in range(8):
        try:
            curves[band] = tuple(figures[f"vco_f_b{band}_{point}_mhz"]
                                 for point in ("vwl", "mid", "vwh"))
        except KeyError as exc:
            raise BenchError(f"vco bench printed no {exc.args[0]}") from exc
    return curves


def run_blocks(out, corner, decks):
    figures = {}
    for name in decks:
        deck = ROOT / "benches" / f"{name}.sp"
        if not deck.exists():
            raise BenchError(f"bench deck {deck.name} is missing")
        result, _ = run_deck(deck, out, corner)
        figures.update(result)
    return figures


def edges(wave, node, vdd, edge="rise"):
    return measure.crossings(wave["time"], wave[node], vdd / 2, edge)


def pump_code(figures, band):
    """Pump code for N = 10 from the ring's gain at the lock band, as calibration
    sets it: 11 uA at the plan's 1.15 GHz/V, scaled by Kvco / N."""
    kvco = figures.get(f"vco_kvco_b{band}_mhz_per_v")
    if not kvco or kvco <= 0:
        raise BenchError(f"vco bench printed no gain for band {band}")
    return int(min(15, max(1, round(PLAN_ICP_UA * PLAN_KVCO_MHZ_PER_V / kvco))))


def loop_params(figures, tref0):
    band, vctrl = measure.lock_point(band_curves(figures), RATIO * FREF / 1e6, WINDOW)
    code = pump_code(figures, band)
    params = {f"b{i}": (band >> i) & 1 for i in range(3)}
    params.update({f"i{i}": (code >> i) & 1 for i in range(4)})
    # nsel 10 selects N = 10
    params.update({"n0": 0, "n1": 1, "vctrl": f"{vctrl:.4f}", "tref": f"{tref0 * 1e9:.4f}n",
                   "trst": f"{RESET_RELEASE * 1e9:.3f}n",
                   "trst_end": f"{(RESET_RELEASE + 50e-12) * 1e9:.3f}n"})
    return band, vctrl, code, params


def probe(deck, out, corner, params, vdd):
    """Pump off and no reference edge: the ring's settled frequency and FB's edges."""
    settings = dict(params, cp_en=0, tref=f"{PROBE_RUN * 1e9 + 100:.0f}n",
                    tstop=f"{PROBE_RUN * 1e9:.0f}n", tstep="20p")
    _, run = run_deck(deck, out, corner, settings, require_figures=False)
    wave = measure.read_wrdata(run / "loop_out.txt")
    out_edges = edges(wave, "v(clk_out)", vdd)
    fb = edges(wave, "v(fb)", vdd)
    # the restorer's self-bias takes tens of ns to settle, and once FB runs the
    # detector's switching kicks VCTRL with the pump off, so the ring is timed
    # in between
    settled = out_edges[(out_edges > RESET_RELEASE / 2) & (out_edges < RESET_RELEASE)]
    fb = fb[fb > RESET_RELEASE]
    if settled.size < 10 or fb.size < 1:
        raise BenchError("probe run: the ring or the divider does not run")
    time = wave["time"]
    inside = (time > settled[0]) & (time < settled[-1])
    control = measure.average(time[inside], wave["v(vctrl)"][inside])
    return measure.frequency(settled), control, fb


def run_loop(out, corner, figures):
    vdd, _ = corner_values(corner)
    deck = ROOT / "benches" / "loop.sp"
    band, vctrl, code, params = loop_params(figures, 0.0)
    kvco = figures[f"vco_kvco_b{band}_mhz_per_v"] * 1e6

    # trim the preset to the ring's own frequency, then find FB's phase there.
    # The start-up kick can leave VCTRL a few mV from its preset, so each step
    # works from the VCTRL that the probe held while the ring was timed.
    target = RATIO * FREF
    first, held_first, _ = probe(deck, out / "probe_frequency", corner, params, vdd)
    vctrl = held_first + (target - first) / kvco
    params["vctrl"] = f"{vctrl:.4f}"
    second, held_second, _ = probe(deck, out / "probe_trim", corner, params, vdd)
    slope = kvco
    if abs(held_second - held_first) > 1e-3:
        measured = (second - first) / (held_second - held_first)
        if 0.5 * kvco < measured < 2 * kvco:
            slope = measured
    vctrl = held_second + (target - second) / slope
    params["vctrl"] = f"{vctrl:.4f}"
    third, _, fb = probe(deck, out / "probe_phase", corner, params, vdd)
    # the first REFCLK edge goes 1 ns ahead of the first FB edge after reset,
    # so that the detector never sees FB first
    first_fb = fb[0]
    delay = figures["refrx_delay_ps"] * 1e-12
    tref = first_fb - LAG - delay - LVDS_EDGE / 2
    if tref < PROBE_RUN / 8:
        raise BenchError(f"probe run: first FB edge at {first_fb * 1e9:.2f} ns leaves no room")
    params["tref"] = f"{tref * 1e9:.4f}n"

    main = dict(params, cp_en=1, tstop=f"{SETTLE_RUN * 1e9:.0f}n", tstep="20p")
    _, run = run_deck(deck, out / "settle", corner, main, timeout=5400,
                      require_figures=False)
    wave = measure.read_wrdata(run / "loop_out.txt")
    ref = edges(wave, "v(refclk)", vdd)
    fb = edges(wave, "v(fb)", vdd)
    out_edges = edges(wave, "v(clk_out)", vdd)
    result = lock.judge(ref, fb, RATIO, out_edges)
    held = ref[-result.hold_cycles:] if result.hold_cycles else ref[-lock.HOLD:]
    window = out_edges[(out_edges >= held[0]) & (out_edges <= held[-1])]
    spur = measure.spur_dbc(window, RATIO)
    time = wave["time"]
    inside = (time >= held[0]) & (time <= held[-1])
    supply = -float(measure.average(time[inside], wave["i(vsupply)"][inside]))
    power = supply * vdd * 1e3
    summary = {
        "band": band, "vctrl_preset": vctrl, "probe_mhz": [first / 1e6, second / 1e6, third / 1e6],
        "pump_code": code, "locked": int(result.locked),
        "initial_error_ps": result.initial_error_ps, "final_error_ps": result.final_error_ps,
        "settle_ns": result.settle_ns, "hold_cycles": result.hold_cycles,
        "count_ok": result.count_ok, "spur_dbc": spur, "power_mw": power,
        "errors_ps": list(result.errors * 1e12), "times_ns": list(result.times * 1e9),
    }
    (out / "loop_summary.json").write_text(json.dumps(summary, indent=1))
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["blocks", "loop"])
    parser.add_argument("--corner", default="tt_025C_1v80")
    args = parser.parse_args()
    corner = current_corner(args.corner)
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / args.mode / corner)
    out.mkdir(parents=True, exist_ok=True)

    if os.environ.get("SIGNOFF_SEED"):
        # mismatch samples feed only the pump and monitor figures
        figures = run_blocks(out, corner, MISMATCH_DECKS)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    # the loop takes its preset from the ring and receiver benches alone
    figures = run_blocks(out, corner, BLOCK_DECKS if args.mode == "blocks" else LOOP_DECKS)
    figures.update(measure.band_figures(band_curves(figures)))
    (out / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.mode == "loop":
        summary = run_loop(out, corner, figures)
        print(f"loop_band = {summary['band']}")
        print(f"loop_vctrl_preset_v = {summary['vctrl_preset']:.4f}")
        print(f"loop_pump_code = {summary['pump_code']}")
        print(f"loop_probe_mhz = {summary['probe_mhz'][-1]:.2f}")
        print(f"initial_error_ps = {summary['initial_error_ps']:.1f}")
        print(f"settle_ns = {summary['settle_ns']:.1f}")
        print(f"final_error_ps = {summary['final_error_ps']:.2f}")
        print(f"hold_cycles = {summary['hold_cycles']}")
        print(f"locked = {summary['locked']}")
        # the spur row is judged on locked cycles only
        if summary["locked"]:
            print(f"spur_dbc = {summary['spur_dbc']:.1f}")
        else:
            print(f"loop_spur_unlocked_dbc = {summary['spur_dbc']:.1f}")
        # the logic has no gate netlist yet, so its share is the plan's budget
        print(f"loop_power_blocks_mw = {summary['power_mw']:.3f}")
        print(f"loop_power_logic_budget_mw = {LOGIC_BUDGET_MW}")
        print(f"power_mw = {summary['power_mw'] + LOGIC_BUDGET_MW:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
