"""The ring, window and mapping as the blocks bench measured them at one corner,
and the fits that the settling run's phase integrator takes from them."""

import numpy as np
from scipy.optimize import brentq

from .figures import FigureError, need

FREF = 100e6
RATIO = 10
PLAN_ICP_UA = 11.0
PLAN_KVCO_MHZ_PER_V = 1150.0
FIT_CENTRE = 1.25
FIT_REACH = 0.15
FIT_TOLERANCE = 2e-3


def taps(figures):
    """VWL, mid-window and VWH (V) as the monitor's string gives them."""
    return tuple(need(figures, f"monitor_bias_{name}_mv") / 1e3 for name in ("vwl", "vmid", "vwh"))


def band_curves(figures):
    """Each band's frequency (MHz) at VWL, mid-window and VWH."""
    return {band: tuple(need(figures, f"vco_f_b{band}_{point}_mhz")
                        for point in ("vwl", "mid", "vwh"))
            for band in range(8)}


def lock_band(figures):
    """The band and VCTRL (V) of the 1 GHz lock point."""
    return int(need(figures, "vco_lock_band_1ghz")), need(figures, "vco_vctrl_1ghz_mv") / 1e3


def pump_code(figures):
    """Pump code at N = 10 from the ring's gain at 1 GHz, as calibration sets it:
    11 uA at 1.15 GHz/V, scaled by Kvco / N."""
    kvco = figures.get("vco_kvco_1ghz_mhz_per_v")
    if not kvco or kvco <= 0:
        raise FigureError("no positive ring gain at 1 GHz (vco_kvco_1ghz_mhz_per_v)")
    return int(min(31, max(1, round(PLAN_ICP_UA * PLAN_KVCO_MHZ_PER_V / kvco))))


def ring_fit(figures):
    """Ring frequency (cubic) and current (quadratic) against VREG for the lock
    band, fitted to the ring bench's nine forced-supply points around 1.25 V."""
    points = np.array([[need(figures, f"vco_ring_{name}_k{k}_{unit}")
                        for name, unit in (("vreg", "mv"), ("f", "mhz"), ("i", "ua"))]
                       for k in range(9)])
    vreg, freq, current = points.T
    vreg = vreg / 1e3 - FIT_CENTRE
    fc = np.polyfit(vreg, freq * 1e6, 3)
    ic = np.polyfit(vreg, current * 1e-6, 2)
    worst = np.max(np.abs(np.polyval(fc, vreg) / (freq * 1e6) - 1))
    if worst > FIT_TOLERANCE:
        raise FigureError(f"ring frequency fit misses a point by {worst * 100:.2f} %")
    return {"vfit": f"{FIT_CENTRE}", "fa": f"{fc[3]:.6e}", "fb": f"{fc[2]:.6e}",
            "fc": f"{fc[1]:.6e}", "fd": f"{fc[0]:.6e}", "ia": f"{ic[2]:.6e}",
            "ib": f"{ic[1]:.6e}", "ic": f"{ic[0]:.6e}"}


def fitted_vreg(fit, target=RATIO * FREF):
    """VREG at which the fitted ring runs at the target, within 0.15 V of the
    fit's centre."""
    coeff = [float(fit[key]) for key in ("fd", "fc", "fb", "fa")]
    try:
        offset = brentq(lambda x: np.polyval(coeff, x) - target, -FIT_REACH, FIT_REACH,
                        xtol=1e-12)
    except ValueError as exc:
        raise FigureError("the fitted ring does not reach the target inside its points") from exc
    return float(fit["vfit"]) + offset


def mapping(figures):
    """VREG at VWL, mid-window and VWH in the vco bench, with the taps."""
    vreg = [need(figures, f"vco_vreg_{name}_mv") / 1e3 for name in ("vwl", "mid", "vwh")]
    return np.array(vreg), np.array(taps(figures))


def fitted_preset(figures, fit):
    """VCTRL at which the fitted ring runs at N times the reference, through the
    regulator's measured mapping."""
    vreg, window = mapping(figures)
    return float(np.interp(fitted_vreg(fit), vreg, window))


def mapping_slope(figures, vctrl):
    """Local slope of VREG against VCTRL in the vco bench's mapping."""
    vreg, window = mapping(figures)
    upper = int(np.clip(np.searchsorted(window, vctrl), 1, len(window) - 1))
    return (vreg[upper] - vreg[upper - 1]) / (window[upper] - window[upper - 1])
