import dataclasses
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kirlock import agreement, measure, plant_params
from kirlock.plant import Plant

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = plant_params.read(CASES / "plant_tt_025C_1v80.toml")
BAND = 1
CODE = PARAMS["transfer_code"]
PERIOD = 10e-9
LIMIT = 20.0
# the settling run from 400 ps over 3 us, the ten cycles from 300 ps either way
EDGES = 200e-9 + PERIOD * np.arange(301)
RUNS = {"settle": (400e-12, 301), "late": (300e-12, 11), "early": (-300e-12, 11)}
SLIPS = [("pump_scale", 0.8), ("pump_scale", 1.25), ("resistor_scale", 0.8),
         ("resistor_scale", 1.25), ("c1_scale", 0.8), ("c1_scale", 1.25)]


def one_ghz_vctrl():
    plant = Plant(PARAMS)
    return brentq(lambda vctrl: plant.static_frequency(BAND, vctrl) - 1e9, 0.9, 1.2)


VCTRL = one_ghz_vctrl()


def start(run, frequency=1e9, lag=None):
    lag = RUNS[run][0] if lag is None else lag
    return agreement.Start(band=BAND, code=CODE, ratio=10, vctrl=VCTRL, vint=VCTRL,
                           frequency=frequency, first_fb=EDGES[0] + lag)


def stand_in(run, frequency=1e9, lag=None, **scales):
    """The plant in place of the transistors: its errors and their times."""
    preset = start(run, frequency, lag)
    plant, _ = agreement.aligned_plant(PARAMS, preset, **scales)
    return agreement.plant_errors(plant, preset, EDGES[:RUNS[run][1]])


def compare(run, errors, times, frequency=1e9, lag=None, **scales):
    if run == "settle":
        return agreement.compare(PARAMS, start(run, frequency, lag), EDGES, errors, times,
                                 **scales)
    return agreement.compare(PARAMS, start(run, frequency, lag), EDGES[:11], errors[:10],
                             times[:10], measures=("decay",), cycles=10, **scales)


@pytest.mark.parametrize("run", ["settle", "late", "early"])
def test_an_identical_plant_reads_no_error(run):
    errors, times = stand_in(run)
    result = compare(run, errors, times)
    assert not result.failures
    assert sorted(result.measures) == (["decay", "gap", "tail"] if run == "settle" else ["decay"])
    assert result.error_pct == pytest.approx(0.0, rel=0, abs=0.01)
    assert result.holds(LIMIT)
    assert result.mapping_offset_pct == pytest.approx(0.0, rel=0, abs=1e-6)
    np.testing.assert_allclose(result.plant_errors * 1e12, errors * 1e12, rtol=0, atol=1e-6)


def test_the_step_falls_about_a_sixth_a_cycle_at_nominal_gain():
    errors, _ = stand_in("late")
    # the references' closure error moves VREG at cp_en's rise, a few ps over the first cycle
    assert errors[0] * 1e12 == pytest.approx(300.0, rel=0, abs=5.0)
    # the committed typical plant set: 300 ps to about 55 ps in ten cycles
    assert 45.0 < errors[9] * 1e12 < 70.0
    assert measure.decay(errors[:10]) == pytest.approx(0.147, rel=0, abs=0.005)


def test_the_settling_run_has_a_slow_tail_of_the_opposite_sign():
    errors, times = stand_in("settle")
    late = times >= EDGES[0] + agreement.TAIL_START
    tau, spread, size = agreement.tail_constant(times[late], errors[late])
    assert 550e-9 < tau < 720e-9
    assert spread < agreement.FIT_LIMIT
    assert size < 0 < errors[0]
    assert np.min(errors) < -0.03 * errors[0]


@pytest.mark.parametrize("scale_name, scale", SLIPS)
def test_each_filter_or_pump_slip_fails_the_twenty_percent_limit(scale_name, scale):
    errors, times = stand_in("settle")
    result = compare("settle", errors, times, **{scale_name: scale})
    assert not result.holds(LIMIT)
    # measured, not only undecided
    assert max(item.pct for item in result.measures.values()) > LIMIT
    caught = {name for name, item in result.measures.items() if item.pct > LIMIT}
    assert caught & {"pump_scale": {"decay"}, "resistor_scale": {"decay", "tail"},
                     "c1_scale": {"tail"}}[scale_name]


@pytest.mark.parametrize("run", ["late", "early"])
@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_a_pump_off_by_a_quarter_fails_the_ten_cycles(run, scale):
    errors, times = stand_in(run)
    result = compare(run, errors, times, pump_scale=scale)
    assert not result.holds(LIMIT)
    assert result.measures["decay"].pct > 30.0
    assert (result.measures["decay"].run < 1) == (scale > 1)


@pytest.mark.parametrize("run", ["settle", "late", "early"])
@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_a_pump_off_by_a_tenth_passes(run, scale):
    errors, times = stand_in(run)
    result = compare(run, errors, times, pump_scale=scale)
    assert result.holds(LIMIT)
    assert 10.0 < result.measures["decay"].pct < 17.0


def test_a_two_hundred_ps_start_leaves_the_tail_undecided():
    errors, times = stand_in("settle", lag=200e-12)
    result = compare("settle", errors, times, lag=200e-12)
    assert "tail" in result.failures and "undecided" in result.failures["tail"]
    assert result.measures["tail"].spread > agreement.FIT_LIMIT
    assert not result.holds(LIMIT)


@pytest.mark.parametrize("mismatch_pct", [0.2, -0.2])
def test_a_static_mapping_difference_reads_as_the_offset(mismatch_pct):
    frequency = 1e9 * (1 + mismatch_pct / 100)
    errors, times = stand_in("settle", frequency)
    result = compare("settle", errors, times, frequency)
    assert result.mapping_offset_pct == pytest.approx(mismatch_pct, rel=0, abs=0.01)
    assert result.measures["gap"].pct < 1.0 and result.measures["tail"].pct < 1.0
    # a run that the walk takes through zero inside ten cycles has no decay rate to compare
    crosses = np.any(np.sign(errors[:10]) != np.sign(errors[0]))
    assert ("decay" in result.failures) == crosses

    # left in place, the same difference walks the phase 20 ps a cycle
    unaligned = compare("settle", errors, times)
    assert unaligned.mapping_offset_pct == pytest.approx(0.0, rel=0, abs=1e-6)
    assert unaligned.measures["gap"].pct > LIMIT and not unaligned.holds(LIMIT)


# each measure on known trajectories

K = np.arange(10)
MODEL = 300e-12 * np.exp(-0.2 * K)


def test_gap_known_answer_factor_and_sign():
    run = MODEL.copy()
    run[4] += 15e-12
    assert agreement.gap(run, MODEL).pct == pytest.approx(5.0, rel=1e-9)
    assert agreement.gap(2 * MODEL, MODEL).pct == pytest.approx(50.0, rel=1e-9)
    assert agreement.gap(-MODEL, MODEL).pct == pytest.approx(200.0, rel=1e-9)


def test_decay_known_answer_factor_and_sign():
    result = agreement.decay_ratio(280e-12 * np.exp(-0.3 * K), MODEL)
    assert result.run == pytest.approx(1.5, rel=1e-6)
    assert result.pct == pytest.approx(50.0, rel=1e-5)
    assert result.spread < 1e-6
    assert agreement.decay_ratio(MODEL * np.exp(-0.2 * K), MODEL).pct == pytest.approx(100.0, rel=1e-5)
    assert agreement.decay_ratio(300e-12 * np.exp(-0.1 * K), MODEL).pct == pytest.approx(100.0, rel=1e-5)
    # the decay is blind to the size of the step, which the gap reads
    assert agreement.decay_ratio(2 * MODEL, MODEL).pct == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(measure.MeasureError, match="sign"):
        agreement.decay_ratio(-MODEL, MODEL)
    with pytest.raises(measure.MeasureError, match="does not decay"):
        agreement.decay_ratio(300e-12 * 1.02 ** K, MODEL)


def test_an_undecided_decay_fails_its_measure():
    wobble = MODEL * (1 + 0.08 * (-1.0) ** K)
    assert agreement.decay_ratio(wobble, MODEL).spread > agreement.FIT_LIMIT
    errors, times = stand_in("settle")
    result = compare("settle", errors, times, resistor_scale=1.25)
    assert "decay" in result.failures and np.isnan(result.error_pct)


TAIL_TIMES = 600e-9 + PERIOD * np.arange(260)


def tail(tau, size=-20e-12, offset=1e-12):
    return offset + size * np.exp(-(TAIL_TIMES - TAIL_TIMES[0]) / tau)


def test_tail_known_answer_factor_and_sign():
    tau, spread, size = agreement.tail_constant(TAIL_TIMES, tail(650e-9))
    assert tau == pytest.approx(650e-9, rel=1e-6) and spread < 1e-6
    assert size == pytest.approx(-20e-12, rel=1e-6)
    begin = TAIL_TIMES[0]
    assert agreement.tail_ratio(TAIL_TIMES, tail(520e-9), tail(650e-9), begin).pct \
        == pytest.approx(25.0, rel=1e-5)
    assert agreement.tail_ratio(TAIL_TIMES, tail(1300e-9), tail(650e-9), begin).pct \
        == pytest.approx(100.0, rel=1e-5)
    with pytest.raises(measure.MeasureError, match="sign"):
        agreement.tail_ratio(TAIL_TIMES, tail(650e-9, size=20e-12), tail(650e-9), begin)


def test_a_tail_fitted_where_there_is_none_is_undecided():
    rng = np.random.default_rng(7)
    flat = 2e-12 + 0.3e-12 * rng.standard_normal(TAIL_TIMES.size)
    _, spread, _ = agreement.tail_constant(TAIL_TIMES, flat)
    assert spread > agreement.FIT_LIMIT
    # ten cycles hold too few points for any tail
    with pytest.raises(measure.MeasureError, match="fewer than"):
        agreement.tail_ratio(TAIL_TIMES[:10], tail(650e-9)[:10], tail(650e-9)[:10],
                             TAIL_TIMES[0])


@pytest.mark.parametrize("function", [agreement.gap, agreement.decay_ratio])
def test_missing_or_garbled_trajectories_fail(function):
    with pytest.raises(measure.MeasureError):
        function([], [])
    with pytest.raises(measure.MeasureError):
        function(MODEL[:9], MODEL)
    garbled = MODEL.copy()
    garbled[3] = np.nan
    with pytest.raises(measure.MeasureError):
        function(garbled, MODEL)


def test_missing_or_garbled_tails_fail():
    model = tail(650e-9)
    begin = TAIL_TIMES[0]
    with pytest.raises(measure.MeasureError):
        agreement.tail_ratio([], [], [], begin)
    with pytest.raises(measure.MeasureError):
        agreement.tail_ratio(TAIL_TIMES, model[:-1], model, begin)
    with pytest.raises(measure.MeasureError):
        agreement.tail_ratio(TAIL_TIMES[:-1], model, model, begin)
    garbled = model.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        agreement.tail_ratio(TAIL_TIMES, garbled, model, begin)
    with pytest.raises(measure.MeasureError):
        agreement.tail_ratio(TAIL_TIMES, model, model, TAIL_TIMES[-5])


def test_missing_or_garbled_runs_fail():
    errors, times = stand_in("late")
    with pytest.raises(measure.MeasureError):
        compare("late", np.array([]), np.array([]))
    with pytest.raises(measure.MeasureError):
        compare("late", errors[:9], times[:9])
    with pytest.raises(measure.MeasureError):
        agreement.compare(PARAMS, start("late"), EDGES[:11], errors[:10], times[:9],
                          measures=("decay",), cycles=10)
    garbled = errors.copy()
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        compare("late", garbled, times)
    with pytest.raises(measure.MeasureError):
        compare("late", errors, times + 0.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        agreement.compare(PARAMS, start("late"), EDGES[:11],
                          np.concatenate([errors[:10], errors[:1]]),
                          np.concatenate([times[:10], times[:1]]), measures=("decay",),
                          cycles=10)
    with pytest.raises(measure.MeasureError):
        agreement.compare(PARAMS, start("late"), EDGES[:1], errors, times)
    with pytest.raises(measure.MeasureError, match="no such measures"):
        agreement.compare(PARAMS, start("late"), EDGES[:11], errors[:10], times[:10],
                          measures=("slope",), cycles=10)

    settle_errors, settle_times = stand_in("settle")
    short = compare("settle", settle_errors[:300], settle_times[:300])
    assert short.holds(LIMIT)
    with pytest.raises(measure.MeasureError):
        compare("settle", settle_errors[:200], settle_times[:200])


def test_a_run_that_does_not_decay_fails():
    errors, times = stand_in("late")
    result = compare("late", errors[0] * 1.02 ** np.arange(11), times)
    assert "decay" in result.failures and "does not decay" in result.failures["decay"]
    assert not result.holds(LIMIT)


def test_a_start_the_plant_cannot_reach_fails():
    errors, times = stand_in("late")
    with pytest.raises(measure.MeasureError, match="does not reach"):
        compare("late", errors, times, frequency=2e9)
    late = dataclasses.replace(start("late"), first_fb=EDGES[0] - 20e-9)
    with pytest.raises(measure.MeasureError):
        agreement.compare(PARAMS, late, EDGES[:11], errors[:10], times[:10],
                          measures=("decay",), cycles=10)


def test_scales_must_be_positive():
    for name in ("pump_scale", "resistor_scale", "c1_scale"):
        with pytest.raises(ValueError):
            Plant(PARAMS, **{name: 0.0})
