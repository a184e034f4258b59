"""Lock judgement of a closed-loop run from its REF, FB and output edges."""

from dataclasses import dataclass

import numpy as np

from . import measure

TOLERANCE = 5e-12
HOLD = 20


@dataclass
class Lock:
    locked: bool
    cycles: int
    initial_error_ps: float
    final_error_ps: float
    settle_ns: float
    hold_cycles: int
    count_ok: bool
    errors: np.ndarray
    times: np.ndarray


def judge(ref_edges, fb_edges, ratio, out_edges=None, tolerance=TOLERANCE, hold=HOLD):
    """Settling of the REF-to-FB phase error within tolerance, held for `hold`
    reference cycles, with exactly `ratio` output cycles in every held cycle."""
    errors, times = measure.phase_errors(ref_edges, fb_edges)
    start, final = measure.settling(errors, tolerance, hold)
    held = 0 if start is None else errors.size - start
    count_ok = True
    if start is not None and out_edges is not None:
        marks = times[start:]
        counts = measure.cycles_between(out_edges, marks)
        count_ok = bool(counts.size >= hold - 1 and np.all(counts == ratio))
    return Lock(
        locked=bool(start is not None and held >= hold and count_ok),
        cycles=int(errors.size),
        initial_error_ps=float(errors[0] * 1e12),
        final_error_ps=float(final * 1e12),
        settle_ns=float("nan") if start is None else float(times[start] * 1e9),
        hold_cycles=int(held),
        count_ok=count_ok,
        errors=errors,
        times=times,
    )
