import numpy as np
import pytest

from kirlock import lock, measure

PERIOD = 10e-9
RATIO = 10
SETTLE = 12


def settling_errors(held_ps, first_ps=1000.0):
    decay = first_ps * 0.7 ** np.arange(SETTLE)
    return np.concatenate([decay, held_ps])


def loop_run(errors_ps, ratio=RATIO, skew=37e-12, extra=(), missing=()):
    errors = np.asarray(errors_ps, dtype=float) * 1e-12
    ref = PERIOD * (np.arange(errors.size) + 1)
    fb = ref + errors
    step = PERIOD / ratio
    out = fb[:, None] + skew + step * np.arange(ratio)
    out = np.concatenate([fb[0] + skew - step * np.arange(ratio, 0, -1), out.ravel()])
    out = np.delete(out, [ratio + cycle * ratio + 3 for cycle in missing])
    out = np.sort(np.concatenate([out, [fb[cycle] + 0.55 * PERIOD for cycle in extra]]))
    return ref, fb, out


def noise(count, spread_ps, seed=1):
    return np.random.default_rng(seed).uniform(-spread_ps, spread_ps, count)


def test_a_run_that_settles_and_holds_is_locked():
    held = noise(25, 3.0)
    errors = settling_errors(held)
    ref, fb, out = loop_run(errors)
    result = lock.judge(ref, fb, RATIO, out)
    assert result.locked and result.count_ok
    assert result.hold_cycles == 25
    assert result.cycles == errors.size
    assert result.settle_ns == pytest.approx(ref[SETTLE] * 1e9, rel=0, abs=1e-9)
    assert result.initial_error_ps == pytest.approx(1000.0, rel=0, abs=1e-6)
    assert result.final_error_ps == pytest.approx(np.mean(held[-20:]), rel=0, abs=1e-6)
    np.testing.assert_allclose(result.errors * 1e12, errors, rtol=0, atol=1e-6)
    np.testing.assert_allclose(result.times, ref, rtol=0, atol=0)


def test_exactly_twenty_held_cycles_are_enough():
    ref, fb, out = loop_run(settling_errors(noise(20, 3.0)))
    result = lock.judge(ref, fb, RATIO, out)
    assert result.locked and result.hold_cycles == 20


def test_nineteen_held_cycles_are_not_locked():
    ref, fb, out = loop_run(settling_errors(noise(19, 3.0)))
    result = lock.judge(ref, fb, RATIO, out)
    assert not result.locked


@pytest.mark.parametrize("shape", ["alternating", "slow"])
def test_an_error_that_wanders_six_ps_around_its_mean_is_not_locked(shape):
    cycle = np.arange(25)
    if shape == "alternating":
        held = 6.0 * (-1.0) ** cycle
    else:
        held = 6.0 * np.sin(2 * np.pi * (cycle + 0.25) / 8)
    ref, fb, out = loop_run(settling_errors(held))
    assert not lock.judge(ref, fb, RATIO, out).locked


def test_an_error_that_wanders_four_and_a_half_ps_is_locked():
    held = 4.5 * (-1.0) ** np.arange(24)
    ref, fb, out = loop_run(settling_errors(held))
    result = lock.judge(ref, fb, RATIO, out)
    assert result.locked and result.hold_cycles == 24


@pytest.mark.parametrize("offset_ps", [8.0, -8.0])
def test_a_steady_static_offset_is_locked(offset_ps):
    held = offset_ps + noise(25, 2.0)
    ref, fb, out = loop_run(settling_errors(held, first_ps=np.sign(offset_ps) * 1000))
    result = lock.judge(ref, fb, RATIO, out)
    assert result.locked
    assert result.final_error_ps == pytest.approx(offset_ps, rel=0, abs=1.0)


@pytest.mark.parametrize("where", [SETTLE, SETTLE + 24], ids=["first", "last"])
def test_an_extra_output_edge_in_a_held_cycle_is_not_locked(where):
    ref, fb, out = loop_run(settling_errors(noise(26, 3.0)), extra=[where])
    result = lock.judge(ref, fb, RATIO, out)
    assert not result.locked and not result.count_ok


@pytest.mark.parametrize("where", [SETTLE, SETTLE + 24], ids=["first", "last"])
def test_a_missing_output_edge_in_a_held_cycle_is_not_locked(where):
    ref, fb, out = loop_run(settling_errors(noise(26, 3.0)), missing=[where])
    result = lock.judge(ref, fb, RATIO, out)
    assert not result.locked and not result.count_ok


def test_a_slipped_cycle_while_settling_does_not_count():
    ref, fb, out = loop_run(settling_errors(noise(25, 3.0)), extra=[3], missing=[7])
    assert lock.judge(ref, fb, RATIO, out).locked


def test_output_at_the_wrong_ratio_is_not_locked():
    errors = settling_errors(noise(25, 3.0))
    ref, fb, out = loop_run(errors, ratio=8)
    assert lock.judge(ref, fb, 8, out).locked
    assert not lock.judge(ref, fb, 6, out).locked
    assert not lock.judge(ref, fb, RATIO, out).locked


def test_output_edges_that_straddle_the_reference_edge_still_count():
    held = 1.5 * (-1.0) ** np.arange(25) + noise(25, 1.0)
    ref, fb, out = loop_run(settling_errors(held), skew=0.0)
    result = lock.judge(ref, fb, RATIO, out)
    assert result.locked and result.count_ok


def test_no_output_edges_is_not_locked():
    ref, fb, _ = loop_run(settling_errors(noise(25, 3.0)))
    result = lock.judge(ref, fb, RATIO, [])
    assert not result.locked and not result.count_ok


def test_output_that_stops_during_the_hold_is_not_locked():
    ref, fb, out = loop_run(settling_errors(noise(25, 3.0)))
    result = lock.judge(ref, fb, RATIO, out[out < ref[SETTLE + 10]])
    assert not result.locked and not result.count_ok


def test_without_output_edges_only_the_hold_is_judged():
    ref, fb, _ = loop_run(settling_errors(noise(25, 3.0)))
    assert lock.judge(ref, fb, RATIO).locked
    ref, fb, _ = loop_run(settling_errors(noise(19, 3.0)))
    assert not lock.judge(ref, fb, RATIO).locked


def test_a_late_feedback_edge_reads_positive():
    late = lock.judge(*loop_run(settling_errors(noise(25, 3.0), first_ps=300.0)))
    early = lock.judge(*loop_run(settling_errors(noise(25, 3.0), first_ps=-300.0)))
    assert late.initial_error_ps == pytest.approx(300.0, rel=0, abs=1e-6)
    assert early.initial_error_ps == pytest.approx(-300.0, rel=0, abs=1e-6)
    assert late.errors[1] * 1e12 == pytest.approx(210.0, rel=0, abs=1e-6)


def test_garbled_edges_fail():
    ref, fb, out = loop_run(settling_errors(noise(25, 3.0)))
    fb[20] = np.nan
    with pytest.raises(measure.MeasureError):
        lock.judge(ref, fb, RATIO, out)
    ref, fb, out = loop_run(settling_errors(noise(25, 3.0)))
    with pytest.raises(measure.MeasureError):
        lock.judge(ref, fb, RATIO, out[::-1])
    with pytest.raises(measure.MeasureError):
        lock.judge(ref[:1], fb, RATIO, out)
