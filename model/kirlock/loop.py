"""Linear loop at a lock point: open-loop gain with C2, the regulator's resonant
pair and the sampling delay, the jitter transfer, and the reference spur from pump mismatch."""

from dataclasses import dataclass

import numpy as np

from .plant import resonance

REFERENCE_HZ = 100e6
FREQUENCIES = np.logspace(3, 9.5, 2601)


@dataclass
class LockPoint:
    ratio: int
    kvco: float          # Hz/V at VCTRL, regulator settled
    icp: float           # A
    r: float             # ohm
    c1: float            # F
    c2: float            # F
    regulator: float     # Hz, natural frequency of the regulator
    zeta: float          # damping of the regulator
    delay: float         # s, sampling delay of the phase detector


def lock_point(plant, params, ratio, band, vctrl, icp_code, step=1e-3):
    """The linear loop where calibration left it: the ring's gain is the slope of
    the band's static curve at the lock VCTRL."""
    kvco = (plant.static_frequency(band, vctrl + step)
            - plant.static_frequency(band, vctrl - step)) / (2 * step)
    natural, zeta = resonance(params["regulator_bandwidth_mhz"] * 1e6,
                              params["regulator_peaking_db"])
    return LockPoint(ratio=ratio, kvco=kvco, icp=plant.pump_current(icp_code),
                     r=params["filter_r_kohm"] * 1e3, c1=params["filter_c1_pf"] * 1e-12,
                     c2=params["filter_c2_pf"] * 1e-12, regulator=natural, zeta=zeta,
                     delay=0.5 / REFERENCE_HZ)


def filter_impedance(point, s):
    c = point.c1 + point.c2
    return (1 + s * point.r * point.c1) / (s * c * (1 + s * point.r * point.c1 * point.c2 / c))


def regulator(point, s):
    omega = 2 * np.pi * point.regulator
    return omega ** 2 / (s * s + 2 * point.zeta * omega * s + omega ** 2)


def open_loop(point, f):
    """Loop gain from the divided phase back to itself, in radians."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (point.icp * point.kvco * filter_impedance(point, s) * regulator(point, s)
            * np.exp(-s * point.delay) / (s * point.ratio))


def jitter_transfer(point, f):
    """Reference phase to output phase, normalised to N."""
    gain = open_loop(point, f)
    return gain / (1 + gain)


def error_transfer(point, f):
    """Free-running ring phase to output phase."""
    return 1 / (1 + open_loop(point, f))


def vctrl_current_transfer(point, f):
    """Output phase in radians for one ampere of noise current into VCTRL."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    vco = 2 * np.pi * point.kvco * regulator(point, s) / s
    return filter_impedance(point, s) * vco * error_transfer(point, f)


def bandwidth_and_peaking(point, f=FREQUENCIES):
    """-3 dB frequency of the jitter transfer above its peak, and the peak in dB."""
    magnitude = np.abs(jitter_transfer(point, f))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / np.sqrt(2))[0]
    if not below.size:
        raise ValueError("the jitter transfer never falls 3 dB inside the frequency grid")
    k = peak + int(below[0])
    # log-linear interpolation between the grid points around the crossing
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    y0, y1 = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    crossing = x0 + (-10 * np.log10(2) - y0) * (x1 - x0) / (y1 - y0)
    return 10 ** crossing, 20 * np.log10(magnitude[peak])


def phase_margin(point, f=FREQUENCIES):
    gain = open_loop(point, f)
    k = int(np.nonzero(np.abs(gain) < 1)[0][0])
    # phase followed up from the type-II loop's -180 deg at the grid's low end, so a
    # loop past -180 deg at the crossing reads a negative margin
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round((phase[0] + 180) / 360)
    return 180 + phase[k]


def spur_dbc(point, i_up, i_down, reset, leak):
    """Reference spur at the output from the pump's up and down currents, the
    PFD's reset pulse and a leakage sink, in the locked state where the charge of
    each cycle balances."""
    period = 1 / REFERENCE_HZ
    if i_up <= 0 or i_down <= 0 or reset <= 0:
        raise ValueError("pump currents and reset pulse must be positive")

    # static offset that balances the charge, and the current pulses of one cycle
    lead = (i_down * reset + leak * period) / i_up - reset
    if lead >= 0:
        pulses = [(0.0, lead + reset, i_up), (lead, lead + reset, -i_down)]
    else:
        lag = (i_up * reset - leak * period) / i_down - reset
        if lag < 0:
            raise ValueError("no balancing offset for these currents")
        pulses = [(0.0, lag + reset, -i_down), (lag, lag + reset, i_up)]

    # fundamental of the pulses and the sink
    omega = 2 * np.pi * REFERENCE_HZ
    coefficient = sum(current * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop))
                      / (1j * omega) for start, stop, current in pulses) / period
    ripple = 2 * abs(coefficient) * abs(filter_impedance(point, 1j * omega)
                                        * regulator(point, 1j * omega)
                                        * error_transfer(point, REFERENCE_HZ))
    deviation = point.kvco * ripple
    return 20 * np.log10(deviation / REFERENCE_HZ / 2)
