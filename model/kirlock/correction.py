"""Judgement of the short all-transistor run that starts in lock with a phase offset."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import lock, measure
from .figures import FigureError, need
from .plant_params import BENCH_BIAS_UA, PUMP_CODES

SIZE_FLOOR = 30e-12
SIZE_TOLERANCE = 0.25
RELAXATION_LIMIT = 0.01


@dataclass
class Correction:
    cycles: int
    counts: np.ndarray
    errors: np.ndarray
    charges: np.ndarray
    expected: np.ndarray
    count_ok: bool
    sign_ok: bool
    size_ok: bool

    @property
    def passed(self):
        return self.count_ok and self.sign_ok and self.size_ok

    @property
    def size_errors(self):
        """Each cycle's charge against Icp times its error less the static
        offset, as a fraction, NaN where the error is within SIZE_FLOOR."""
        judged = np.abs(self.errors) > SIZE_FLOOR
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(judged, self.charges / self.expected - 1, np.nan)


def charge_steps(time, vctrl, vint, marks, c1, c2):
    """Net charge into the loop filter between successive marks, from the
    voltages on its integrating and ripple capacitors."""
    time = np.asarray(time, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise measure.MeasureError("fewer than two marks")
    if marks[0] < time[0] or marks[-1] > time[-1]:
        raise measure.MeasureError("a mark lies outside the waveform")
    held = c1 * np.interp(marks, time, vint) + c2 * np.interp(marks, time, vctrl)
    return np.diff(held)


def vctrl_capacitance(time, vctrl, vint, ref_edges, r, c1, guard=1.5e-9):
    """Capacitance at VCTRL, C2 with every gate and wire on the node, from the
    time constant r c1 c / (c1 + c) with which VCTRL relaxes toward VINT
    between the pump's pulses. One time constant and one standing difference
    are fitted to every quiet stretch from `guard` after a reference edge to
    `guard` before the next."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    vint = np.asarray(vint, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if not time.shape == vctrl.shape == vint.shape or ref.size < 2:
        raise measure.MeasureError("no quiet stretch to fit VCTRL's relaxation on")
    apart = vctrl - vint
    stretches = []
    for begin, end in zip(ref[:-1] + guard, ref[1:] - guard):
        inside = (time > begin) & (time < end)
        if np.count_nonzero(inside) >= 10:
            stretches.append((time[inside] - time[inside][0], apart[inside]))
    scale = max((float(np.max(np.abs(y))) for _, y in stretches), default=0.0)
    if len(stretches) < 2 or not scale > 0:
        raise measure.MeasureError("VCTRL does not move against VINT, so no relaxation to fit")
    # time constant of a 1 pF node, the fit's unit
    unit = r * c1 * 1e-12 / (c1 + 1e-12)

    def misses(p):
        tau, standing = p[0] * unit, p[1]
        return np.concatenate([y / scale - standing - size * np.exp(-x / tau)
                               for size, (x, y) in zip(p[2:], stretches)])

    start = [1.0, 0.0] + [y[0] / scale for _, y in stretches]
    fit = least_squares(misses, start, bounds=([1e-3, -np.inf] + [-np.inf] * len(stretches),
                                               np.inf))
    spread = math.inf
    dof = fit.fun.size - len(start)
    if fit.success and dof > 0:
        try:
            covariance = np.linalg.inv(fit.jac.T @ fit.jac) * np.sum(fit.fun ** 2) / dof
            spread = math.sqrt(covariance[0, 0]) / fit.x[0]
        except np.linalg.LinAlgError:
            pass
    if not spread <= RELAXATION_LIMIT:
        raise measure.MeasureError(f"VCTRL's relaxation undecided: standard error "
                                   f"{100 * spread:.2f} % of its time constant")
    tau = fit.x[0] * unit
    if not tau < r * c1:
        raise measure.MeasureError(f"VCTRL relaxes in {tau * 1e9:.1f} ns, beyond R C1")
    return tau * c1 / (r * c1 - tau)


def judge(ref_edges, fb_edges, out_edges, ratio, cycles, time, vctrl, vint, c1, c2,
          currents, static_offset, lead=1e-9):
    """Every one of `cycles` reference cycles must hold exactly `ratio` output
    edges, and the pump charge that follows each reference edge must have the
    sign that reduces the REF-to-FB error measured at that edge (FB late, so
    charge up). Wherever that error exceeds SIZE_FLOOR the charge must lie
    within SIZE_TOLERANCE of the pump's up or down current (currents) times
    the error less the loop's static offset. The charge of a cycle is taken
    between points `lead` ahead of its own reference edge and of the next one."""
    up, down = (float(value) for value in currents)
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"pump currents must be positive, not {up:g} and {down:g} A")
    if not np.isfinite(static_offset):
        raise measure.MeasureError("no static offset to take from the errors")
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < cycles + 1:
        raise measure.MeasureError(f"{ref.size} reference edges, fewer than {cycles + 1}")
    ref = ref[: cycles + 1]
    errors, nearest = measure.phase_errors(ref, fb_edges)
    if nearest.size < cycles or not np.array_equal(nearest[:cycles], ref[:cycles]):
        raise measure.MeasureError("a reference edge has no feedback edge beside it")
    errors = errors[:cycles]
    counts = lock.cycle_counts(ref, out_edges, ratio)
    if counts is None:
        raise measure.MeasureError("no output edge")
    charges = charge_steps(time, vctrl, vint, ref - lead, c1, c2)
    net = errors - static_offset
    expected = np.where(net > 0, up, down) * net
    judged = np.abs(errors) > SIZE_FLOOR
    size_ok = bool(np.any(judged) and np.all(np.sign(expected[judged]) == np.sign(errors[judged]))
                   and np.all(np.abs(charges[judged] - expected[judged])
                              <= SIZE_TOLERANCE * np.abs(expected[judged])))
    return Correction(
        cycles=cycles,
        counts=counts,
        errors=errors,
        charges=charges,
        expected=expected,
        count_ok=bool(np.all(counts == ratio)),
        sign_ok=bool(np.all(np.sign(charges) == np.sign(errors)) and np.all(errors != 0)),
        size_ok=size_ok,
    )


def pump_currents(figures, code):
    """Up and down currents (A) at a pump code, from lines through the chargepump
    deck's currents at codes 7, 11 and 31 scaled by the bias cell's IBCP."""
    if not 1 <= code <= 31:
        raise FigureError(f"pump code {code} is not a code of the pump")
    scale = need(figures, "bias_ibcp_ua") / BENCH_BIAS_UA
    currents = []
    for way in ("iup", "idn"):
        points = [need(figures, f"chargepump_{way}_{c}_1050_ua") for c in PUMP_CODES]
        slope, offset = np.polyfit(PUMP_CODES, points, 1)
        current = (slope * code + offset) * scale * 1e-6
        if not (np.isfinite(current) and current > 0):
            raise FigureError(f"the pump's {way} current at code {code} is not positive")
        currents.append(float(current))
    return tuple(currents)
