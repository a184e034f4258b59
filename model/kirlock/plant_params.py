#!/usr/bin/env python3
"""Parameter sets of the loop plant, made from the figures of a blocks run.

    python3 model/kirlock/plant_params.py RUN_FOLDER --corner NAME --run "TEXT" -o FILE
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from scipy.optimize import brentq

# run as a script, the package's folder is not on the path
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kirlock.figures import read as read_figures  # noqa: E402

CORNERS = {
    "tt_025C_1v80": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.80, "temp": 25.0},
    "ss_105C_1v71": {"name": "ss_105C_1v71", "process": "ss", "vdd": 1.71, "temp": 105.0},
    "ff_n40C_1v89": {"name": "ff_n40C_1v89", "process": "ff", "vdd": 1.89, "temp": -40.0},
}

# ideal sink of the chargepump and pump_transfer decks
BENCH_BIAS_UA = 10.0
# floor of the band curves' linear extension, a model limit rather than a circuit figure
RING_FLOOR_MHZ = 10.0

BANDS = 8
PUMP_CODES = (7, 11, 31)
TRANSFER_DELAYS_PS = (-100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100)
TRANSFER_NAMES = ("m100", "m50", "m20", "m10", "m5", "m2", "0", "p2", "p5", "p10", "p20",
                  "p50", "p100")

FIGURES = (
    [f"vco_f_b{band}_{point}_mhz" for band in range(BANDS) for point in ("vwl", "mid", "vwh")]
    + [f"monitor_bias_{point}_mv" for point in ("vwl", "vmid", "vwh")]
    + [f"vco_vreg_{point}_mv" for point in ("vwl", "mid", "vwh")]
    + ["vco_reg_bw_mhz", "vco_reg_peaking_db", "vco_drift_pct"]
    + [f"chargepump_{way}_{code}_1050_ua" for code in PUMP_CODES for way in ("iup", "idn")]
    + ["chargepump_leak_off_na", "bias_ibcp_ua"]
    + [f"pump_q_{name}_fc" for name in TRANSFER_NAMES]
    + ["vco_pump_code", "pfd_reset_pulse_ps"]
    + ["loopfilter_r_kohm", "loopfilter_c1_pf", "loopfilter_c2_pf"]
    + ["divider_reset_cycles", "divider_delay_ps", "divider_reset_clear_ps"]
    + ["monitor_tap0_mv", "monitor_lsb_mv", "monitor_vwh_mv"]
    + ["monitor_hi_offset_mv", "monitor_lo_offset_mv", "monitor_sar_offset_mv"]
    + ["monitor_hi_delay_ns", "monitor_lo_delay_ns"]
    + ["monitor_precharge_peak_ua", "monitor_release_step_mv", "refrx_first_high_ns"]
    + ["wake_refclk_first_ns", "wake_pump_ready_ns", "wake_precharge_target_mv",
       "wake_precharge_settle_ns", "wake_vint_error_mv", "wake_vwh_vint_error_mv",
       "wake_vreg_error_mv", "wake_vctrl_error_mv"]
)

# samples of the mismatch runs may replace only figures of these benches
SAMPLE_PREFIXES = ("chargepump_", "pump_", "monitor_")

# the precharge bench reads the settle time where VINT passes 2 mV below its target
PRECHARGE_BAND_MV = 2.0


def from_figures(figures, corner, overrides=None):
    """Flat parameter set of the plant at one corner."""
    merged = dict(figures)
    for name, value in (overrides or {}).items():
        if not name.startswith(SAMPLE_PREFIXES) or name.startswith("monitor_bias_"):
            raise ValueError(f"{name} is not a pump or monitor figure")
        merged[name] = value

    figure = _reader(merged)

    def whole(name):
        value = figure(name)
        if value != round(value):
            raise ValueError(f"figure {name} is not a whole number: {value}")
        return int(round(value))

    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise ValueError(f"corner has no {key}")

    params = {"temperature_c": float(corner["temp"]), "vdd_v": float(corner["vdd"])}

    # window, bands and regulator
    params.update(_ring(figure))
    window = [params[f"window_{point}_mv"] for point in ("vwl", "mid", "vwh")]
    params["ring_drift_pct"] = figure("vco_drift_pct")
    params["ring_floor_mhz"] = RING_FLOOR_MHZ
    params.update(_mapping(figure))
    params["regulator_bandwidth_mhz"] = _positive("vco_reg_bw_mhz", figure("vco_reg_bw_mhz"))
    params["regulator_peaking_db"] = max(0.0, figure("vco_reg_peaking_db"))
    params["regulator_closure_error_mv"] = _closure_error(figure, params, window)

    # pump
    up = [figure(f"chargepump_iup_{code}_1050_ua") for code in PUMP_CODES]
    down = [figure(f"chargepump_idn_{code}_1050_ua") for code in PUMP_CODES]
    unit, offset = _line(PUMP_CODES, [(a + b) / 2 for a, b in zip(up, down)])
    _positive("pump unit current", unit)
    code = whole("vco_pump_code")
    if not 1 <= code <= 31:
        raise ValueError(f"vco_pump_code {code} is not a pump code")
    up_line = _line(PUMP_CODES, up)
    down_line = _line(PUMP_CODES, down)
    params["pump_unit_ua"] = unit
    params["pump_offset_ua"] = offset
    params["pump_up_down_ratio"] = ((up_line[0] * code + up_line[1])
                                    / _positive("down current", down_line[0] * code + down_line[1]))
    # the pump benches mirror an ideal 10 uA, and the loop mirrors the bias cell's IBCP
    params["pump_bias_scale"] = _positive("bias_ibcp_ua", figure("bias_ibcp_ua")) / BENCH_BIAS_UA
    params["pump_mirror_settle_ns"] = _positive("wake_pump_ready_ns", figure("wake_pump_ready_ns"))
    params["pump_leak_na"] = abs(figure("chargepump_leak_off_na"))
    params["transfer_code"] = code
    params["transfer_delay_ps"] = list(TRANSFER_DELAYS_PS)
    params["transfer_charge_fc"] = [figure(f"pump_q_{name}_fc") for name in TRANSFER_NAMES]
    if not params["transfer_charge_fc"][0] < 0 < params["transfer_charge_fc"][-1]:
        raise ValueError("pump transfer does not change sign from -100 ps to +100 ps")
    params["pfd_reset_ps"] = _positive("pfd_reset_pulse_ps", figure("pfd_reset_pulse_ps"))

    params.update(_filter(figure))

    # divider
    params["divider_start_edges"] = whole("divider_reset_cycles")
    if params["divider_start_edges"] < 1:
        raise ValueError("divider_reset_cycles is below one edge")
    params["divider_delay_ps"] = _positive("divider_delay_ps", figure("divider_delay_ps"))
    params["divider_clear_ps"] = _positive("divider_reset_clear_ps", figure("divider_reset_clear_ps"))

    # the string's steps are rescaled onto the window where the bands were read
    span = figure("monitor_vwh_mv") - figure("monitor_tap0_mv")
    _positive("monitor string span", span)
    params["dac_tap0_mv"] = window[0]
    params["dac_lsb_mv"] = figure("monitor_lsb_mv") * (window[2] - window[0]) / span
    params["compare_hi_offset_mv"] = figure("monitor_hi_offset_mv")
    params["compare_lo_offset_mv"] = figure("monitor_lo_offset_mv")
    params["compare_sar_offset_mv"] = figure("monitor_sar_offset_mv")
    params["compare_hi_delay_ns"] = _positive("monitor_hi_delay_ns", figure("monitor_hi_delay_ns"))
    params["compare_lo_delay_ns"] = _positive("monitor_lo_delay_ns", figure("monitor_lo_delay_ns"))

    # dac buffer, from the wake bench's precharge from 0 V
    capacitance_pf = params["filter_c1_pf"] + params["filter_c2_pf"]
    limit = _positive("monitor_precharge_peak_ua", figure("monitor_precharge_peak_ua"))
    params["buffer_gm_ms"] = buffer_gm_ms(
        settle_ns=_positive("wake_precharge_settle_ns", figure("wake_precharge_settle_ns")),
        limit_ua=limit,
        target_mv=figure("wake_precharge_target_mv"),
        error_mv=figure("wake_vint_error_mv"),
        capacitance_pf=capacitance_pf)
    params["buffer_limit_ua"] = limit
    params["buffer_bias_scale"] = 1.0
    params["buffer_error_mv"] = figure("wake_vint_error_mv")
    params["buffer_release_mv"] = figure("monitor_release_step_mv")
    params["precharge_target_mv"] = figure("wake_precharge_target_mv")
    params["precharge_settle_ns"] = figure("wake_precharge_settle_ns")
    params["precharge_error_high_mv"] = figure("wake_vwh_vint_error_mv")

    # reference
    params["refclk_delay_ns"] = _positive("wake_refclk_first_ns", figure("wake_refclk_first_ns"))
    params["refclk_first_high_ns"] = figure("refrx_first_high_ns")
    return params


def measured_loop(figures, base=None):
    """The parameters that a run of the ring, window and filter benches alone
    gives: window taps, band curves, regulator mapping and filter. A ring bench
    that stopped its sweep at the lock band leaves the slower bands' curves to
    the base parameter set."""
    figure = _reader(figures)
    return {**_ring(figure, base), **_mapping(figure), **_filter(figure)}


def _reader(figures):
    def figure(name):
        if name not in figures:
            raise ValueError(f"blocks run has no figure {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"figure {name} is not a finite number: {value!r}")
        return float(value)
    return figure


def _ring(figure, base=None):
    params = {}
    window = [figure(f"monitor_bias_{point}_mv") for point in ("vwl", "vmid", "vwh")]
    if not window[0] < window[1] < window[2]:
        raise ValueError(f"window taps out of order: {window}")
    params["window_vwl_mv"], params["window_mid_mv"], params["window_vwh_mv"] = window
    swept = BANDS if base is None else int(figure("vco_bands_run"))
    if not 1 <= swept <= BANDS:
        raise ValueError(f"ring bench swept {swept} bands")
    for point in ("vwl", "mid", "vwh"):
        key = f"band_{point}_mhz"
        rest = [] if base is None else [float(value) for value in base[key][swept:]]
        params[key] = [figure(f"vco_f_b{band}_{point}_mhz") for band in range(swept)] + rest
    for band in range(swept):
        low, mid, high = (params[f"band_{point}_mhz"][band] for point in ("vwl", "mid", "vwh"))
        if not 0 < low < mid < high:
            raise ValueError(f"band {band} does not rise over the window: {low}, {mid}, {high}")
    return params


def _mapping(figure):
    mapping = [figure(f"vco_vreg_{point}_mv") for point in ("vwl", "mid", "vwh")]
    if not mapping[0] < mapping[1] < mapping[2]:
        raise ValueError(f"regulator mapping does not rise: {mapping}")
    return dict(zip(("regulator_vwl_mv", "regulator_mid_mv", "regulator_vwh_mv"), mapping))


def _filter(figure):
    return {"filter_r_kohm": _positive("loopfilter_r_kohm", figure("loopfilter_r_kohm")),
            "filter_c1_pf": _positive("loopfilter_c1_pf", figure("loopfilter_c1_pf")),
            "filter_c2_pf": _positive("loopfilter_c2_pf", figure("loopfilter_c2_pf"))}


def _closure_error(figure, params, window):
    """VREG's error at closure from the references alone. The wake bench reads VREG
    with VCTRL wherever the precharge left it, so VCTRL's own error is taken out
    through the regulator's slope over the window."""
    slope = ((params["regulator_vwh_mv"] - params["regulator_vwl_mv"])
             / _positive("window span", window[2] - window[0]))
    return figure("wake_vreg_error_mv") - slope * figure("wake_vctrl_error_mv")


def buffer_gm_ms(settle_ns, limit_ua, target_mv, error_mv, capacitance_pf):
    """Transconductance of the clamped buffer that charges the filter from 0 V to
    within PRECHARGE_BAND_MV of the target in settle_ns.

    The buffer slews at the clamp until its error falls to limit / gm and then
    settles with tau = C / gm toward the target plus its static error, with the
    filter taken as one capacitor. The clamp is the bench's peak supply current,
    which holds the buffer's own bias as well, so it overstates the slew current
    and the fitted gm makes up the settle time.
    """
    final = (target_mv + error_mv) * 1e-3
    band = (PRECHARGE_BAND_MV + error_mv) * 1e-3
    limit = limit_ua * 1e-6
    capacitance = capacitance_pf * 1e-12
    settle = settle_ns * 1e-9
    if band <= 0 or final <= band:
        raise ValueError("precharge error lies outside the settle band")
    slew = final * capacitance / limit
    if settle <= slew:
        raise ValueError("precharge settles faster than its clamp current allows")

    def crossing(tau):
        linear = limit * tau / capacitance
        if linear >= final:
            return tau * math.log(final / band)
        return slew - tau + tau * math.log(linear / band)

    # crossing rises with tau once the linear tail starts above the band
    low = capacitance * band / limit
    high = low
    while crossing(high) < settle:
        high *= 2
    tau = brentq(lambda tau: crossing(tau) - settle, low, high, xtol=1e-12 * low)
    return capacitance / tau * 1e3


def _line(x, y):
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    slope = (sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
             / sum((a - mean_x) ** 2 for a in x))
    return slope, mean_y - slope * mean_x


def _positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def write(params, path, run):
    if "\n" in run:
        raise ValueError("run text must be one line")
    lines = [f"# Generated by python3 model/kirlock/plant_params.py from the {run}. "
             "Do not edit by hand."]
    for name, value in params.items():
        lines.append(f"{name} = {_toml(name, value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def _toml(name, value):
    if isinstance(value, list):
        return "[" + ", ".join(_toml(name, item) for item in value) + "]"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"parameter {name} is not a number: {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"parameter {name} is not finite")
    return repr(value)


def read(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="corner folder of a blocks run")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--run", required=True, help="the run the figures come from")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--figures", action="store_true",
                        help="write the run's figures that the plant takes, not the parameters")
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.folder)
        params = from_figures(figures, CORNERS[args.corner])
        if args.figures:
            write({name: figures[name] for name in FIGURES}, args.output, args.run)
        else:
            write(params, args.output, args.run)
    except ValueError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
