#!/usr/bin/env python3
"""Block benches at one corner, and with `loop` the closed loop on transistors.

    python3 benches/blocks.py blocks|loop|full [--corner NAME]

`loop` is the two-run form: a settling run with the ring and divider replaced by
a phase integrator fitted at the corner, then ten reference cycles with every
block on transistors. `full` is the all-transistor settling run. Under signoff
the corner, header and netlist come from the SIGNOFF_* variables and the runs
go to $SIGNOFF_DIR. Exits non-zero when any simulation fails.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bench import ROOT, BenchError, corner_values, current_corner, merge, run_deck  # noqa: E402
from kirlock import agreement, correction, lock, measure, plant_params  # noqa: E402
from kirlock.figures import FigureError, one  # noqa: E402
from kirlock.ring import (FREF, RATIO, band_curves, fitted_preset, fitted_vreg, lock_band,  # noqa: E402
                          mapping_slope, pump_code, ring_fit, taps)
from kirlock import loop as loop_model  # noqa: E402
from kirlock import noise  # noqa: E402
from kirlock.plant import Plant  # noqa: E402

BLOCK_DECKS = ["bias", "refrx", "pfd", "chargepump", "loopfilter", "clkbuf", "divider",
               "divider_fmax", "divider_reset", "monitor",
               "monitor_precharge", "monitor_bias", "vco", "regulator", "vco_ring", "vco_reference",
               "pump_transfer", "standby", "regulator_noise", "regulator_wake"]
MISMATCH_DECKS = ["chargepump", "monitor"]
NOISE_DECKS = ["vco_isf", "vco_noise", "regulator_noise", "pump_noise", "edge_noise"]
JITTER_CORNER = "tt_025C_1v80"
LOOP_DECKS = ["refrx", "loopfilter", "monitor_bias", "vco", "vco_ring"]
# decks whose placeholders come from other decks' figures
NEEDS = {"vco": ["monitor_bias"], "vco_ring": ["vco"], "regulator": ["vco"],
         "pump_transfer": ["vco"], "vco_isf": ["vco_ring"], "vco_noise": ["vco_ring"],
         "regulator_noise": ["vco_ring"], "pump_noise": ["vco_ring"]}
NSEL = {"n0": 0, "n1": 1}
NSEL_CODE = {6: 0, 8: 1, 10: 2}
LAG = 200e-12
OFFSET = 300e-12
LVDS_EDGE = 100e-12
SETTLE_RUN = 3.0e-6
PRESET_RUN = 60e-9
PRESET_READ = 30e-9
SAMPLE_BASE = ROOT / "tests" / "cases" / "blocks_tt_025C_1v80.toml"
# 200 us in CI, fifty times faster than the specification's 10 ms, which make ramp runs
RAMP_CYCLES = 20000
SETTLE_REFERENCE = 20e-9
FULL_RUN = 3.2e-6
PROBE_RUN = 100e-9
PROBE_TIMED = (50e-9, 100e-9)
PROBE_LIMIT = 5
PROBE_TOLERANCE = 1e-4
RESET_RELEASE = 40e-9
STEP_CYCLES = 10


def bits(prefix, value, width):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def deck_params(name, figures, whole, lock_band_only=False):
    """Placeholders of the decks that depend on earlier figures. The vco bench
    leaves out its drift run and load figures unless the whole bench is wanted,
    and stops its band sweep at the lock band where only that band is wanted."""
    if name == "vco":
        vwl, vmid, vwh = taps(figures)
        return {"vwl": f"{vwl:.4f}", "vmid": f"{vmid:.4f}", "vwh": f"{vwh:.4f}",
                "regulator": int(whole), "lock_band_only": int(lock_band_only)}
    if name == "vco_ring":
        return bits("b", lock_band(figures)[0], 3)
    if name == "regulator":
        try:
            return {key: f"{figures[f'vco_load_k{k}_{unit}'] * scale:.6g}"
                    for k in range(4)
                    for key, unit, scale in ((f"r{k}", "ohm", 1), (f"v{k}", "vctrl_mv", 1e-3))}
        except KeyError as exc:
            raise BenchError(f"vco bench printed no {exc.args[0]}") from exc
    if name == "pump_transfer":
        return bits("i", pump_code(figures), 5)
    if name == "edge_noise":
        return None
    if name in NOISE_DECKS:
        try:
            params = noise.deck_params(name, figures, pump_code(figures))
        except ValueError as exc:
            raise BenchError(f"{name}: {exc}") from exc
        return dict(params or {}, spice=ROOT / "spice")
    return None


def run_blocks(out, corner, decks, whole=False, lock_band_only=False, priority=False):
    """Each deck as soon as the decks whose figures it takes have ended, so that a
    corner's independent decks run side by side on core tokens. Figures are merged
    in the order of decks."""
    for name in decks:
        if not (ROOT / "benches" / f"{name}.sp").exists():
            raise BenchError(f"bench deck {name}.sp is missing")
        missing = [need for need in NEEDS.get(name, ()) if need not in decks[:decks.index(name)]]
        if missing:
            raise BenchError(f"{name} needs the figures of {', '.join(missing)} ahead of it")

    futures = {}

    def run(name):
        figures = {}
        for need in needed(name):
            merge(figures, futures[need].result(), need)
        params = deck_params(name, figures, whole, lock_band_only)
        result, _ = run_deck(ROOT / "benches" / f"{name}.sp", out, corner, params,
                             priority=priority)
        return result

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for name in decks:
            futures[name] = pool.submit(run, name)
        figures = {}
        for name in decks:
            merge(figures, futures[name].result(), f"{name}.sp")
    return figures


def needed(name):
    """Every deck whose figures a deck takes, directly or through another."""
    found = []
    for need in NEEDS.get(name, ()):
        for item in needed(need) + [need]:
            if item not in found:
                found.append(item)
    return found


def side_by_side(*calls):
    """Each call in a thread of its own, their results in order. Every
    simulation takes a core token, so this never runs more at once than the
    machine has cores."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def edges(wave, node, vdd, edge="rise"):
    return measure.crossings(wave["time"], wave[node], vdd / 2, edge)


def timed_run(deck, folder, corner, params, output, timeout=3600, priority=False):
    """A waveform deck's written columns and the CPU minutes it took."""
    _, run = run_deck(ROOT / "benches" / deck, folder, corner, params, timeout=timeout,
                      require_figures=False, priority=priority)
    cpu = re.search(r"ngspice cpu seconds: ([\d.]+)", (run / "run.log").read_text())
    return measure.read_wrdata(run / output), float(cpu.group(1)) / 60


def settle(out, corner, figures, code):
    """Settling run from a 200 ps phase error, ring and divider as the fitted integrator."""
    vdd, _ = corner_values(corner)
    delay = figures["refrx_delay_ps"] * 1e-12
    first_ref = SETTLE_REFERENCE + LVDS_EDGE / 2 + delay
    fbfirst = first_ref + LAG
    fit = ring_fit(figures)
    vctrl = fitted_preset(figures, fit)
    params = dict(fit, **bits("i", code, 5))
    params.update({"fnom": f"{RATIO * FREF:.6e}", "ratio": RATIO,
                   "tref": f"{SETTLE_REFERENCE * 1e9:.4f}n", "fbfirst": f"{fbfirst:.6e}",
                   "fbgate": f"{fbfirst - 0.25 / FREF:.6e}", "tstep": "20p", "tmax": "200p"})

    # The regulator on the fitted ring's steady current sits a few mV of VREG away
    # from the vco bench's mapping, so the preset is corrected once from a short run
    # with the pump off.
    probe = dict(params, vctrl=f"{vctrl:.5f}", vint=f"{vctrl:.5f}", cpen=0,
                 tstop=f"{PRESET_RUN * 1e9:.0f}n")
    wave, probe_minutes = timed_run("loop_settle.sp", out / "preset", corner, probe,
                                    "settle_out.txt", priority=True)
    late = wave["time"] >= PRESET_RUN - PRESET_READ
    vreg = measure.average(wave["time"][late], wave["v(vreg)"][late])
    vctrl += (fitted_vreg(fit) - vreg) / mapping_slope(figures, vctrl)

    params.update({"vctrl": f"{vctrl:.5f}", "vint": f"{vctrl:.5f}", "cpen": 1,
                   "tstop": f"{SETTLE_RUN * 1e9:.0f}n"})
    wave, minutes = timed_run("loop_settle.sp", out / "settle", corner, params, "settle_out.txt",
                              priority=True)
    minutes += probe_minutes
    ref = edges(wave, "v(refclk)", vdd)
    fb = edges(wave, "v(fb)", vdd)
    # the integrator's own cycles stand for the ring's edges
    phase = RATIO * FREF * wave["time"] + wave["v(phase)"]
    before = wave["time"] < first_ref
    start_hz = measure.rate(wave["time"][before], phase[before])
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    ring = np.interp(whole, phase, wave["time"])
    result = lock.judge(ref, fb, RATIO, ring)
    held = ref[-result.hold_cycles:] if result.hold_cycles else ref[-lock.HOLD:]
    window = ring[(ring >= held[0]) & (ring <= held[-1])]
    time = wave["time"]
    inside = (time >= held[0]) & (time <= held[-1])
    return {
        "result": result,
        "spur_dbc": measure.spur_dbc(window, RATIO),
        "vint_offset": measure.average(time[inside], wave["v(vint)"][inside])
        - measure.average(time[inside], wave["v(vctrl)"][inside]),
        "vctrl_end": measure.average(time[inside], wave["v(vctrl)"][inside]),
        "vctrl_preset": vctrl,
        "preset_error_v": fitted_vreg(fit) - vreg,
        "start_hz": start_hz,
        "ref_edges": ref,
        "first_fb": float(fb[fb > ref[0] - 0.5 / FREF][0]),
        "cpu_minutes": minutes,
        "stop_ns": SETTLE_RUN * 1e9,
    }


def probe(out, corner, params, vctrl):
    """The loaded vco and divider with the pump off: the ring's frequency with
    VCTRL held, and FB's edges after the divider leaves reset."""
    vdd, _ = corner_values(corner)
    settings = dict(params, vctrl=f"{vctrl:.6f}", tstop=f"{PROBE_RUN * 1e9:.0f}n",
                    tstep="20p")
    _, run = run_deck(ROOT / "benches" / "loop_probe.sp", out, corner, settings,
                      require_figures=False)
    wave = measure.read_wrdata(run / "probe_out.txt")
    ring = edges(wave, "v(clk_out)", vdd)
    timed = ring[(ring >= PROBE_TIMED[0]) & (ring <= PROBE_TIMED[1])]
    fb = edges(wave, "v(fb)", vdd)
    fb = fb[fb > RESET_RELEASE]
    if timed.size < 20 or fb.size < 2:
        raise BenchError("probe run: the ring or the divider does not run")
    time = wave["time"]
    inside = (time >= timed[0]) & (time <= timed[-1])
    held = measure.average(time[inside], wave["v(vctrl)"][inside])
    return measure.frequency(timed), held, fb


def find_lock_voltage(out, corner, params, vctrl, kvco):
    """VCTRL at which the loaded transistor vco runs at N times the reference,
    by secant steps on the voltage that each probe held."""
    target = RATIO * FREF
    trials = []
    for count in range(PROBE_LIMIT):
        frequency, held, fb = probe(out / f"probe_{count}", corner, params, vctrl)
        trials.append((vctrl, held, frequency))
        if abs(frequency / target - 1) < PROBE_TOLERANCE:
            return vctrl, frequency, fb, trials
        slope = kvco
        if len(trials) > 1 and abs(trials[-1][1] - trials[-2][1]) > 2e-4:
            measured = (trials[-1][2] - trials[-2][2]) / (trials[-1][1] - trials[-2][1])
            if 0.5 * kvco < measured < 2 * kvco:
                slope = measured
        vctrl = vctrl + (target - frequency) / slope
    raise BenchError(f"probe runs: no VCTRL within {PROBE_TOLERANCE * 1e2:.2f} % after "
                     f"{PROBE_LIMIT} trials, last {trials[-1][2] / 1e6:.3f} MHz")


def loop_deck_params(band, code):
    params = dict(bits("b", band, 3), **bits("i", code, 5), **NSEL)
    params.update({"trst": f"{RESET_RELEASE * 1e9:.3f}n",
                   "trst_end": f"{(RESET_RELEASE + 50e-12) * 1e9:.3f}n"})
    return params


def step_run(out, corner, figures, params, found):
    """Ten reference cycles on transistors from the probed lock voltage, with
    FB about 300 ps behind the reference."""
    vdd, _ = corner_values(corner)
    vctrl, frequency, fb, trials = found
    delay = figures["refrx_delay_ps"] * 1e-12
    first_ref = fb[0] - OFFSET
    tref = first_ref - delay - LVDS_EDGE / 2
    stop = first_ref + STEP_CYCLES / FREF + LAG
    main = dict(params, cp_en=1, vctrl=f"{vctrl:.6f}", vint=f"{vctrl:.6f}",
                tref=f"{tref * 1e9:.4f}n", tstop=f"{stop * 1e9:.1f}n", tstep="20p")
    wave, minutes = timed_run("loop.sp", out / "step", corner, main, "loop_out.txt")
    ref = edges(wave, "v(refclk)", vdd)
    fb = edges(wave, "v(fb)", vdd)
    out_edges = edges(wave, "v(clk_out)", vdd)
    c1 = figures["loopfilter_c1_pf"] * 1e-12
    c2 = figures["loopfilter_c2_pf"] * 1e-12
    try:
        result = correction.judge(ref, fb, out_edges, RATIO, STEP_CYCLES, wave["time"],
                                  wave["v(vctrl)"], wave["v(vint)"], c1, c2)
        failure = ""
    except measure.MeasureError as exc:
        result, failure = None, str(exc)
    time = wave["time"]
    inside = (time >= ref[0]) & (time <= ref[min(STEP_CYCLES, ref.size - 1)])
    supply = -measure.average(time[inside], wave["i(vsupply)"][inside])
    later = fb[fb > ref[0] - 0.5 / FREF]
    return {
        "result": result, "failure": failure, "probe_mhz": frequency / 1e6,
        "probes": len(trials), "vctrl": vctrl, "vint": vctrl,
        "power_mw": supply * vdd * 1e3, "cpu_minutes": minutes, "ref_edges": ref,
        "first_fb": float(later[0]) if later.size else float("nan"),
    }


def model_agreement(corner, figures, first, second, band, code):
    """The plant against the settling run and against the ten cycles on
    transistors, each from that run's own start, with the plant's mapping offset
    so that it runs at the transistors' frequency there. The loop bench runs no
    pump or regulator-step bench, so the plant takes those from the committed
    parameter set of its corner, and its ring, window, mapping and filter from
    this run. Returns the two comparisons and, for those that could not run,
    the reason."""
    params = plant_params.read(ROOT / "tests" / "cases" / f"plant_{corner}.toml")
    try:
        params.update(plant_params.measured_loop(figures, base=params))
    except ValueError as exc:
        raise BenchError(f"the model comparison: {exc}") from exc

    comparisons, failures = {}, {}
    settled = first["result"]
    start = agreement.Start(band=band, code=code, ratio=RATIO, vctrl=first["vctrl_preset"],
                            vint=first["vctrl_preset"], frequency=first["start_hz"],
                            first_fb=first["first_fb"])
    try:
        comparisons["settle"] = agreement.compare(params, start, first["ref_edges"],
                                                  settled.errors, settled.times)
    except measure.MeasureError as exc:
        failures["settle"] = str(exc)

    step = second["result"]
    if step is None:
        failures["step"] = f"the ten-cycle run was not judged ({second['failure']})"
        return comparisons, failures
    start = agreement.Start(band=band, code=code, ratio=RATIO, vctrl=second["vctrl"],
                            vint=second["vint"], frequency=second["probe_mhz"] * 1e6,
                            first_fb=second["first_fb"])
    reference_edges = second["ref_edges"][:STEP_CYCLES]
    try:
        comparisons["step"] = agreement.compare(params, start, reference_edges, step.errors,
                                                reference_edges)
    except measure.MeasureError as exc:
        failures["step"] = str(exc)
    return comparisons, failures


def run_loop(out, corner, figures):
    band, vctrl = lock_band(figures)
    code = pump_code(figures)
    params = loop_deck_params(band, code)
    kvco = figures["vco_kvco_1ghz_mhz_per_v"] * 1e6

    # the settling run is the bench's longest chain, so the probes and the ten cycles run
    # beside it; these start with VINT at VCTRL, where the settling runs end within 0.05 mV
    def ten_cycles():
        found = find_lock_voltage(out, corner, params, vctrl, kvco)
        return step_run(out, corner, figures, params, found)

    first, second = side_by_side(lambda: settle(out, corner, figures, code), ten_cycles)
    # the integrator's fit against the loaded transistor ring, through the ring's gain
    gap_pct = 100 * (first["vctrl_end"] - second["vctrl"]) * kvco / (RATIO * FREF)
    comparisons, failures = model_agreement(corner, figures, first, second, band, code)
    settled = first["result"]
    step = second["result"]
    locked = settled.locked and step is not None and step.passed
    summary = {
        "band": band, "pump_code": code, "locked": int(locked),
        "settle": {"locked": int(settled.locked), "initial_error_ps": settled.initial_error_ps,
                   "final_error_ps": settled.final_error_ps, "settle_ns": settled.settle_ns,
                   "hold_cycles": settled.hold_cycles,
                   "static_offset_ps": settled.static_offset_ps, "tail_ps": settled.tail_ps,
                   "tail_ns": settled.tail_ns, "reason": settled.reason,
                   "spur_dbc": first["spur_dbc"],
                   "cpu_minutes": first["cpu_minutes"], "stop_ns": first["stop_ns"],
                   "errors_ps": list(settled.errors * 1e12),
                   "times_ns": list(settled.times * 1e9)},
        "step": {"probe_mhz": second["probe_mhz"], "probes": second["probes"],
                 "vctrl": second["vctrl"], "power_mw": second["power_mw"],
                 "cpu_minutes": second["cpu_minutes"], "failure": second["failure"]},
        "vctrl_gap_pct": gap_pct,
    }
    if step is not None:
        summary["step"].update({"errors_ps": list(step.errors * 1e12),
                                "charges_fc": list(step.charges * 1e15),
                                "counts": [int(c) for c in step.counts],
                                "count_ok": step.count_ok, "sign_ok": step.sign_ok})
    summary["model"] = {name: {"mapping_offset_pct": item.mapping_offset_pct,
                               "decay": item.decay, "plant_decay": item.plant_decay,
                               "error_pct": item.error_pct,
                               "plant_errors_ps": list(item.plant_errors * 1e12),
                               "plant_times_ns": list(item.plant_times * 1e9)}
                        for name, item in comparisons.items()}
    summary["model"]["failures"] = failures
    (out / "loop_summary.json").write_text(json.dumps(summary, indent=1))

    print(f"loop_band = {band}")
    print(f"loop_pump_code = {code}")
    print(f"loop_settle_preset_v = {first['vctrl_preset']:.5f}")
    print(f"loop_settle_preset_error_mv = {first['preset_error_v'] * 1e3:.2f}")
    print(f"loop_settle_initial_error_ps = {settled.initial_error_ps:.1f}")
    print(f"loop_settle_final_error_ps = {settled.final_error_ps:.2f}")
    if settled.locked:
        print(f"loop_settle_ns = {settled.settle_ns:.1f}")
    print(f"loop_settle_hold_cycles = {settled.hold_cycles}")
    print(f"loop_settle_static_offset_ps = {settled.static_offset_ps:.2f}")
    print(f"loop_settle_tail_ps = {settled.tail_ps:.2f}")
    print(f"loop_settle_tail_ns = {settled.tail_ns:.0f}")
    print(f"loop_settle_locked = {int(settled.locked)}")
    if not settled.locked:
        print(f"loop settling run not locked: {settled.reason}", file=sys.stderr)
    print(f"loop_settle_cpu_min = {first['cpu_minutes']:.2f}")
    print(f"loop_step_probe_mhz = {second['probe_mhz']:.4f}")
    print(f"loop_step_vctrl_v = {second['vctrl']:.5f}")
    print(f"loop_settle_vint_offset_mv = {first['vint_offset'] * 1e3:.4f}")
    # printed only, like the plant's mapping offset
    print(f"loop_vctrl_gap_pct = {gap_pct:.3f}")
    if step is None:
        print(f"loop step run not judged: {second['failure']}", file=sys.stderr)
    else:
        print(f"loop_step_initial_error_ps = {step.errors[0] * 1e12:.1f}")
        print(f"loop_step_final_error_ps = {step.errors[-1] * 1e12:.1f}")
        print(f"loop_step_count_ok = {int(step.count_ok)}")
        print(f"loop_step_sign_ok = {int(step.sign_ok)}")
    print(f"loop_step_cpu_min = {second['cpu_minutes']:.2f}")
    print(f"locked = {int(locked)}")
    # the mapping offset is only printed, its 0.2 % is not a row
    for name, prefix in (("settle", "loop_model"), ("step", "loop_model_step")):
        if name in comparisons:
            item = comparisons[name]
            print(f"{prefix}_mapping_offset_pct = {item.mapping_offset_pct:.3f}")
            print(f"loop_model_{name}_decay = {item.decay:.4f}")
            print(f"loop_model_{name}_plant_decay = {item.plant_decay:.4f}")
            print(f"loop_model_{name}_error_pct = {item.error_pct:.2f}")
        else:
            print(f"model comparison with the {name} run failed: {failures[name]}",
                  file=sys.stderr)
    if not failures:
        print(f"model_error_pct = {max(item.error_pct for item in comparisons.values()):.2f}")
    # the spur row is judged on the settling run's held cycles only
    if settled.locked:
        print(f"spur_dbc = {first['spur_dbc']:.1f}")
    # the logic's share from its routed netlist over the logic bench's locked case
    logic_mw = logic_power(corner)
    print(f"loop_power_blocks_mw = {second['power_mw']:.3f}")
    print(f"loop_logic_power_mw = {logic_mw:.3g}")
    print(f"power_mw = {second['power_mw'] + logic_mw:.3f}")
    return summary


def logic_power(corner):
    """The logic's power (mW) at the corner: make logic-power, which builds the routed
    block first if need be, waiting for a build that another make has started."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "logic-power", f"CORNER={corner}"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"make logic-power failed: {result.stderr.strip()[-1000:]}")
    try:
        return one(result.stdout, "logic_power_mw")
    except FigureError as exc:
        raise BenchError(f"make logic-power: {exc}") from exc


def run_full(out, corner, figures):
    """All-transistor settling run from a 1 ns phase error."""
    vdd, _ = corner_values(corner)
    band, vctrl = lock_band(figures)
    code = pump_code(figures)
    kvco = figures["vco_kvco_1ghz_mhz_per_v"] * 1e6
    params = loop_deck_params(band, code)
    vctrl, frequency, fb, _ = find_lock_voltage(out, corner, params, vctrl, kvco)
    delay = figures["refrx_delay_ps"] * 1e-12
    tref = fb[0] - LAG - delay - LVDS_EDGE / 2
    main = dict(params, cp_en=1, vctrl=f"{vctrl:.6f}", vint=f"{vctrl:.6f}",
                tref=f"{tref * 1e9:.4f}n", tstop=f"{FULL_RUN * 1e9:.0f}n", tstep="20p")
    wave, minutes = timed_run("loop.sp", out / "full", corner, main, "loop_out.txt",
                              timeout=4 * 3600)
    ref = edges(wave, "v(refclk)", vdd)
    result = lock.judge(ref, edges(wave, "v(fb)", vdd), RATIO, edges(wave, "v(clk_out)", vdd))
    summary = {"band": band, "pump_code": code, "probe_mhz": frequency / 1e6,
               "locked": int(result.locked), "initial_error_ps": result.initial_error_ps,
               "final_error_ps": result.final_error_ps, "settle_ns": result.settle_ns,
               "hold_cycles": result.hold_cycles, "static_offset_ps": result.static_offset_ps,
               "tail_ps": result.tail_ps, "tail_ns": result.tail_ns, "reason": result.reason,
               "count_ok": result.count_ok, "cpu_minutes": minutes,
               "errors_ps": list(result.errors * 1e12),
               "times_ns": list(result.times * 1e9)}
    (out / "full_summary.json").write_text(json.dumps(summary, indent=1))
    for key in ("band", "pump_code", "probe_mhz", "locked", "initial_error_ps",
                "final_error_ps", "settle_ns", "hold_cycles", "static_offset_ps", "tail_ps",
                "tail_ns", "cpu_minutes"):
        print(f"full_{key} = {summary[key]}")
    if not result.locked:
        print(f"full settling run not locked: {result.reason}", file=sys.stderr)
    return summary


def run_model(out, corner, figures, sample=None):
    """kirlock_ctrl around the plant fitted to this corner's figures: cold starts,
    relock and the temperature ramp, then the linear loop at each lock point. A
    mismatch sample takes the committed typical figures with its own pump and
    monitor figures, and runs relock and the spur estimate."""
    vdd, temp = corner_values(corner)
    process = os.environ.get("SIGNOFF_PROCESS") or corner.split("_")[0]
    spec = {"name": corner, "process": process, "vdd": vdd, "temp": temp}
    try:
        if sample:
            base = plant_params.read(SAMPLE_BASE)
            params = plant_params.from_figures(base, spec, overrides=sample)
        else:
            params = plant_params.from_figures(figures, spec)
    except ValueError as exc:
        raise BenchError(f"plant parameters: {exc}") from exc
    folder = out / "model"
    folder.mkdir(exist_ok=True)
    plant_file = folder / "plant.toml"
    source = (f"typical blocks figures in {SAMPLE_BASE.name} with this sample's pump and monitor"
              if sample else f"blocks bench of this run, corner {corner}")
    plant_params.write(params, plant_file, source)

    ramp = 0 if sample else RAMP_CYCLES
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py"), "model", str(plant_file),
         "--ramp", str(ramp)],
        capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or not re.search(r"^cal_failures = \d+$", result.stdout, re.MULTILINE):
        raise BenchError(f"model run failed (see {folder / 'run.log'})")
    print(result.stdout, end="")

    # linear loop where calibration left each N
    records = [json.loads(line) for line in (folder / "records.jsonl").read_text().splitlines()]
    plant = Plant(params)
    starts = {record["n"]: record for record in records
              if record["case"] == "cold_start" and record["passed"]}
    if sorted(starts) != [6, 8, 10]:
        raise BenchError("the linear loop needs a lock point at every N")
    points = {ratio: loop_model.lock_point(plant, params, ratio, start["band"],
                                           start["vctrl_mv"] / 1e3, start["icp"])
              for ratio, start in starts.items()}
    if sample:
        point = points[RATIO]
        up, down = plant.pump_currents(starts[RATIO]["icp"])
        spur = loop_model.spur_dbc(point, up, down, params["pfd_reset_ps"] * 1e-12,
                                   params["pump_leak_na"] * 1e-9)
        print(f"spur_estimate_dbc = {spur:.2f}")
        return
    for ratio, point in sorted(points.items()):
        bandwidth, peaking = loop_model.bandwidth_and_peaking(point)
        print(f"linear loop N {ratio}: Kvco {point.kvco / 1e6:.0f} MHz/V, Icp "
              f"{point.icp * 1e6:.2f} uA, phase margin {loop_model.phase_margin(point):.1f} deg")
        print(f"loop_bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"peaking_db = {peaking:.3f}")
    return points


def run_jitter(figures, point):
    """Integrated jitter at 1.0 GHz from device noise, each source through its
    own transfer at the N = 10 lock point."""
    try:
        total, shares, _ = noise.jitter(figures, point)
    except ValueError as exc:
        raise BenchError(f"jitter: {exc}") from exc
    print("jitter estimate from device noise (extracted vco, other blocks schematic), "
          "10 kHz to 50 MHz at 1.0 GHz:")
    for source in noise.SOURCES:
        print(f"  {source}: {shares[source]:.3f} ps rms")
    print(f"jitter_ps = {total:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["blocks", "loop", "full"])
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
        if args.mode == "blocks":
            run_model(out, corner, figures, sample=figures)
        return 0

    # the loop takes its preset from the ring, receiver and filter benches alone
    if args.mode == "blocks":
        noise_decks = [name for name in NOISE_DECKS if name not in BLOCK_DECKS]
        decks = BLOCK_DECKS + (noise_decks if corner == JITTER_CORNER else [])
        figures = run_blocks(out, corner, decks, whole=True)
    else:
        # the loop's runs up to the end of its settling run are CI's longest chain
        figures = run_blocks(out, corner, LOOP_DECKS, lock_band_only=True,
                             priority=args.mode == "loop")
    if args.mode == "blocks":
        merge(figures, measure.band_figures(band_curves(figures)), "band curves")
        figures["vco_pump_code"] = pump_code(figures)
    (out / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.mode == "blocks":
        points = run_model(out, corner, figures)
        if corner == JITTER_CORNER:
            run_jitter(figures, points[RATIO])
    elif args.mode == "loop":
        run_loop(out, corner, figures)
    elif args.mode == "full":
        run_full(out, corner, figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, FigureError, measure.MeasureError) as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
