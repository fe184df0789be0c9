"""Total harmonic distortion of the termination current.

Exactly `periods` whole periods of the fundamental from t = start are resampled
uniformly (linear interpolation), the mean removed, and the DFT taken: harmonic h
of the fundamental sits at bin h*periods of the window. The second harmonic's phase is
read against the fundamental's, phi2 - 2 phi1 of the cosine series (0..360 degrees): it does
not move with the window's start or the record's delay, and turns by 180 degrees when the
second harmonic changes sign (a sine 1 with a sine 2 in phase gives 90 degrees).

    python -m measure.thd FILE [--f0 1e6] [--start 3e-6] [--periods 4]

FILE columns: time (s, the scale), iterm (A).
"""

import argparse

import numpy as np

from measure import MeasureError, check_time, print_figures, read_one, run

HARMONICS = 9          # THD counts harmonics 2..9
MIN_POINTS = 1024      # resampled points in the window, at least
FUND_FLOOR = 0.1e-6    # A, below this fundamental the output is dead


def thd(t, i, f0=1e6, start=3e-6, periods=4):
    """THD (%), 2nd and 3rd harmonics (% of fundamental), the 2nd's phase against the
    fundamental (degrees, 0..360), fundamental amplitude (uA)."""
    t, i = check_time(t, i)
    if f0 <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("f0 must be positive and periods a whole number")
    periods = int(periods)
    stop = start + periods / f0
    if start < t[0] or stop - t[-1] > 1e-9 / f0:    # 1e-9 period: print rounding
        raise MeasureError(f"window [{start:g}, {stop:g}] s outside record "
                           f"[{t[0]:g}, {t[-1]:g}] s")
    # A power of two, at least MIN_POINTS and at least the samples in the window.
    n_in = int(np.count_nonzero((t >= start) & (t < stop)))
    n = 1 << (max(MIN_POINTS, n_in) - 1).bit_length()
    tu = start + np.arange(n) * (stop - start) / n      # endpoint excluded: periodic
    y = np.interp(tu, t, i)
    y = y - y.mean()
    spectrum = np.fft.rfft(y) / n
    amp = {h: 2 * abs(spectrum[h * periods]) for h in range(1, HARMONICS + 1)}
    if amp[1] < FUND_FLOOR:
        raise MeasureError(f"fundamental {amp[1] * 1e6:.3g} uA below "
                           f"{FUND_FLOOR * 1e6:g} uA: dead output")
    harm = np.array([amp[h] for h in range(2, HARMONICS + 1)])
    phase2 = np.angle(spectrum[2 * periods]) - 2 * np.angle(spectrum[periods])
    return {
        "thd_pct": float(100 * np.sqrt(np.sum(harm ** 2)) / amp[1]),
        "h2_pct": float(100 * amp[2] / amp[1]),
        "h2_phase_deg": float(np.degrees(phase2) % 360),
        "h3_pct": float(100 * amp[3] / amp[1]),
        "fund_ua": float(amp[1] * 1e6),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m measure.thd", description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--f0", type=float, default=1e6, help="fundamental, Hz")
    ap.add_argument("--start", type=float, default=3e-6, help="window start, s")
    ap.add_argument("--periods", type=int, default=4, help="whole periods in the window")
    args = ap.parse_args(argv)

    def body():
        t, i = read_one(args.file, ("time", "iterm"))
        print_figures(thd(t, i, args.f0, args.start, args.periods))

    run(body)


if __name__ == "__main__":
    main()
