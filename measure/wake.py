"""Wake-up: output settling and READY after power-down is released.

Inputs are live through power-down; PD falls at t0. The settled output is the mean
over the record's last 1 us; the band is 1% of it. Settling ends at the earliest
time after which the output stays in the band to the end of the record. READY is
its first rise through VDDD/2 at or after t0, glitches included.

    python -m measure.wake FILE[@T0] [FILE[@T0] ...] --vddd V [--t0 S]

A FILE@T0 argument gives that file its own release time T0 (s), e.g. a case that is
awake and settled before a short power-down; other files take --t0.

FILE columns: time (s, the scale), iterm (A), ready (V; v(ready) matches).
Every block of every file is a case (one per input point); the worst figures over
the cases are printed first, then each case's with the suffix _N.
"""

import argparse

import numpy as np

from measure import (MeasureError, check_time, column, first_rise, print_figures,
                     read_blocks, run, window_mean)

RECORD = 6e-6          # s, the record must reach t0 + RECORD
TAIL = 1e-6            # s, the settled value is the mean over the record's last TAIL
MIN_SETTLED = 2.5e-6   # A, a smaller settled output is an error (dead or wrong input)
BAND = 0.01            # settling band, share of the settled value


def wake(t, iterm, ready, vddd, t0=0.0):
    """settle_us, ready_us, ready_margin_us (READY less settling) and settled_ua."""
    t, iterm, ready = check_time(t, iterm, ready)
    if not vddd > 0:
        raise MeasureError("vddd must be positive")
    if t0 < t[0]:
        raise MeasureError(f"record starts at {t[0]:g} s, after PD release at {t0:g} s")
    if t[-1] < t0 + RECORD - 1e-12:
        raise MeasureError(f"record ends at {t[-1]:g} s, before t0 + {RECORD:g} s")
    settled = window_mean(t, iterm, t[-1] - TAIL, t[-1])
    if abs(settled) <= MIN_SETTLED:
        raise MeasureError(f"settled output {settled * 1e6:.3g} uA is within "
                           f"{MIN_SETTLED * 1e6:g} uA of zero")
    band = BAND * abs(settled)

    # The output from t0 on, its value at t0 first.
    after = t > t0
    tt = np.concatenate(([t0], t[after]))
    yy = np.concatenate(([np.interp(t0, t, iterm)], iterm[after]))
    out = np.abs(yy - settled) > band
    if out[-1]:
        raise MeasureError("output outside the 1% band at the end of the record")
    if not out.any():
        t_settle = t0
    else:
        k = int(np.flatnonzero(out)[-1])          # last sample out; k + 1 is in
        a, b = yy[k], yy[k + 1]
        edge = settled + np.copysign(band, a - settled)
        t_settle = tt[k] + (edge - a) / (b - a) * (tt[k + 1] - tt[k])

    t_ready = first_rise(t, ready, vddd / 2, t0)
    if t_ready is None:
        raise MeasureError(f"READY never rises through {vddd / 2:g} V after {t0:g} s")
    settle_us = (t_settle - t0) * 1e6
    ready_us = (t_ready - t0) * 1e6
    return {
        "settle_us": float(settle_us),
        "ready_us": float(ready_us),
        "ready_margin_us": float(ready_us - settle_us),
        "settled_ua": float(settled * 1e6),
    }


def worst(cases):
    """The worst figures over the cases, then each case's with suffix _N (from 1)."""
    if not cases:
        raise MeasureError("no cases")
    figures = {
        "settle_us": max(c["settle_us"] for c in cases),
        "ready_us": max(c["ready_us"] for c in cases),
        "ready_margin_us": min(c["ready_margin_us"] for c in cases),
    }
    for n, c in enumerate(cases, 1):
        figures.update({f"{k}_{n}": v for k, v in c.items()})
    return figures


def split_t0(arg, default):
    """PATH@T0 -> (PATH, T0); a plain PATH takes the default release time."""
    if "@" not in arg:
        return arg, default
    path, _, t0 = arg.rpartition("@")
    try:
        value = float(t0)
    except ValueError:
        raise MeasureError(f"{arg}: release time {t0!r} is not a number") from None
    if not path or not np.isfinite(value):
        raise MeasureError(f"{arg}: expected FILE@T0")
    return path, value


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m measure.wake", description=__doc__.split("\n")[0])
    ap.add_argument("files", nargs="+", metavar="FILE")
    ap.add_argument("--vddd", type=float, required=True, help="digital supply, V")
    ap.add_argument("--t0", type=float, default=0.0, help="PD release (PD falls), s")
    args = ap.parse_args(argv)

    def body():
        cases = []
        for arg in args.files:
            path, t0 = split_t0(arg, args.t0)
            for n, block in enumerate(read_blocks(path), 1):
                t, i, r = (column(block, c) for c in ("time", "iterm", "ready"))
                try:
                    cases.append(wake(t, i, r, args.vddd, t0))
                except MeasureError as e:
                    raise MeasureError(f"{path} block {n}: {e}") from None
        print_figures(worst(cases))

    run(body)


if __name__ == "__main__":
    main()
