import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from kirlock import ring  # noqa: E402
from kirlock.figures import FigureError  # noqa: E402

GAIN = 2.2e9
AT = 1.262


def ring_figures(gain=GAIN, at=AT):
    """Nine forced-supply points of a ring that runs at 1 GHz at VREG = at,
    with a gain of `gain` Hz/V and a small bend, and a mapping of slope 0.5."""
    figures = {}
    for k, vreg in enumerate(np.linspace(1.17, 1.33, 9)):
        x = vreg - at
        figures[f"vco_ring_vreg_k{k}_mv"] = vreg * 1e3
        figures[f"vco_ring_f_k{k}_mhz"] = (1e9 + gain * x - 1.5e9 * x ** 2) / 1e6
        figures[f"vco_ring_i_k{k}_ua"] = 900 + 2000 * (vreg - 1.25)
    for name, tap, vreg in (("vwl", 850, 1150), ("vmid", 1050, 1250), ("vwh", 1250, 1350)):
        figures[f"monitor_bias_{name}_mv"] = tap
        figures[f"vco_vreg_{name if name != 'vmid' else 'mid'}_mv"] = vreg
    return figures


def test_the_fit_finds_the_supply_of_the_target():
    fit = ring.ring_fit(ring_figures())
    assert ring.fitted_vreg(fit) == pytest.approx(AT, abs=1e-5)


def test_the_preset_goes_through_the_mapping():
    figures = ring_figures()
    fit = ring.ring_fit(figures)
    assert ring.fitted_preset(figures, fit) == pytest.approx(1.05 + (AT - 1.25) / 0.5, abs=1e-4)
    assert ring.mapping_slope(figures, 1.0) == pytest.approx(0.5)
    assert ring.mapping_slope(figures, 1.2) == pytest.approx(0.5)


def test_a_ring_twice_as_fast_per_volt_moves_the_supply_half_as_far():
    slow = ring.fitted_vreg(ring.ring_fit(ring_figures(at=1.27)))
    steep = ring.fitted_vreg(ring.ring_fit(ring_figures(gain=2 * GAIN, at=1.27)))
    assert slow == pytest.approx(1.27, abs=1e-5) and steep == pytest.approx(1.27, abs=1e-5)
    half = ring.fitted_vreg(ring.ring_fit(ring_figures(at=1.27)), target=1.01e9)
    double = ring.fitted_vreg(ring.ring_fit(ring_figures(gain=2 * GAIN, at=1.27)), target=1.01e9)
    assert half - 1.27 == pytest.approx(2 * (double - 1.27), rel=0.05)


def test_a_ring_that_does_not_reach_the_target_fails():
    with pytest.raises(FigureError):
        ring.fitted_vreg(ring.ring_fit(ring_figures(at=1.6)))


def test_a_point_off_the_curve_fails_the_fit():
    figures = ring_figures()
    figures["vco_ring_f_k4_mhz"] *= 1.01
    with pytest.raises(FigureError, match="misses a point"):
        ring.ring_fit(figures)


def test_a_missing_point_fails():
    figures = ring_figures()
    del figures["vco_ring_i_k8_ua"]
    with pytest.raises(FigureError, match="vco_ring_i_k8_ua"):
        ring.ring_fit(figures)


def test_taps_come_in_window_order():
    assert ring.taps(ring_figures()) == (0.85, 1.05, 1.25)


def test_the_pump_code_follows_the_gain():
    assert ring.pump_code({"vco_kvco_1ghz_mhz_per_v": 1041.4}) == 12
    assert ring.pump_code({"vco_kvco_1ghz_mhz_per_v": 520.7}) == 24
    assert ring.pump_code({"vco_kvco_1ghz_mhz_per_v": 100.0}) == 31
    for figures in ({}, {"vco_kvco_1ghz_mhz_per_v": -1041.4}):
        with pytest.raises(FigureError):
            ring.pump_code(figures)


def test_band_curves_and_lock_band_need_every_figure():
    figures = {f"vco_f_b{band}_{point}_mhz": 100.0 * (8 - band) + offset
               for band in range(8) for point, offset in (("vwl", 0), ("mid", 40), ("vwh", 80))}
    assert ring.band_curves(figures)[7] == (100.0, 140.0, 180.0)
    del figures["vco_f_b3_vwh_mhz"]
    with pytest.raises(FigureError, match="vco_f_b3_vwh_mhz"):
        ring.band_curves(figures)
    assert ring.lock_band({"vco_lock_band_1ghz": 1, "vco_vctrl_1ghz_mv": 1084.5}) == (1, 1.0845)
    with pytest.raises(FigureError):
        ring.lock_band({"vco_lock_band_1ghz": 1})
