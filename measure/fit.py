"""Fit of the Verilog-A model's parameters (model/rqm.va) from transistor runs.

The DC grid (21 x 21, Ix and Iy each -10..10 uA, every pair once) gives the product's
parameters and the pins' laws; the ac runs give the pins' capacitances and the output pole.

    python -m measure.fit GRID [AC] [--card FILE]

GRID: a wrdata file with ix, iy (A, the ideal sources' currents), iterm (A, out of the
macro into its termination), vix, viy (V, the pins). AC: a wrdata file of ac runs, one block
a run, with hr, hi (the macro's output current per A of drive), ixdc, iydc (A) and drive
(1 = Ix driven, 2 = Iy driven). Prints the parameters as figures; --card writes them as an
ngspice .model card for the OSDI device. The ac file also holds zr, zi: the driven pin's
voltage per A of drive.

The bench's Norton sources (ideal || R_SRC to V_RET) send the pin (V_RET - v)/R_SRC besides
the source's current; the model is fitted against the pins' own currents, so it sees the
same bench and gives the same share.
"""

import argparse

import numpy as np

from measure import MeasureError, column, print_figures, read_blocks, run

IB = 10e-6            # A, the scale current of the design equation
IFS = 10e-6           # A, full-scale input
FULL_SCALE = 5e-6     # A, the output at full-scale inputs
GRID_UA = np.arange(-10, 11)
QUANTUM = 1e-10       # A, grid inputs are identified to 0.1 nA
R_SRC = 10e6          # Ohm, the bench's source resistance at each input pin
V_RET = 0.9           # V, its return level
C_SRC = 0.5e-12       # F, the bench's source capacitance at each input pin

# The product's terms: parameter name -> (power of Ix, power of Iy, scale of the column).
# Iout = sum of p * Ix^a * Iy^b / scale, so every parameter reads as the datasheet writes it.
TERMS = {
    "g":    (1, 1, 2 * IB),
    "ioff": (0, 0, 1.0),
    "fx":   (1, 0, 1.0),
    "fy":   (0, 1, 1.0),
    "exx":  (2, 0, 2 * IB),
    "eyy":  (0, 2, 2 * IB),
    "exxy": (2, 1, 2 * IB * IFS),
    "exyy": (1, 2, 2 * IB * IFS),
}
CURVATURE = "ecu"     # Ix*Iy*(Ix^2 + Iy^2) / (2 Ib Ifs^2)


def _keys(i):
    return np.round(np.asarray(i) / QUANTUM).astype(np.int64)


def check_grid(ix, iy, *others):
    """The full 21 x 21 grid of -10..10 uA, each pair once, all values finite."""
    arrays = [np.asarray(a, dtype=float) for a in (ix, iy, *others)]
    shape = arrays[0].shape
    if arrays[0].ndim != 1 or any(a.shape != shape for a in arrays):
        raise MeasureError("grid columns differ in length or are not one-dimensional")
    if shape[0] != len(GRID_UA) ** 2:
        raise MeasureError(f"{shape[0]} grid points, expected {len(GRID_UA) ** 2}")
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise MeasureError("non-finite value in the grid")
    kx, ky = _keys(arrays[0]), _keys(arrays[1])
    if len(set(zip(kx.tolist(), ky.tolist()))) != shape[0]:
        raise MeasureError("repeated (ix, iy) points in the grid")
    want = set(_keys(GRID_UA * 1e-6).tolist())
    if set(kx.tolist()) != want or set(ky.tolist()) != want:
        raise MeasureError("the inputs are not the grid -10..10 uA in 1 uA steps")
    return arrays


def pin_currents(ix, iy, vix, viy, r_src=R_SRC, v_ret=V_RET):
    """The currents into the pins: each source's own plus its resistor's share."""
    return ix + (v_ret - vix) / r_src, iy + (v_ret - viy) / r_src


def product(params, ix, iy):
    """The model's DC output (A) at pin currents ix, iy (A), as model/rqm.va computes it."""
    out = np.zeros_like(np.asarray(ix, dtype=float))
    for name, (a, b, scale) in TERMS.items():
        out = out + params[name] * ix ** a * iy ** b / scale
    return out + params[CURVATURE] * ix * iy * (ix ** 2 + iy ** 2) / (2 * IB * IFS ** 2)


def fit_grid(ix, iy, iterm, vix, viy):
    """The product's and the pins' parameters (SI units) and the fit's worst residual.

    Returns (params, figures): params as model/rqm.va names them; figures with the
    residual's worst point as a share of full scale (%FS).
    """
    ix, iy, iterm, vix, viy = check_grid(ix, iy, iterm, vix, viy)
    px, py = pin_currents(ix, iy, vix, viy)
    cols = [px ** a * py ** b / s for a, b, s in TERMS.values()]
    cols.append(px * py * (px ** 2 + py ** 2) / (2 * IB * IFS ** 2))
    a = np.column_stack(cols)
    # solve in units of full scale, so every column weighs alike
    norm = np.abs(a).max(axis=0)
    coef, *_ = np.linalg.lstsq(a / norm, iterm, rcond=None)
    coef = coef / norm
    params = dict(zip([*TERMS, CURVATURE], coef.tolist()))
    if not abs(params["g"]) > 0.1:
        raise MeasureError(f"fitted gain {params['g']:.4g}: the grid holds no product")
    resid = iterm - product(params, px, py)
    for tag, v, i in (("x", vix, px), ("y", viy, py)):
        if np.ptp(i) == 0:
            raise MeasureError(f"pin {tag}: no spread of current")
        c2, c1, c0 = np.polyfit(i, v, 2)
        params[f"v{tag}0"], params[f"r{tag}1"], params[f"r{tag}2"] = c0, c1, c2
        if not c1 > 0:
            raise MeasureError(f"pin {tag}: slope {c1:.4g} Ohm, not a receiver")
        pin_err = np.abs(np.polyval((c2, c1, c0), i) - v).max()
        params[f"_pin_{tag}_err_mv"] = float(pin_err * 1e3)
    worst = int(np.argmax(np.abs(resid)))
    figures = {
        "fit_resid_pct_fs": float(np.abs(resid[worst]) / FULL_SCALE * 100),
        "fit_resid_ix_ua": float(ix[worst] * 1e6),
        "fit_resid_iy_ua": float(iy[worst] * 1e6),
    }
    return params, figures


def pin_resistance(params, tag, i):
    """Small-signal resistance of a pin (Ohm) at pin current i (A)."""
    return params[f"r{tag}1"] + 2 * params[f"r{tag}2"] * i


def ac_model(params, f, drive, ix, iy, c_src=C_SRC):
    """The model's output current per A of drive (complex, shape of f; 1 at DC): the driven
    pin's pole, the output's pole pair and its all-pass, as model/rqm.va has them."""
    tag, i = ("x", ix) if drive == 1 else ("y", iy)
    r = pin_resistance(params, tag, i)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    wo = 2 * np.pi * params["fo"]
    pin = 1 / (1 + s * r * (c_src + params[f"c{tag}"]))
    pair = 1 / (1 + s / (wo * params["qo"]) + (s / wo) ** 2)
    allpass = (1 - s * params["ta"]) / (1 + s * params["ta"])
    return pin * pair * allpass


def read_ac(path):
    """ac blocks as (f, h, z, ixdc, iydc, drive): h the output current and z the driven
    pin's voltage per A of drive (complex), each block one run."""
    runs = []
    for b in read_blocks(path):
        f = column(b, "frequency", required=False)
        if f is None:
            f = column(b, "f")
        h = column(b, "hr") + 1j * column(b, "hi")
        z = column(b, "zr") + 1j * column(b, "zi")
        consts = [column(b, n) for n in ("ixdc", "iydc", "drive")]
        if any(np.ptp(c) != 0 for c in consts):
            raise MeasureError(f"{path}: ixdc, iydc or drive changes within a run")
        runs.append((f, h, z, *(float(c[0]) for c in consts)))
    return runs


def fit_ac(params, runs, f_max=30e6, f_pin=10e6):
    """The pins' capacitances cx, cy (F) and the output's fo (Hz), qo, ta (s) from ac runs.

    A pin's capacitance is what its admittance shows beyond the bench's source (R_SRC ||
    C_SRC), imaginary part over omega, up to f_pin. The output's parameters fit every run's
    response, taken against its value at the lowest frequency (the model's likewise), up to
    f_max. Both drives must be there. Returns the updated params and figures: the fit's
    worst magnitude error (dB) and phase error (degrees) up to f_max.
    """
    from scipy.optimize import least_squares

    if not runs:
        raise MeasureError("no ac runs")
    drives = {r[5] for r in runs}
    if drives != {1.0, 2.0}:
        raise MeasureError(f"ac runs drive {sorted(drives)}, need both 1 (x) and 2 (y)")
    data, pin = [], {1: [], 2: []}
    for f, h, z, ixdc, iydc, drive in runs:
        f, h, z = np.asarray(f, dtype=float), np.asarray(h), np.asarray(z)
        if f.ndim != 1 or len(f) < 10 or np.any(np.diff(f) <= 0) or f[0] <= 0:
            raise MeasureError("an ac run needs at least 10 rising positive frequencies")
        if h.shape != f.shape or z.shape != f.shape:
            raise MeasureError("an ac run's columns differ in length")
        if not (np.all(np.isfinite(h)) and np.all(np.isfinite(z))) or abs(h[0]) == 0 \
                or np.any(z == 0):
            raise MeasureError("an ac run has a non-finite or zero response")
        keep = f <= f_max
        if keep.sum() < 10:
            raise MeasureError(f"fewer than 10 frequencies below {f_max:g} Hz")
        data.append((f[keep], h[keep] / h[0], ixdc, iydc, int(drive)))
        low = f <= f_pin
        w = 2 * np.pi * f[low]
        y = 1 / z[low] - 1 / R_SRC - 1j * w * C_SRC
        pin[int(drive)].append((w, y.imag))
    params = dict(params)
    for drive, tag in ((1, "x"), (2, "y")):
        w = np.concatenate([p[0] for p in pin[drive]])
        b = np.concatenate([p[1] for p in pin[drive]])
        c = float(np.dot(w, b) / np.dot(w, w))
        if not c >= 0:
            raise MeasureError(f"pin {tag}: capacitance {c:.3g} F, not a pin")
        params[f"c{tag}"] = c

    def resid(p):
        trial = dict(params, fo=p[0] * 1e6, qo=p[1], ta=p[2] * 1e-9)
        out = []
        for f, hn, ixdc, iydc, drive in data:
            m = ac_model(trial, f, drive, ixdc, iydc)
            e = m / m[0] - hn
            out.extend([e.real, e.imag])
        return np.concatenate(out)

    sol = least_squares(resid, x0=[30.0, 0.6, 2.0], bounds=([0.1, 0.1, 0], [1e4, 10, 1e3]))
    if not sol.success:
        raise MeasureError(f"ac fit did not converge: {sol.message}")
    params.update(fo=sol.x[0] * 1e6, qo=sol.x[1], ta=sol.x[2] * 1e-9)
    worst_db = worst_deg = 0.0
    for f, hn, ixdc, iydc, drive in data:
        m = ac_model(params, f, drive, ixdc, iydc)
        r = m / m[0] / hn
        worst_db = max(worst_db, float(np.abs(20 * np.log10(np.abs(r))).max()))
        worst_deg = max(worst_deg, float(np.abs(np.degrees(np.angle(r))).max()))
    return params, {"ac_fit_err_db": worst_db, "ac_fit_err_deg": worst_deg}


def bandwidth(f, h):
    """-3 dB frequency of |h| against its first value, interpolated in log f; an error if
    the response never falls that far."""
    f, mag = np.asarray(f, dtype=float), np.abs(np.asarray(h))
    target = mag[0] / np.sqrt(2)
    below = np.flatnonzero(mag < target)
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no -3 dB crossing in the ac run")
    k = below[0]
    lf = np.interp(target, [mag[k], mag[k - 1]], [np.log(f[k]), np.log(f[k - 1])])
    return float(np.exp(lf))


PARAM_ORDER = ["g", "ioff", "fx", "fy", "exx", "eyy", "exxy", "exyy", "ecu",
               "vx0", "rx1", "rx2", "vy0", "ry1", "ry2", "cx", "cy", "fo", "qo", "ta"]


def model_card(params, name="rqm_fit"):
    """An ngspice .model card for the OSDI device rqm with the fitted parameters."""
    missing = [p for p in PARAM_ORDER if p not in params]
    if missing:
        raise MeasureError(f"parameters missing from the fit: {missing}")
    body = "\n".join(f"+ {p}={params[p]:.10g}" for p in PARAM_ORDER)
    return f".model {name} rqm\n{body}\n"


def gain_fs(params):
    """The product's gain at full scale: the part of the output odd in both inputs at the
    four full-scale corners, (I(+,+) - I(+,-) - I(-,+) + I(-,-)) / 4, over Ifs^2/(2 Ib). Of
    the model's terms only g and ecu take part: g + 2 ecu."""
    return params["g"] + 2 * params[CURVATURE]


def figures_of(params):
    """The parameters as figures with units a reader can take in."""
    return {
        "gain": params["g"],
        "gain_fs": gain_fs(params),
        "offset_ua": params["ioff"] * 1e6,
        "fx_pct": params["fx"] * 100,
        "fy_pct": params["fy"] * 100,
        "exx_pct": params["exx"] * 100,
        "eyy_pct": params["eyy"] * 100,
        "exxy_pct": params["exxy"] * 100,
        "exyy_pct": params["exyy"] * 100,
        "ecu_pct": params["ecu"] * 100,
        "vx0_v": params["vx0"], "rx1_kohm": params["rx1"] / 1e3,
        "vy0_v": params["vy0"], "ry1_kohm": params["ry1"] / 1e3,
        **({"cx_pf": params["cx"] * 1e12, "cy_pf": params["cy"] * 1e12,
            "fo_mhz": params["fo"] / 1e6, "qo": params["qo"],
            "ta_ns": params["ta"] * 1e9} if "fo" in params else {}),
    }


def read_grid(path):
    """ix, iy, iterm, vix, viy of a wrdata file holding one block."""
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path}: {len(blocks)} blocks, expected one")
    return [column(blocks[0], n) for n in ("ix", "iy", "iterm", "vix", "viy")]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m measure.fit", description=__doc__.split("\n")[0])
    ap.add_argument("grid")
    ap.add_argument("ac", nargs="?")
    ap.add_argument("--card", help="write the ngspice .model card here (needs AC)")
    args = ap.parse_args(argv)

    def body():
        params, figs = fit_grid(*read_grid(args.grid))
        if args.ac:
            params, more = fit_ac(params, read_ac(args.ac))
            figs.update(more)
        elif args.card:
            raise MeasureError("--card needs the ac runs: the poles are part of the model")
        if args.card:
            with open(args.card, "w") as f:
                f.write(model_card(params))
        print_figures({**figures_of(params), **figs})

    run(body)


if __name__ == "__main__":
    main()
