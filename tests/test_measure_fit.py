"""measure.fit on synthetic grids and ac runs with known parameters, and on garbled ones."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import fit

ROOT = Path(__file__).resolve().parents[1]
U = 1e-6

# A macro unlike the ideal one in every term, sized like the transistors' fits
KNOWN = {"g": 1.021, "ioff": 1.3e-9, "fx": -2e-4, "fy": 3e-4, "exx": -6e-4, "eyy": 4e-4,
         "exxy": -7e-4, "exyy": 5e-4, "ecu": -2.5e-3,
         "vx0": 0.74, "rx": 5.1e3, "px": 19.5e-6, "vy0": 0.72,
         "ry": 4.9e3, "py": 23e-6}


def synthetic_grid(p=KNOWN, levels=fit.FIT_UA):
    """Source currents on a grid (the fit's unless told), the pins' voltages and the output
    the model gives."""
    ix, iy = (a.ravel() for a in np.meshgrid(levels * U, levels * U, indexing="ij"))
    vix, viy = np.full_like(ix, 0.8), np.full_like(iy, 0.8)
    for _ in range(20):     # each pin's current depends on its voltage through 10 MOhm
        px, py = fit.pin_currents(ix, iy, vix, viy)
        vix = fit.pin_voltage(p, "x", px)
        viy = fit.pin_voltage(p, "y", py)
    px, py = fit.pin_currents(ix, iy, vix, viy)
    return ix, iy, fit.product(p, px, py), vix, viy


def test_known_parameters_are_recovered():
    params, figs = fit.fit_grid(*synthetic_grid())
    for k in ("g", "fx", "fy", "exx", "eyy", "exxy", "exyy", "ecu", "vx0", "rx", "vy0", "ry"):
        assert params[k] == pytest.approx(KNOWN[k], rel=1e-6, abs=1e-12), k
    assert params["ioff"] == pytest.approx(KNOWN["ioff"], abs=1e-13)
    assert params["px"] == pytest.approx(KNOWN["px"], rel=1e-5)
    assert params["py"] == pytest.approx(KNOWN["py"], rel=1e-5)
    assert figs["fit_resid_pct_fs"] < 1e-6
    assert figs["fit_points"] == 36


def test_pin_law_is_the_square_law_and_rises_beyond_full_scale():
    # sqrt law: at i = 3 p the pin is v0 + 2 r p (2 - 1); its slope there is r / 2
    p = KNOWN
    assert fit.pin_voltage(p, "x", 3 * p["px"]) == pytest.approx(p["vx0"] + 2 * p["rx"] * p["px"])
    assert fit.pin_resistance(p, "x", 3 * p["px"]) == pytest.approx(p["rx"] / 2)
    assert fit.pin_resistance(p, "x", -3 * p["px"]) == pytest.approx(p["rx"] / np.sqrt(0.1))
    i = np.linspace(-80, 80, 4001) * U
    v = fit.pin_voltage(p, "x", i)
    assert np.all(np.diff(v) > 0)
    # the tangent joins the root where 1 + i/p = PIN_UMIN, without a step
    i0 = (fit.PIN_UMIN - 1) * p["px"]
    step = fit.pin_voltage(p, "x", i0 + 1e-12) - fit.pin_voltage(p, "x", i0 - 1e-12)
    assert step == pytest.approx(2e-12 * p["rx"] / np.sqrt(fit.PIN_UMIN), rel=1e-3)


def test_the_comparison_grid_is_refused_as_a_fit_grid():
    with pytest.raises(MeasureError, match="comparison grid"):
        fit.fit_grid(*synthetic_grid(levels=fit.GRID_UA.astype(float)))
    # one level on an integer is allowed only where its partner is off the grid
    with pytest.raises(MeasureError, match="comparison grid"):
        fit.fit_grid(*synthetic_grid(levels=np.array([-9.5, -5.0, 5.0, 9.5])))


def test_ideal_product_gives_unit_gain_and_nothing_else():
    p = dict(KNOWN, g=1.0, ioff=0, fx=0, fy=0, exx=0, eyy=0, exxy=0, exyy=0, ecu=0)
    params, _ = fit.fit_grid(*synthetic_grid(p))
    assert params["g"] == pytest.approx(1, rel=1e-9)
    for k in ("ioff", "fx", "fy", "exx", "eyy", "exxy", "exyy", "ecu"):
        assert abs(params[k]) < 1e-9, k


def test_doubled_output_doubles_the_gain():
    ix, iy, it, vx, vy = synthetic_grid()
    params, _ = fit.fit_grid(ix, iy, 2 * it, vx, vy)
    assert params["g"] == pytest.approx(2 * KNOWN["g"], rel=1e-6)


def test_inverted_output_inverts_the_gain():
    ix, iy, it, vx, vy = synthetic_grid()
    params, _ = fit.fit_grid(ix, iy, -it, vx, vy)
    assert params["g"] == pytest.approx(-KNOWN["g"], rel=1e-6)


def test_a_point_off_the_law_shows_in_the_residual():
    ix, iy, it, vx, vy = synthetic_grid()
    k = int(np.flatnonzero(np.isclose(ix, 5.7 * U) & np.isclose(iy, -1.9 * U))[0])
    it = it.copy()
    it[k] += 0.05 * U                  # 1 %FS at one point, shared by the fit with the others
    _, figs = fit.fit_grid(ix, iy, it, vx, vy)
    assert (figs["fit_resid_ix_ua"], figs["fit_resid_iy_ua"]) == pytest.approx((5.7, -1.9))
    assert 0.3 < figs["fit_resid_pct_fs"] < 1.0


def test_swapped_inputs_swap_the_terms():
    ix, iy, it, vx, vy = synthetic_grid()
    params, _ = fit.fit_grid(iy, ix, it, vy, vx)
    assert params["fx"] == pytest.approx(KNOWN["fy"], rel=1e-5)
    assert params["exx"] == pytest.approx(KNOWN["eyy"], rel=1e-5)
    assert params["rx"] == pytest.approx(KNOWN["ry"], rel=1e-6)
    assert params["px"] == pytest.approx(KNOWN["py"], rel=1e-5)


def _drop(arrays, k):
    return [np.delete(a, k) for a in arrays]


@pytest.mark.parametrize("garble", ["missing", "nan", "short_column", "repeated", "wrong_grid",
                                    "not_a_product", "two_d", "flat_pin", "too_few_levels",
                                    "one_sign", "falling_pin"])
def test_garbled_grid_fails(garble):
    g = [a.copy() for a in synthetic_grid()]
    if garble == "missing":
        g = _drop(g, 17)
    elif garble == "too_few_levels":
        g = [a.copy() for a in synthetic_grid(levels=np.array([-9.5, -1.9, 9.5]))]
    elif garble == "one_sign":
        g = [a.copy() for a in synthetic_grid(levels=np.array([1.9, 3.5, 5.7, 9.5]))]
    elif garble == "nan":
        g[2][20] = np.nan
    elif garble == "short_column":
        g[3] = g[3][:-1]
    elif garble == "repeated":
        g[0][5], g[1][5] = g[0][6], g[1][6]
    elif garble == "wrong_grid":
        g[0], g[1] = g[0] * 2 / 1.9, g[1] * 2 / 1.9    # +-2, 6, 10 uA: on the 21 x 21 grid
    elif garble == "not_a_product":
        g[2] = np.zeros_like(g[2])
    elif garble == "two_d":
        g = [a.reshape(6, 6) for a in g]
    elif garble == "flat_pin":
        g[3] = np.full_like(g[3], 0.7)
    elif garble == "falling_pin":
        g[4] = 1.5 - g[4]
    with pytest.raises(MeasureError):
        fit.fit_grid(*g)


POLES = {"cx": 1.7e-12, "cy": 1.2e-12, "fo": 27e6, "qo": 0.55, "ta1": 6.5e-9, "ta2": 1.7e-9}


def synthetic_ac(p):
    """Six runs as the bench makes them: the output current and the driven pin's voltage
    per A of drive (the bench's source impedance in parallel with the pin)."""
    f = np.logspace(4, 9, 101)
    w = 2 * np.pi * f
    runs = []
    for drive in (1, 2):
        for dc in (-10 * U, 0.0, 10 * U):
            ixdc, iydc = (dc, 10 * U) if drive == 1 else (10 * U, dc)
            tag, i = ("x", ixdc) if drive == 1 else ("y", iydc)
            y_pin = 1 / fit.pin_resistance(p, tag, i) + 1j * w * p[f"c{tag}"]
            z = 1 / (1 / fit.R_SRC + 1j * w * fit.C_SRC + y_pin)
            runs.append((f, 0.5 * fit.ac_model(p, f, drive, ixdc, iydc), z, ixdc, iydc,
                         float(drive)))
    return runs


def test_poles_are_recovered():
    params, figs = fit.fit_ac(dict(KNOWN), synthetic_ac(dict(KNOWN, **POLES)))
    for k, v in POLES.items():
        assert params[k] == pytest.approx(v, rel=1e-3), k
    assert figs["ac_fit_err_db"] < 1e-3
    assert figs["ac_fit_err_deg"] < 1e-2


def test_swapped_paths_are_told_apart():
    # squarer 1 slow and squarer 2 fast, and the other way round: each path's own delay
    params, _ = fit.fit_ac(dict(KNOWN), synthetic_ac(dict(KNOWN, **dict(POLES, ta1=1.7e-9,
                                                                            ta2=6.5e-9))))
    assert params["ta1"] == pytest.approx(1.7e-9, rel=1e-3)
    assert params["ta2"] == pytest.approx(6.5e-9, rel=1e-3)


def test_path_weights_follow_the_operating_point():
    p = dict(KNOWN, g=1.0, ioff=0, fx=0, fy=0, exx=0, eyy=0, exxy=0, exyy=0, ecu=0)
    assert fit.path_weights(p, 1, 10 * U, 10 * U) == pytest.approx((1, 0, 0), abs=1e-6)
    assert fit.path_weights(p, 1, -10 * U, 10 * U) == pytest.approx((0, 1, 0), abs=1e-6)
    assert fit.path_weights(p, 1, 0.0, 10 * U) == pytest.approx((0.5, 0.5, 0), abs=1e-6)
    assert fit.path_weights(p, 2, 10 * U, -10 * U) == pytest.approx((0, 1, 0), abs=1e-6)
    with pytest.raises(MeasureError, match="no small-signal product"):
        fit.path_weights(p, 1, 5 * U, 0.0)


def test_ac_at_one_point_alone_fails():
    runs = synthetic_ac(dict(KNOWN, **POLES))
    with pytest.raises(MeasureError, match="told apart"):
        fit.fit_ac(dict(KNOWN), [r for r in runs if r[3] == 0.0 or r[4] == 0.0])


def test_doubled_pin_capacitance_is_seen():
    params, _ = fit.fit_ac(dict(KNOWN), synthetic_ac(dict(KNOWN, **dict(POLES, cx=3.4e-12))))
    assert params["cx"] == pytest.approx(3.4e-12, rel=1e-3)
    assert params["cy"] == pytest.approx(1.2e-12, rel=1e-3)


def test_ac_without_the_y_runs_fails():
    runs = synthetic_ac(dict(KNOWN, **POLES))
    with pytest.raises(MeasureError):
        fit.fit_ac(dict(KNOWN), [r for r in runs if r[5] == 1])


def test_ac_with_a_nan_fails():
    runs = synthetic_ac(dict(KNOWN, **POLES))
    f, h, z, a, b, d = runs[2]
    h = h.copy()
    h[30] = np.nan
    runs[2] = (f, h, z, a, b, d)
    with pytest.raises(MeasureError):
        fit.fit_ac(dict(KNOWN), runs)


def test_ac_with_a_short_column_fails():
    runs = synthetic_ac(dict(KNOWN, **POLES))
    f, h, z, a, b, d = runs[4]
    runs[4] = (f, h, z[:-1], a, b, d)
    with pytest.raises(MeasureError):
        fit.fit_ac(dict(KNOWN), runs)


def test_bandwidth_of_one_pole():
    f = np.logspace(4, 9, 2001)
    h = 1 / (1 + 1j * f / 20e6)
    assert fit.bandwidth(f, h) == pytest.approx(20e6, rel=2e-3)
    with pytest.raises(MeasureError):
        fit.bandwidth(f[:100], h[:100])


def test_card_names_every_parameter():
    card = fit.model_card(dict(KNOWN, **POLES))
    assert card.startswith(".model rqm_fit rqm\n")
    for k in fit.PARAM_ORDER:
        assert f"+ {k}=" in card
    with pytest.raises(MeasureError):
        fit.model_card(KNOWN)          # no poles


def write(path, names, cols):
    rows = [" ".join(f"{v: .10e}" for v in [k, *vals]) for k, vals in enumerate(zip(*cols))]
    path.write_text(" ".join(["index", *names]) + "\n" + "\n".join(rows) + "\n")
    return path


def test_command_line_prints_the_gain_and_fails_on_a_short_file(tmp_path):
    g = synthetic_grid()
    good = write(tmp_path / "grid.dat", ["ix", "iy", "iterm", "vix", "viy"], g)
    r = subprocess.run([sys.executable, "-m", "measure.fit", str(good)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = dict(s.split(" = ") for s in r.stdout.splitlines())
    assert float(lines["gain"]) == pytest.approx(KNOWN["g"], rel=1e-5)
    assert float(lines["offset_ua"]) == pytest.approx(KNOWN["ioff"] * 1e6, abs=1e-6)
    assert float(lines["fit_points"]) == 36
    short = write(tmp_path / "short.dat", ["ix", "iy", "iterm", "vix", "viy"],
                  [a[:-1] for a in g])
    r = subprocess.run([sys.executable, "-m", "measure.fit", str(short)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "not the 6 x 6 product grid" in r.stderr


def test_full_scale_gain_is_the_corners_odd_part():
    f = lambda x, y: fit.product(KNOWN, x * U, y * U)
    odd = (f(10, 10) - f(10, -10) - f(-10, 10) + f(-10, -10)) / 4 / fit.FULL_SCALE
    assert fit.gain_fs(KNOWN) == pytest.approx(odd, rel=1e-12)
    assert fit.gain_fs(KNOWN) != pytest.approx(KNOWN["g"], rel=1e-3)
