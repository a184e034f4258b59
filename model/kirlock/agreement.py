"""The plant set against a transistor run of the loop from the same start."""

import math
import warnings
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import OptimizeWarning, brentq, curve_fit

from . import measure
from .plant import RATIOS, Plant

RESPONSE_CYCLES = 10
# offsets of VREG tried for the plant's mapping, about 20 % of frequency either way
OFFSET_SPAN = 0.1
TAIL_START = 0.4e-6
TAIL_POINTS = 20
# an undecided fit fails its measure rather than reading as agreement
FIT_LIMIT = 0.01
MEASURES = ("gap", "decay", "tail")


@dataclass
class Start:
    band: int
    code: int
    ratio: int
    vctrl: float
    vint: float
    frequency: float
    first_fb: float


@dataclass
class Measure:
    """One disagreement in percent, with the run's and the plant's own figures
    (largest gap and start error in s, decay rate ratio and 1, or the tails'
    time constants in s) and the fit's relative standard error, which fails
    the measure above FIT_LIMIT."""
    pct: float
    run: float
    plant: float
    spread: float = 0.0


@dataclass
class Agreement:
    mapping_offset_pct: float
    start_error: float
    plant_errors: np.ndarray
    plant_times: np.ndarray
    measures: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)

    @property
    def error_pct(self):
        """The largest measure, NaN when any measure failed."""
        if self.failures or not self.measures:
            return math.nan
        return max(item.pct for item in self.measures.values())

    def holds(self, limit_pct):
        return not self.failures and bool(self.measures) and self.error_pct <= limit_pct


def aligned_plant(params, start, pump_scale=1.0, resistor_scale=1.0, c1_scale=1.0):
    """A plant whose static mapping is offset so that the start's band runs at
    the transistors' frequency at their VCTRL, and that offset as a fraction of
    the plant's own frequency there."""
    plant = Plant(params, pump_scale=pump_scale, resistor_scale=resistor_scale,
                  c1_scale=c1_scale)
    own = plant.static_frequency(start.band, start.vctrl)

    def miss(offset):
        plant.mapping_offset = offset
        return plant.static_frequency(start.band, start.vctrl) - start.frequency

    try:
        offset = brentq(miss, -OFFSET_SPAN, OFFSET_SPAN, xtol=1e-12)
    except ValueError as exc:
        raise measure.MeasureError(
            f"the plant's band {start.band} does not reach {start.frequency / 1e6:.3f} MHz "
            f"at VCTRL {start.vctrl:.4f} V within {OFFSET_SPAN * 1e3:.0f} mV of its mapping") from exc
    plant.mapping_offset = offset
    return plant, start.frequency / own - 1


def plant_errors(plant, start, reference_edges):
    """REF-to-FB errors of a plant preset as the run started, at the run's own
    reference edges."""
    edges = np.round(np.asarray(reference_edges, dtype=float) * 1e12).astype(int)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("reference edges must be two or more rising times")
    if start.ratio not in RATIOS:
        raise measure.MeasureError(f"the divider has no ratio {start.ratio}")
    period = int(np.median(np.diff(edges)))
    begin = int(edges[0]) - period // 2
    rises = []
    try:
        plant.controls(begin, band=start.band, nsel=RATIOS.index(start.ratio), icp=start.code,
                       rx_en=1, vco_en=1, cp_en=1, mon_en=1, dac_drive=0, sar_sel=0,
                       div_rst_n=1)
        plant.preset(begin, start.vctrl, start.vint, round(start.first_fb * 1e12))
        for edge in edges.tolist():
            rises += [t for t, level in plant.advance(edge) if level]
            plant.reference_edge(edge)
        rises += [t for t, level in plant.advance(int(edges[-1]) + period // 2) if level]
    except ValueError as exc:
        raise measure.MeasureError(f"the plant cannot start as the run did: {exc}") from exc
    return measure.phase_errors(edges * 1e-12, np.array(rises) * 1e-12)


def compare(params, start, reference_edges, errors, times, pump_scale=1.0,
            resistor_scale=1.0, c1_scale=1.0, measures=MEASURES, cycles=None):
    """The plant against a run's errors (at times, its reference edges), over
    `cycles` reference cycles (every edge but the last by default). A measure
    that cannot be taken or whose fit is undecided goes into failures with its
    reason, and inputs that cannot be lined up raise MeasureError."""
    unknown = set(measures) - set(MEASURES)
    if unknown or not measures:
        raise measure.MeasureError(f"no such measures: {sorted(unknown) or 'none given'}")
    edges = np.asarray(reference_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise measure.MeasureError("reference edges must be two or more rising times")
    if cycles is None:
        cycles = edges.size - 1
    plant, offset = aligned_plant(params, start, pump_scale, resistor_scale, c1_scale)
    own_errors, own_times = plant_errors(plant, start, edges)
    run = _at_edges(times, errors, edges, cycles, "the run")
    model = _at_edges(own_times, own_errors, edges, cycles, "the plant")
    result = Agreement(mapping_offset_pct=100 * offset, start_error=float(run[0]),
                       plant_errors=own_errors, plant_times=own_times)

    judged = {"gap": lambda: gap(run, model),
              "decay": lambda: decay_ratio(run, model, RESPONSE_CYCLES),
              "tail": lambda: tail_ratio(edges[:cycles], run, model, edges[0] + TAIL_START)}
    for name in measures:
        try:
            item = judged[name]()
        except measure.MeasureError as exc:
            result.failures[name] = str(exc)
            continue
        result.measures[name] = item
        if not item.spread <= FIT_LIMIT:
            result.failures[name] = (f"{name} fit undecided: standard error "
                                     f"{100 * item.spread:.2f} % of its value, against "
                                     f"{100 * FIT_LIMIT:g} %")
    return result


def gap(run, model):
    """Largest difference between the two trajectories as a share of the run's
    start error."""
    run, model = _pair(run, model, 2)
    if run[0] == 0:
        raise measure.MeasureError("the run starts with no error, so there is no step")
    largest = float(np.max(np.abs(run - model)))
    return Measure(pct=100 * largest / abs(run[0]), run=largest, plant=abs(float(run[0])))


def decay_ratio(run, model, cycles=RESPONSE_CYCLES):
    """Ratio of the decay rates over the first `cycles` cycles, fitted as
    run[k] = a (model[k] / model[0]) ** s, so that s is the run's -ln of the
    ratio of successive errors over the plant's, cycle by cycle."""
    run, model = _pair(run, model, 3)
    if run.size < cycles:
        raise measure.MeasureError(f"{run.size} cycles, fewer than {cycles}")
    run, model = run[:cycles], model[:cycles]
    if np.any(run == 0) or np.any(np.sign(run) != np.sign(model[0])) \
            or np.any(np.sign(model) != np.sign(model[0])):
        raise measure.MeasureError("the run and the plant do not keep the start's sign "
                                   f"over {cycles} cycles")
    shape = model / model[0]
    if not np.all(shape[1:] < 1):
        raise measure.MeasureError("the plant's error does not decay")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", OptimizeWarning)
        try:
            (_, ratio), covariance = curve_fit(lambda k, a, s: a * shape ** s,
                                               np.arange(cycles), run, p0=(run[0], 1.0))
        except (RuntimeError, ValueError) as exc:
            raise measure.MeasureError(f"no decay fit: {exc}") from exc
    spread = _spread(ratio, covariance[1, 1])
    if not ratio > 0:
        raise measure.MeasureError(f"the run does not decay (rate ratio {ratio:.3f})")
    return Measure(pct=100 * (max(ratio, 1 / ratio) - 1), run=float(ratio), plant=1.0,
                   spread=spread)


def tail_ratio(times, run, model, begin):
    """Ratio of the slow tails' time constants, each fitted from `begin` to the
    end as an offset plus one exponential."""
    times = np.asarray(times, dtype=float)
    run, model = _pair(run, model, 2)
    if times.shape != run.shape:
        raise measure.MeasureError("tail times and errors differ in length")
    late = times >= begin
    if np.count_nonzero(late) < TAIL_POINTS:
        raise measure.MeasureError(f"{np.count_nonzero(late)} cycles after "
                                   f"{begin * 1e9:.0f} ns, fewer than {TAIL_POINTS}")
    run_tau, run_spread, run_size = tail_constant(times[late], run[late], "the run")
    plant_tau, plant_spread, plant_size = tail_constant(times[late], model[late], "the plant")
    if np.sign(run_size) != np.sign(plant_size):
        raise measure.MeasureError(f"the tails differ in sign (run {run_size * 1e12:.2f} ps, "
                                   f"plant {plant_size * 1e12:.2f} ps at {begin * 1e9:.0f} ns)")
    return Measure(pct=100 * (max(run_tau, plant_tau) / min(run_tau, plant_tau) - 1),
                   run=run_tau, plant=plant_tau, spread=max(run_spread, plant_spread))


def tail_constant(times, errors, what="the tail"):
    """Time constant (s) of errors = c + a exp(-(t - t0) / tau), its relative
    standard error and the tail's size a."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < TAIL_POINTS or times.shape != errors.shape:
        raise measure.MeasureError(f"{what}: too few tail points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise measure.MeasureError(f"{what}: a tail point is not finite")
    span = times[-1] - times[0]
    t = (times - times[0]) / span
    scale = float(np.max(np.abs(errors)))
    if not span > 0 or scale == 0:
        raise measure.MeasureError(f"{what}: no tail to fit")
    y = errors / scale
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", OptimizeWarning)
        warnings.simplefilter("ignore", RuntimeWarning)
        try:
            (_, size, tau), covariance = curve_fit(
                lambda x, c, a, tau: c + a * np.exp(-x / tau), t, y,
                p0=(y[-1], y[0] - y[-1], 0.25), bounds=([-np.inf, -np.inf, 1e-3], np.inf),
                maxfev=20000)
        except (RuntimeError, ValueError) as exc:
            raise measure.MeasureError(f"{what}: no tail fit: {exc}") from exc
    return float(tau * span), _spread(tau, covariance[2, 2]), float(size * scale)


def _spread(value, variance):
    if not (value and np.isfinite(variance) and variance >= 0):
        return math.inf
    return math.sqrt(variance) / abs(value)


def _pair(run, model, least):
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if run.ndim != 1 or run.shape != model.shape:
        raise measure.MeasureError("the run and the plant differ in length")
    if run.size < least:
        raise measure.MeasureError(f"{run.size} cycles, fewer than {least}")
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("an error is not finite")
    return run, model


def _at_edges(times, errors, edges, cycles, what):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise measure.MeasureError(f"{what}: errors and their times differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise measure.MeasureError(f"{what}: an error or its time is not finite")
    if edges.size < cycles:
        raise measure.MeasureError(f"{edges.size} reference edges, fewer than {cycles}")
    quarter = 0.25 * float(np.median(np.diff(edges)))
    picked = []
    for cycle in range(cycles):
        hits = np.nonzero(np.abs(times - edges[cycle]) < quarter)[0]
        if hits.size != 1:
            raise measure.MeasureError(f"{what} has {hits.size} errors at reference cycle {cycle}")
        picked.append(errors[hits[0]])
    return np.array(picked)
