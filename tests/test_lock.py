import numpy as np
import pytest

from kirlock import lock, measure

PERIOD = 10e-9
RATIO = 10
SETTLE = 12
WANDER = 30
START = SETTLE + WANDER


def settling_errors(held_ps, first_ps=1000.0):
    """A decay, then 8 ps either side of the held mean, then the held cycles,
    so that the hold starts at START and the tail fit has its whole window."""
    decay = first_ps * 0.7 ** np.arange(SETTLE)
    wander = np.mean(held_ps) + 8.0 * (-1.0) ** np.arange(WANDER)
    return np.concatenate([decay, wander, held_ps])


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
    assert result.settle_ns == pytest.approx(ref[START] * 1e9, rel=0, abs=1e-9)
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


@pytest.mark.parametrize("where", [START, START + 24], ids=["first", "last"])
def test_an_extra_output_edge_in_a_held_cycle_is_not_locked(where):
    ref, fb, out = loop_run(settling_errors(noise(26, 3.0)), extra=[where])
    result = lock.judge(ref, fb, RATIO, out)
    assert not result.locked and not result.count_ok


@pytest.mark.parametrize("where", [START, START + 24], ids=["first", "last"])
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
    result = lock.judge(ref, fb, RATIO, out[out < ref[START + 10]])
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


# static phase offset and tail

def loop_errors(offset_ps, tail_ps=0.0, tau_ns=460.0, creep_ps=0.0, spread_ps=0.5, cycles=210,
                seed=1):
    """A 2.1 us settling run from 1 ns that ends at offset_ps plus tail_ps, with
    tail_ps still to come, or that creeps by creep_ps a cycle up to offset_ps."""
    k = np.arange(cycles)
    t_ns = k * PERIOD * 1e9
    errors = (offset_ps + 1000.0 * 0.75 ** k + tail_ps * np.exp(-(t_ns - t_ns[-1]) / tau_ns)
              + creep_ps * (k - k[-1]))
    return errors + noise(cycles, spread_ps, seed)


@pytest.mark.parametrize("offset_ps", [6.0, -6.0])
def test_a_run_that_settles_on_a_small_offset_is_locked(offset_ps):
    result = lock.judge(*loop_run(loop_errors(offset_ps)))
    assert result.locked and result.reason == ""
    assert result.static_offset_ps == pytest.approx(offset_ps, rel=0, abs=0.3)
    assert abs(result.tail_ps) < 0.5


@pytest.mark.parametrize("offset_ps", [12.7, -12.7])
def test_a_steady_offset_beyond_ten_ps_is_not_locked(offset_ps):
    result = lock.judge(*loop_run(loop_errors(offset_ps)))
    assert result.hold_cycles > 100 and result.count_ok
    assert not result.locked
    assert result.static_offset_ps == pytest.approx(offset_ps, rel=0, abs=0.3)
    assert "static phase offset" in result.reason


def test_a_creep_of_0_14_ps_a_cycle_is_not_locked():
    result = lock.judge(*loop_run(loop_errors(5.0, creep_ps=0.14)))
    assert result.hold_cycles >= lock.HOLD and result.count_ok
    assert not result.locked
    assert "no bend" in result.reason


def test_a_five_ps_tail_of_460_ns_is_not_locked():
    result = lock.judge(*loop_run(loop_errors(3.0, tail_ps=-5.0)))
    assert result.hold_cycles >= lock.HOLD and result.count_ok
    assert not result.locked
    assert result.tail_ps == pytest.approx(-5.0, rel=0, abs=0.5)
    assert result.tail_ns == pytest.approx(460.0, rel=0, abs=40.0)
    assert result.static_offset_ps == pytest.approx(3.0, rel=0, abs=0.5)
    assert "still to come" in result.reason


@pytest.mark.parametrize("tail_ps, locked", [(-3.0, False), (3.0, False), (-1.5, True), (1.5, True)])
def test_the_tail_limit_is_two_ps_either_way(tail_ps, locked):
    result = lock.judge(*loop_run(loop_errors(3.0, tail_ps=tail_ps, spread_ps=0.2)))
    assert result.hold_cycles >= lock.HOLD
    assert result.locked == locked
    assert result.tail_ps == pytest.approx(tail_ps, rel=0, abs=0.3)


def test_a_tail_slower_than_the_window_can_show_is_not_decided():
    measured = lock.judge(*loop_run(loop_errors(3.0, tail_ps=-1.5, tau_ns=900.0, spread_ps=0.1)))
    assert measured.locked
    assert measured.tail_ns == pytest.approx(900.0, rel=0, abs=100.0)
    slow = lock.judge(*loop_run(loop_errors(3.0, tail_ps=-1.5, tau_ns=1800.0, spread_ps=0.0)))
    assert slow.hold_cycles >= lock.HOLD
    assert not slow.locked
    assert "no bend" in slow.reason


def test_a_noisy_flat_run_is_locked_where_the_fit_sees_a_ramp_within_its_noise():
    results = [lock.judge(*loop_run(loop_errors(6.0, spread_ps=2.0, seed=seed)))
               for seed in range(1, 13)]
    assert all(result.locked for result in results)
    assert sum(result.tail_ns > 1000.0 for result in results) >= 3


def test_a_ramp_counts_as_flat_up_to_twice_the_noise():
    # 1 ps over the window against 0.8 ps rms reads flat, 1.4 ps against 0.6 ps does not
    cycle = np.arange(210)
    flat = loop_errors(5.0, creep_ps=1.0 / 59, spread_ps=0.0) + 0.8 * (-1.0) ** cycle
    result = lock.judge(*loop_run(flat))
    assert result.locked
    assert result.tail_ps == pytest.approx(-1.4, rel=0, abs=0.2)
    ramp = loop_errors(5.0, creep_ps=1.4 / 59, spread_ps=0.0) + 0.6 * (-1.0) ** cycle
    result = lock.judge(*loop_run(ramp))
    assert not result.locked and "no bend" in result.reason


def test_a_run_too_short_for_the_tail_fit_is_not_locked():
    errors = loop_errors(6.0)[-(lock.FIT_CYCLES - 1):]
    result = lock.judge(*loop_run(errors))
    assert result.hold_cycles == errors.size
    assert not result.locked
    assert "fewer than the 60" in result.reason
    assert np.isnan(result.static_offset_ps) and np.isnan(result.tail_ps)


def test_a_tail_fit_that_does_not_converge_is_not_locked(monkeypatch):
    def stalled(*args, **kwargs):
        raise RuntimeError("Optimal parameters not found")

    monkeypatch.setattr(measure, "curve_fit", stalled)
    result = lock.judge(*loop_run(loop_errors(6.0)))
    assert result.hold_cycles > 100
    assert not result.locked
    assert "did not converge" in result.reason


def test_a_missing_run_fails():
    ref, fb, out = loop_run(loop_errors(6.0))
    with pytest.raises(measure.MeasureError):
        lock.judge(ref, [], RATIO, out)
    with pytest.raises(measure.MeasureError):
        lock.judge([], fb, RATIO, out)


def test_tail_fit_of_a_known_exponential():
    times = PERIOD * np.arange(80)
    errors = (4.0 - 6.0 * np.exp(-(times - times[-1]) / 300e-9)) * 1e-12
    tail = measure.exponential_tail(times, errors, 60)
    assert tail.undecided == ""
    assert tail.offset * 1e12 == pytest.approx(4.0, rel=0, abs=1e-3)
    assert tail.tail * 1e12 == pytest.approx(-6.0, rel=0, abs=1e-3)
    assert tail.tau * 1e9 == pytest.approx(300.0, rel=0, abs=0.1)


def test_tail_fit_of_a_flat_run_decides():
    times = PERIOD * np.arange(60)
    tail = measure.exponential_tail(times, np.full(60, 6e-12), 60)
    assert tail.undecided == ""
    assert tail.offset * 1e12 == pytest.approx(6.0, rel=0, abs=1e-6)
    assert tail.tail * 1e12 == pytest.approx(0.0, rel=0, abs=1e-6)


def test_tail_fit_rejects_garbled_errors():
    times = PERIOD * np.arange(60)
    errors = np.full(60, 6e-12)
    errors[30] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(times, errors, 60)
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(times[:50], np.full(60, 6e-12), 60)
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(times[::-1], np.full(60, 6e-12), 60)


def detector_run(errors, period=10e-9, first=50e-9):
    ref = first + period * np.arange(len(errors))
    return ref, ref + np.asarray(errors)


def test_the_detector_locks_on_the_thirty_second_edge_inside_the_window():
    errors = [900e-12] * 10 + [300e-12] * 40
    ref, fb = detector_run(errors)
    found = lock.detector_lock(ref, fb, 350e-12, start=ref[0])
    assert round(found * 1e12) == round(ref[10 + 31] * 1e12)


def test_the_warm_up_edges_do_not_count():
    ref, fb = detector_run([0.0] * 40)
    found = lock.detector_lock(ref, fb, 350e-12, start=ref[0])
    assert round(found * 1e12) == round(ref[4 + 31] * 1e12)


def test_one_miss_restarts_the_run_and_late_and_early_count_alike():
    errors = [100e-12] * 20 + [-400e-12] + [-100e-12] * 40
    ref, fb = detector_run(errors)
    found = lock.detector_lock(ref, fb, 350e-12, start=ref[0])
    assert round(found * 1e12) == round(ref[21 + 31] * 1e12)
    mirrored = lock.detector_lock(ref, ref - (fb - ref), 350e-12, start=ref[0])
    assert round(mirrored * 1e12) == round(found * 1e12)


def test_a_missing_feedback_edge_breaks_the_run():
    ref, fb = detector_run([0.0] * 80)
    fb = np.delete(fb, 30)
    found = lock.detector_lock(ref, fb, 350e-12, start=ref[0])
    assert round(found * 1e12) == round(ref[31 + 31] * 1e12)


def test_no_lock_when_the_error_never_enters_or_the_run_is_short():
    ref, fb = detector_run([500e-12] * 60)
    assert lock.detector_lock(ref, fb, 350e-12, start=ref[0]) is None
    ref, fb = detector_run([0.0] * 20)
    assert lock.detector_lock(ref, fb, 350e-12, start=ref[0]) is None
