"""Random jitter of the locked loop from the block benches' noise figures. Every
source is a one-sided phase-noise spectrum at the output, S_phi(f) in rad^2/Hz,
through its own transfer, integrated from 10 kHz to 50 MHz. The figures come
from device noise on the schematic, so the result is an estimate."""

import math
import re

import numpy as np

from kirlock import loop

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)
FREQUENCIES = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 2001)
RING_NODES = 3
RING_FREQUENCY = 1e9

# inverter ring at its power limit, L(df) = 7.33 kT/P (f0/df)^2
RING_LIMIT = 7.33

# clock stages between RING and FB, and inside the PFD up to the pump switches
DIVIDER_STAGES = 7
PFD_STAGES = 4
CLKBUF_STAGES = 2

SOURCES = ("ring", "regulator", "resistor", "pump", "reference", "pfd and divider", "buffer")


def _figure(figures, name):
    if name not in figures:
        raise ValueError(f"no figure {name}")
    value = float(figures[name])
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is not finite")
    return value


def _kelvin(figures):
    return _figure(figures, "vco_noise_temp_c") + 273.15


def _indexed(figures, pattern):
    """Values of figures named pattern with {} standing for 0, 1, 2 and so on."""
    regex = re.compile("^" + re.escape(pattern).replace(r"\{\}", r"(\d+)") + "$")
    found = {int(m.group(1)): float(v) for k, v in figures.items() if (m := regex.match(k))}
    if not found or sorted(found) != list(range(len(found))):
        raise ValueError(f"figures {pattern} are missing or not numbered from 0")
    return np.array([found[k] for k in range(len(found))])


# ring supply at 1 GHz

def ring_supply(figures):
    """VREG, gain in Hz/V and power of the lock band at 1 GHz, from the ring bench's
    forced-supply points."""
    vreg = _indexed(figures, "vco_ring_vreg_k{}_mv") / 1e3
    freq = _indexed(figures, "vco_ring_f_k{}_mhz") * 1e6
    current = _indexed(figures, "vco_ring_i_k{}_ua") * 1e-6
    if not np.all(np.diff(freq) > 0):
        raise ValueError("ring frequency does not rise with VREG")
    if not freq[0] <= RING_FREQUENCY <= freq[-1]:
        raise ValueError("the ring bench's points do not reach 1 GHz")
    at = float(np.interp(RING_FREQUENCY, freq, vreg))
    gain = float(np.interp(at, 0.5 * (vreg[1:] + vreg[:-1]), np.diff(freq) / np.diff(vreg)))
    power = at * float(np.interp(at, vreg, current))
    return at, gain, power


def deck_params(name, figures, code):
    """Placeholders of the noise decks, with code the pump code at N = 10."""
    band = int(_figure(figures, "vco_lock_band_1ghz"))
    vreg, _, power = ring_supply(figures)
    vctrl = _figure(figures, "vco_vctrl_1ghz_mv") / 1e3
    if name in ("vco_isf", "vco_noise"):
        return {**{f"b{i}": (band >> i) & 1 for i in range(3)}, "vreg": f"{vreg:.4f}"}
    if name == "regulator_noise":
        return {"vctrl": f"{vctrl:.5f}", "rload": f"{vreg ** 2 / power:.1f}"}
    if name == "pump_noise":
        return {**{f"i{i}": (code >> i) & 1 for i in range(5)}, "vctrl": f"{vctrl:.5f}"}
    if name == "edge_noise":
        return None
    raise ValueError(f"{name} is not a noise deck")


# ring

def impulse_sensitivity(figures):
    """Timing shift per injected charge on one ring node (s/C) against the
    position in the cycle, sorted by position."""
    position = _indexed(figures, "vco_isf_k{}_pos")
    shift = _indexed(figures, "vco_isf_k{}_ps_per_fc") * 1e3
    if position.size != shift.size or position.size < 20:
        raise ValueError("the impulse sensitivity needs at least 20 kicks")
    order = np.argsort(position)
    return position[order], shift[order]


def ring_sources(figures):
    """Each stage device's white density and flicker at 1 kHz and 1 MHz (A^2/Hz),
    with the impulse sensitivity at the same points of the cycle."""
    position = _indexed(figures, "vco_noise_p{}_pos")
    isf_position, isf = impulse_sensitivity(figures)
    sensitivity = np.interp(position, isf_position, isf, period=1.0)
    devices = {}
    for device in ("n", "p"):
        devices[device] = {
            "white": _indexed(figures, f"vco_noise_p{{}}_{device}_white"),
            "flicker_1khz": _indexed(figures, f"vco_noise_p{{}}_{device}_flicker_1khz"),
            "flicker_1mhz": _indexed(figures, f"vco_noise_p{{}}_{device}_flicker_1mhz"),
        }
    return sensitivity, devices


def ring_kappa(figures):
    """kappa (sqrt(s)) from the impulse sensitivity and device noise, and the
    inverter ring's limit for the power it draws from VREG."""
    sensitivity, devices = ring_sources(figures)
    white = sum(d["white"] for d in devices.values())
    kappa_squared = RING_NODES * np.mean(sensitivity ** 2 * white) / 2
    _, _, power = ring_supply(figures)
    limit = RING_LIMIT * BOLTZMANN * _kelvin(figures) / power
    return math.sqrt(kappa_squared), math.sqrt(limit)


def ring_timing_noise(figures, f):
    """One-sided spectrum of the free-running ring's timing error (s^2/Hz)."""
    f = np.asarray(f, dtype=float)
    kappa, _ = ring_kappa(figures)
    sensitivity, devices = ring_sources(figures)
    white = kappa ** 2 / (2 * np.pi ** 2 * f ** 2)
    flicker = np.zeros_like(f)
    for device in devices.values():
        at_1khz = np.mean(sensitivity * np.sqrt(device["flicker_1khz"])) ** 2
        at_1mhz = np.mean(sensitivity * np.sqrt(device["flicker_1mhz"])) ** 2
        if at_1khz <= 0 or at_1mhz <= 0:
            continue
        exponent = math.log10(at_1khz / at_1mhz) / 3
        flicker += RING_NODES * at_1mhz * (1e6 / f) ** exponent / (2 * np.pi * f) ** 2
    return white + flicker


# transfers

def resistor_transfer(point, f):
    """Output phase in radians per volt of noise in series with R and C1."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    divider = point.c1 / (point.c1 + point.c2 + s * point.r * point.c1 * point.c2)
    vco = 2 * np.pi * point.kvco * loop.regulator(point, s) / s
    return divider * vco * loop.error_transfer(point, f)


def regulator_density(figures, f):
    """Noise at VREG (V^2/Hz), log-log between the bench's points."""
    hz = _indexed(figures, "vco_regnoise_f{}_hz")
    nv = _indexed(figures, "vco_regnoise_f{}_nv")
    return (10 ** np.interp(np.log10(f), np.log10(hz), np.log10(nv)) * 1e-9) ** 2


def pump_density(figures, point, f):
    """Pump noise into VCTRL (A^2/Hz) at the lock point's current. Each side
    conducts for its fraction d of the reference cycle, which keeps d^2 of its
    low-frequency noise and folds d - d^2 of its white noise into the band."""
    total = np.zeros_like(np.asarray(f, dtype=float))
    for side, width in (("up", "pfd_up_width_ps"), ("dn", "pfd_dn_width_ps")):
        duty = _figure(figures, width) * 1e-12 * loop.REFERENCE_HZ
        hz = _indexed(figures, f"chargepump_noise_{side}_f{{}}_hz")
        density = _indexed(figures, f"chargepump_noise_{side}_f{{}}_a2hz")
        scale = (point.icp / (_figure(figures, f"chargepump_noise_{side}_ua") * 1e-6)) ** 2
        low = 10 ** np.interp(np.log10(f), np.log10(hz), np.log10(density))
        white = density[-1]
        total += scale * (duty ** 2 * low + (duty - duty ** 2) * white)
    return total


def edge_jitter(figures):
    """rms jitter of one edge (s) of the reference path, of the clock stages
    between RING and the pump, and of clkbuf. Every clock stage is counted as
    the first stage on RING: its noise referred to its input over RING's slope."""
    stage = (_figure(figures, "clkbuf_noise_in_uv") * 1e-6
             / (_figure(figures, "vco_isf_ring_slope_v_per_ns") * 1e9))
    return {
        "reference": _figure(figures, "refrx_noise_jitter_fs") * 1e-15,
        "pfd and divider": stage * math.sqrt(DIVIDER_STAGES + PFD_STAGES),
        "buffer": stage * math.sqrt(CLKBUF_STAGES),
    }


# spectra and integral

def phase_spectra(figures, point, f=FREQUENCIES):
    """Output phase noise S_phi(f) of every source, one-sided, in rad^2/Hz."""
    f = np.asarray(f, dtype=float)
    output = point.ratio * loop.REFERENCE_HZ
    _, supply_gain, _ = ring_supply(figures)
    error = np.abs(loop.error_transfer(point, f)) ** 2
    tracked = np.abs(loop.jitter_transfer(point, f)) ** 2
    edges = edge_jitter(figures)
    return {
        "ring": (2 * np.pi * output) ** 2 * ring_timing_noise(figures, f) * error,
        "regulator": supply_gain ** 2 * regulator_density(figures, f) / f ** 2 * error,
        "resistor": 4 * BOLTZMANN * _kelvin(figures) * point.r
                    * np.abs(resistor_transfer(point, f)) ** 2,
        "pump": pump_density(figures, point, f) * np.abs(loop.vctrl_current_transfer(point, f)) ** 2,
        "reference": (2 * np.pi * output) ** 2 * 2 * edges["reference"] ** 2
                     / loop.REFERENCE_HZ * tracked,
        "pfd and divider": (2 * np.pi * output) ** 2 * 2 * edges["pfd and divider"] ** 2
                           / loop.REFERENCE_HZ * tracked,
        "buffer": (2 * np.pi * output) ** 2 * 2 * edges["buffer"] ** 2 / output
                  * np.ones_like(f),
    }


def rms_jitter(spectrum, f, output):
    """rms time jitter (s) of a one-sided phase spectrum over the band."""
    inside = (f >= BAND[0]) & (f <= BAND[1])
    power = np.trapezoid(spectrum[inside], f[inside])
    return math.sqrt(power) / (2 * np.pi * output)


def jitter(figures, point):
    """Total rms jitter in ps, each source's share in ps, and L(f) in dBc/Hz by
    source with the total, on the frequency grid spectra["frequency"]."""
    output = point.ratio * loop.REFERENCE_HZ
    spectra = phase_spectra(figures, point)
    shares = {name: rms_jitter(spectrum, FREQUENCIES, output) * 1e12
              for name, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    with np.errstate(divide="ignore"):
        levels = {name: 10 * np.log10(spectrum / 2) for name, spectrum in spectra.items()}
        levels["total"] = 10 * np.log10(sum(spectra.values()) / 2)
    levels["frequency"] = FREQUENCIES
    return total, shares, levels
