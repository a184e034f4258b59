import numpy as np
import pytest

from kirlock import correction, measure

PERIOD = 10e-9
RATIO = 10
C1 = 60e-12
C2 = 1.2e-12
ICP = 11e-6


def run(errors, charge_sign=1.0, extra_edge=None, drop_fb=None):
    """A run whose pump moves the filter by Icp times each cycle's error,
    just after that cycle's reference edge."""
    cycles = len(errors)
    ref = 20e-9 + PERIOD * np.arange(cycles + 1)
    fb = ref[:cycles] + np.asarray(errors)
    fb = np.append(fb, ref[-1] + errors[-1])
    if drop_fb is not None:
        fb = np.delete(fb, drop_fb)
    out = ref[0] - 0.3e-9 + (PERIOD / RATIO) * np.arange(RATIO * (cycles + 2))
    if extra_edge is not None:
        out = np.sort(np.append(out, ref[extra_edge] + 0.45e-9))
    time = np.arange(0.0, ref[-1] + 5e-9, 20e-12)
    charge = np.zeros_like(time)
    for edge, error in zip(ref[:cycles], errors):
        charge += charge_sign * ICP * error * (time >= edge + 0.5e-9)
    volts = 1.05 + charge / (C1 + C2)
    return ref, fb, out, time, volts


def test_a_healthy_correction_passes_with_known_charges():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2)
    assert result.passed
    assert list(result.counts) == [RATIO] * 10
    assert np.allclose(result.errors * 1e12, errors * 1e12, rtol=0, atol=1e-6)
    assert np.allclose(result.charges * 1e15, ICP * errors * 1e15, rtol=1e-9, atol=0)


def test_a_charge_of_the_wrong_sign_fails():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors, charge_sign=-1.0)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2)
    assert result.count_ok and not result.sign_ok and not result.passed


def test_a_lead_of_fb_needs_a_down_charge():
    errors = -300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2)
    assert result.passed and np.all(result.charges < 0)
    wrong = correction.judge(ref, fb, out, RATIO, 10, time, -volts, -volts, C1, C2)
    assert not wrong.sign_ok


def test_one_wrong_cycle_in_the_middle_fails():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    bump = (time >= ref[5] + 0.5e-9) & (time < ref[6] + 0.5e-9)
    volts = volts - bump * 2 * ICP * errors[5] / (C1 + C2)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2)
    assert not result.sign_ok
    assert result.charges[5] < 0 and np.all(result.charges[:5] > 0)


def test_an_extra_output_edge_fails_the_count():
    errors = 300e-12 * 0.8 ** np.arange(10)
    for cycle in (0, 9):
        ref, fb, out, time, volts = run(errors, extra_edge=cycle)
        result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2)
        assert not result.count_ok and result.sign_ok


def test_a_zero_error_is_not_a_correction():
    errors = np.concatenate([300e-12 * 0.8 ** np.arange(9), [0.0]])
    ref, fb, out, time, volts = run(errors)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2)
    assert not result.sign_ok


def test_missing_inputs_fail():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    with pytest.raises(measure.MeasureError):
        correction.judge(ref[:8], fb, out, RATIO, 10, time, volts, volts, C1, C2)
    with pytest.raises(measure.MeasureError):
        correction.judge(ref, fb, [], RATIO, 10, time, volts, volts, C1, C2)
    ref, fb, out, time, volts = run(errors, drop_fb=4)
    with pytest.raises(measure.MeasureError):
        correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2)
    with pytest.raises(measure.MeasureError):
        correction.charge_steps(time[:100], volts[:100], volts[:100], ref, C1, C2)


def test_charge_weighs_vint_by_c1_and_vctrl_by_c2():
    # each cycle's charge lands on C2 and leaks to C1 through R (tau 14 ns), so
    # VCTRL and VINT still differ at every mark
    r = 12e3
    tau = r * C1 * C2 / (C1 + C2)
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, _ = run(errors)
    vctrl = np.full_like(time, 1.05)
    vint = np.full_like(time, 1.05)
    for edge, error in zip(ref[:10], errors):
        charge = ICP * error
        after = time >= edge + 0.5e-9
        spread = np.exp(-(time[after] - edge - 0.5e-9) / tau) / (C1 + C2)
        vctrl[after] += charge / (C1 + C2) + charge * C1 / C2 * spread
        vint[after] += charge / (C1 + C2) - charge * spread
    apart = np.interp(ref[1:] - 1e-9, time, vctrl - vint)
    assert np.all(apart > 0.5e-3)

    result = correction.judge(ref, fb, out, RATIO, 10, time, vctrl, vint, C1, C2)
    assert result.passed
    assert np.allclose(result.charges * 1e15, ICP * errors * 1e15, rtol=0, atol=1e-6)
