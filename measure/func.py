"""Whole-macro function after READY: the product at points held in time windows.

Each window's current is the mean of iterm over its last 20%; its error is the
distance from Ix*Iy/(2*10 uA), as a share of the 5 uA full scale. READY must have
risen through VDDD/2 before the first window starts.

    python -m measure.func FILE --vddd V --points T0:T1:IX_UA:IY_UA[,...]

FILE columns: time (s, the scale), iterm (A), ready (V; v(ready) matches).
Window times in seconds, inputs in uA.
"""

import argparse

import numpy as np

from measure import MeasureError, check_time, first_rise, print_figures, read_one, run, window_mean

I0_UA = 10.0          # uA, the scale current: Iout = Ix*Iy/(2*I0)
FULL_SCALE_UA = 5.0   # uA, the output at full-scale inputs
TAIL = 0.2            # share of each window averaged, at its end


def parse_points(text):
    """'t0:t1:ix:iy,...' into a list of (t0, t1, ix_ua, iy_ua)."""
    windows = []
    for item in text.split(","):
        fields = item.split(":")
        try:
            if len(fields) != 4:
                raise ValueError
            t0, t1, ix, iy = (float(f) for f in fields)
        except ValueError:
            raise MeasureError(f"window {item!r} is not t_start:t_end:ix_ua:iy_ua") from None
        windows.append((t0, t1, ix, iy))
    return windows


def func_check(t, iterm, ready, vddd, windows):
    """err_pct_fs (worst window), ready_ok, and each window's i_N_ua and err_pct_N."""
    t, iterm, ready = check_time(t, iterm, ready)
    if not vddd > 0:
        raise MeasureError("vddd must be positive")
    if not windows:
        raise MeasureError("no windows")
    for t0, t1, ix, iy in windows:
        if not all(np.isfinite((t0, t1, ix, iy))) or not t1 > t0:
            raise MeasureError(f"bad window {t0:g}:{t1:g}:{ix:g}:{iy:g}")
    first = min(w[0] for w in windows)
    t_ready = first_rise(t, ready, vddd / 2, t[0])
    if t_ready is None or t_ready >= first:
        raise MeasureError(f"READY does not rise through {vddd / 2:g} V "
                           f"before the first window at {first:g} s")
    figures = {"err_pct_fs": 0.0, "ready_ok": 1}
    for n, (t0, t1, ix, iy) in enumerate(windows, 1):
        i_ua = window_mean(t, iterm, t1 - TAIL * (t1 - t0), t1) * 1e6
        err = abs(i_ua - ix * iy / (2 * I0_UA)) / FULL_SCALE_UA * 100
        figures[f"i_{n}_ua"] = i_ua
        figures[f"err_pct_{n}"] = err
        figures["err_pct_fs"] = max(figures["err_pct_fs"], err)
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m measure.func", description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--vddd", type=float, required=True, help="digital supply, V")
    ap.add_argument("--points", required=True, help="hold windows t_start:t_end:ix_ua:iy_ua,...")
    args = ap.parse_args(argv)

    def body():
        windows = parse_points(args.points)
        t, i, r = read_one(args.file, ("time", "iterm", "ready"))
        print_figures(func_check(t, i, r, args.vddd, windows))

    run(body)


if __name__ == "__main__":
    main()
