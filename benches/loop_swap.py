#!/usr/bin/env python3
"""Closed loop at N = 10 with one block at a time on transistors and the other
eight on behavioural stand-ins, settling from a 1 ns phase error (design aid,
typical corner only).

    python3 benches/loop_swap.py [BLOCK ...]

With no block named, the all-behavioural loop runs first and then every block.
"""

import argparse
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import CELLS, ROOT, BenchError, corner_values, run_deck  # noqa: E402
from blocks import LAG, NSEL, bits, edges, run_blocks  # noqa: E402
from kirlock import lock, measure  # noqa: E402
from kirlock.ring import FREF, RATIO, band_curves, lock_band, pump_code, taps  # noqa: E402

CORNER = "tt_025C_1v80"
DECK = ROOT / "benches" / "loop_swap.sp"
PROBE_RUN = 60e-9
SETTLE_RUN = 2.5e-6
STEP = 20e-12
BEHAVIOURAL = "behavioural"

# state of the transistor cells at the start, as the whole-loop deck sets it
PRESETS = {
    "refrx": [
        ".ic v(xrefrx.q1)={vdd} v(xrefrx.q2)={vdd} v(xrefrx.q3)={vdd} v(xrefrx.ready)={vdd}",
        ".ic v(xrefrx.xcount1.m1)={vdd} v(xrefrx.xcount2.m1)={vdd}",
        ".ic v(xrefrx.xcount3.m1)={vdd} v(xrefrx.xcount4.m1)={vdd}",
    ],
    "pfd": [
        ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.clrb)={vdd}",
        ".ic v(xpfd.xup.n1)={vdd} v(xpfd.xup.n2)={vdd} v(xpfd.xup.n3)={vdd}",
        ".ic v(xpfd.xup.n4)=0 v(xpfd.xup.qb)={vdd}",
        ".ic v(xpfd.xdn.n1)={vdd} v(xpfd.xdn.n2)={vdd} v(xpfd.xdn.n3)={vdd}",
        ".ic v(xpfd.xdn.n4)=0 v(xpfd.xdn.qb)={vdd}",
    ],
    "vco": [".ic v(xvco.xcore.n1)=0"],
}
LOADS = {
    "refrx": ("refclk_load", "xrefroot refclk 0 0 vdd vdd refroot sky130_fd_sc_hd__clkbuf_4\n"
              "cwire_ref refroot 0 10f",
              "crefroot refclk 0 3f"),
    "divider": ("fb_load", "xfbflop fb fbd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfxtp_1",
                "cfbflop fb 0 2f"),
    "clkbuf": ("out_load", "xfabric clk_out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16\n"
               "cfabric fabric 0 20f",
               "cfabricin clk_out 0 5f"),
}
STAND_IN_PRESETS = {
    # the phase integrator has no dc solution of its own
    "vco": [".ic v(xvco.phase)=0"],
}


def ring_curve(figures, band):
    """Quadratic f(VCTRL) in Hz through the band's three measured points."""
    points = np.array(band_curves(figures)[band]) * 1e6
    f2, f1, f0 = np.polyfit(taps(figures), points, 2)
    return f0, f1, f2


def loop_params(figures, tref):
    band, vctrl = lock_band(figures)
    code = pump_code(figures)
    params = dict(bits("b", band, 3), **bits("i", code, 5), **NSEL)
    params.update({"vctrl": f"{vctrl:.4f}", "tref": f"{tref * 1e9:.4f}n",
                   "trst": "100.000n", "trst_end": "100.050n"})
    return band, vctrl, code, params


def deck_params(transistor, loop, curve, step=STEP):
    params = dict(loop)
    presets = []
    for cell in CELLS:
        if cell == transistor:
            params[cell] = cell
            presets += PRESETS.get(cell, [])
        else:
            params[cell] = f"{cell}_ideal"
            presets += STAND_IN_PRESETS.get(cell, [])
    params["presets"] = "\n".join(presets)
    for cell, (key, cells, capacitance) in LOADS.items():
        params[key] = cells if cell == transistor else capacitance
    params.update(vco_fnom=f"{RATIO * FREF:.6e}", vco_f0=f"{curve[0]:.9e}",
                  vco_f1=f"{curve[1]:.9e}", vco_f2=f"{curve[2]:.9e}",
                  tstep=f"{step * 1e12:.0f}p")
    return params


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_swap(name, transistor, figures, curve, out, vdd, settle_run=SETTLE_RUN, step=STEP):
    """Probe the FB phase with the pump off, then settle from a 1 ns lag."""
    start = child_cpu()
    folder = out / name
    band, vctrl, code, loop = loop_params(figures, 5e-9)
    probe = deck_params(transistor, loop, curve)
    probe.update(cp_en=0, tstop=f"{PROBE_RUN * 1e9:.0f}n")
    _, run = run_deck(DECK, folder / "probe", CORNER, probe, require_figures=False)
    wave = measure.read_wrdata(run / "loop_swap.txt")
    ref = edges(wave, "v(refclk)", vdd)
    fb = edges(wave, "v(fb)", vdd)
    if ref.size < 3 or fb.size < 2:
        raise BenchError(f"{name} probe: REFCLK or FB does not toggle")
    # the first reference edge must lead the first FB edge, or the pfd reads the lag as a lead
    tref = 5e-9 + fb[0] - LAG - ref[0]
    if tref < 0:
        raise BenchError(f"{name} probe: FB starts {fb[0] * 1e9:.2f} ns, too early for a 1 ns lag")

    # The band points come from short runs and can miss the ring's settled frequency by a few
    # percent, so the transistor ring's preset is moved by the probe's frequency error over the
    # band's gain. The stand-in is exact at the preset, and a transistor pump disturbs VCTRL
    # during the probe, so no other run is moved.
    if transistor == "vco":
        ring = edges(wave, "v(clk_out)", vdd)
        ring = ring[ring > PROBE_RUN / 3]
        error = RATIO * FREF - measure.frequency(ring)
        move = error / (figures["vco_kvco_1ghz_mhz_per_v"] * 1e6)
        if abs(move) > 0.02:
            raise BenchError(f"{name} probe: ring {error / 1e6:+.1f} MHz off 1 GHz at the preset")
        vctrl += move

    _, _, _, loop = loop_params(figures, tref)
    loop.update(vctrl=f"{vctrl:.5f}")
    settle = deck_params(transistor, loop, curve, step)
    settle.update(cp_en=1, tstop=f"{settle_run * 1e9:.0f}n")
    _, run = run_deck(DECK, folder / "settle", CORNER, settle, timeout=5400,
                      require_figures=False)
    wave = measure.read_wrdata(run / "loop_swap.txt")
    ref = edges(wave, "v(refclk)", vdd)[2:]
    fb = edges(wave, "v(fb)", vdd)
    out_edges = edges(wave, "v(clk_out)", vdd)
    result = lock.judge(ref, fb, RATIO, out_edges)
    return {
        "transistor": transistor or "none",
        "pump_code": code,
        "vctrl_preset_mv": vctrl * 1e3,
        "locked": int(result.locked),
        "initial_error_ps": result.initial_error_ps,
        "settle_ns": result.settle_ns,
        "final_error_ps": result.final_error_ps,
        "hold_cycles": result.hold_cycles,
        "count_ok": result.count_ok,
        "peak_error_ps": float(max(result.errors, key=abs) * 1e12),
        "vctrl_end_mv": float(wave["v(vctrl)"][-1] * 1e3),
        "cpu_s": child_cpu() - start,
        "errors_ps": list(result.errors * 1e12),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("blocks", nargs="*", help="runs to make (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "loop_swap"))
    parser.add_argument("--settle-us", type=float, default=SETTLE_RUN * 1e6,
                        help="simulated time of the settling run")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12,
                        help="maximum time step of the settling run")
    parser.add_argument("--ring", help="figures JSON of an earlier vco bench at this corner")
    args = parser.parse_args()
    unknown = set(args.blocks) - set([BEHAVIOURAL] + CELLS)
    if unknown:
        parser.error(f"no block {', '.join(sorted(unknown))}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    vdd, _ = corner_values(CORNER)

    if args.ring:
        figures = json.loads(Path(args.ring).read_text())
    else:
        figures = run_blocks(out, CORNER, ["monitor_bias", "vco"])
    band, vctrl, code, _ = loop_params(figures, 5e-9)
    curve = ring_curve(figures, band)
    print(f"swap_band = {band}")
    print(f"swap_vctrl_preset_mv = {vctrl * 1e3:.1f}")
    print(f"swap_pump_code = {code}")

    names = args.blocks or [BEHAVIOURAL] + CELLS
    results, broken = {}, []
    for name in names:
        transistor = None if name == BEHAVIOURAL else name
        try:
            result = run_swap(name, transistor, figures, curve, out, vdd,
                              args.settle_us * 1e-6, args.step_ps * 1e-12)
        except (BenchError, measure.MeasureError) as exc:
            print(f"swap {name} failed: {exc}", file=sys.stderr)
            broken.append(name)
            continue
        results[name] = result
        print(f"swap_{name}_vctrl_preset_mv = {result['vctrl_preset_mv']:.1f}")
        print(f"swap_{name}_locked = {result['locked']}")
        if not math.isnan(result["settle_ns"]):
            print(f"swap_{name}_settle_ns = {result['settle_ns']:.1f}")
        print(f"swap_{name}_final_error_ps = {result['final_error_ps']:.2f}")
        print(f"swap_{name}_peak_error_ps = {result['peak_error_ps']:.1f}")
        print(f"swap_{name}_vctrl_end_mv = {result['vctrl_end_mv']:.1f}")
        print(f"swap_{name}_cpu_s = {result['cpu_s']:.1f}")
        sys.stdout.flush()

    (out / "loop_swap.json").write_text(json.dumps(results, indent=1))
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as exc:
        print(f"loop_swap failed: {exc}", file=sys.stderr)
        sys.exit(1)
