"""The fitted Verilog-A model (model/rqm.va) against the transistors: the figures of the model
bench (scripts/model_bench.py) that compare two runs or read the model alone.

- agreement: worst |model - transistors| over the 21 x 21 DC grid, point by point, %FS;
- delay_ns: the group of a run's output behind its drive at one frequency, from its phase;
- least_slope: the least dV/dI of a pin over a DC sweep (a pin law that turns over or steps
  shows here as a slope at or below zero).

Every function checks its input and raises MeasureError; none gives a zero in place of a figure.
"""

import numpy as np

from measure import MeasureError
from measure import fit


def _keyed(grid):
    ix, iy, it = (np.asarray(a, dtype=float) for a in grid[:3])
    fit.check_grid(ix, iy, it)
    keys = list(zip(np.round(ix / fit.QUANTUM).astype(np.int64).tolist(),
                    np.round(iy / fit.QUANTUM).astype(np.int64).tolist()))
    return dict(zip(keys, it.tolist()))


def agreement(tr, va):
    """(worst |va - tr| in %FS of 5 uA, its Ix and Iy in uA, the points as
    [(ix_ua, iy_ua, tr_A, va_A)]): tr and va are (ix, iy, iterm, ...) of the 21 x 21 grid."""
    a, b = _keyed(tr), _keyed(va)
    if set(a) != set(b):
        raise MeasureError("the model's grid and the transistors' grid differ in points")
    keys = sorted(a)
    diff = np.array([b[k] - a[k] for k in keys])
    w = int(np.argmax(np.abs(diff)))
    points = [(k[0] * fit.QUANTUM * 1e6, k[1] * fit.QUANTUM * 1e6, a[k], b[k]) for k in keys]
    return (float(abs(diff[w]) / fit.FULL_SCALE * 100), points[w][0], points[w][1], points)


def delay_ns(f, h, f_at=1e6):
    """The delay (ns) of response h (complex, per unit of drive) at f_at (Hz): minus its
    phase, unwrapped from the lowest frequency and taken against the sign of its lowest-
    frequency value, over 2 pi f_at; the phase is interpolated in log f. f_at must lie
    within the run and h must not vanish."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if f.ndim != 1 or h.shape != f.shape or len(f) < 2:
        raise MeasureError("a delay needs a run of at least two frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(np.diff(f) <= 0) \
            or f[0] <= 0:
        raise MeasureError("a delay needs finite, rising, positive frequencies and a finite h")
    if not f[0] <= f_at <= f[-1]:
        raise MeasureError(f"{f_at:g} Hz outside the run's {f[0]:g}..{f[-1]:g} Hz")
    if np.any(np.abs(h) == 0) or h[0].real == 0:
        raise MeasureError("the response vanishes")
    ph = np.unwrap(np.angle(h * np.sign(h[0].real)))
    phase = np.interp(np.log(f_at), np.log(f), ph)
    return float(-phase / (2 * np.pi * f_at) * 1e9)


def least_slope(i_pin, v_pin, other):
    """The least dV/dI (Ohm) of a pin over a DC sweep: the points are grouped by the other
    input's value (`other`), each group sorted by the pin's current, and the slope taken
    between neighbours; (least slope, the pin current there in A). Each group needs at least
    two distinct currents."""
    i_pin, v_pin, other = (np.asarray(a, dtype=float) for a in (i_pin, v_pin, other))
    if i_pin.ndim != 1 or v_pin.shape != i_pin.shape or other.shape != i_pin.shape:
        raise MeasureError("a pin sweep's columns differ in length")
    if not all(np.all(np.isfinite(a)) for a in (i_pin, v_pin, other)):
        raise MeasureError("non-finite value in a pin sweep")
    best, at = np.inf, np.nan
    groups = np.unique(np.round(other / fit.QUANTUM))
    for g in groups:
        m = np.round(other / fit.QUANTUM) == g
        order = np.argsort(i_pin[m])
        i, v = i_pin[m][order], v_pin[m][order]
        di = np.diff(i)
        if len(i) < 2 or np.any(di <= 0):
            raise MeasureError("a pin sweep group needs two or more distinct currents")
        s = np.diff(v) / di
        k = int(np.argmin(s))
        if s[k] < best:
            best, at = float(s[k]), float((i[k] + i[k + 1]) / 2)
    return best, at
