import math

import numpy as np
import pytest

from kirlock import measure


def ps(seconds):
    return np.asarray(seconds, dtype=float) * 1e12


def square(freq, duration, step=1e-12, delay=0.0, swing=1.8):
    t = np.arange(0.0, duration, step)
    v = np.where(np.sin(2 * np.pi * freq * (t - delay)) >= 0, swing, 0.0)
    return t, v


def test_crossings_of_a_sine_land_on_known_times():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    np.testing.assert_allclose(ps(rise), np.arange(1, 10) * 1000.0, rtol=0, atol=0.001)
    np.testing.assert_allclose(ps(fall), np.arange(0, 10) * 1000.0 + 500.0, rtol=0, atol=0.001)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    np.testing.assert_allclose(ps(measure.crossings(t, v, 0.45, "rise")), [250.0], rtol=0, atol=1e-6)
    np.testing.assert_allclose(ps(measure.crossings(t, v, 0.45, "fall")), [2750.0], rtol=0, atol=1e-6)


def test_frequency_is_not_off_by_two():
    t, v = square(1e9, 20e-9)
    edges = measure.crossings(t, v, 0.9)
    assert measure.frequency(edges) == pytest.approx(1e9, rel=1e-3)
    np.testing.assert_allclose(ps(measure.periods(edges)), 1000.0, rtol=0, atol=1.5)


def test_periods_and_frequency_of_uneven_edges():
    edges = np.array([0.0, 1e-9, 2.5e-9, 3e-9])
    np.testing.assert_allclose(ps(measure.periods(edges)), [1000.0, 1500.0, 500.0], rtol=0, atol=1e-6)
    assert measure.frequency(edges) == pytest.approx(1e9, rel=1e-9)
    assert measure.frequency(edges[:3]) == pytest.approx(0.8e9, rel=1e-9)


@pytest.mark.parametrize("function", [measure.periods, measure.frequency])
def test_periods_need_two_ordered_edges(function):
    with pytest.raises(measure.MeasureError):
        function([1e-9])
    with pytest.raises(measure.MeasureError):
        function([0.0, 2e-9, 1e-9])
    with pytest.raises(measure.MeasureError):
        function([0.0, float("nan"), 2e-9])


def test_rising_and_falling_edges_are_not_swapped():
    t, v = square(1e9, 5e-9, delay=0.1e-9)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert ps(rise[0]) == pytest.approx(100.0, rel=0, abs=2.0)
    assert ps(fall[0]) == pytest.approx(600.0, rel=0, abs=2.0)


def test_unknown_edge_name_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_nan_in_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)


def test_unequal_time_and_value_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0], [0], 0.5)


def test_tie_of_a_known_pattern():
    k = np.arange(100)
    pattern = 2.0 * np.tile([1.0, -1.0, -1.0, 1.0], 25)
    error = measure.tie(1e-9 * k + 5e-9 + pattern * 1e-12)
    np.testing.assert_allclose(ps(error), pattern, rtol=0, atol=1e-6)
    edges = 1e-9 * k + 3e-12 * np.sin(2 * np.pi * k / 10)
    assert np.ptp(ps(measure.tie(edges))) == pytest.approx(6.0, rel=0.05)


def test_tie_of_a_late_edge_is_positive():
    edges = 1e-9 * np.arange(10)
    edges[5] += 3e-12
    expected = np.full(10, -0.3)
    expected[5] = 2.7
    np.testing.assert_allclose(ps(measure.tie(edges, period=1e-9)), expected, rtol=0, atol=1e-6)


def test_tie_against_a_given_period_keeps_a_frequency_offset():
    k = np.arange(11)
    edges = 1.001e-9 * k
    np.testing.assert_allclose(ps(measure.tie(edges)), 0.0, rtol=0, atol=1e-6)
    np.testing.assert_allclose(ps(measure.tie(edges, period=1e-9)), k - 5.0, rtol=0, atol=1e-6)
    late = measure.tie(1e-9 * k + 2e-12, period=1e-9)
    np.testing.assert_allclose(ps(late), 0.0, rtol=0, atol=1e-6)


def test_tie_needs_three_ordered_edges():
    with pytest.raises(measure.MeasureError):
        measure.tie([0.0, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.tie([0.0, 1e-9, float("nan"), 3e-9])
    with pytest.raises(measure.MeasureError):
        measure.tie([0.0, 2e-9, 1e-9, 3e-9])


def test_phase_error_sign_follows_the_late_edge():
    ref = np.arange(10) * 10e-9
    offsets = np.array([30.0, -20.0, 5.0, 0.0, -7.0, 1200.0])
    errors, nearest = measure.phase_errors(ref, ref[2:8] + offsets * 1e-12)
    np.testing.assert_allclose(ps(errors), offsets, rtol=0, atol=1e-6)
    np.testing.assert_allclose(nearest, ref[2:8], rtol=0, atol=0)
    lag, _ = measure.phase_errors(ref, ref[2:8] + 1e-9)
    lead, _ = measure.phase_errors(ref, ref[2:8] - 1e-9)
    np.testing.assert_allclose(ps(lag), 1000.0, rtol=0, atol=1e-6)
    np.testing.assert_allclose(ps(lead), -1000.0, rtol=0, atol=1e-6)


def test_feedback_edges_past_the_reference_are_dropped():
    ref = np.arange(10) * 10e-9
    fb = np.concatenate([ref + 1e-9, [120e-9]])
    errors, nearest = measure.phase_errors(ref, fb)
    assert errors.size == 10
    np.testing.assert_allclose(ps(errors), 1000.0, rtol=0, atol=1e-6)
    np.testing.assert_allclose(nearest, ref, rtol=0, atol=0)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [500e-9])


def test_phase_error_rejects_missing_or_garbled_edges():
    ref = np.arange(10) * 10e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref[:1], ref)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, np.where(ref > 40e-9, np.nan, ref))
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref[::-1], ref)


def test_cycle_count_per_reference_cycle():
    ref = np.arange(6) * 10e-9
    vco = np.arange(0, 60) * 1e-9 + 0.2e-9
    assert list(measure.cycles_between(vco, ref)) == [10] * 5
    assert list(measure.cycles_between(vco[::2], ref)) == [5] * 5
    uneven = np.sort(np.concatenate([vco, [15.5e-9, 15.7e-9]]))
    uneven = np.delete(uneven, np.searchsorted(uneven, 43.2e-9))
    assert list(measure.cycles_between(uneven, ref)) == [10, 12, 10, 10, 9]


def test_an_edge_on_a_mark_counts_in_the_cycle_it_starts():
    ref = np.arange(4) * 10e-9
    edges = np.arange(30) * 1e-9
    assert list(measure.cycles_between(edges, ref)) == [10, 10, 10]


def test_cycle_count_rejects_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(np.arange(10) * 1e-9, [0.0])
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(np.arange(10)[::-1] * 1e-9, [0.0, 5e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycles_between([0.0, float("nan")], [0.0, 5e-9])


def test_settling_finds_the_last_excursion():
    errors = np.concatenate([np.linspace(1e-9, 0, 30), np.zeros(25)])
    start, final = measure.settling(errors, 5e-12, 20)
    assert ps(final) == pytest.approx(0.0, rel=0, abs=1e-9)
    assert start == 29
    start, _ = measure.settling(np.concatenate([np.zeros(25), [1e-9], np.zeros(10)]), 5e-12, 20)
    assert start is None


def test_settling_counts_excursions_of_either_sign():
    errors = np.concatenate([[-20e-12, 20e-12, -6e-12], np.zeros(22)])
    assert measure.settling(errors, 5e-12, 20)[0] == 3
    assert measure.settling(-errors, 5e-12, 20)[0] == 3


def test_settling_holds_around_its_own_mean():
    held = 8.0 + np.tile([4.0, -4.0], 12)
    errors = np.concatenate([[300.0, 100.0, 20.0], held]) * 1e-12
    start, final = measure.settling(errors, 5e-12, 20)
    assert start == 3
    assert ps(final) == pytest.approx(8.0, rel=0, abs=1e-6)
    wander = np.concatenate([[300.0], 8.0 + np.tile([6.0, -6.0], 12)]) * 1e-12
    assert measure.settling(wander, 5e-12, 20)[0] is None


def test_settling_needs_the_whole_hold():
    errors = np.concatenate([[300e-12, 30e-12], np.zeros(19)])
    start, final = measure.settling(errors, 5e-12, 20)
    assert start is None
    assert ps(final) == pytest.approx(1.5, rel=0, abs=1e-6)
    assert measure.settling(np.concatenate([[30e-12], np.zeros(20)]), 5e-12, 20)[0] == 1


def test_settling_rejects_too_few_or_garbled_cycles():
    with pytest.raises(measure.MeasureError):
        measure.settling(np.zeros(5), 5e-12, 20)
    with pytest.raises(measure.MeasureError):
        measure.settling(np.full(25, np.nan), 5e-12, 20)


def test_decay_of_a_known_geometric_fall():
    k = np.arange(10)
    assert measure.decay(300e-12 * 0.81 ** k) == pytest.approx(0.19, rel=0, abs=1e-6)
    assert measure.decay(-300e-12 * 0.68 ** k) == pytest.approx(0.32, rel=0, abs=1e-6)
    assert measure.decay(300e-12 * 1.05 ** k) == pytest.approx(-0.05, rel=0, abs=1e-6)


def test_decay_is_fitted_to_the_errors_not_their_logarithm():
    # a flat first cycle, as the regulator and the sampling delay give, weighs
    # more in the errors (0.175) than in their logarithm (0.190)
    errors = np.concatenate([[300e-12], 300e-12 * 0.8 ** np.arange(9)])
    assert measure.decay(errors) == pytest.approx(0.1748, rel=0, abs=5e-4)


def test_decay_rejects_missing_or_garbled_errors():
    with pytest.raises(measure.MeasureError):
        measure.decay([300e-12, 200e-12])
    with pytest.raises(measure.MeasureError):
        measure.decay([0.0, 200e-12, 100e-12])
    with pytest.raises(measure.MeasureError):
        measure.decay([300e-12, np.nan, 100e-12])
    with pytest.raises(measure.MeasureError):
        measure.decay(np.ones((3, 3)))


def test_spur_of_a_known_phase_modulation():
    ratio, period = 10, 1e-9
    amplitude = 1e-12
    k = np.arange(ratio * 40 + 1)
    edges = k * period + amplitude * np.sin(2 * np.pi * k / ratio)
    expected = 20 * math.log10(math.pi * amplitude / period)
    assert measure.spur_dbc(edges, ratio) == pytest.approx(expected, abs=0.05)
    doubled = k * period + 2 * amplitude * np.sin(2 * np.pi * k / ratio)
    assert measure.spur_dbc(doubled, ratio) == pytest.approx(expected + 6.02, abs=0.05)
    slower = k * 2 * period + amplitude * np.sin(2 * np.pi * k / ratio)
    assert measure.spur_dbc(slower, ratio) == pytest.approx(expected - 6.02, abs=0.05)


def test_spur_ignores_the_second_harmonic():
    ratio, period = 10, 1e-9
    k = np.arange(ratio * 40 + 1)
    edges = k * period + 1e-12 * np.sin(4 * np.pi * k / ratio)
    assert measure.spur_dbc(edges, ratio) < -110


def test_spur_of_clean_edges_is_none():
    assert measure.spur_dbc(np.arange(81) * 1e-9, 8) < -200


def test_spur_needs_two_reference_cycles():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(12) * 1e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(41) * 1e-9, 1)
    edges = np.arange(41) * 1e-9
    edges[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(edges, 10)


def curves(step=1.14, span=0.5, top=1500.0):
    table = {}
    for band in range(8):
        mid = top / (1 + span / 2) / step ** band
        table[band] = (mid * (1 - span / 2), mid, mid * (1 + span / 2))
    return table


def overlap(fast, slow):
    common = min(fast[2], slow[2]) - max(fast[0], slow[0])
    return 100 * common / min(fast[2] - fast[0], slow[2] - slow[0])


def test_band_figures_of_known_curves():
    figures = measure.band_figures(curves())
    assert figures["ring_high_mhz"] == pytest.approx(1500.0, rel=1e-12)
    assert figures["ring_low_mhz"] == pytest.approx(1200 / 1.14 ** 7 * 0.75, rel=1e-12)
    # the common part is taken over the slower band's span, the narrower one here
    slow_mid = 1200 / 1.14
    expected = 100 * (slow_mid * 1.25 - 1200 * 0.75) / (slow_mid * 0.5)
    assert figures["band_overlap_pct"] == pytest.approx(expected, rel=1e-12)


def test_band_overlap_is_over_the_narrower_band():
    table = curves()
    low, mid, high = table[3]
    table[3] = (low * 1.2, mid, high * 0.97)
    assert table[3][2] - table[3][0] < table[4][2] - table[4][0]
    expected = min(overlap(table[2], table[3]), overlap(table[3], table[4]))
    assert measure.band_figures(table)["band_overlap_pct"] == pytest.approx(expected, rel=1e-12)


def test_band_overlap_picks_the_worst_pair_in_either_order():
    plain = measure.band_figures(curves())["band_overlap_pct"]
    for fast_top, slow_top in [(0.93, 0.96), (0.96, 0.93)]:
        table = curves()
        low, mid, high = table[1]
        table[1] = (low, mid, high * fast_top)
        low, mid, high = table[7]
        table[7] = (low, mid, high * slow_top)
        first, last = overlap(table[0], table[1]), overlap(table[6], table[7])
        assert max(first, last) < plain
        expected = min(first, last)
        assert measure.band_figures(table)["band_overlap_pct"] == pytest.approx(expected, rel=1e-12)


def test_band_figures_reject_missing_or_falling_bands():
    table = curves()
    del table[5]
    with pytest.raises(measure.MeasureError):
        measure.band_figures(table)
    table = curves()
    table[2] = tuple(reversed(table[2]))
    with pytest.raises(measure.MeasureError):
        measure.band_figures(table)


def test_lock_point_on_a_known_curve():
    table = {b: (800.0 - 100 * b, 1000.0 - 100 * b, 1200.0 - 100 * b) for b in range(8)}
    band, vctrl = measure.lock_point(table, 1000.0)
    assert band == 0 and vctrl == pytest.approx(1.05, rel=0, abs=1e-9)
    band, vctrl = measure.lock_point(table, 930.0)
    assert band == 1 and vctrl == pytest.approx(1.08, rel=0, abs=1e-9)
    band, vctrl = measure.lock_point(table, 560.0)
    assert band == 4 and vctrl == pytest.approx(1.01, rel=0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.lock_point(table, 2000.0)
    with pytest.raises(measure.MeasureError):
        measure.lock_point({}, 1000.0)


def test_lock_point_on_a_curved_band():
    # f = 1000 + 400 (v - 1.05) + 500 (v - 1.05)^2 meets 1100 MHz at v = 1.25
    window = (0.85, 1.05, 1.25)
    curve = tuple(1000 + 400 * (v - 1.05) + 500 * (v - 1.05) ** 2 for v in window)
    band, vctrl = measure.lock_point({0: curve}, 1100.0, window)
    assert band == 0 and vctrl == pytest.approx(1.25, rel=0, abs=1e-9)
    band, vctrl = measure.lock_point({0: curve}, 1000.0 - 400 * 0.1 + 500 * 0.01, window)
    assert vctrl == pytest.approx(0.95, rel=0, abs=1e-9)


def test_lock_point_takes_the_root_nearest_mid_window():
    # a band that flattens toward VWL meets 990 MHz at VWL and again at 1.05 - 2/95 V
    band, vctrl = measure.lock_point({0: (990.0, 1000.0, 1200.0)}, 990.0)
    assert vctrl == pytest.approx(1.05 - 2 / 95, rel=0, abs=1e-9)


def test_read_wrdata_rejects_garbled_and_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 0\n 1e-9 1\n 2e-9 0\n")
    data = measure.read_wrdata(good)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][1] == 1.0
    assert ps(data["time"][2]) == pytest.approx(2000.0, rel=0, abs=1e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 0\n 1e-9 x\n 2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 0\n",
    " time v(a)\n 0 0 1\n 1e-9 1 1\n 2e-9 0 1\n",
    " time v(a)\n 0 0\n 2e-9 1\n 1e-9 0\n",
], ids=["short", "width", "backwards"])
def test_read_wrdata_rejects_malformed_tables(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_average_weights_by_time_not_by_sample():
    t = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    # 1 ns at 1, 0.1 ns ramp at 2 on average, 0.9 ns at 3
    assert measure.average(t, v) == pytest.approx((1.0 + 0.2 + 2.7) / 2, rel=1e-12)
    assert measure.average(t, v[::-1]) == pytest.approx((3.0 + 0.2 + 0.9) / 2, rel=1e-12)
    assert measure.average(t + 5e-9, v) == pytest.approx(1.95, rel=1e-12)


def test_average_rejects_missing_or_garbled_samples():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1e-9, 2e-9], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1e-9, 2e-9], [1.0, float("nan"), 2.0])
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.5e-9, 1e-9, 2e-9], [1.0, 1.0, 1.0, 1.0])


def test_added_tie_of_a_known_modulation_and_drift():
    k = np.arange(400)
    clean = 100e-9 + k * 1e-9
    wobble = 7e-12 * np.sin(2 * np.pi * k / 100)
    rippled = clean + wobble + 0.01e-12 * k
    tie = measure.added_tie(clean, rippled, 100e-9, 400e-9, 100e-9)
    assert ps(tie) == pytest.approx(14.0, rel=0, abs=0.01)
    doubled = measure.added_tie(clean, clean + 2 * wobble, 100e-9, 400e-9, 100e-9)
    assert ps(doubled) == pytest.approx(28.0, rel=0, abs=0.01)


def test_added_tie_looks_only_inside_its_window():
    k = np.arange(400)
    clean = 100e-9 + k * 1e-9
    wobble = 7e-12 * np.sin(2 * np.pi * k / 100)
    bump = np.where((clean < 120e-9) | (clean >= 420e-9), 60e-12, 0.0)
    tie = measure.added_tie(clean, clean + wobble + bump, 120e-9, 420e-9, 100e-9)
    assert ps(tie) == pytest.approx(14.0, rel=0, abs=0.01)
    early = measure.added_tie(clean, clean[30:] + wobble[30:], 130e-9, 430e-9, 100e-9)
    assert ps(early) == pytest.approx(14.0, rel=0, abs=0.01)


def test_added_tie_needs_paired_edges():
    k = np.arange(400)
    clean = 100e-9 + k * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.added_tie(clean, clean[::40], 100e-9, 400e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.added_tie(clean, clean + 0.5e-9, 100e-9, 400e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.added_tie(clean, clean[:250], 100e-9, 400e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.added_tie(clean, np.where(k == 0, np.nan, clean), 100e-9, 400e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.added_tie(clean, clean, 600e-9, 700e-9, 100e-9)


def test_added_tie_removes_only_the_line_under_two_harmonics():
    # three ripple periods of 100 edges, phases taken about the window's centre
    # so that the third harmonic owes nothing to the fitted terms
    k = np.arange(400)
    clean = (100.0 + k) * 1e-9
    x = 2 * np.pi * (k - 149.5) / 100
    ripple = 5e-12 * np.sin(x) + 3e-12 * np.sin(2 * x) + 2e-12 * np.cos(3 * x)
    rippled = clean + ripple + 0.02e-12 * k + 4e-12
    tie = measure.added_tie(clean, rippled, 99.5e-9, 399.5e-9, 100e-9)
    assert ps(tie) == pytest.approx(ps(np.ptp(ripple[:300])), rel=0, abs=0.01)


def test_rate_is_the_slope_of_a_ramp():
    t = np.linspace(0, 20e-9, 11)
    assert measure.rate(t, 1e9 * t + 3) == pytest.approx(1e9)
    assert measure.rate(t, -2e9 * t) == pytest.approx(-2e9)


def test_rate_needs_three_ordered_finite_samples():
    with pytest.raises(measure.MeasureError):
        measure.rate([0, 1e-9], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.rate([0, 2e-9, 1e-9], [0, 1, 2])
    with pytest.raises(measure.MeasureError):
        measure.rate([0, 1e-9, 2e-9], [0, np.nan, 2])
