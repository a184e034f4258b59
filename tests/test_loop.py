import math

import numpy as np
import pytest

from kirlock import loop


def second_order(icp=10e-6, kvco=1e9, ratio=10, r=12e3, c1=60e-12):
    """Type-II loop with C2, the regulator and the delay taken out."""
    return loop.LockPoint(ratio=ratio, kvco=kvco, icp=icp, r=r, c1=c1, c2=1e-20, regulator=1e15,
                          zeta=0.7, delay=0.0)


def closed_form(point):
    wn = math.sqrt(point.icp * point.kvco / (point.ratio * point.c1))
    zeta = point.r * point.c1 * wn / 2
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    k = 4 * zeta ** 2
    x = (-1 + math.sqrt(1 + 2 * k)) / k
    peaking = 10 * math.log10((1 + k * x) / ((1 - x) ** 2 + k * x))
    return bandwidth, peaking


@pytest.mark.parametrize("r", [3e3, 12e3, 40e3])
def test_second_order_loop_matches_its_closed_form(r):
    point = second_order(r=r)
    bandwidth, peaking = loop.bandwidth_and_peaking(point)
    expected_bandwidth, expected_peaking = closed_form(point)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=2e-3, abs=0)
    assert peaking == pytest.approx(expected_peaking, rel=0, abs=0.01)


def test_gain_factor_of_two_moves_the_bandwidth():
    point = second_order()
    doubled = second_order(icp=20e-6)
    assert loop.bandwidth_and_peaking(doubled)[0] > 1.3 * loop.bandwidth_and_peaking(point)[0]


def test_c2_regulator_and_delay_raise_the_peaking():
    base = second_order(r=3e3)
    full = loop.LockPoint(ratio=10, kvco=1e9, icp=10e-6, r=3e3, c1=60e-12, c2=1.2e-12,
                          regulator=55e6, zeta=0.4, delay=5e-9)
    assert loop.bandwidth_and_peaking(full)[1] > loop.bandwidth_and_peaking(base)[1] + 0.05


def test_jitter_transfer_is_unity_at_low_frequency_and_falls_above():
    point = second_order()
    low, high = loop.jitter_transfer(point, [1e3, 1e9])
    assert abs(low) == pytest.approx(1, rel=0, abs=1e-3)
    assert abs(high) < 1e-2
    assert abs(loop.error_transfer(point, 1e3)) < 1e-2


def test_bandwidth_needs_a_crossing_inside_the_grid():
    with pytest.raises(ValueError):
        loop.bandwidth_and_peaking(second_order(), f=np.logspace(3, 4, 11))


def typical():
    return loop.LockPoint(ratio=10, kvco=1.1e9, icp=11e-6, r=12e3, c1=60e-12, c2=1.2e-12,
                          regulator=55e6, zeta=0.4, delay=5e-9)


def test_spur_grows_6_db_for_twice_the_leakage():
    point = typical()
    one = loop.spur_dbc(point, 11e-6, 11e-6, 335e-12, 1e-9)
    two = loop.spur_dbc(point, 11e-6, 11e-6, 335e-12, 2e-9)
    assert two - one == pytest.approx(20 * math.log10(2), rel=0, abs=0.05)


def test_spur_from_mismatch_is_the_same_either_way_round():
    point = typical()
    high = loop.spur_dbc(point, 12e-6, 11e-6, 335e-12, 0.0)
    low = loop.spur_dbc(point, 11e-6, 12e-6, 335e-12, 0.0)
    assert high == pytest.approx(low, rel=0, abs=0.5)
    assert high < loop.spur_dbc(point, 14e-6, 11e-6, 335e-12, 0.0)


def test_spur_of_a_narrow_pulse_against_a_sink():
    # a charge leak*T in a pulse far shorter than the period has a fundamental of 2 leak
    point = typical()
    leak = 1e-9
    omega = 2 * math.pi * loop.REFERENCE_HZ
    gain = abs(loop.filter_impedance(point, 1j * omega) * loop.regulator(point, 1j * omega)
               * loop.error_transfer(point, loop.REFERENCE_HZ))
    expected = 20 * math.log10(point.kvco * 2 * leak * gain / loop.REFERENCE_HZ / 2)
    assert loop.spur_dbc(point, 11e-6, 11e-6, 1e-12, leak) == pytest.approx(expected, rel=0, abs=0.1)


def test_spur_refuses_missing_currents():
    with pytest.raises(ValueError):
        loop.spur_dbc(typical(), 0.0, 11e-6, 335e-12, 1e-9)


@pytest.mark.parametrize("f", [1e6, 5e6, 20e6, 80e6])
def test_open_loop_phase_and_magnitude_term_by_term(f):
    point = typical()
    c = point.c1 + point.c2
    zero = 2 * math.pi * f * point.r * point.c1
    pole = 2 * math.pi * f * point.r * point.c1 * point.c2 / c
    x = f / point.regulator
    phase = (-180 + math.degrees(math.atan(zero)) - math.degrees(math.atan(pole))
             - math.degrees(math.atan2(2 * point.zeta * x, 1 - x * x)) - 360 * f * point.delay)
    magnitude = (point.icp * point.kvco / (point.ratio * c * (2 * math.pi * f) ** 2)
                 * math.sqrt(1 + zero ** 2) / math.sqrt(1 + pole ** 2)
                 / math.sqrt((1 - x * x) ** 2 + (2 * point.zeta * x) ** 2))
    gain = loop.open_loop(point, f)
    assert abs(gain) == pytest.approx(magnitude, rel=1e-9, abs=0)
    difference = (math.degrees(np.angle(gain)) - phase + 180) % 360 - 180
    assert difference == pytest.approx(0, rel=0, abs=1e-6)


class QuadraticBand:
    """Every band runs at 1 GHz + 1.1 GHz/V x + 2 GHz/V^2 x^2, x = VCTRL - 1.05 V."""

    def static_frequency(self, band, vctrl):
        x = vctrl - 1.05
        return 1e9 + 1.1e9 * x + 2e9 * x * x

    def pump_current(self, code):
        return 1e-6 * code


LOCK_PARAMS = {"regulator_bandwidth_mhz": 50.0, "regulator_peaking_db": 0.0, "filter_r_kohm": 12.0,
               "filter_c1_pf": 60.0, "filter_c2_pf": 1.2}


@pytest.mark.parametrize("vctrl, kvco_mhz", [(1.15, 1500.0), (0.95, 700.0), (1.05, 1100.0)])
def test_lock_point_takes_the_band_slope_at_vctrl(vctrl, kvco_mhz):
    # a one-sided difference over 1 mV is 2 MHz/V off on this curve
    point = loop.lock_point(QuadraticBand(), LOCK_PARAMS, 8, 3, vctrl, 11)
    assert point.kvco / 1e6 == pytest.approx(kvco_mhz, rel=0, abs=1e-3)
    assert point.ratio == 8
    assert point.icp * 1e6 == pytest.approx(11.0, rel=0, abs=1e-9)


def test_lock_point_samples_half_a_reference_period_late():
    point = loop.lock_point(QuadraticBand(), LOCK_PARAMS, 10, 3, 1.05, 11)
    assert point.delay * 1e12 == pytest.approx(5000.0, rel=0, abs=1e-6)
    assert (point.r, point.c1, point.c2) == pytest.approx((12e3, 60e-12, 1.2e-12), rel=1e-12, abs=0)

    # a maximally flat regulator has its natural frequency at its bandwidth
    assert point.regulator / 1e6 == pytest.approx(50.0, rel=0, abs=1e-9)
    assert point.zeta == pytest.approx(math.sqrt(0.5), rel=0, abs=1e-12)


def type_two_margin(point):
    """Margin in degrees of a loop with C1 and R alone and a pure delay, at the
    unity-gain frequency solved from |G| = a sqrt(1 + (w tau)^2) / w^2 = 1."""
    a = point.icp * point.kvco / (point.ratio * point.c1)
    tau = point.r * point.c1
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    return math.degrees(math.atan(omega * tau) - omega * point.delay)


@pytest.mark.parametrize("r, delay, margin", [(12e3, 0.0, 83.44), (3e3, 0.0, 40.02),
                                              (3e3, 20e-9, 34.68)])
def test_phase_margin_of_a_type_two_loop(r, delay, margin):
    point = loop.LockPoint(ratio=10, kvco=1e9, icp=10e-6, r=r, c1=60e-12, c2=1e-20,
                           regulator=1e15, zeta=0.7, delay=delay)
    assert type_two_margin(point) == pytest.approx(margin, rel=0, abs=0.01)

    # the grid's first point past the crossing is up to 0.6 % high in frequency
    assert loop.phase_margin(point) == pytest.approx(margin, rel=0, abs=0.2)


def test_phase_margin_of_an_unstable_loop_is_negative():
    point = loop.LockPoint(ratio=10, kvco=1e9, icp=10e-6, r=3e3, c1=60e-12, c2=1e-20,
                           regulator=1e15, zeta=0.7, delay=200e-9)
    assert type_two_margin(point) == pytest.approx(-13.44, rel=0, abs=0.01)
    assert loop.phase_margin(point) == pytest.approx(-13.44, rel=0, abs=0.2)
