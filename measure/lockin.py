"""Lock-in recovery of a tone's amplitude from the multiplier's output record.

The macro multiplies the sensor input Ix by a square reference Iy = +-Iref at the tone's
frequency f0, in phase with it: Iout = Ix*Iy/(2 Ib). Averaged over whole reference periods,
a tone A sin(2 pi f0 t) gives mean(Iout) = (Iref/(2 Ib)) (2/pi) A, so

    A = pi * Ib * mean(Iout) / Iref.

Whatever else Ix carries averages out over whole periods only as far as it is uncorrelated
with the reference; the output's own offset does not average out at all. An interferer that
completes whole cycles in the window against every harmonic of the reference cancels
exactly; one off those bins (near the reference, or large) leaks, through an ideal
multiplier too. So a record also gives the ideal multiplier's reading, Ix*Iy/(2 Ib) of the
same pin currents (columns ix, iy), and the macro's own share is the difference.

    python -m measure.lockin FILE --f0 HZ --amp A --iref A --start S --periods N [--csv OUT]

FILE: a wrdata file with the time scale and iterm (A), and optionally ix, iy (A, the pins'
currents). Prints amp_ua (recovered), amp_err_pct (against --amp), mean_ua, periods,
record_ms, and with ix, iy ideal_err_pct and macro_err_pct (amp_err_pct less ideal_err_pct);
--csv writes one row a period.
"""

import argparse

import numpy as np

from measure import (MeasureError, check_time, column, print_figures, read_blocks, run,
                     window_mean)

IB = 10e-6     # A, the scale current of Iout = Ix*Iy/(2 Ib)

# The record of benches/lockin.sp: 0.1 uA at 10 kHz, reference +-10 uA, 1000 whole periods
# after two periods of settling.
RECORD = {"f0": 10e3, "amp": 0.1e-6, "iref": 10e-6, "start": 0.2e-3, "periods": 1000}
# Its noise on IX (noise_points): gaussian values of 0.1 uA rms every 5 us, joined linearly
# (0.082 uA rms between them), one record a fixed seed; the record ends at 100.2 ms.
NOISE = {"sigma": 0.1e-6, "hold": 5e-6, "t_end": 100.2e-3}
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)


def recover(t, iterm, f0, iref, start, periods, ib=IB):
    """(amplitude in A, per-period means in A) over `periods` whole periods from `start`."""
    t, iterm = check_time(t, iterm)
    if not f0 > 0 or not iref > 0 or not ib > 0:
        raise MeasureError("f0, iref and ib must be positive")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number >= 1, not {periods}")
    periods = int(periods)
    tp = 1 / f0
    end = start + periods * tp
    if start < t[0] or end > t[-1] * (1 + 1e-12):
        raise MeasureError(f"{periods} periods from {start:g} s need the record to "
                           f"{end:g} s; it spans {t[0]:g}..{t[-1]:g} s")
    end = min(end, t[-1])
    means = np.array([window_mean(t, iterm, start + k * tp, min(start + (k + 1) * tp, end))
                      for k in range(periods)])
    amp = np.pi * ib * float(means.mean()) / iref
    return amp, means


def noise_points(seed, sigma, hold, t_end):
    """(t, i) of the record's noise: gaussian values of standard deviation sigma (A), one
    every `hold` seconds from t = 0 to t_end or just past it, to be joined linearly (a
    filesource without steps). numpy's default generator on `seed`: the same seed, the same
    values, on any machine."""
    if not (sigma > 0 and hold > 0 and t_end > hold):
        raise MeasureError("noise needs sigma and hold positive and t_end beyond one hold")
    if int(seed) != seed or seed < 0:
        raise MeasureError(f"seed {seed}: a whole number >= 0")
    n = int(np.ceil(t_end / hold - 1e-9)) + 1
    return np.arange(n) * hold, np.random.default_rng(int(seed)).normal(0.0, sigma, n)


def write_points(path, t, i):
    """t, i as the two-column text file ngspice's filesource reads."""
    with open(path, "w") as f:
        for a, b in zip(t, i):
            f.write(f"{a:.9g} {b:.6e}\n")


def spread(values):
    """(mean, sample standard deviation) of two or more finite values."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2:
        raise MeasureError(f"a spread needs two or more values, not {v.size}")
    if not np.all(np.isfinite(v)):
        raise MeasureError("non-finite value among the seeds' figures")
    return float(v.mean()), float(v.std(ddof=1))


def measure_file(path, f0, amp, iref, start, periods, csv=None):
    """Figures of a record file against the tone's true amplitude `amp` (A); with columns ix,
    iy also the ideal multiplier's reading of the same pin currents."""
    if not amp > 0:
        raise MeasureError("the true amplitude must be positive")
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path}: {len(blocks)} blocks, expected one")
    b = blocks[0]
    t, iterm = column(b, "time"), column(b, "iterm")
    ix, iy = column(b, "ix", required=False), column(b, "iy", required=False)
    if (ix is None) != (iy is None):
        raise MeasureError(f"{path}: one of the pin currents ix, iy without the other")
    rec, means = recover(t, iterm, f0, iref, start, periods)
    if csv:
        running = np.pi * IB * np.cumsum(means) / np.arange(1, len(means) + 1) / iref
        with open(csv, "w") as f:
            f.write("period,t_end_ms,mean_ua,amp_running_ua\n")
            for k, (m, r) in enumerate(zip(means, running)):
                f.write(f"{k + 1},{(start + (k + 1) / f0) * 1e3:.6f},{m * 1e6:.8f},{r * 1e6:.8f}\n")
    out = {
        "amp_ua": rec * 1e6,
        "amp_err_pct": (rec / amp - 1) * 100,
        "mean_ua": float(means.mean()) * 1e6,
        "periods": float(periods),
        "record_ms": float(t[-1] - t[0]) * 1e3,
    }
    if ix is not None:
        ideal, _ = recover(t, ix * iy / (2 * IB), f0, iref, start, periods)
        out["ideal_err_pct"] = (ideal / amp - 1) * 100
        out["macro_err_pct"] = out["amp_err_pct"] - out["ideal_err_pct"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m measure.lockin", description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--f0", type=float, default=RECORD["f0"])
    ap.add_argument("--amp", type=float, default=RECORD["amp"])
    ap.add_argument("--iref", type=float, default=RECORD["iref"])
    ap.add_argument("--start", type=float, default=RECORD["start"])
    ap.add_argument("--periods", type=int, default=RECORD["periods"])
    ap.add_argument("--csv")
    args = ap.parse_args(argv)
    run(lambda: print_figures(measure_file(args.file, args.f0, args.amp, args.iref,
                                           args.start, args.periods, args.csv)))


if __name__ == "__main__":
    main()
