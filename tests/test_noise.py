import math

import numpy as np
import pytest

from kirlock import loop, noise

KT = noise.BOLTZMANN * 298.15
F1, F2 = noise.BAND


def approx(value, rel=1e-6):
    # densities sit far below pytest's default absolute tolerance
    return pytest.approx(value, rel=rel, abs=0)


def figures(isf=1e3, offset=0.0, white=4e-23, flicker=0.0, regulator_nv=1e-9, pump=1e-40):
    """A ring with a sinusoidal impulse sensitivity of peak isf (s/C) about
    offset and flat device noise, every other source set by its argument."""
    values = {"vco_noise_temp_c": 25.0, "vco_isf_ring_slope_v_per_ns": 30.0,
              "refrx_noise_jitter_fs": 0.0, "clkbuf_noise_in_uv": 0.0,
              "pfd_up_width_ps": 400.0, "pfd_dn_width_ps": 400.0}
    for k in range(9):
        values[f"vco_ring_vreg_k{k}_mv"] = 1150 + 25 * k
        values[f"vco_ring_f_k{k}_mhz"] = 800 + 50 * k
        values[f"vco_ring_i_k{k}_ua"] = 400.0
    for k in range(48):
        position = k / 48
        values[f"vco_isf_k{k}_pos"] = position
        values[f"vco_isf_k{k}_ps_per_fc"] = (isf * math.sin(2 * math.pi * position) + offset) / 1e3
    for p in range(48):
        values[f"vco_noise_p{p}_pos"] = p / 48
        for device in "np":
            values[f"vco_noise_p{p}_{device}_white"] = white / 2
            values[f"vco_noise_p{p}_{device}_flicker_1khz"] = flicker
            values[f"vco_noise_p{p}_{device}_flicker_1mhz"] = flicker / 1e3
    for k, hz in enumerate(np.logspace(3, 9, 7)):
        values[f"vco_regnoise_f{k}_hz"] = hz
        values[f"vco_regnoise_f{k}_nv"] = regulator_nv
        for side in ("up", "dn"):
            values[f"chargepump_noise_{side}_f{k}_hz"] = hz
            values[f"chargepump_noise_{side}_f{k}_a2hz"] = pump
    values["chargepump_noise_up_ua"] = values["chargepump_noise_dn_ua"] = 10.0
    return values


def first_order(corner_hz=1e6):
    """A loop whose filter is R alone, so the error transfer is s / (s + wc)."""
    r, kvco, ratio = 10e3, 1e9, 10
    return loop.LockPoint(ratio=ratio, kvco=kvco, icp=2 * math.pi * ratio * corner_hz / (kvco * r),
                          r=r, c1=1.0, c2=0.0, regulator=1e15, zeta=1.0, delay=0.0)


def test_kappa_of_a_sinusoidal_sensitivity():
    kappa, _ = noise.ring_kappa(figures(isf=1e3, white=4e-23))
    # three nodes, mean of sin^2 is 1/2, two-sided density is half
    assert kappa == approx(math.sqrt(3 * (1e3 ** 2 / 2) * 4e-23 / 2), rel=1e-3)


def test_kappa_at_the_power_limit():
    _, limit = noise.ring_kappa(figures())
    vreg, gain, power = noise.ring_supply(figures())
    assert (vreg, gain) == approx((1.15 + 0.025 * 4, 2e9))
    assert power == approx(vreg * 400e-6)
    assert limit == approx(math.sqrt(7.33 * KT / power))


def test_white_frequency_noise_through_the_error_transfer():
    corner = 1e6
    values = figures()
    kappa, _ = noise.ring_kappa(values)
    _, shares, _ = noise.jitter(values, first_order(corner))
    # S_phi = 2 kappa^2 f0^2 / f^2 times f^2 / (f^2 + fc^2)
    power = (2 * kappa ** 2 * 1e18 / corner) * (math.atan(F2 / corner) - math.atan(F1 / corner))
    assert shares["ring"] == approx(math.sqrt(power) / (2 * math.pi * 1e9) * 1e12, rel=2e-3)


def test_flicker_rises_through_the_mean_sensitivity():
    quiet = noise.ring_timing_noise(figures(offset=200.0), [1e4])
    loud = noise.ring_timing_noise(figures(offset=200.0, flicker=1e-19), [1e4])
    # three nodes, two devices, 1/f from 1 MHz down to 10 kHz
    expected = 3 * 2 * (200.0 * math.sqrt(1e-22)) ** 2 * (1e6 / 1e4) / (2 * math.pi * 1e4) ** 2
    assert loud[0] - quiet[0] == approx(expected, rel=1e-3)
    assert noise.ring_timing_noise(figures(flicker=1e-19), [1e4])[0] == approx(
        noise.ring_timing_noise(figures(), [1e4])[0])


def test_resistor_is_its_norton_current_into_vctrl():
    point = loop.LockPoint(
        ratio=10, kvco=9e8, icp=14e-6, r=12e3, c1=60e-12, c2=1.2e-12, regulator=75e6, zeta=0.7,
        delay=5e-9)
    f = np.logspace(4, 7.7, 50)
    s = 2j * np.pi * f
    norton = s * point.c1 / (1 + s * point.r * point.c1)
    assert np.allclose(noise.resistor_transfer(point, f),
                       norton * loop.vctrl_current_transfer(point, f), rtol=1e-9)
    _, shares, _ = noise.jitter(figures(isf=0.0), point)
    power = np.trapezoid(4 * KT * point.r * np.abs(noise.resistor_transfer(point, noise.FREQUENCIES)) ** 2,
                         noise.FREQUENCIES)
    assert shares["resistor"] == approx(math.sqrt(power) / (2 * math.pi * 1e9) * 1e12)


def test_regulator_reaches_the_output_through_the_supply_gain():
    corner = 1e6
    _, shares, _ = noise.jitter(figures(isf=0.0, regulator_nv=10.0), first_order(corner))
    density = (10e-9 * 2e9) ** 2
    power = (density / corner) * (math.atan(F2 / corner) - math.atan(F1 / corner))
    assert shares["regulator"] == approx(math.sqrt(power) / (2 * math.pi * 1e9) * 1e12,
                                                rel=2e-3)


def test_pump_counts_each_side_for_its_duty():
    point = first_order()
    density = noise.pump_density(figures(pump=1e-23), point, [1e5])
    scale = (point.icp / 10e-6) ** 2
    assert density[0] == approx(2 * 0.04 * 1e-23 * scale)


def test_edge_sources_follow_their_transfer():
    values = figures(isf=0.0)
    values["refrx_noise_jitter_fs"] = 100.0
    _, shares, _ = noise.jitter(values, first_order(1e6))
    tracked = np.abs(loop.jitter_transfer(first_order(1e6), noise.FREQUENCIES)) ** 2
    power = np.trapezoid(2 * (100e-15) ** 2 / 100e6 * tracked, noise.FREQUENCIES)
    assert shares["reference"] == approx(math.sqrt(power) * 1e12)


def test_a_missing_figure_is_an_error():
    values = figures()
    del values["vco_noise_p7_n_white"]
    with pytest.raises(ValueError):
        noise.jitter(values, first_order())


def test_levels_are_half_the_one_sided_spectrum_in_db():
    # R alone through a first-order loop: S_phi = 4 kT R Kvco^2 / (f^2 + fc^2)
    point = first_order(1e6)
    f = noise.FREQUENCIES
    _, _, levels = noise.jitter(figures(isf=0.0), point)
    expected = 10 * np.log10(4 * KT * point.r * point.kvco ** 2 / (f ** 2 + 1e12) / 2)
    assert levels["frequency"] is f
    assert np.allclose(levels["resistor"], expected, rtol=0, atol=1e-3)
    assert np.allclose(levels["total"], expected, rtol=0, atol=1e-3)

    # flat buffer jitter of sqrt(2) x 100 fs at 1 GHz is -151.03 dBc/Hz
    values = figures(isf=0.0)
    values.update(clkbuf_noise_in_uv=300.0, vco_isf_ring_slope_v_per_ns=3.0)
    _, _, levels = noise.jitter(values, point)
    assert np.allclose(levels["buffer"], 10 * math.log10(8 * math.pi ** 2 * 1e-17), rtol=0, atol=1e-6)
    assert 10 * math.log10(8 * math.pi ** 2 * 1e-17) == pytest.approx(-151.03, rel=0, abs=0.01)
