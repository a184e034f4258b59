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
from kirlock.figures import FigureError, need, one  # noqa: E402
from kirlock.ring import (FREF, RATIO, band_curves, fitted_preset, fitted_vreg, lock_band,  # noqa: E402
                          mapping_slope, pump_code, ring_fit, taps)
from kirlock import loop as loop_model  # noqa: E402
from kirlock import noise  # noqa: E402
from kirlock.plant import Plant  # noqa: E402

BLOCK_DECKS = ["bias", "refrx", "pfd", "chargepump", "loopfilter", "clkbuf", "divider",
               "divider_fmax", "divider_reset", "monitor",
               "monitor_precharge", "monitor_bias", "vco", "regulator", "vco_ring", "vco_reference",
               "pump_transfer", "standby", "regulator_noise", "regulator_wake", "wake"]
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
WAKE_AT = 50e-9
WAKE_FIRST_RUN = 150e-9
WAKE_RUN = 2.1e-6
# REFCLK edges, counted from the first clean one, at which kirlock_ctrl raises DRIVE,
# closes the loop and steps the raised pump code back; its outputs follow by a flop
WAKE_EDGES = {"drive": 19, "close": 50, "back": 82}
WAKE_LOGIC_DELAY = 0.5e-9
WAKE_COUNT_CYCLES = 256
# the logic's closure trim at N = 10: one step below a spread of 50 counts, two below 17
WAKE_TRIM = (50, 17)
# the narrowest phase window that the logic's calibrated taps may give
WAKE_WINDOW = 0.35e-9
RESET_RELEASE = 40e-9
STEP_CYCLES = 10
STEP_NAMES = {1: "late", -1: "early"}
STEP_MARGIN = 200e-12
STEP_LEAD = 1e-9
VINT_LIMIT = 0.1e-3
PUMP_DECKS = ["bias", "chargepump"]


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


def step_run(out, corner, figures, params, found, sign):
    """Ten reference cycles on transistors from the probed lock voltage, with VINT
    at that voltage and FB about 300 ps behind the reference (sign 1) or ahead
    of it (sign -1)."""
    vdd, _ = corner_values(corner)
    vctrl, frequency, fb, trials = found
    name = STEP_NAMES[sign]
    delay = figures["refrx_delay_ps"] * 1e-12
    first_ref = fb[0] - sign * OFFSET
    tref = first_ref - delay - LVDS_EDGE / 2
    stop = first_ref + STEP_CYCLES / FREF + STEP_MARGIN
    main = dict(params, cp_en=1, vctrl=f"{vctrl:.6f}", vint=f"{vctrl:.6f}",
                tref=f"{tref * 1e9:.4f}n", tstop=f"{stop * 1e9:.1f}n", tstep="20p")
    wave, minutes = timed_run("loop.sp", out / f"step_{name}", corner, main, "loop_out.txt")
    ref = edges(wave, "v(refclk)", vdd)
    time = wave["time"]
    if ref.size < 2:
        raise BenchError(f"ten-cycle run FB {name}: the receiver gives no reference edges")
    inside = (time >= ref[0]) & (time <= ref[min(STEP_CYCLES, ref.size - 1)])
    supply = -measure.average(time[inside], wave["i(vsupply)"][inside])
    fb = edges(wave, "v(fb)", vdd)
    later = fb[fb > ref[0] - 0.5 / FREF]
    # VINT against VCTRL before the pump first acts
    mark = ref[0] - STEP_LEAD
    apart = float(np.interp(mark, time, wave["v(vint)"]) - np.interp(mark, time, wave["v(vctrl)"]))
    return {
        "name": name, "sign": sign, "probe_mhz": frequency / 1e6, "probes": len(trials),
        "vctrl": vctrl, "vint": vctrl, "vint_offset": apart,
        "power_mw": supply * vdd * 1e3, "cpu_minutes": minutes, "ref_edges": ref,
        "fb_edges": fb, "out_edges": edges(wave, "v(clk_out)", vdd), "time": time,
        "vctrl_wave": wave["v(vctrl)"], "vint_wave": wave["v(vint)"],
        "first_fb": float(later[0]) if later.size else float("nan"),
        "result": None, "failure": "not judged",
    }


def judge_step(step, figures, currents, static_offset):
    """Count, sign and size of the pump's correction in every one of the ten cycles."""
    c1 = figures["loopfilter_c1_pf"] * 1e-12
    r = figures["loopfilter_r_kohm"] * 1e3
    step["vctrl_cap"] = float("nan")
    try:
        # the charge lands on every gate and wire at VCTRL as well as on C2, so VCTRL's
        # share is the capacitance that its relaxation toward VINT shows
        step["vctrl_cap"] = correction.vctrl_capacitance(
            step["time"], step["vctrl_wave"], step["vint_wave"],
            step["ref_edges"][:STEP_CYCLES + 1], r, c1)
        step["result"] = correction.judge(
            step["ref_edges"], step["fb_edges"], step["out_edges"], RATIO, STEP_CYCLES,
            step["time"], step["vctrl_wave"], step["vint_wave"], c1, step["vctrl_cap"],
            currents, static_offset, lead=STEP_LEAD)
        step["failure"] = ""
    except measure.MeasureError as exc:
        step["result"], step["failure"] = None, str(exc)
    return step


def model_agreement(corner, figures, first, steps, band, code):
    """The plant against the settling run on all three measures and against each
    ten-cycle run on the decay rate, each from that run's own start, with the
    plant's mapping offset so that it runs at the transistors' frequency there.
    The loop bench runs no pump or regulator-step bench of the plant's kind, so
    the plant takes those from the committed parameter set of its corner, and
    its ring, window, mapping and filter from this run. Returns the comparisons
    and, for those that could not run at all, the reason."""
    params = plant_params.read(ROOT / "tests" / "cases" / f"plant_{corner}.toml")
    try:
        params.update(plant_params.measured_loop(figures, base=params))
    except ValueError as exc:
        raise BenchError(f"the model comparison: {exc}") from exc

    # VCTRL carries the regulator's inputs, the pump's output and wire besides C2, so
    # the plant takes the capacitance that the ten-cycle runs' relaxation shows there
    measured = [step["vctrl_cap"] for step in steps if np.isfinite(step["vctrl_cap"])]
    if measured:
        params["filter_c2_pf"] = float(np.mean(measured)) * 1e12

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

    for step in steps:
        name = f"step_{step['name']}"
        if step["result"] is None:
            failures[name] = f"the ten-cycle run was not judged ({step['failure']})"
            continue
        start = agreement.Start(band=band, code=code, ratio=RATIO, vctrl=step["vctrl"],
                                vint=step["vint"], frequency=step["probe_mhz"] * 1e6,
                                first_fb=step["first_fb"])
        reference_edges = step["ref_edges"][:STEP_CYCLES + 1]
        try:
            comparisons[name] = agreement.compare(
                params, start, reference_edges, step["result"].errors,
                reference_edges[:STEP_CYCLES], measures=("decay",), cycles=STEP_CYCLES)
        except measure.MeasureError as exc:
            failures[name] = str(exc)
    return comparisons, failures


def run_loop(out, corner, figures):
    band, vctrl = lock_band(figures)
    code = pump_code(figures)
    params = loop_deck_params(band, code)
    kvco = figures["vco_kvco_1ghz_mhz_per_v"] * 1e6

    # the settling run is the bench's longest chain, so the probes, both ten-cycle
    # runs and the pump's own benches run beside it
    def ten_cycles():
        found = find_lock_voltage(out, corner, params, vctrl, kvco)
        return side_by_side(*(lambda sign=sign: step_run(out, corner, figures, params, found, sign)
                              for sign in STEP_NAMES))

    first, steps, pump = side_by_side(lambda: settle(out, corner, figures, code), ten_cycles,
                                      lambda: run_blocks(out, corner, PUMP_DECKS))
    settled = first["result"]
    try:
        currents = correction.pump_currents(pump, code)
    except FigureError as exc:
        raise BenchError(f"pump current: {exc}") from exc
    for step in steps:
        judge_step(step, figures, currents, settled.static_offset_ps * 1e-12)
    late = steps[0]
    # the integrator's fit against the loaded transistor ring, through the ring's gain
    gap_pct = 100 * (first["vctrl_end"] - late["vctrl"]) * kvco / (RATIO * FREF)
    comparisons, failures = model_agreement(corner, figures, first, steps, band, code)
    balanced = all(abs(step["vint_offset"]) <= VINT_LIMIT for step in steps)
    held = all(step["result"] is not None and step["result"].passed for step in steps)
    locked = settled.locked and held and balanced
    summary = {
        "band": band, "pump_code": code, "locked": int(locked),
        "pump_up_ua": currents[0] * 1e6, "pump_down_ua": currents[1] * 1e6,
        "settle": {"locked": int(settled.locked), "initial_error_ps": settled.initial_error_ps,
                   "final_error_ps": settled.final_error_ps, "settle_ns": settled.settle_ns,
                   "hold_cycles": settled.hold_cycles,
                   "static_offset_ps": settled.static_offset_ps, "tail_ps": settled.tail_ps,
                   "tail_ns": settled.tail_ns, "reason": settled.reason,
                   "spur_dbc": first["spur_dbc"],
                   "cpu_minutes": first["cpu_minutes"], "stop_ns": first["stop_ns"],
                   "errors_ps": list(settled.errors * 1e12),
                   "times_ns": list(settled.times * 1e9)},
        "vctrl_gap_pct": gap_pct,
    }
    for step in steps:
        record = {"probe_mhz": step["probe_mhz"], "probes": step["probes"],
                  "vctrl": step["vctrl"], "vint_offset_mv": step["vint_offset"] * 1e3,
                  "vctrl_cap_pf": step["vctrl_cap"] * 1e12,
                  "power_mw": step["power_mw"], "cpu_minutes": step["cpu_minutes"],
                  "failure": step["failure"]}
        result = step["result"]
        if result is not None:
            record.update({"errors_ps": list(result.errors * 1e12),
                           "charges_fc": list(result.charges * 1e15),
                           "expected_fc": list(result.expected * 1e15),
                           "counts": [int(c) for c in result.counts],
                           "count_ok": result.count_ok, "sign_ok": result.sign_ok,
                           "size_ok": result.size_ok})
        summary[f"step_{step['name']}"] = record
    # the plots take the run from FB late as the ten cycles
    summary["step"] = summary["step_late"]
    summary["model"] = {name: {"mapping_offset_pct": item.mapping_offset_pct,
                               "start_error_ps": item.start_error * 1e12,
                               "error_pct": item.error_pct,
                               "measures": {key: vars(value) for key, value in item.measures.items()},
                               "failures": item.failures,
                               "plant_errors_ps": list(item.plant_errors * 1e12),
                               "plant_times_ns": list(item.plant_times * 1e9)}
                        for name, item in comparisons.items()}
    summary["model"]["failures"] = failures
    (out / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))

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
    print(f"loop_settle_vint_offset_mv = {first['vint_offset'] * 1e3:.4f}")
    # the pump bench's currents at the pump code, scaled to the bias cell's IBCP
    print(f"loop_pump_up_ua = {currents[0] * 1e6:.3f}")
    print(f"loop_pump_down_ua = {currents[1] * 1e6:.3f}")
    print(f"loop_step_probe_mhz = {late['probe_mhz']:.4f}")
    print(f"loop_step_vctrl_v = {late['vctrl']:.5f}")
    # printed only, like the plant's mapping offset
    print(f"loop_vctrl_gap_pct = {gap_pct:.3f}")
    for step in steps:
        prefix = f"loop_step_{step['name']}"
        print(f"{prefix}_vint_offset_mv = {step['vint_offset'] * 1e3:.4f}")
        print(f"{prefix}_vctrl_cap_pf = {step['vctrl_cap'] * 1e12:.3f}")
        result = step["result"]
        if result is None:
            print(f"ten-cycle run FB {step['name']} not judged: {step['failure']}",
                  file=sys.stderr)
        else:
            for cycle in range(result.cycles):
                print(f"ten-cycle run FB {step['name']}, cycle {cycle}: "
                      f"{result.counts[cycle]} output cycles, error "
                      f"{result.errors[cycle] * 1e12:.1f} ps, charge "
                      f"{result.charges[cycle] * 1e15:.3f} fC against "
                      f"{result.expected[cycle] * 1e15:.3f} fC")
            sizes = result.size_errors
            worst = np.nanmax(np.abs(sizes)) if np.any(np.isfinite(sizes)) else float("nan")
            print(f"{prefix}_initial_error_ps = {result.errors[0] * 1e12:.1f}")
            print(f"{prefix}_final_error_ps = {result.errors[-1] * 1e12:.1f}")
            print(f"{prefix}_count_ok = {int(result.count_ok)}")
            print(f"{prefix}_sign_ok = {int(result.sign_ok)}")
            print(f"{prefix}_size_ok = {int(result.size_ok)}")
            print(f"{prefix}_size_error_pct = {100 * worst:.1f}")
        print(f"{prefix}_cpu_min = {step['cpu_minutes']:.2f}")
    print(f"loop_step_held = {int(held and balanced)}")
    print(f"locked = {int(locked)}")

    # the mapping offset is only printed, its 0.2 % is not a row
    for name, item in comparisons.items():
        prefix = f"loop_model_{name}"
        print(f"{prefix}_mapping_offset_pct = {item.mapping_offset_pct:.3f}")
        for key, value in item.measures.items():
            print(f"{prefix}_{key}_pct = {value.pct:.2f}")
            if key == "decay":
                print(f"{prefix}_decay_ratio = {value.run:.4f}")
            if key == "tail":
                print(f"{prefix}_tail_run_ns = {value.run * 1e9:.1f}")
                print(f"{prefix}_tail_plant_ns = {value.plant * 1e9:.1f}")
                # the start error at which this tail fit's standard error would reach its limit
                least = abs(item.start_error) * value.spread / agreement.FIT_LIMIT
                print(f"loop_model_tail_least_start_ps = {least * 1e12:.0f}")
            if key != "gap":
                print(f"{prefix}_{key}_spread_pct = {100 * value.spread:.2f}")
        for key, reason in item.failures.items():
            print(f"model comparison with the {name} run, {key}: {reason}", file=sys.stderr)
    for name, reason in failures.items():
        print(f"model comparison with the {name} run failed: {reason}", file=sys.stderr)
    judged = len(comparisons) == 1 + len(steps) and not failures
    if judged and all(not item.failures for item in comparisons.values()):
        print(f"model_error_pct = {max(item.error_pct for item in comparisons.values()):.2f}")

    # the spur row is judged on the settling run's held cycles only
    if settled.locked:
        print(f"spur_dbc = {first['spur_dbc']:.1f}")
    # the logic's share from its routed netlist over the logic bench's locked case
    logic_mw = logic_power(corner)
    print(f"loop_power_blocks_mw = {late['power_mw']:.3f}")
    print(f"loop_logic_power_mw = {logic_mw:.3g}")
    print(f"power_mw = {late['power_mw'] + logic_mw:.3f}")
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


def wake_code(figures, vctrl):
    """The code that standby keeps for VCTRL, less the logic's closure trim:
    the nearest of the DAC's 64 steps across the window, as the loop-back leaves
    it, and one or two steps off where the calibrated segment's FB count spread
    over 256 cycles is small."""
    vwl, vmid, vwh = taps(figures)
    code = int(np.clip(round((vctrl - vwl) / ((vwh - vwl) / 64)), 0, 63))
    band, _ = lock_band(figures)
    low, mid, high = (need(figures, f"vco_f_b{band}_{point}_mhz") for point in ("vwl", "mid", "vwh"))
    lower, upper = (low, mid) if vctrl < vmid else (mid, high)
    spread = (upper - lower) * 1e6 / RATIO * WAKE_COUNT_CYCLES / FREF
    trim = 2 if spread < WAKE_TRIM[1] else 1 if spread < WAKE_TRIM[0] else 0
    return max(0, code - trim), code, spread


def run_wakes(out, corner, figures):
    """The wake run from VINT at 0 V, with the code that standby keeps for the
    probed lock voltage."""
    band, vctrl = lock_band(figures)
    code = pump_code(figures)
    kvco = figures["vco_kvco_1ghz_mhz_per_v"] * 1e6
    vctrl, _, _, _ = find_lock_voltage(out, corner, loop_deck_params(band, code), vctrl, kvco)
    return run_wake(out, corner, figures, 0.0, vctrl)


def run_wake(out, corner, figures, start, vctrl):
    """The loop on transistors from standby through WAKE at the logic's own timing,
    VINT and VCTRL left at `start` by the standby, to the lock detector's lock."""
    vdd, _ = corner_values(corner)
    band, _ = lock_band(figures)
    code = pump_code(figures)
    dac, stored, spread = wake_code(figures, vctrl)
    boosted = min(31, code + code // 2)
    params = dict(bits("b", band, 3), **bits("i", code, 5), **bits("j", boosted, 5),
                  **bits("c", dac, 6), **NSEL)
    edge = 200e-12
    late = 1.0
    times = {"twake": WAKE_AT, "tdrive": late, "tclose": late + 1e-9, "tback": late + 2e-9}
    times["tref"] = WAKE_AT - LVDS_EDGE / 2 - 7e-9

    def deck(name, stop):
        timing = {key: f"{value * 1e9:.4f}n" for key, value in times.items()}
        timing.update({f"{key}_end": f"{(value + edge) * 1e9:.4f}n" for key, value in times.items()
                       if key != "tref"})
        settings = dict(params, **timing, vstart=f"{start:.4f}", tstep="20p",
                        tstop=f"{stop * 1e9:.0f}n")
        return timed_run("wake_loop.sp", out / f"wake_{start:.2f}" / name, corner, settings,
                         "wake_loop_out.txt", timeout=4 * 3600)

    # first clean REFCLK edge, then the logic's edges counted from it
    wave, first_minutes = deck("start", WAKE_AT + WAKE_FIRST_RUN)
    ref = edges(wave, "v(refclk)", vdd)
    ref = ref[ref > WAKE_AT]
    if ref.size < 2:
        raise BenchError(f"wake from {start:.2f} V: REFCLK does not start within "
                         f"{WAKE_FIRST_RUN * 1e9:.0f} ns")
    first = float(ref[0])
    at = {name: first + (count - 1) / FREF + WAKE_LOGIC_DELAY
          for name, count in WAKE_EDGES.items()}
    times.update({"tdrive": at["drive"], "tclose": at["close"], "tback": at["back"]})
    wave, minutes = deck("run", WAKE_AT + WAKE_RUN)
    ref = edges(wave, "v(refclk)", vdd)
    fb = edges(wave, "v(fb)", vdd)
    locked_at = lock.detector_lock(ref, fb, WAKE_WINDOW, start=at["close"])
    closure = np.searchsorted(wave["time"], at["close"])
    vwl, _, vwh = taps(figures)
    vint_error = float(wave["v(vint)"][closure]) - (vwl + dac * (vwh - vwl) / 64)
    name = "wake_full"
    print(f"{name}_refclk_first_ns = {(first - WAKE_AT) * 1e9:.1f}")
    print(f"{name}_close_ns = {(at['close'] - WAKE_AT) * 1e9:.1f}")
    print(f"{name}_code = {stored}")
    print(f"{name}_precharge_code = {dac}")
    print(f"{name}_spread = {spread:.1f}")
    print(f"{name}_vint_close_error_mv = {vint_error * 1e3:.2f}")
    print(f"{name}_pump_code = {code}")
    print(f"{name}_cpu_min = {first_minutes + minutes:.2f}")
    if locked_at is None:
        print(f"{name}_locked = 0")
        print(f"wake from {start:.2f} V: no lock within {WAKE_RUN * 1e6:.1f} us of WAKE",
              file=sys.stderr)
        return None
    print(f"{name}_locked = 1")
    print(f"{name}_lock_us = {(locked_at - WAKE_AT) * 1e6:.4f}")
    return locked_at - WAKE_AT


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
    try:
        one(result.stdout, "cal_failures")
        printed = True
    except FigureError:
        printed = False
    if result.returncode or not printed:
        raise BenchError(f"model run failed (see {folder / 'run.log'})")
    print(result.stdout, end="")

    # linear loop where calibration left each N; a sample's spur needs N = 10 alone, and
    # its relock figures are already printed whatever its other cold starts did
    records = [json.loads(line) for line in (folder / "records.jsonl").read_text().splitlines()]
    plant = Plant(params)
    starts = {record["n"]: record for record in records
              if record["case"] == "cold_start" and record["passed"]}
    ratios = [RATIO] if sample else [6, 8, 10]
    missing = [ratio for ratio in ratios if ratio not in starts]
    if missing:
        raise BenchError(f"the linear loop needs a lock point at N = {missing[0]}")
    points = {ratio: loop_model.lock_point(plant, params, ratio, starts[ratio]["band"],
                                           starts[ratio]["vctrl_mv"] / 1e3, starts[ratio]["icp"])
              for ratio in ratios}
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
    parser.add_argument("mode", choices=["blocks", "loop", "full", "wake"])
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
    elif args.mode == "wake":
        run_wakes(out, corner, figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, FigureError, measure.MeasureError) as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
