"""Fit of the Verilog-A model's parameters (model/rqm.va) from transistor runs.

The fit never sees the 21 x 21 grid (Ix and Iy each -10..10 uA in 1 uA steps) that the model is
judged on (row model_agreement): its DC points are a coarse product grid off those points
(FIT_UA: +-1.9, +-5.7, +-9.5 uA), which gives the product's parameters and the pins' laws; the
ac runs give the pins' capacitances, the shared output pole pair and each squarer's path.

    python -m measure.fit GRID [AC] [--card FILE]

GRID: a wrdata file with ix, iy (A, the ideal sources' currents), iterm (A, out of the
macro into its termination), vix, viy (V, the pins), on the fit grid. AC: a wrdata file of ac
runs, one block a run, with hr, hi (the macro's output current per A of drive), ixdc, iydc (A)
and drive (1 = Ix driven, 2 = Iy driven). Prints the parameters as figures; --card writes them
as an ngspice .model card for the OSDI device. The ac file also holds zr, zi: the driven pin's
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
GRID_UA = np.arange(-10, 11)          # the comparison grid (row model_agreement)
FIT_UA = np.array([-9.5, -5.7, -1.9, 1.9, 5.7, 9.5])   # the fit grid (benches/model_tr.sp)
FIT_MIN_LEVELS = 4    # least levels of each input on a fit grid (up to cubic in each)
PIN_UMIN = 0.1        # the pin law's tangent below 1 + I/p = PIN_UMIN (model/rqm.va's UMIN)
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


def _columns(*arrays):
    """Equal-length, one-dimensional, finite float arrays."""
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    shape = arrays[0].shape
    if arrays[0].ndim != 1 or any(a.shape != shape for a in arrays):
        raise MeasureError("grid columns differ in length or are not one-dimensional")
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise MeasureError("non-finite value in the grid")
    return arrays


def check_grid(ix, iy, *others):
    """The full 21 x 21 grid of -10..10 uA, each pair once, all values finite."""
    arrays = _columns(ix, iy, *others)
    if arrays[0].shape[0] != len(GRID_UA) ** 2:
        raise MeasureError(f"{arrays[0].shape[0]} grid points, expected {len(GRID_UA) ** 2}")
    kx, ky = _keys(arrays[0]), _keys(arrays[1])
    if len(set(zip(kx.tolist(), ky.tolist()))) != len(kx):
        raise MeasureError("repeated (ix, iy) points in the grid")
    want = set(_keys(GRID_UA * 1e-6).tolist())
    if set(kx.tolist()) != want or set(ky.tolist()) != want:
        raise MeasureError("the inputs are not the grid -10..10 uA in 1 uA steps")
    return arrays


def check_fit_grid(ix, iy, *others):
    """A fit grid: every pair of FIT_MIN_LEVELS or more levels of each input once, both signs
    of each, all values finite, and no point on the comparison grid (GRID_UA x GRID_UA)."""
    arrays = _columns(ix, iy, *others)
    kx, ky = _keys(arrays[0]), _keys(arrays[1])
    pairs = set(zip(kx.tolist(), ky.tolist()))
    if len(pairs) != len(kx):
        raise MeasureError("repeated (ix, iy) points in the fit grid")
    lx, ly = sorted(set(kx.tolist())), sorted(set(ky.tolist()))
    if min(len(lx), len(ly)) < FIT_MIN_LEVELS:
        raise MeasureError(f"a fit grid needs at least {FIT_MIN_LEVELS} levels of each input, "
                           f"not {len(lx)} x {len(ly)}")
    if len(pairs) != len(lx) * len(ly):
        raise MeasureError(f"{len(pairs)} points, not the {len(lx)} x {len(ly)} product grid")
    if min(lx[0], ly[0]) >= 0 or max(lx[-1], ly[-1]) <= 0:
        raise MeasureError("a fit grid needs both signs of each input")
    on = set(_keys(GRID_UA * 1e-6).tolist())
    if any(x in on and y in on for x, y in pairs):
        raise MeasureError("a fit point lies on the 21 x 21 comparison grid: the agreement "
                           "would not be out of sample")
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


def pin_law(v0, r, p, i):
    """A pin's voltage (V) at current i (A): v0 + 2 r p (sqrt(1 + i/p) - 1), the receiver
    diode's square law with slope r at i = 0, on its tangent where 1 + i/p < PIN_UMIN."""
    i = np.asarray(i, dtype=float)
    u = 1 + i / p
    root = 2 * r * p * (np.sqrt(np.maximum(u, PIN_UMIN)) - 1)
    tangent = 2 * r * p * (np.sqrt(PIN_UMIN) - 1) + r / np.sqrt(PIN_UMIN) * (i - p * (PIN_UMIN - 1))
    return v0 + np.where(u >= PIN_UMIN, root, tangent)


def pin_voltage(params, tag, i):
    """The pin `tag` ('x' or 'y') of fitted params, at current i (A)."""
    return pin_law(params[f"v{tag}0"], params[f"r{tag}"], params[f"p{tag}"], i)


def pin_resistance(params, tag, i):
    """Small-signal resistance of a pin (Ohm) at pin current i (A)."""
    r, p = params[f"r{tag}"], params[f"p{tag}"]
    return r / np.sqrt(np.maximum(1 + np.asarray(i, dtype=float) / p, PIN_UMIN))


def fit_pin(i, v, tag="x"):
    """(v0, r, p) of the pin law fitted to currents i (A) and voltages v (V), and the worst
    error (V). The receiver's current p must stay above (1 - PIN_UMIN) of |i| on the data, so
    the fitted points lie on the square law, not on its tangent."""
    from scipy.optimize import least_squares

    i, v = np.asarray(i, dtype=float), np.asarray(v, dtype=float)
    if np.ptp(i) == 0:
        raise MeasureError(f"pin {tag}: no spread of current")
    c2, c1, c0 = np.polyfit(i, v, 2)
    if not c1 > 0:
        raise MeasureError(f"pin {tag}: slope {c1:.4g} Ohm, not a receiver")
    lo = max(1e-6, float(-i.min()) / (1 - PIN_UMIN) * 1.0001)
    # a square law's p from the quadratic's bend, v'' = -r/(2p), where it bends that way
    p0 = min(max(-c1 / (4 * c2) if c2 < 0 else 1e-3, lo * 1.5), 1e-3)
    scale = np.array([1.0, 1e3, 1e-5])
    sol = least_squares(lambda q: pin_law(q[0], q[1], q[2], i) - v,
                        x0=[c0, c1, p0], x_scale=scale,
                        bounds=([-np.inf, 1.0, lo], [np.inf, 1e9, 1.0]))
    v0, r, p = (float(x) for x in sol.x)
    if not sol.success or not r > 0 or not p > lo * 0.9999:
        raise MeasureError(f"pin {tag}: the square law does not fit ({sol.message})")
    return v0, r, p, float(np.abs(pin_law(v0, r, p, i) - v).max())


def fit_grid(ix, iy, iterm, vix, viy):
    """The product's and the pins' parameters (SI units) from a fit grid (check_fit_grid),
    and the fit's worst in-sample residual.

    Returns (params, figures): params as model/rqm.va names them; figures with the
    residual's worst point on the fit grid as a share of full scale (%FS).
    """
    ix, iy, iterm, vix, viy = check_fit_grid(ix, iy, iterm, vix, viy)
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
        v0, r, p, err = fit_pin(i, v, tag)
        params[f"v{tag}0"], params[f"r{tag}"], params[f"p{tag}"] = v0, r, p
        params[f"_pin_{tag}_err_mv"] = err * 1e3
    worst = int(np.argmax(np.abs(resid)))
    figures = {
        "fit_resid_pct_fs": float(np.abs(resid[worst]) / FULL_SCALE * 100),
        "fit_resid_ix_ua": float(ix[worst] * 1e6),
        "fit_resid_iy_ua": float(iy[worst] * 1e6),
        "fit_points": float(len(ix)),
        "pin_fit_err_mv": max(params["_pin_x_err_mv"], params["_pin_y_err_mv"]),
    }
    return params, figures


def path_weights(params, drive, ix, iy):
    """The small-signal shares of squarer 1's path, squarer 2's and the rest in the output's
    response to the driven input (1 = x, 2 = y) at the operating point ix, iy (A); they sum
    to 1. Squarer i's excess is g s^2/(8 Ib) + ecu s^4/(16 Ib Ifs^2), s = Ix +- Iy."""
    if drive not in (1, 2):
        raise MeasureError(f"drive {drive}: 1 (x) or 2 (y)")
    g, ecu = params["g"], params[CURVATURE]

    def ds(s):
        return g * s / (4 * IB) + ecu * s ** 3 / (4 * IB * IFS ** 2)
    d1 = ds(ix + iy)
    d2 = ds(ix - iy) * (1 if drive == 1 else -1)
    h = 1e-9
    if drive == 1:
        total = (product(params, ix + h, iy) - product(params, ix - h, iy)) / (2 * h)
    else:
        total = (product(params, ix, iy + h) - product(params, ix, iy - h)) / (2 * h)
    if abs(total) < 1e-3:
        raise MeasureError(f"no small-signal product at Ix = {ix * 1e6:g}, Iy = {iy * 1e6:g} uA "
                           f"for drive {drive}: the paths' shares are undefined")
    return d1 / total, -d2 / total, (total - d1 + d2) / total


def ac_model(params, f, drive, ix, iy, c_src=C_SRC):
    """The model's output current per A of drive (complex, shape of f; 1 at DC): the driven
    pin's pole, then the two squarers' paths and the rest in their small-signal shares at the
    operating point, then the shared pole pair, as model/rqm.va has them."""
    tag, i = ("x", ix) if drive == 1 else ("y", iy)
    r = pin_resistance(params, tag, i)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    wo = 2 * np.pi * params["fo"]
    pin = 1 / (1 + s * r * (c_src + params[f"c{tag}"]))
    pair = 1 / (1 + s / (wo * params["qo"]) + (s / wo) ** 2)

    def allpass(ta):
        return (1 - s * ta) / (1 + s * ta)
    w1, w2, w0 = path_weights(params, drive, ix, iy)
    paths = (w1 * allpass(params["ta1"]) + w2 * allpass(params["ta2"])
             + w0 * allpass((params["ta1"] + params["ta2"]) / 2))
    return pin * pair * paths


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
    """The pins' capacitances cx, cy (F), the shared pole pair fo (Hz), qo and the two
    squarers' paths ta1, ta2 (s) from ac runs.

    A pin's capacitance is what its admittance shows beyond the bench's source (R_SRC ||
    C_SRC), imaginary part over omega, up to f_pin. The output's parameters fit every run's
    response, taken against its value at the lowest frequency (the model's likewise), up to
    f_max; the runs must hold operating points where each squarer's path dominates. Both
    drives must be there. Returns the updated params and figures: the fit's worst magnitude
    error (dB) and phase error (degrees) up to f_max.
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
    shares = np.array([path_weights(params, d, x, y)[:2] for _, _, x, y, d in data])
    if shares[:, 0].max() < 0.75 or shares[:, 1].max() < 0.75:
        raise MeasureError("the ac runs hold no operating point where one squarer's path "
                           "carries most of the signal: ta1 and ta2 cannot be told apart")

    def resid(p):
        trial = dict(params, fo=p[0] * 1e6, qo=p[1], ta1=p[2] * 1e-9, ta2=p[3] * 1e-9)
        out = []
        for f, hn, ixdc, iydc, drive in data:
            m = ac_model(trial, f, drive, ixdc, iydc)
            e = m / m[0] - hn
            out.extend([e.real, e.imag])
        return np.concatenate(out)

    sol = least_squares(resid, x0=[30.0, 0.6, 3.0, 2.0],
                        bounds=([0.1, 0.1, 0, 0], [1e4, 10, 1e3, 1e3]))
    if not sol.success:
        raise MeasureError(f"ac fit did not converge: {sol.message}")
    params.update(fo=sol.x[0] * 1e6, qo=sol.x[1], ta1=sol.x[2] * 1e-9, ta2=sol.x[3] * 1e-9)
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
               "vx0", "rx", "px", "vy0", "ry", "py", "cx", "cy", "fo", "qo", "ta1", "ta2"]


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
        "vx0_v": params["vx0"], "rx_kohm": params["rx"] / 1e3, "px_ua": params["px"] * 1e6,
        "vy0_v": params["vy0"], "ry_kohm": params["ry"] / 1e3, "py_ua": params["py"] * 1e6,
        **({"cx_pf": params["cx"] * 1e12, "cy_pf": params["cy"] * 1e12,
            "fo_mhz": params["fo"] / 1e6, "qo": params["qo"],
            "ta1_ns": params["ta1"] * 1e9, "ta2_ns": params["ta2"] * 1e9}
           if "fo" in params else {}),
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
