import math

import numpy as np
import pytest

from kirlock import measure


def square(freq, duration, step=1e-12, delay=0.0, swing=1.8):
    t = np.arange(0.0, duration, step)
    v = np.where(np.sin(2 * np.pi * freq * (t - delay)) >= 0, swing, 0.0)
    return t, v


def test_crossings_of_a_sine_land_on_known_times():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert np.allclose(rise, np.arange(1, 10) * 1e-9, atol=1e-15)
    assert np.allclose(fall, np.arange(0, 10) * 1e-9 + 0.5e-9, atol=1e-15)


def test_frequency_is_not_off_by_two():
    t, v = square(1e9, 20e-9)
    edges = measure.crossings(t, v, 0.9)
    assert measure.frequency(edges) == pytest.approx(1e9, rel=1e-3)
    assert np.allclose(measure.periods(edges), 1e-9, rtol=1e-3)


def test_rising_and_falling_edges_are_not_swapped():
    t, v = square(1e9, 5e-9, delay=0.1e-9)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert rise[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.6e-9, abs=2e-12)


def test_unknown_edge_name_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_nan_in_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)


def test_tie_of_a_ramp_and_of_a_known_offset():
    k = np.arange(100)
    edges = 1e-9 * k + 3e-12 * np.sin(2 * np.pi * k / 10)
    error = measure.tie(edges)
    assert np.ptp(error) == pytest.approx(6e-12, rel=0.05)
    late = measure.tie(1e-9 * k + 2e-12, period=1e-9)
    assert np.allclose(late, 0.0, atol=1e-18)


def test_phase_error_sign_follows_the_late_edge():
    ref = np.arange(10) * 10e-9
    lag, _ = measure.phase_errors(ref, ref[2:8] + 1e-9)
    lead, _ = measure.phase_errors(ref, ref[2:8] - 1e-9)
    assert np.allclose(lag, 1e-9)
    assert np.allclose(lead, -1e-9)


def test_cycle_count_per_reference_cycle():
    ref = np.arange(6) * 10e-9
    vco = np.arange(0, 60) * 1e-9 + 0.2e-9
    assert list(measure.cycles_between(vco, ref)) == [10] * 5
    assert list(measure.cycles_between(vco[::2], ref)) == [5] * 5


def test_settling_finds_the_last_excursion():
    errors = np.concatenate([np.linspace(1e-9, 0, 30), np.zeros(25)])
    start, final = measure.settling(errors, 5e-12, 20)
    assert final == pytest.approx(0.0)
    assert 29 <= start <= 30
    start, _ = measure.settling(np.concatenate([np.zeros(25), [1e-9], np.zeros(10)]), 5e-12, 20)
    assert start is None


def test_settling_with_too_few_cycles_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling(np.zeros(5), 5e-12, 20)


def test_spur_of_a_known_phase_modulation():
    ratio, period = 10, 1e-9
    amplitude = 1e-12
    k = np.arange(ratio * 40 + 1)
    edges = k * period + amplitude * np.sin(2 * np.pi * k / ratio)
    expected = 20 * math.log10(math.pi * amplitude / period)
    assert measure.spur_dbc(edges, ratio) == pytest.approx(expected, abs=0.05)
    doubled = k * period + 2 * amplitude * np.sin(2 * np.pi * k / ratio)
    assert measure.spur_dbc(doubled, ratio) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_ignores_the_second_harmonic():
    ratio, period = 10, 1e-9
    k = np.arange(ratio * 40 + 1)
    edges = k * period + 1e-12 * np.sin(4 * np.pi * k / ratio)
    assert measure.spur_dbc(edges, ratio) < -110


def test_spur_needs_two_reference_cycles():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(12) * 1e-9, 10)


def curves(step=1.14, span=0.5, top=1500.0):
    table = {}
    for band in range(8):
        mid = top / (1 + span / 2) / step ** band
        table[band] = (mid * (1 - span / 2), mid, mid * (1 + span / 2))
    return table


def test_band_figures_of_known_curves():
    figures = measure.band_figures(curves())
    assert figures["ring_high_mhz"] == pytest.approx(1500.0)
    assert figures["ring_low_mhz"] == pytest.approx(1200 / 1.14 ** 7 * 0.75)
    # spans of 0.5 mid, neighbours 14 % apart: common part over the slower band's span
    slow_mid = 1200 / 1.14
    expected = 100 * (slow_mid * 1.25 - 1200 * 0.75) / (slow_mid * 0.5)
    assert figures["band_overlap_pct"] == pytest.approx(expected)


def test_band_overlap_picks_the_worst_pair_in_either_order():
    table = curves()
    narrow = dict(table)
    low, mid, high = table[3]
    narrow[3] = (low * 1.1, mid, high)
    first = measure.band_figures(narrow)["band_overlap_pct"]
    narrow = dict(table)
    low, mid, high = table[4]
    narrow[4] = (low, mid, high * 0.9)
    second = measure.band_figures(narrow)["band_overlap_pct"]
    plain = measure.band_figures(table)["band_overlap_pct"]
    assert first < plain and second < plain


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
    assert band == 0 and vctrl == pytest.approx(1.05)
    band, vctrl = measure.lock_point(table, 850.0)
    assert band in (1, 2)
    with pytest.raises(measure.MeasureError):
        measure.lock_point(table, 2000.0)


def test_read_wrdata_rejects_garbled_and_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 0\n 1e-9 1\n 2e-9 0\n")
    data = measure.read_wrdata(good)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][1] == 1.0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 0\n 1e-9 x\n 2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_feedback_edges_past_the_reference_are_dropped():
    ref = np.arange(10) * 10e-9
    fb = np.concatenate([ref + 1e-9, [120e-9]])
    errors, nearest = measure.phase_errors(ref, fb)
    assert errors.size == 10 and np.allclose(errors, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, [500e-9])


def test_average_weights_by_time_not_by_sample():
    t = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    # 1 ns at 1, 0.1 ns ramp at 2 on average, 0.9 ns at 3
    assert measure.average(t, v) == pytest.approx((1.0 + 0.2 + 2.7) / 2)
    with pytest.raises(measure.MeasureError):
        measure.average([0.0], [1.0])


def test_added_tie_of_a_known_modulation_and_drift():
    k = np.arange(400)
    clean = 100e-9 + k * 1e-9
    wobble = 7e-12 * np.sin(2 * np.pi * k / 100)
    rippled = clean + wobble + 0.01e-12 * k
    tie = measure.added_tie(clean, rippled, 100e-9, 400e-9, 100e-9)
    assert tie == pytest.approx(14e-12, rel=0.02)
    doubled = measure.added_tie(clean, clean + 2 * wobble, 100e-9, 400e-9, 100e-9)
    assert doubled == pytest.approx(28e-12, rel=0.02)


def test_added_tie_needs_paired_edges():
    k = np.arange(400)
    clean = 100e-9 + k * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.added_tie(clean, clean[::40], 100e-9, 400e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.added_tie(clean, clean + 0.5e-9, 100e-9, 400e-9, 100e-9)
