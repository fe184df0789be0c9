"""Post-processing of the benches' ngspice output into datasheet figures.

Every bench writes its vectors with `set wr_singlescale`, `set wr_vecnames` and
`wrdata FILE v1 v2 ...`: a header line of vector names, then one row per point,
the scale (time or sweep index) first. With `set appendwrite` each further write
repeats the header; each header starts a new block.

A figure that cannot be computed is an error (MeasureError), never a zero or a pass.
"""

import math
import sys

import numpy as np


class MeasureError(Exception):
    """The data cannot give the figure: missing, garbled or out of range."""


# ---- reading ngspice wrdata files ------------------------------------------------------

def read_blocks(path):
    """Read a wrdata file into a list of blocks, each a dict {column name: array}.

    Names are lower-cased. A line equal to the header starts a new block. Blank lines
    are skipped. A short, long or non-numeric row, a non-finite value or a block
    without rows is an error.
    """
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e.strerror}") from None
    lines = [(n, s.split()) for n, s in enumerate(lines, 1) if s.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [s.lower() for s in lines[0][1]]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated vector name in header {header}")
    blocks, rows = [], []
    for n, words in lines[1:]:
        if [w.lower() for w in words] == header:
            blocks.append(_block(path, header, rows))
            rows = []
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{n}: {len(words)} fields, header has {len(header)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{path}:{n}: non-finite value in {' '.join(words)!r}")
        rows.append(row)
    blocks.append(_block(path, header, rows))
    return blocks


def _block(path, header, rows):
    if not rows:
        raise MeasureError(f"{path}: a block without data rows")
    data = np.array(rows, dtype=float)
    return {name: data[:, k] for k, name in enumerate(header)}


def column(block, name, required=True):
    """The column called `name`, or `v(name)` / `i(name)`, case-insensitive.

    An exact name wins; two wrapped matches are ambiguous and an error. A missing
    column is an error unless required is False, when it gives None.
    """
    name = name.lower()
    if name in block:
        return block[name]
    found = [c for c in (f"v({name})", f"i({name})") if c in block]
    if len(found) > 1:
        raise MeasureError(f"column {name!r} is ambiguous: {found}")
    if found:
        return block[found[0]]
    if required:
        raise MeasureError(f"no column {name!r} among {sorted(block)}")
    return None


def read_one(path, names):
    """The named columns of a file holding exactly one block."""
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path}: {len(blocks)} blocks, expected one")
    return [column(blocks[0], n) for n in names]


# ---- waveform helpers --------------------------------------------------------------------

def check_time(t, *waves):
    """A time record: at least two samples, never decreasing, all values finite."""
    t = np.asarray(t, dtype=float)
    waves = [np.asarray(w, dtype=float) for w in waves]
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("a record needs at least two time points")
    for w in waves:
        if w.shape != t.shape:
            raise MeasureError("waveform and time differ in length")
    for a in (t, *waves):
        if not np.all(np.isfinite(a)):
            raise MeasureError("non-finite value in record")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards (two records in one block?)")
    return (t, *waves)


def window_mean(t, y, a, b):
    """Time-weighted (trapezoidal) mean of y over [a, b], which the record must cover."""
    if not b > a:
        raise MeasureError(f"empty window [{a:g}, {b:g}]")
    if a < t[0] or b > t[-1]:
        raise MeasureError(f"window [{a:g}, {b:g}] s outside record [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (b - a))


def first_rise(t, v, threshold, t_from):
    """Time of the first sample above threshold at or after t_from, the crossing
    interpolated linearly from the sample before (or from t_from). None if never."""
    if not t[0] <= t_from <= t[-1]:
        raise MeasureError(f"search start {t_from:g} s outside record [{t[0]:g}, {t[-1]:g}] s")
    v_from = float(np.interp(t_from, t, v))
    if v_from > threshold:
        return t_from
    k = np.flatnonzero((t > t_from) & (v > threshold))
    if len(k) == 0:
        return None
    k = k[0]
    t0, v0 = (t[k - 1], v[k - 1]) if t[k - 1] >= t_from else (t_from, v_from)
    return float(t0 + (threshold - v0) / (v[k] - v0) * (t[k] - t0))


# ---- command line ------------------------------------------------------------------------

def print_figures(figures):
    """Print {name: number} as 'name = number' lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main_body):
    """Run a module's main body; any measurement error exits non-zero with a message."""
    try:
        main_body()
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
