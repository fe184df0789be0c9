"""DC product error on the input grid.

The ideal output is Ix*Iy/(2*I0) with I0 = 10 uA: full-scale inputs of 10 uA give
5 uA, and every error is a share of that 5 uA. The full grid is 21 x 21, Ix and Iy
each -10..10 uA in 1 uA steps, every pair once.

    python -m measure.grid FILE [--points N]

FILE columns: ix, iy (A, applied inputs), iterm (A, out of the macro); optional
vix, viy, vibias (V). Rows of all blocks (appendwrite) are pooled.
"""

import argparse

import numpy as np

from measure import MeasureError, column, print_figures, read_blocks, run

I0 = 10e-6            # A, the scale current: Iout = Ix*Iy/(2*I0)
FULL_SCALE = 5e-6     # A, the output at full-scale inputs
FULL_GRID_UA = np.arange(-10, 11)  # uA, the grid of each input
QUANTUM = 1e-10       # A, inputs are identified to 0.1 nA
PINS = ("vix", "viy", "vibias")


def _keys(i):
    return np.round(np.asarray(i) / QUANTUM).astype(np.int64)


def product_error(ix, iy, iterm, points=441, grid_ua=FULL_GRID_UA, pins=None):
    """Figures of the DC grid: worst error (%FS) and where, gain, offset, pin ranges.

    Exactly `points` rows, each (ix, iy) pair once, forming a full rectangular grid;
    with grid_ua given, each input must take exactly those values (uA).
    pins: optional {name: array of volts} whose min and max are reported.
    """
    ix, iy, iterm = (np.asarray(a, dtype=float) for a in (ix, iy, iterm))
    if not ix.shape == iy.shape == iterm.shape or ix.ndim != 1:
        raise MeasureError("ix, iy and iterm differ in length")
    if len(ix) == 0:
        raise MeasureError("no points")
    for name, a in (("ix", ix), ("iy", iy), ("iterm", iterm)):
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"non-finite value in {name}")
    if len(ix) != points:
        raise MeasureError(f"{len(ix)} points, expected {points}")
    kx, ky = _keys(ix), _keys(iy)
    pairs = set(zip(kx.tolist(), ky.tolist()))
    if len(pairs) != len(ix):
        raise MeasureError(f"{len(ix) - len(pairs)} repeated (ix, iy) points")
    xs, ys = set(kx.tolist()), set(ky.tolist())
    if len(xs) * len(ys) != len(pairs):
        raise MeasureError(f"not a full grid: {len(xs)} x {len(ys)} values, {len(pairs)} points")
    if grid_ua is not None:
        want = set(_keys(np.asarray(grid_ua) * 1e-6).tolist())
        if xs != want or ys != want:
            raise MeasureError(f"inputs are not the grid {list(grid_ua)} uA")

    ideal = ix * iy / (2 * I0)
    err = np.abs(iterm - ideal) / FULL_SCALE * 100
    worst = int(np.argmax(err))
    zero = np.flatnonzero((kx == 0) & (ky == 0))
    if len(zero) != 1:
        raise MeasureError("no point at ix = iy = 0 for the offset")
    if np.ptp(ideal) == 0:
        raise MeasureError("the ideal product is constant: no gain to fit")
    gain, _ = np.linalg.lstsq(np.column_stack([ideal, np.ones_like(ideal)]), iterm,
                              rcond=None)[0]

    figures = {
        "err_pct_fs": float(err[worst]),
        "worst_ix_ua": float(ix[worst] * 1e6),
        "worst_iy_ua": float(iy[worst] * 1e6),
        "gain": float(gain),
        "offset_ua": float(iterm[zero[0]] * 1e6),
    }
    for name, v in (pins or {}).items():
        v = np.asarray(v, dtype=float)
        if v.shape != ix.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"{name}: wrong length or non-finite value")
        figures[f"{name}_min"] = float(v.min())
        figures[f"{name}_max"] = float(v.max())
    return figures


def read_grid(path):
    """ix, iy, iterm and {pin: volts} from a wrdata file, all blocks pooled."""
    blocks = read_blocks(path)
    ix, iy, iterm = (np.concatenate([column(b, n) for b in blocks])
                     for n in ("ix", "iy", "iterm"))
    pins = {}
    for name in PINS:
        cols = [column(b, name, required=False) for b in blocks]
        if all(c is None for c in cols):
            continue
        if any(c is None for c in cols):
            raise MeasureError(f"{path}: column {name!r} missing from some blocks")
        pins[name] = np.concatenate(cols)
    return ix, iy, iterm, pins


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m measure.grid", description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--points", type=int, default=441,
                    help="number of grid points; 441 also requires the -10..10 uA grid")
    args = ap.parse_args(argv)

    def body():
        ix, iy, iterm, pins = read_grid(args.file)
        grid = FULL_GRID_UA if args.points == len(FULL_GRID_UA) ** 2 else None
        print_figures(product_error(ix, iy, iterm, args.points, grid, pins))

    run(body)


if __name__ == "__main__":
    main()
