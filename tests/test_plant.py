import math
from pathlib import Path

import numpy as np
import pytest

from kirlock import lock, plant_params
from kirlock.plant import Plant, resonance

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = list(plant_params.CORNERS)
RATIOS = {0: 6, 1: 8, 2: 10, 3: 10}
REFERENCE_PS = 10_000
SLICE_PS = 2_500
SETTLED_PS = 1_000_000


@pytest.fixture(scope="module", params=CORNERS)
def params(request):
    return plant_params.read(CASES / f"plant_{request.param}.toml")


def volts(params, name):
    return params[name] * 1e-3


def static_vreg(params, vctrl):
    window = [volts(params, f"window_{point}_mv") for point in ("vwl", "mid", "vwh")]
    mapping = [volts(params, f"regulator_{point}_mv") for point in ("vwl", "mid", "vwh")]
    side = 0 if vctrl < window[1] else 1
    slope = (mapping[side + 1] - mapping[side]) / (window[side + 1] - window[side])
    return mapping[1] + slope * (vctrl - window[1])


def held(params, vctrl, vreg=None, **outputs):
    """A plant with VCTRL and VINT set and VREG settled on them, or at vreg."""
    plant = Plant(params)
    plant.vctrl = plant.vint = vctrl
    plant.vreg = static_vreg(params, vctrl) if vreg is None else vreg
    plant.controls(0, **{"rx_en": 1, **outputs})
    return plant


def rising(transitions):
    return [t for t, level in transitions if level]


def stored_charge(plant, params):
    return params["filter_c1_pf"] * 1e-12 * plant.vint + params["filter_c2_pf"] * 1e-12 * plant.vctrl


def transfer(params, delay_ps, code):
    """Charge of one pairing from the pump transfer table, beyond it along the pump current."""
    delays = params["transfer_delay_ps"]
    charges = np.array(params["transfer_charge_fc"]) * 1e-15 * code / params["transfer_code"]
    mean = (params["pump_offset_ua"] + params["pump_unit_ua"] * code) * 1e-6
    ratio = params["pump_up_down_ratio"]
    if delay_ps > delays[-1]:
        return charges[-1] + 2 * mean * ratio / (1 + ratio) * (delay_ps - delays[-1]) * 1e-12
    if delay_ps < delays[0]:
        return charges[0] + 2 * mean / (1 + ratio) * (delay_ps - delays[0]) * 1e-12
    return float(np.interp(delay_ps, delays, charges))


# ring and divider

@pytest.mark.parametrize("nsel, band", [(0, 4), (1, 2), (2, 1), (3, 0)])
@pytest.mark.parametrize("point", ["vwl", "mid", "vwh"])
def test_fb_period_is_n_ring_cycles_on_the_band_curve(params, nsel, band, point):
    plant = held(params, volts(params, f"window_{point}_mv"),
                 vreg=volts(params, f"regulator_{point}_mv"), band=band, nsel=nsel, vco_en=1)
    plant.controls(1_000, div_rst_n=1)
    ring = params[f"band_{point}_mhz"][band] * 1e6
    period_ps = RATIOS[nsel] / ring * 1e12
    transitions = plant.advance(round(12.5 * period_ps))
    rises = np.array(rising(transitions))
    falls = np.array([t for t, level in transitions if not level])
    assert plant.ring_hz == pytest.approx(ring, rel=1e-7, abs=0)
    assert rises.size >= 12 and falls.size >= 11
    np.testing.assert_allclose(rises - rises[0], period_ps * np.arange(rises.size), rtol=0, atol=1)
    np.testing.assert_allclose(falls[:11] - rises[:11], 0.5 * period_ps, rtol=0, atol=1)


@pytest.mark.parametrize("release_ps", [1_000 + 97 * k for k in range(11)])
def test_first_fb_comes_on_the_third_ring_edge_after_release(params, release_ps):
    band = 1
    plant = held(params, volts(params, "window_mid_mv"), vreg=volts(params, "regulator_mid_mv"),
                 band=band, nsel=2, vco_en=1)
    assert plant.advance(release_ps) == []
    plant.controls(release_ps, div_rst_n=1)
    first = rising(plant.advance(release_ps + 20_000))[0]

    # the ring starts with its phase at zero, so its rising edges lie at k / f
    cycle_ps = 1e12 / (params["band_mid_mhz"][band] * 1e6)
    edge = (math.floor(release_ps / cycle_ps) + 3) * cycle_ps
    assert first == round(edge + params["divider_delay_ps"])
    assert 2 * cycle_ps < first - params["divider_delay_ps"] - release_ps <= 3 * cycle_ps + 0.5


def test_divider_reset_holds_fb_low_and_a_stopped_ring_holds_its_level(params):
    plant = held(params, volts(params, "window_mid_mv"), vreg=volts(params, "regulator_mid_mv"),
                 band=1, nsel=2, vco_en=1)
    plant.controls(500, div_rst_n=1)
    t = 500
    while plant.fb_level == 0:
        t += 100
        plant.advance(t)
    first = t
    plant.controls(first, vco_en=0)
    assert plant.advance(first + 50_000) == []
    assert plant.fb_level == 1 and plant.ring_hz == 0
    plant.controls(first + 50_000, div_rst_n=0)
    cleared = plant.advance(first + 60_000)
    assert cleared == [(first + 50_000 + round(params["divider_clear_ps"]), 0)]
    plant.controls(first + 60_000, vco_en=1)
    assert plant.advance(first + 200_000) == [] and plant.fb_level == 0


def test_a_mapping_offset_shifts_vreg_and_the_ring_with_it(params):
    vctrl = volts(params, "window_mid_mv") + 0.02
    plant = Plant(params, mapping_offset=0.004)
    plant.vctrl = plant.vint = vctrl
    plant.controls(0, rx_en=1, band=1, nsel=2, vco_en=1, div_rst_n=1)
    plant.preset(1_000, vctrl, vctrl, 20_000)
    assert plant.vreg == pytest.approx(static_vreg(params, vctrl) + 0.004, rel=0, abs=1e-12)

    # 4 mV of VREG on the upper slope is the band curve 4 mV / slope further up
    slope = (params["regulator_vwh_mv"] - params["regulator_mid_mv"]) / (
        params["window_vwh_mv"] - params["window_mid_mv"])
    assert plant.static_frequency(1, vctrl) == pytest.approx(
        Plant(params).static_frequency(1, vctrl + 0.004 / slope), rel=1e-12, abs=0)
    assert plant.static_frequency(1, vctrl) > Plant(params).static_frequency(1, vctrl)


def test_ring_drifts_with_temperature_by_the_measured_share(params):
    plant = held(params, volts(params, "window_mid_mv"), vreg=volts(params, "regulator_mid_mv"),
                 band=3, vco_en=1)
    cold = plant.ring_hz
    plant.temperature_c = params["temperature_c"] + 40
    assert plant.ring_hz / cold == pytest.approx(1 + params["ring_drift_pct"] / 200, rel=1e-12, abs=0)
    hot = Plant(params, temperature_c=params["temperature_c"] + 80)
    hot.vreg = plant.vreg
    hot.controls(0, band=3, vco_en=1)
    assert hot.ring_hz / cold == pytest.approx(1 + params["ring_drift_pct"] / 100, rel=1e-12, abs=0)


def test_regulator_step_rings_as_its_resonant_pair(params):
    low = volts(params, "regulator_mid_mv")
    high = volts(params, "regulator_vwh_mv")
    natural, zeta = resonance(params["regulator_bandwidth_mhz"] * 1e6, params["regulator_peaking_db"])
    omega = 2 * math.pi * natural
    sigma, damped = zeta * omega, omega * math.sqrt(1 - zeta * zeta)
    for time_ps in (1000, 4000, round(1e12 * math.pi / damped)):
        plant = held(params, volts(params, "window_vwh_mv"), vreg=low)
        plant.advance(time_ps)
        t = time_ps * 1e-12
        rise = 1 - math.exp(-sigma * t) * (math.cos(damped * t) + sigma / damped * math.sin(damped * t))
        assert (plant.vreg - low) / (high - low) == pytest.approx(rise, rel=2e-3, abs=0)


@pytest.mark.parametrize("error_mv", [0.8, -0.3])
def test_closure_offsets_vreg_while_the_pump_runs(params, error_mv):
    vctrl = volts(params, "window_mid_mv")
    plant = held(dict(params, regulator_closure_error_mv=error_mv), vctrl, band=3, vco_en=1)
    plant.advance(1_000_000)
    assert plant.vreg - static_vreg(params, plant.vctrl) == pytest.approx(0, abs=1e-6)
    plant.controls(1_000_000, cp_en=1)
    plant.advance(2_000_000)
    offset = plant.vreg - static_vreg(params, plant.vctrl)
    assert offset == pytest.approx(error_mv * 1e-3, abs=1e-6)
    plant.controls(2_000_000, cp_en=0)
    plant.advance(3_000_000)
    assert plant.vreg - static_vreg(params, plant.vctrl) == pytest.approx(0, abs=1e-6)


def test_a_preset_starts_with_the_references_settled(params):
    # the transistor runs hold cp_en high from their operating point, so a preset
    # loop carries no closure error however large it is
    vctrl = volts(params, "window_mid_mv")
    plant = Plant(dict(params, regulator_closure_error_mv=5.0))
    plant.controls(0, rx_en=1, band=1, nsel=2, vco_en=1, cp_en=1, div_rst_n=1)
    plant.preset(1_000, vctrl, vctrl, 20_000)
    plant.advance(200_000)
    assert plant.vreg == pytest.approx(static_vreg(params, plant.vctrl), rel=0, abs=1e-6)


@pytest.mark.parametrize("peaking_db", [0.5, 2.8, 7.1])
def test_resonance_gives_back_its_bandwidth_and_peak(peaking_db):
    natural, zeta = resonance(75e6, peaking_db)
    f = np.linspace(1e6, 400e6, 400001)
    x = f / natural
    gain = 1 / np.sqrt((1 - x * x) ** 2 + (2 * zeta * x) ** 2)
    assert 20 * math.log10(gain.max()) == pytest.approx(peaking_db, rel=0, abs=1e-3)
    assert f[np.nonzero(gain < 1 / math.sqrt(2))[0][0]] == pytest.approx(75e6, rel=1e-4, abs=0)


# phase detector and pump

def pairing(params, error_ps, code=None, cp_en=1, leak=True):
    """One REF edge error_ps ahead of an FB edge (behind it when negative): the
    stored charge and VCTRL just before and just after the pair, the plant and
    the FB edge time."""
    if not leak:
        params = dict(params, pump_leak_na=0.0)
    code = params["transfer_code"] if code is None else code
    outputs = dict(band=1, nsel=2, icp=code, vco_en=1)
    # the probe closes the loop as the plant does, because the references' closure
    # error moves VREG when cp_en rises
    probe = held(params, volts(params, "window_mid_mv"), **outputs)
    probe.controls(SETTLED_PS, div_rst_n=1, cp_en=cp_en)
    fb = rising(probe.advance(SETTLED_PS + 20_000))[0]

    plant = held(params, volts(params, "window_mid_mv"), **outputs)
    plant.controls(SETTLED_PS, div_rst_n=1, cp_en=cp_en)
    first, second = sorted([fb - error_ps, fb])
    plant.advance(first - 1)
    before = stored_charge(plant, params), plant.vctrl
    if error_ps > 0:
        plant.advance(first)
        plant.reference_edge(first)
        assert rising(plant.advance(second)) == [fb]
    else:
        assert rising(plant.advance(fb)) == [fb]
        plant.advance(second)
        plant.reference_edge(second)
    after = stored_charge(plant, params), plant.vctrl
    return before, after, plant, fb


@pytest.mark.parametrize("error_ps", [50, 7, 200, -20, -200])
def test_a_pairing_delivers_the_measured_transfer(params, error_ps):
    (charge0, vctrl0), (charge1, vctrl1), plant, _ = pairing(params, error_ps)
    expected = params["pump_bias_scale"] * transfer(params, error_ps, params["transfer_code"])
    assert plant.last_error_ps == error_ps
    assert charge1 - charge0 == pytest.approx(expected, rel=1e-6, abs=0)
    assert math.copysign(1, vctrl1 - vctrl0) == math.copysign(1, expected)


def test_fb_late_charges_up_and_fb_early_charges_down(params):
    late = pairing(params, 50)
    early = pairing(params, -50)
    assert late[2].last_error_ps == 50 and early[2].last_error_ps == -50
    assert late[1][0] > late[0][0] and late[1][1] > late[0][1]
    assert early[1][0] < early[0][0] and early[1][1] < early[0][1]


def test_the_transfer_scales_with_the_pump_code(params):
    code = 2 * params["transfer_code"]
    (charge0, _), (charge1, _), _, _ = pairing(params, 50, code=code)
    expected = params["pump_bias_scale"] * 2 * transfer(params, 50, params["transfer_code"])
    assert charge1 - charge0 == pytest.approx(expected, rel=1e-6, abs=0)


def test_an_edge_within_the_reset_pulse_is_lost(params):
    _, (charge, _), plant, fb = pairing(params, 50)
    reset_ps = params["pfd_reset_ps"]
    plant.reference_edge(fb + round(0.5 * reset_ps))
    plant.advance(fb + 2_000)
    assert stored_charge(plant, params) == pytest.approx(charge, rel=0, abs=1e-19)
    plant.reference_edge(fb + 2_000)
    plant.advance(fb + 3_000)
    assert stored_charge(plant, params) - charge > 1e-17


@pytest.mark.parametrize("error_ps", [50, -50])
def test_with_the_pump_off_a_phase_error_moves_nothing(params, error_ps):
    before, after, plant, _ = pairing(params, error_ps, cp_en=0, leak=False)
    assert plant.last_error_ps == error_ps
    assert after[1] == pytest.approx(before[1], rel=0, abs=1e-12)
    assert after[0] == pytest.approx(before[0], rel=0, abs=1e-24)


def test_a_known_pump_charge_spreads_over_both_capacitors(params):
    params = dict(params, pump_leak_na=0.0)
    code = params["transfer_code"]
    start = volts(params, "window_mid_mv")
    plant = held(params, start, icp=code)
    plant.advance(SETTLED_PS)
    plant.controls(SETTLED_PS, cp_en=1)
    plant.reference_edge(SETTLED_PS)
    plant.advance(SETTLED_PS + 2_000)
    assert plant.vctrl > plant.vint > start
    plant.controls(SETTLED_PS + 2_000, cp_en=0)
    plant.advance(SETTLED_PS + 500_000)

    mean = (params["pump_offset_ua"] + params["pump_unit_ua"] * code) * 1e-6
    ratio = params["pump_up_down_ratio"]
    up = params["pump_bias_scale"] * 2 * mean * ratio / (1 + ratio)
    capacitance = (params["filter_c1_pf"] + params["filter_c2_pf"]) * 1e-12
    assert plant.vctrl - start == pytest.approx(up * 2e-9 / capacitance, rel=1e-9, abs=0)
    assert plant.vint == pytest.approx(plant.vctrl, rel=0, abs=1e-12)


def test_pump_currents_keep_up_and_down_apart_about_their_mean(params):
    # mean (0.1 uA + 10 x 1 uA) x 0.9, split 1.5 : 1
    params = dict(params, pump_unit_ua=1.0, pump_offset_ua=0.1, pump_up_down_ratio=1.5,
                  pump_bias_scale=0.9)
    plant = Plant(params)
    up, down = plant.pump_currents(10)
    assert up * 1e6 == pytest.approx(10.908, rel=0, abs=1e-9)
    assert down * 1e6 == pytest.approx(7.272, rel=0, abs=1e-9)
    assert plant.pump_current(10) * 1e6 == pytest.approx(9.09, rel=0, abs=1e-9)
    assert plant.pump_currents(0) == (0.0, 0.0)


def test_a_pump_scale_moves_every_pump_current_and_charge(params):
    code = params["transfer_code"]
    nominal = Plant(params)
    scaled = Plant(params, pump_scale=0.8)
    assert scaled.pump_current(code) == pytest.approx(0.8 * nominal.pump_current(code), rel=1e-12, abs=0)
    assert scaled.pump_currents(code)[0] == pytest.approx(0.8 * nominal.pump_currents(code)[0],
                                                          rel=1e-12, abs=0)
    weaker = dict(params, pump_bias_scale=0.8 * params["pump_bias_scale"])
    (charge0, _), (charge1, _), _, _ = pairing(weaker, 50)
    expected = 0.8 * params["pump_bias_scale"] * transfer(params, 50, code)
    assert charge1 - charge0 == pytest.approx(expected, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        Plant(params, pump_scale=0.0)


def test_pump_mirrors_reach_half_their_current_halfway_through_their_settling(params):
    code = params["transfer_code"]
    start = volts(params, "window_mid_mv")
    half_ps = round(params["pump_mirror_settle_ns"] * 500)
    plant = held(params, start, icp=code, cp_en=1)
    plant.advance(half_ps)
    plant.reference_edge(half_ps)
    plant.advance(half_ps + 1)
    charge = stored_charge(plant, params)
    plant.advance(half_ps + 2)
    step = stored_charge(plant, params) - charge
    mean = (params["pump_offset_ua"] + params["pump_unit_ua"] * code) * 1e-6
    ratio = params["pump_up_down_ratio"]
    full = params["pump_bias_scale"] * 2 * mean * ratio / (1 + ratio) * 1e-12
    assert step == pytest.approx(0.5 * full, rel=1e-3, abs=0)


def test_a_lost_reference_leaves_dn_on_until_cp_en_falls(params):
    code = params["transfer_code"]
    plant = held(params, volts(params, "window_mid_mv"), band=1, nsel=2, icp=code, vco_en=1,
                 cp_en=1)
    plant.controls(SETTLED_PS, div_rst_n=1)
    start = stored_charge(plant, params)
    stop = SETTLED_PS + 100_000
    fb = rising(plant.advance(stop))
    assert len(fb) > 5 and plant.last_error_ps is None
    plant.controls(stop, cp_en=0)
    mean = (params["pump_offset_ua"] + params["pump_unit_ua"] * code) * 1e-6
    down = params["pump_bias_scale"] * 2 * mean / (1 + params["pump_up_down_ratio"])
    stored = stored_charge(plant, params)
    assert start - stored == pytest.approx(down * (stop - fb[0]) * 1e-12, rel=1e-6, abs=0)
    plant.advance(stop + 500_000)
    leak = params["pump_leak_na"] * 1e-9 * 500e-9
    assert stored - stored_charge(plant, params) == pytest.approx(leak, rel=1e-3, abs=0)
    assert plant.vctrl == pytest.approx(plant.vint, rel=0, abs=1e-7)


# monitor

def test_dac_precharge_from_zero_reaches_its_target_in_the_settle_time(params):
    """At the precharge bench's own conditions: code 40 on the target, buffer at 10 uA."""
    target = volts(params, "precharge_target_mv")
    bench = dict(params, buffer_bias_scale=1.0,
                 dac_tap0_mv=params["precharge_target_mv"] - 40 * params["dac_lsb_mv"])
    plant = Plant(bench)
    plant.controls(0, rx_en=1, mon_en=1, dac_code=40, dac_drive=1)
    settle_ps = params["precharge_settle_ns"] * 1e3
    plant.advance(round(0.97 * settle_ps))
    assert plant.vint < target - 2e-3
    plant.advance(round(1.03 * settle_ps))
    assert plant.vint > target - 2e-3
    plant.advance(SETTLED_PS)
    assert plant.vint - target == pytest.approx(params["buffer_error_mv"] * 1e-3, rel=0, abs=1e-5)
    plant.controls(SETTLED_PS, dac_drive=0)
    plant.advance(2 * SETTLED_PS)
    released = plant.vint - target - params["buffer_error_mv"] * 1e-3
    assert released == pytest.approx(params["buffer_release_mv"] * 1e-3, rel=0, abs=1e-5)


def test_dac_drive_needs_the_monitor_enabled(params):
    plant = Plant(params)
    plant.controls(0, rx_en=1, mon_en=0, dac_code=32, dac_drive=1)
    plant.advance(SETTLED_PS)
    assert plant.vint == pytest.approx(0.0, rel=0, abs=1e-6)


def test_comparators_trip_at_their_references_plus_offsets(params):
    code = 21
    window = {
        "hi": volts(params, "window_vwh_mv") + params["compare_hi_offset_mv"] * 1e-3,
        "lo": volts(params, "window_vwl_mv") + params["compare_lo_offset_mv"] * 1e-3,
        "sar": (volts(params, "dac_tap0_mv") + code * params["dac_lsb_mv"] * 1e-3
                + params["compare_sar_offset_mv"] * 1e-3),
    }
    cases = [
        ("hi", 1, 0, +3e-4, (1, 0)), ("hi", 1, 0, -3e-4, (0, 0)),
        ("lo", 1, 0, +3e-4, (0, 0)), ("lo", 1, 0, -3e-4, (0, 1)),
        ("sar", 1, 1, +3e-4, (0, 0)), ("sar", 1, 1, -3e-4, (0, 1)),
        ("hi", 0, 0, +3e-4, (0, 0)), ("lo", 0, 0, -3e-4, (0, 0)),
    ]
    plant = Plant(params)
    plant.controls(0, rx_en=1, dac_code=code)
    delay_ps = math.ceil(1e3 * max(params["compare_hi_delay_ns"], params["compare_lo_delay_ns"]))
    t = math.ceil(plant.refclk_delay_ps / REFERENCE_PS) * REFERENCE_PS
    for reference, mon_en, sar_sel, offset, expected in cases:
        plant.controls(t - 1_000, mon_en=mon_en, sar_sel=sar_sel)
        plant.vctrl = plant.vint = window[reference] + offset
        plant.advance(t)
        hi, lo, valid = plant.reference_edge(t)
        assert (hi, lo) == expected, (reference, mon_en, offset)
        assert valid == t + delay_ps
        t += REFERENCE_PS


# timing rules

def test_refclk_is_absent_until_the_receiver_has_started(params):
    plant = Plant(params)
    with pytest.raises(ValueError, match="rx_en low"):
        plant.reference_edge(0)
    plant.controls(1_000, rx_en=1)
    first = 1_000 + plant.refclk_delay_ps
    assert plant.refclk_delay_ps == round(params["refclk_delay_ns"] * 1e3)
    with pytest.raises(ValueError, match="first clean edge"):
        plant.reference_edge(first - 1)
    plant.reference_edge(first)
    with pytest.raises(ValueError, match="runs back"):
        plant.advance(first - 1)


def test_a_missing_parameter_is_an_error(params):
    partial = dict(params)
    del partial["regulator_bandwidth_mhz"]
    with pytest.raises(ValueError, match="regulator_bandwidth_mhz"):
        Plant(partial)


def test_controls_reject_values_the_logic_cannot_drive(params):
    plant = Plant(params)
    with pytest.raises(ValueError):
        plant.controls(0, band=8)
    with pytest.raises(ValueError):
        plant.controls(0, cp_en=2)


# parameter sets

def plan_figures():
    figures = {}
    for band in range(8):
        mid = 1250.0 * 0.85 ** band
        figures.update({f"vco_f_b{band}_vwl_mhz": 0.8 * mid, f"vco_f_b{band}_mid_mhz": mid,
                        f"vco_f_b{band}_vwh_mhz": 1.2 * mid})
    figures.update(monitor_bias_vwl_mv=850.0, monitor_bias_vmid_mv=1050.0, monitor_bias_vwh_mv=1250.0,
                   vco_vreg_vwl_mv=1150.0, vco_vreg_mid_mv=1250.0, vco_vreg_vwh_mv=1350.0,
                   vco_reg_bw_mhz=30.0, vco_reg_peaking_db=1.0, vco_drift_pct=2.0)
    for code in plant_params.PUMP_CODES:
        figures[f"chargepump_iup_{code}_1050_ua"] = 1.01 * code + 0.1
        figures[f"chargepump_idn_{code}_1050_ua"] = 0.99 * code + 0.1
    figures.update(chargepump_leak_off_na=0.001, bias_ibcp_ua=9.0, bias_ibmon_ua=11.0)
    for name, delay in zip(plant_params.TRANSFER_NAMES, plant_params.TRANSFER_DELAYS_PS):
        figures[f"pump_q_{name}_fc"] = 0.011 * delay - 0.01
    figures.update(vco_pump_code=10, pfd_reset_pulse_ps=300.0, loopfilter_r_kohm=12.0,
                   loopfilter_c1_pf=60.0, loopfilter_c2_pf=1.2, divider_reset_cycles=3,
                   divider_delay_ps=300.0, divider_reset_clear_ps=700.0, monitor_tap0_mv=800.0,
                   monitor_lsb_mv=6.0, monitor_vwh_mv=1184.0, monitor_hi_offset_mv=1.0,
                   monitor_lo_offset_mv=2.0, monitor_sar_offset_mv=3.0, monitor_hi_delay_ns=0.4,
                   monitor_lo_delay_ns=0.5, monitor_precharge_peak_ua=700.0,
                   monitor_release_step_mv=3.0, refrx_first_high_ns=5.0,
                   wake_refclk_first_ns=45.0, wake_pump_ready_ns=480.0,
                   wake_precharge_target_mv=1100.0, wake_precharge_settle_ns=200.0,
                   wake_vint_error_mv=-1.0, wake_vwh_vint_error_mv=1.5,
                   wake_vreg_error_mv=1.4, wake_vctrl_error_mv=2.0)
    return figures


CORNER = plant_params.CORNERS["tt_025C_1v80"]


def test_parameters_of_plan_figures_have_known_values():
    params = plant_params.from_figures(plan_figures(), CORNER)
    assert params["pump_unit_ua"] == pytest.approx(1.0, rel=1e-12, abs=0)
    assert params["pump_offset_ua"] == pytest.approx(0.1, rel=1e-9, abs=0)
    assert params["pump_up_down_ratio"] == pytest.approx(10.2 / 10.0, rel=1e-12, abs=0)
    assert params["pump_bias_scale"] == pytest.approx(0.9, rel=1e-12, abs=0)
    assert params["buffer_bias_scale"] == 1.0
    assert params["dac_tap0_mv"] == 850.0
    assert params["dac_lsb_mv"] == pytest.approx(6.25, rel=1e-12, abs=0)
    assert params["refclk_delay_ns"] == 45.0
    assert params["transfer_code"] == 10 and params["divider_start_edges"] == 3
    assert params["temperature_c"] == 25.0


def test_wake_figures_set_the_precharge_closure_and_start():
    params = plant_params.from_figures(plan_figures(), CORNER)
    # regulator slope over the window is 200 mV over 400 mV
    assert params["regulator_closure_error_mv"] == pytest.approx(1.4 - 0.5 * 2.0, rel=1e-12, abs=0)
    assert params["pump_mirror_settle_ns"] == 480.0
    assert params["buffer_error_mv"] == -1.0
    assert params["precharge_settle_ns"] == 200.0
    assert params["precharge_error_high_mv"] == 1.5


def test_closure_error_follows_the_sign_and_size_of_the_vctrl_error():
    figures = plan_figures()
    base = plant_params.from_figures(figures, CORNER)["regulator_closure_error_mv"]
    swapped = plant_params.from_figures(dict(figures, wake_vctrl_error_mv=-2.0), CORNER)
    doubled = plant_params.from_figures(dict(figures, wake_vreg_error_mv=2.8,
                                             wake_vctrl_error_mv=4.0), CORNER)
    assert swapped["regulator_closure_error_mv"] == pytest.approx(2.4, rel=1e-12, abs=0)
    assert doubled["regulator_closure_error_mv"] == pytest.approx(2 * base, rel=1e-12, abs=0)


def test_slower_precharge_on_the_wake_bench_lowers_the_buffer_gm():
    figures = plan_figures()
    fast = plant_params.from_figures(figures, CORNER)["buffer_gm_ms"]
    slow = plant_params.from_figures(dict(figures, wake_precharge_settle_ns=400.0),
                                     CORNER)["buffer_gm_ms"]
    assert slow < fast


@pytest.mark.parametrize("name", ["wake_pump_ready_ns", "wake_refclk_first_ns",
                                  "wake_precharge_settle_ns"])
def test_a_wake_time_that_is_not_positive_is_an_error(name):
    with pytest.raises(ValueError, match=name):
        plant_params.from_figures(dict(plan_figures(), **{name: 0.0}), CORNER)


def test_buffer_fit_returns_the_transconductance_that_made_its_settle_time():
    capacitance = 61.2e-12
    tau = capacitance / 2e-3
    limit = 700e-6
    final = 1.099
    band = 1e-3
    settle = final * capacitance / limit - tau + tau * math.log(limit * tau / (capacitance * band))
    gm = plant_params.buffer_gm_ms(settle_ns=settle * 1e9, limit_ua=700.0, target_mv=1100.0,
                                   error_mv=-1.0, capacitance_pf=61.2)
    assert gm == pytest.approx(2.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", plant_params.FIGURES)
def test_a_missing_figure_is_an_error(name):
    figures = plan_figures()
    del figures[name]
    with pytest.raises(ValueError, match=name):
        plant_params.from_figures(figures, CORNER)


def test_samples_override_pump_and_monitor_figures_only():
    base = plant_params.from_figures(plan_figures(), CORNER)
    sample = plant_params.from_figures(plan_figures(), CORNER,
                                       overrides={"monitor_hi_offset_mv": -2.0,
                                                  "chargepump_iup_31_1050_ua": 32.0})
    assert sample["compare_hi_offset_mv"] == -2.0
    assert sample["pump_up_down_ratio"] > base["pump_up_down_ratio"]
    with pytest.raises(ValueError, match="vco_drift_pct"):
        plant_params.from_figures(plan_figures(), CORNER, overrides={"vco_drift_pct": 1.0})


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_parameter_sets_round_trip(corner, tmp_path):
    path = CASES / f"plant_{corner}.toml"
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Generated by python3 model/kirlock/plant_params.py from the blocks")
    assert corner in first and "Do not edit by hand" in first
    params = plant_params.read(path)
    assert list(params) == list(plant_params.from_figures(plan_figures(), CORNER))
    assert params["temperature_c"] == plant_params.CORNERS[corner]["temp"]
    copy = tmp_path / "copy.toml"
    plant_params.write(params, copy, f"blocks bench, corner {corner}")
    assert plant_params.read(copy) == params
    assert copy.read_text().splitlines()[0] == (
        f"# Generated by python3 model/kirlock/plant_params.py from the blocks bench, corner {corner}. "
        "Do not edit by hand.")


# closed loop

def lock_point(params, target_mhz):
    """Band with its mid-window nearest the target, and the DAC code that puts the
    ring nearest the target on it once VINT is released."""
    band = min(range(8), key=lambda b: abs(params["band_mid_mhz"][b] - target_mhz))
    window = [params[f"window_{point}_mv"] for point in ("vwl", "mid", "vwh")]
    curve = np.polyfit(window, [params[f"band_{point}_mhz"][band] for point in ("vwl", "mid", "vwh")], 2)
    shift = params["buffer_error_mv"] + params["buffer_release_mv"]
    codes = np.arange(64)
    released = params["dac_tap0_mv"] + codes * params["dac_lsb_mv"] + shift
    return band, int(codes[np.argmin(np.abs(np.polyval(curve, released) - target_mhz))])


@pytest.mark.parametrize("corner", [
    "tt_025C_1v80",
    pytest.param("ss_105C_1v71", marks=pytest.mark.xfail(strict=True, reason=(
        "the wake bench from VINT at 0 V leaves the extracted regulator's VR0 13.4 mV and "
        "VMID 11.6 mV low at closure, so the plant holds VREG 7.2 mV low and 22.8 ps of "
        "the start error is still to come 3 us after release, against 2 ps"))),
    "ff_n40C_1v89",
])
def test_closed_loop_settles_within_three_microseconds(corner):
    params = plant_params.read(CASES / f"plant_{corner}.toml")
    band, code = lock_point(params, 1000.0)
    plant = Plant(params)
    plant.controls(0, band=band, nsel=2, icp=params["transfer_code"], dac_code=code, rx_en=1,
                   vco_en=1, mon_en=1, dac_drive=1, cp_en=0, div_rst_n=0, sar_sel=0)
    release = 80 * REFERENCE_PS
    stop = release + 300 * REFERENCE_PS + 40 * REFERENCE_PS
    first = math.ceil(plant.refclk_delay_ps / REFERENCE_PS) * REFERENCE_PS
    references, feedback = [], []
    for t in range(SLICE_PS, stop + 1, SLICE_PS):
        feedback += rising(plant.advance(t))
        if t % REFERENCE_PS or t < first:
            continue
        if t == release:
            plant.controls(t, dac_drive=0, div_rst_n=1, cp_en=1)
        plant.reference_edge(t)
        if t >= release:
            references.append(t)
    result = lock.judge(np.array(references) * 1e-12, np.array(feedback) * 1e-12, 10)
    settle_ns = result.settle_ns - release * 1e-3
    print(f"{corner}: band {band}, code {code}, settled {settle_ns:.0f} ns after release "
          f"from {result.initial_error_ps:.0f} ps, static error {result.final_error_ps:.1f} ps, "
          f"offset {result.static_offset_ps:.1f} ps, tail {result.tail_ps:.1f} ps over "
          f"{result.tail_ns:.0f} ns ({result.reason})")
    assert result.locked
    assert settle_ns <= 3000
