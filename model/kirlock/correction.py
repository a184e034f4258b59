"""Judgement of the short all-transistor run that starts in lock with a phase offset."""

from dataclasses import dataclass

import numpy as np

from . import lock, measure


@dataclass
class Correction:
    cycles: int
    counts: np.ndarray
    errors: np.ndarray
    charges: np.ndarray
    count_ok: bool
    sign_ok: bool

    @property
    def passed(self):
        return self.count_ok and self.sign_ok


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


def judge(ref_edges, fb_edges, out_edges, ratio, cycles, time, vctrl, vint, c1, c2,
          lead=1e-9):
    """Every one of `cycles` reference cycles must hold exactly `ratio` output
    edges, and the pump charge that follows each reference edge must have the
    sign that reduces the REF-to-FB error measured at that edge (FB late, so
    charge up). The charge of a cycle is taken between points `lead` ahead of
    its own reference edge and of the next one."""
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
    return Correction(
        cycles=cycles,
        counts=counts,
        errors=errors,
        charges=charges,
        count_ok=bool(np.all(counts == ratio)),
        sign_ok=bool(np.all(np.sign(charges) == np.sign(errors)) and np.all(errors != 0)),
    )
