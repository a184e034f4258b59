"""Lock judgement of a closed-loop run from its REF, FB and output edges."""

from dataclasses import dataclass

import numpy as np

from . import measure

TOLERANCE = 5e-12
HOLD = 20
FIT_CYCLES = 60
OFFSET_LIMIT = 10e-12
TAIL_LIMIT = 2e-12


@dataclass
class Lock:
    locked: bool
    cycles: int
    initial_error_ps: float
    final_error_ps: float
    settle_ns: float
    hold_cycles: int
    count_ok: bool
    static_offset_ps: float
    tail_ps: float
    tail_ns: float
    reason: str
    errors: np.ndarray
    times: np.ndarray


def judge(ref_edges, fb_edges, ratio, out_edges=None, tolerance=TOLERANCE, hold=HOLD):
    """Settling of the REF-to-FB phase error within tolerance, held for `hold`
    reference cycles, with exactly `ratio` output cycles in every held cycle.
    An exponential fitted to the last FIT_CYCLES cycles must put the static
    phase offset within OFFSET_LIMIT and leave less than TAIL_LIMIT still to
    come. `reason` says why a run is not locked."""
    errors, times = measure.phase_errors(ref_edges, fb_edges)
    start, final = measure.settling(errors, tolerance, hold)
    held = 0 if start is None else errors.size - start
    count_ok = True
    if start is not None and out_edges is not None:
        count_ok = _counts_ok(times[start:], out_edges, ratio, hold)
    tail = measure.exponential_tail(times, errors, FIT_CYCLES)

    reasons = []
    if start is None or held < hold:
        reasons.append(f"the error did not stay within {tolerance * 1e12:g} ps of its mean "
                       f"for {hold} cycles")
    if not count_ok:
        reasons.append(f"a held cycle has other than {ratio} output cycles")
    if tail.undecided:
        reasons.append(tail.undecided)
    else:
        if not abs(tail.offset) <= OFFSET_LIMIT:
            reasons.append(f"static phase offset {tail.offset * 1e12:.1f} ps, beyond "
                           f"{OFFSET_LIMIT * 1e12:g} ps")
        if not abs(tail.tail) < TAIL_LIMIT:
            reasons.append(f"{tail.tail * 1e12:.1f} ps still to come with a time constant of "
                           f"{tail.tau * 1e9:.0f} ns, against {TAIL_LIMIT * 1e12:g} ps")
    return Lock(
        locked=not reasons,
        cycles=int(errors.size),
        initial_error_ps=float(errors[0] * 1e12),
        final_error_ps=float(final * 1e12),
        settle_ns=float("nan") if start is None else float(times[start] * 1e9),
        hold_cycles=int(held),
        count_ok=count_ok,
        static_offset_ps=tail.offset * 1e12,
        tail_ps=tail.tail * 1e12,
        tail_ns=tail.tau * 1e9,
        reason="; ".join(reasons),
        errors=errors,
        times=times,
    )


def _counts_ok(marks, out_edges, ratio, hold):
    counts = cycle_counts(marks, out_edges, ratio)
    return bool(counts is not None and counts.size >= hold - 1 and np.all(counts == ratio))


def cycle_counts(marks, out_edges, ratio):
    """Output edges in each reference cycle, or None with no output edge at all."""
    out = np.asarray(out_edges, dtype=float)
    if out.size == 0:
        return None

    # an output edge close to a reference edge can fall on either side of it from
    # cycle to cycle, so count between points midway between output edges instead
    marks = np.asarray(marks, dtype=float)
    step = float(np.median(np.diff(marks))) / ratio
    nearest = out[np.argmin(np.abs(out - marks[0]))]
    shift = (nearest - marks[0] + 0.5 * step) % step - step
    return measure.cycles_between(out, marks + shift)


def detector_lock(ref_edges, fb_edges, window, start, warmup=4, run=32):
    """The reference edge at which kirlock_ctrl's lock detector would assert lock
    after `start`: past `warmup` edges, the last of `run` consecutive reference
    edges that each have one FB edge within `window` of them. None if no such run."""
    ref = np.asarray(ref_edges, dtype=float)
    ref = ref[ref >= start][warmup:]
    if ref.size < run:
        return None
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    count = 0
    for edge in ref:
        near = np.count_nonzero(np.abs(fb - edge) <= window)
        count = count + 1 if near == 1 else 0
        if count == run:
            return float(edge)
    return None
