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
         "vx0": 0.74, "rx1": 5.1e3, "rx2": -70e6, "vy0": 0.72,
         "ry1": 4.9e3, "ry2": -60e6}


def synthetic_grid(p=KNOWN):
    """Source currents on the grid, the pins' voltages and the output the model gives."""
    ix, iy = (a.ravel() for a in np.meshgrid(fit.GRID_UA * U, fit.GRID_UA * U, indexing="ij"))
    vix, viy = np.full_like(ix, 0.8), np.full_like(iy, 0.8)
    for _ in range(20):     # each pin's current depends on its voltage through 10 MOhm
        px, py = fit.pin_currents(ix, iy, vix, viy)
        vix = p["vx0"] + p["rx1"] * px + p["rx2"] * px ** 2
        viy = p["vy0"] + p["ry1"] * py + p["ry2"] * py ** 2
    px, py = fit.pin_currents(ix, iy, vix, viy)
    return ix, iy, fit.product(p, px, py), vix, viy


def test_known_parameters_are_recovered():
    params, figs = fit.fit_grid(*synthetic_grid())
    for k in ("g", "fx", "fy", "exx", "eyy", "exxy", "exyy", "ecu", "vx0", "rx1", "vy0", "ry1"):
        assert params[k] == pytest.approx(KNOWN[k], rel=1e-6, abs=1e-12), k
    assert params["ioff"] == pytest.approx(KNOWN["ioff"], abs=1e-13)
    assert params["rx2"] == pytest.approx(KNOWN["rx2"], rel=1e-4)
    assert figs["fit_resid_pct_fs"] < 1e-6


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


def test_a_point_off_the_law_shows_in_the_residual():
    ix, iy, it, vx, vy = synthetic_grid()
    k = int(np.flatnonzero(np.isclose(ix, 7 * U) & np.isclose(iy, -3 * U))[0])
    it = it.copy()
    it[k] += 0.05 * U                  # 1 %FS at one point
    _, figs = fit.fit_grid(ix, iy, it, vx, vy)
    assert (figs["fit_resid_ix_ua"], figs["fit_resid_iy_ua"]) == pytest.approx((7, -3))
    assert 0.9 < figs["fit_resid_pct_fs"] < 1.0


def test_swapped_inputs_swap_the_terms():
    ix, iy, it, vx, vy = synthetic_grid()
    params, _ = fit.fit_grid(iy, ix, it, vy, vx)
    assert params["fx"] == pytest.approx(KNOWN["fy"], rel=1e-5)
    assert params["exx"] == pytest.approx(KNOWN["eyy"], rel=1e-5)
    assert params["rx1"] == pytest.approx(KNOWN["ry1"], rel=1e-6)


def _drop(arrays, k):
    return [np.delete(a, k) for a in arrays]


@pytest.mark.parametrize("garble", ["missing", "nan", "short_column", "repeated", "wrong_grid",
                                    "not_a_product", "two_d", "flat_pin"])
def test_garbled_grid_fails(garble):
    g = [a.copy() for a in synthetic_grid()]
    if garble == "missing":
        g = _drop(g, 17)
    elif garble == "nan":
        g[2][40] = np.nan
    elif garble == "short_column":
        g[3] = g[3][:-1]
    elif garble == "repeated":
        g[0][5], g[1][5] = g[0][6], g[1][6]
    elif garble == "wrong_grid":
        g[0] = g[0] * 2
    elif garble == "not_a_product":
        g[2] = np.zeros_like(g[2])
    elif garble == "two_d":
        g = [a.reshape(21, 21) for a in g]
    elif garble == "flat_pin":
        g[3] = np.full_like(g[3], 0.7)
    with pytest.raises(MeasureError):
        fit.fit_grid(*g)


POLES = {"cx": 1.7e-12, "cy": 1.2e-12, "fo": 27e6, "qo": 0.55, "ta": 3.1e-9}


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
    short = write(tmp_path / "short.dat", ["ix", "iy", "iterm", "vix", "viy"],
                  [a[:-1] for a in g])
    r = subprocess.run([sys.executable, "-m", "measure.fit", str(short)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "440 grid points" in r.stderr


def test_full_scale_gain_is_the_corners_odd_part():
    f = lambda x, y: fit.product(KNOWN, x * U, y * U)
    odd = (f(10, 10) - f(10, -10) - f(-10, 10) + f(-10, -10)) / 4 / fit.FULL_SCALE
    assert fit.gain_fs(KNOWN) == pytest.approx(odd, rel=1e-12)
    assert fit.gain_fs(KNOWN) != pytest.approx(KNOWN["g"], rel=1e-3)
