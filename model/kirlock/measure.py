"""Edge, period, time-interval-error and spur measurements on simulated waveforms."""

import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

# a ramp smaller than this over a tail fit's window reads as flat, even with no noise
RAMP_FLOOR_PS = 0.1


class MeasureError(ValueError):
    pass


def _ordered(values, what="edges"):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{what} must be a flat list of times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} hold a non-finite time")
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{what} are out of order")
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsed line ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length arrays of two or more samples")
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = _ordered(edges)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = _ordered(edges)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tie(edges, period=None):
    """Time-interval error of each edge against an ideal clock.

    With no period given, the ideal clock is the least-squares fit of the
    edges themselves, so a constant frequency offset is not counted.
    """
    edges = _ordered(edges)
    if edges.size < 3:
        raise MeasureError("fewer than three edges")
    k = np.arange(edges.size)
    if period is None:
        slope, offset = np.polyfit(k, edges, 1)
    else:
        slope = period
        offset = np.mean(edges - k * period)
    return edges - (offset + k * slope)


def phase_errors(ref_edges, fb_edges):
    """FB edge time minus the nearest REF edge time, one value per FB edge
    that lies within the span of the reference edges.

    A positive value means FB lags REF.
    """
    ref = _ordered(ref_edges, "reference edges")
    fb = _ordered(fb_edges, "feedback edges")
    if ref.size < 2:
        raise MeasureError("too few reference edges")
    half = 0.5 * float(np.median(np.diff(ref)))
    fb = fb[(fb >= ref[0] - half) & (fb < ref[-1] + half)]
    if fb.size < 1:
        raise MeasureError("no feedback edge beside the reference edges")
    index = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    before, after = ref[index - 1], ref[index]
    nearest = np.where(fb - before <= after - fb, before, after)
    return fb - nearest, nearest


def cycles_between(edges, marks):
    """Count of edges in each interval [marks[i], marks[i+1])."""
    edges = _ordered(edges)
    marks = _ordered(marks, "marks")
    if marks.size < 2:
        raise MeasureError("fewer than two marks")
    counts = np.searchsorted(edges, marks[1:]) - np.searchsorted(edges, marks[:-1])
    return counts


def settling(errors, tolerance, hold):
    """Index of the first cycle after which every error stays within tolerance
    of the final value, with the final value the mean of the last `hold` cycles.

    Returns (index, final) or (None, final) when it never settles for `hold` cycles.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < hold or hold < 1:
        raise MeasureError(f"{errors.size} cycles, fewer than the {hold} to hold")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error holds a non-finite value")
    final = float(np.mean(errors[-hold:]))
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - start < hold:
        return None, final
    return start, final


@dataclass
class Tail:
    offset: float
    tail: float
    tau: float
    undecided: str = ""


def exponential_tail(times, errors, cycles):
    """Static offset, remaining tail and time constant of the last `cycles`
    errors, fitted as e(t) = offset + tail exp(-(t - t_last) / tau).

    tau may lie between one cycle and twice the window's span. A fit held at
    that longest tau sees a ramp with no bend, whose tail it cannot tell, so
    it is undecided unless the ramp stays within the noise. The reason is in
    `undecided`, which is empty when the fit decides.
    """
    times = _ordered(times, "cycle times")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise MeasureError("errors and cycle times differ in length")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error holds a non-finite value")
    if errors.size < cycles:
        return Tail(math.nan, math.nan, math.nan,
                    f"{errors.size} cycles, fewer than the {cycles} that the tail fit takes")

    x = (times[-cycles:] - times[-cycles]) * 1e9
    y = errors[-cycles:] * 1e12
    span = float(x[-1])
    period = float(np.median(np.diff(x)))
    longest = 2 * span
    if not 0 < period < span:
        raise MeasureError("cycle times do not advance")

    # several starting time constants, as one exponential fit can stop in a local minimum
    settled = float(np.mean(y[-5:]))
    best = None
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", OptimizeWarning)
        for share in (0.1, 0.3, 1.0, 1.5):
            guess = min(max(share * span, 1.01 * period), 0.99 * longest)
            try:
                fitted, _ = curve_fit(_from_first, x, y, p0=(settled, y[0] - settled, guess),
                                      bounds=([-np.inf, -np.inf, period], [np.inf, np.inf, longest]))
            except (RuntimeError, ValueError):
                continue
            residual = float(np.sum((_from_first(x, *fitted) - y) ** 2))
            if best is None or residual < best[0]:
                best = residual, fitted
    if best is None:
        return Tail(math.nan, math.nan, math.nan, "the tail fit did not converge")

    residual, (offset, first, tau) = best
    tail = first * math.exp(-span / tau)
    result = Tail(offset * 1e-12, tail * 1e-12, tau * 1e-9)
    noise = math.sqrt(residual / cycles)
    ramp = abs(first - tail)
    if tau >= 0.99 * longest and ramp > max(2 * noise, RAMP_FLOOR_PS):
        result.undecided = (f"the error still moves {ramp:.1f} ps over the last {cycles} cycles "
                            f"with no bend, a time constant beyond the {longest:.0f} ns "
                            "that they can show")
    return result


def _from_first(x, offset, first, tau):
    # amplitude at the window's first cycle, since at its last a fast decay's would
    # be too small for the fit to scale
    return offset + first * np.exp(-x / tau)


def decay(errors):
    """Fall of an error per reference cycle, 1 - r of the least-squares fit
    e[k] = e0 r^k."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise MeasureError("a decay needs three or more cycles")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error holds a non-finite value")
    if errors[0] == 0:
        raise MeasureError("the first error is zero, so there is no step to decay")
    k = np.arange(errors.size)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", OptimizeWarning)
        try:
            (_, ratio), _ = curve_fit(_geometric, k, errors / errors[0], p0=(1.0, 0.8),
                                      bounds=([-np.inf, 0.0], [np.inf, 2.0]))
        except (RuntimeError, ValueError) as exc:
            raise MeasureError(f"no geometric fit to the errors: {exc}") from exc
    return 1.0 - float(ratio)


def _geometric(k, first, ratio):
    return first * ratio ** k


def spur_dbc(edges, ratio):
    """Reference spur from the periodic part of the time-interval error.

    edges are output edges over whole reference cycles in lock, ratio the
    number of output cycles per reference cycle. The TIE pattern is averaged
    over reference cycles, its first harmonic A (seconds) becomes a phase
    deviation beta = 2 pi A / T, and a small sinusoidal phase modulation puts
    each sideband at beta / 2 of the carrier.
    """
    edges = _ordered(edges)
    if ratio < 2 or edges.size < 2 * ratio + 1:
        raise MeasureError("fewer than two reference cycles of edges")
    cycles = (edges.size - 1) // ratio
    edges = edges[: cycles * ratio + 1]
    error = tie(edges)[:-1].reshape(cycles, ratio)
    pattern = error.mean(axis=0)
    k = np.arange(ratio)
    first = 2.0 / ratio * np.sum(pattern * np.exp(-2j * np.pi * k / ratio))
    period = float(np.mean(np.diff(edges)))
    beta = 2 * np.pi * abs(first) / period
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def band_figures(curves):
    """Range and overlap rows from band curves.

    curves maps band b (0 fastest) to (f at VWL, f at mid-window, f at VWH).
    Returns ring_low (band 7 at VWL), ring_high (band 0 at VWH) and the least
    overlap of adjacent bands as a share of the narrower band's span.
    """
    bands = sorted(curves)
    if bands != list(range(8)):
        raise MeasureError(f"bands {bands}, not 0 to 7")
    spans = {}
    for band in bands:
        low, mid, high = curves[band]
        if not (low < mid < high):
            raise MeasureError(f"band {band} does not rise over the window: {curves[band]}")
        spans[band] = (low, high)
    overlaps = []
    for band in bands[:-1]:
        fast_low, fast_high = spans[band]
        slow_low, slow_high = spans[band + 1]
        common = min(fast_high, slow_high) - max(fast_low, slow_low)
        narrower = min(fast_high - fast_low, slow_high - slow_low)
        overlaps.append(100.0 * common / narrower)
    return {
        "ring_low_mhz": curves[7][0],
        "ring_high_mhz": curves[0][2],
        "band_overlap_pct": min(overlaps),
    }


def lock_point(curves, target, window=(0.85, 1.05, 1.25)):
    """Band and control voltage for a target frequency.

    The band whose mid-window frequency lies nearest the target is chosen,
    and the control voltage is found on the quadratic through its three points.
    """
    candidates = [b for b in curves if curves[b][0] <= target <= curves[b][2]]
    if not candidates:
        raise MeasureError(f"no band reaches {target}")
    band = min(candidates, key=lambda b: abs(curves[b][1] - target))
    coeff = np.polyfit(window, curves[band], 2)
    coeff[-1] -= target
    roots = [r.real for r in np.roots(coeff) if abs(r.imag) < 1e-12
             and window[0] - 1e-9 <= r.real <= window[2] + 1e-9]
    if not roots:
        raise MeasureError(f"band {band} has no control voltage for {target}")
    return band, float(min(roots, key=lambda r: abs(r - window[1])))


def rate(t, v):
    """Least-squares slope of a sampled waveform, from three samples or more."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 3:
        raise MeasureError("a rate needs three or more samples")
    _ordered(t, "sample times")
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    return float(np.polyfit(t, v, 1)[0])


def average(t, v):
    """Time average of a sampled waveform (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or t[-1] <= t[0]:
        raise MeasureError("need two or more samples over a span of time")
    _ordered(t, "sample times")
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def added_tie(clean, rippled, start, stop, ripple_period):
    """Peak-to-peak error of disturbed edges against the clean run's edges over
    [start, stop).

    A mean frequency shift makes the error grow as a straight line, which is
    removed. The line is fitted together with the ripple's first two
    harmonics, so that the ripple itself does not tilt it.
    """
    clean = _ordered(clean, "clean edges")
    rippled = _ordered(rippled, "disturbed edges")
    clean = clean[(clean >= start) & (clean < stop)]
    if clean.size < 10 or rippled.size < 10:
        raise MeasureError("too few edges in the window")
    first = int(np.argmin(np.abs(rippled - clean[0])))
    rippled = rippled[first:]
    if rippled.size < clean.size - 1:
        raise MeasureError("disturbed run has fewer edges than the clean one")
    count = min(clean.size, rippled.size)
    clean, rippled = clean[:count], rippled[:count]
    difference = rippled - clean
    if np.max(np.abs(difference)) > 0.25 * float(np.median(np.diff(clean))):
        raise MeasureError("disturbed and clean edges do not pair up")
    t = clean - clean[0]
    omega = 2 * np.pi / ripple_period
    basis = [np.ones_like(t), t]
    for harmonic in (1, 2):
        basis += [np.sin(harmonic * omega * t), np.cos(harmonic * omega * t)]
    coeff, *_ = np.linalg.lstsq(np.column_stack(basis), difference, rcond=None)
    return float(np.ptp(difference - coeff[0] - coeff[1] * t))
