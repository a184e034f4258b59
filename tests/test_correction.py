import numpy as np
import pytest

from kirlock import correction, measure
from kirlock.figures import FigureError

PERIOD = 10e-9
RATIO = 10
C1 = 60e-12
C2 = 1.2e-12
ICP = 11e-6
PUMP = (ICP, ICP)


def run(errors, charge_sign=1.0, extra_edge=None, drop_fb=None, up=1.0, down=1.0, offset=0.0):
    """A run whose pump moves the filter by Icp times each cycle's error less
    the static offset, just after that cycle's reference edge. up and down
    scale the two halves of the pump."""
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
        half = up if error > offset else down
        charge += charge_sign * half * ICP * (error - offset) * (time >= edge + 0.5e-9)
    volts = 1.05 + charge / (C1 + C2)
    return ref, fb, out, time, volts


def test_a_healthy_correction_passes_with_known_charges():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    assert result.passed
    assert list(result.counts) == [RATIO] * 10
    assert np.allclose(result.errors * 1e12, errors * 1e12, rtol=0, atol=1e-6)
    assert np.allclose(result.charges * 1e15, ICP * errors * 1e15, rtol=1e-9, atol=0)


def test_a_charge_of_the_wrong_sign_fails():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors, charge_sign=-1.0)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    assert result.count_ok and not result.sign_ok and not result.passed


def test_a_lead_of_fb_needs_a_down_charge():
    errors = -300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    assert result.passed and np.all(result.charges < 0)
    wrong = correction.judge(ref, fb, out, RATIO, 10, time, -volts, -volts, C1, C2, PUMP, 0.0)
    assert not wrong.sign_ok


def test_one_wrong_cycle_in_the_middle_fails():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    bump = (time >= ref[5] + 0.5e-9) & (time < ref[6] + 0.5e-9)
    volts = volts - bump * 2 * ICP * errors[5] / (C1 + C2)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    assert not result.sign_ok
    assert result.charges[5] < 0 and np.all(result.charges[:5] > 0)


def test_an_extra_output_edge_fails_the_count():
    errors = 300e-12 * 0.8 ** np.arange(10)
    for cycle in (0, 9):
        ref, fb, out, time, volts = run(errors, extra_edge=cycle)
        result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
        assert not result.count_ok and result.sign_ok


def test_a_zero_error_is_not_a_correction():
    errors = np.concatenate([300e-12 * 0.8 ** np.arange(9), [0.0]])
    ref, fb, out, time, volts = run(errors)
    result = correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    assert not result.sign_ok


def test_missing_inputs_fail():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    with pytest.raises(measure.MeasureError):
        correction.judge(ref[:8], fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    with pytest.raises(measure.MeasureError):
        correction.judge(ref, fb, [], RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    ref, fb, out, time, volts = run(errors, drop_fb=4)
    with pytest.raises(measure.MeasureError):
        correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, PUMP, 0.0)
    with pytest.raises(measure.MeasureError):
        correction.charge_steps(time[:100], volts[:100], volts[:100], ref, C1, C2)


R = 12e3


def filtered(errors, node=C2, scale=1.0):
    """VCTRL and VINT of R, C1 and a capacitance `node` at VCTRL, each cycle's
    charge landing on VCTRL just after its reference edge."""
    tau = R * C1 * node / (C1 + node)
    ref, fb, out, time, _ = run(errors)
    vctrl = np.full_like(time, 1.05)
    vint = np.full_like(time, 1.05)
    total = C1 + node
    for edge, error in zip(ref[:len(errors)], errors):
        charge = scale * ICP * error
        after = time >= edge + 0.5e-9
        spread = np.exp(-(time[after] - edge - 0.5e-9) / tau) / total
        vctrl[after] += charge / total + charge * C1 / node * spread
        vint[after] += charge / total - charge * spread
    return ref, fb, out, time, vctrl, vint


def test_charge_weighs_vint_by_c1_and_vctrl_by_c2():
    # each cycle's charge lands on C2 and leaks to C1 through R (tau 14 ns), so
    # VCTRL and VINT still differ at every mark
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, vctrl, vint = filtered(errors)
    apart = np.interp(ref[1:] - 1e-9, time, vctrl - vint)
    assert np.all(apart > 0.5e-3)

    result = correction.judge(ref, fb, out, RATIO, 10, time, vctrl, vint, C1, C2, PUMP, 0.0)
    assert result.passed
    assert np.allclose(result.charges * 1e15, ICP * errors * 1e15, rtol=0, atol=1e-6)


def judge(ref, fb, out, time, volts, pump=PUMP, offset=0.0):
    return correction.judge(ref, fb, out, RATIO, 10, time, volts, volts, C1, C2, pump, offset)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_healthy_pump_passes_the_size_either_way(sign):
    errors = sign * 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    result = judge(ref, fb, out, time, volts)
    assert result.passed and result.size_ok
    assert np.allclose(result.expected * 1e15, ICP * errors * 1e15, rtol=1e-9, atol=0)
    assert np.nanmax(np.abs(result.size_errors)) < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_a_pump_at_half_its_current_fails_the_size(sign):
    errors = sign * 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors, up=0.5, down=0.5)
    result = judge(ref, fb, out, time, volts)
    assert result.count_ok and result.sign_ok
    assert not result.size_ok and not result.passed
    assert np.nanmax(result.size_errors) == pytest.approx(-0.5, abs=1e-6)
    # twice the current fails as well
    ref, fb, out, time, volts = run(errors, up=2.0, down=2.0)
    assert not judge(ref, fb, out, time, volts).size_ok


def test_a_dead_down_half_fails_from_fb_early_only():
    early = -300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(early, down=0.0)
    result = judge(ref, fb, out, time, volts)
    assert not result.size_ok and not result.passed

    # a run that starts with FB late never asks the down half
    late = -early
    ref, fb, out, time, volts = run(late, down=0.0)
    assert judge(ref, fb, out, time, volts).passed


def test_the_size_follows_each_half_and_the_static_offset():
    errors = 300e-12 * 0.8 ** np.arange(10)
    offset = 8e-12
    ref, fb, out, time, volts = run(errors, up=1.1, offset=offset)
    result = judge(ref, fb, out, time, volts, pump=(1.1 * ICP, ICP), offset=offset)
    assert result.passed
    assert np.allclose(result.charges * 1e15, 1.1 * ICP * (errors - offset) * 1e15,
                       rtol=1e-9, atol=0)
    # the same charges against a pump taken a quarter and more too weak fail
    assert not judge(ref, fb, out, time, volts, pump=(0.8 * ICP, ICP), offset=offset).size_ok

    # FB early is weighed against the down half alone
    ref, fb, out, time, volts = run(-errors, down=0.7)
    assert judge(ref, fb, out, time, volts, pump=(ICP, 0.7 * ICP)).passed
    assert not judge(ref, fb, out, time, volts, pump=(0.7 * ICP, ICP)).size_ok


def test_the_size_is_judged_only_beyond_thirty_ps():
    errors = 300e-12 * 0.6 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    # the cycles under 30 ps take twice their charge and are not judged
    small = np.abs(errors) <= correction.SIZE_FLOOR
    assert 0 < np.count_nonzero(small) < 10
    for cycle in np.nonzero(small)[0]:
        after = time >= ref[cycle] + 0.5e-9
        volts = volts + after * ICP * errors[cycle] / (C1 + C2)
    result = judge(ref, fb, out, time, volts)
    assert result.size_ok and np.all(np.isnan(result.size_errors[small]))
    # and with no cycle beyond 30 ps there is nothing to judge, which fails
    tiny = 25e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(tiny)
    assert not judge(ref, fb, out, time, volts).size_ok


@pytest.mark.parametrize("miss, passed", [(0.24, True), (0.26, False), (-0.24, True),
                                          (-0.26, False)])
def test_the_size_limit_is_a_quarter(miss, passed):
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors, up=1 + miss)
    assert judge(ref, fb, out, time, volts).size_ok == passed


def test_missing_pump_figures_fail():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, volts = run(errors)
    for pump in ((0.0, ICP), (ICP, -ICP)):
        with pytest.raises(measure.MeasureError):
            judge(ref, fb, out, time, volts, pump=pump)
    with pytest.raises(measure.MeasureError):
        judge(ref, fb, out, time, volts, offset=np.nan)


PUMP_FIGURES = {"bias_ibcp_ua": 10.0871,
                "chargepump_iup_7_1050_ua": 6.92896, "chargepump_idn_7_1050_ua": 6.90462,
                "chargepump_iup_11_1050_ua": 10.8794, "chargepump_idn_11_1050_ua": 10.8495,
                "chargepump_iup_31_1050_ua": 30.4657, "chargepump_idn_31_1050_ua": 30.5248}


def test_pump_currents_from_the_pump_and_bias_benches():
    up, down = correction.pump_currents(PUMP_FIGURES, 12)
    # the typical blocks run's pump_transfer bench put 11.91 uA at code 12 on the bias cell
    assert up * 1e6 == pytest.approx(11.95, abs=0.01)
    assert down * 1e6 == pytest.approx(11.93, abs=0.01)
    doubled = dict(PUMP_FIGURES, bias_ibcp_ua=2 * PUMP_FIGURES["bias_ibcp_ua"])
    assert correction.pump_currents(doubled, 12)[0] == pytest.approx(2 * up, rel=1e-12)
    missing = dict(PUMP_FIGURES)
    del missing["chargepump_idn_11_1050_ua"]
    with pytest.raises(FigureError):
        correction.pump_currents(missing, 12)
    with pytest.raises(FigureError):
        correction.pump_currents(PUMP_FIGURES, 0)


@pytest.mark.parametrize("node", [C2, 1.6e-12])
def test_vctrl_capacitance_from_its_relaxation(node):
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, vctrl, vint = filtered(errors, node)
    found = correction.vctrl_capacitance(time, vctrl, vint, ref, R, C1)
    assert found == pytest.approx(node, rel=1e-3)
    # charges weighed with the bench's C2 alone miss what the rest of the node holds
    short = correction.judge(ref, fb, out, RATIO, 10, time, vctrl, vint, C1, C2, PUMP, 0.0)
    whole = correction.judge(ref, fb, out, RATIO, 10, time, vctrl, vint, C1, found, PUMP, 0.0)
    assert whole.passed
    assert np.allclose(whole.charges * 1e15, ICP * errors * 1e15, rtol=2e-3, atol=0)
    assert (short.charges[0] < 0.9 * ICP * errors[0]) == (node > C2)


def test_the_relaxation_does_not_hide_a_weak_pump():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, vctrl, vint = filtered(errors, 1.6e-12, scale=0.5)
    found = correction.vctrl_capacitance(time, vctrl, vint, ref, R, C1)
    assert found == pytest.approx(1.6e-12, rel=1e-3)
    result = correction.judge(ref, fb, out, RATIO, 10, time, vctrl, vint, C1, found, PUMP, 0.0)
    assert not result.size_ok and not result.passed


def test_no_relaxation_fails():
    errors = 300e-12 * 0.8 ** np.arange(10)
    ref, fb, out, time, vctrl, _ = filtered(errors)
    with pytest.raises(measure.MeasureError):
        correction.vctrl_capacitance(time, vctrl, vctrl, ref, R, C1)
    with pytest.raises(measure.MeasureError):
        correction.vctrl_capacitance(time, vctrl, vctrl[:-1], ref, R, C1)
    with pytest.raises(measure.MeasureError):
        correction.vctrl_capacitance(time, vctrl, vctrl, ref[:1], R, C1)
