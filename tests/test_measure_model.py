"""measure.model: the model against the transistors, on records with known answers."""

import numpy as np
import pytest

from measure import MeasureError
from measure import fit, model

U = 1e-6


def grid(out=lambda x, y: x * y / (2 * fit.IB)):
    ix, iy = (a.ravel() for a in np.meshgrid(fit.GRID_UA * U, fit.GRID_UA * U, indexing="ij"))
    return ix, iy, out(ix, iy)


def test_agreement_finds_the_worst_point_and_its_size():
    tr = grid()
    va = list(grid())
    va[2] = va[2].copy()
    k = int(np.flatnonzero(np.isclose(tr[0], 7 * U) & np.isclose(tr[1], -3 * U))[0])
    j = int(np.flatnonzero(np.isclose(tr[0], -2 * U) & np.isclose(tr[1], 9 * U))[0])
    va[2][k] += 0.02 * U               # 0.4 %FS
    va[2][j] -= 0.01 * U               # 0.2 %FS, the other sign
    worst, wx, wy, points = model.agreement(tr, va)
    assert worst == pytest.approx(0.4, rel=1e-6)
    assert (wx, wy) == pytest.approx((7, -3))
    assert len(points) == 441
    # the other order: the larger error on the other point, with a negative sign
    va[2][k] -= 0.02 * U
    va[2][k] += 0.005 * U
    va[2][j] -= 0.02 * U
    worst, wx, wy, _ = model.agreement(tr, va)
    assert worst == pytest.approx(0.6, rel=1e-6)
    assert (wx, wy) == pytest.approx((-2, 9))


def test_agreement_does_not_care_for_the_order_of_points():
    tr = grid()
    va = [a[::-1].copy() for a in grid(lambda x, y: x * y / (2 * fit.IB) + 0.01 * U)]
    worst, _, _, _ = model.agreement(tr, va)
    assert worst == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("garble", ["missing", "nan", "other_grid"])
def test_agreement_refuses_garbled_grids(garble):
    tr = grid()
    va = [a.copy() for a in grid()]
    if garble == "missing":
        va = [a[:-1] for a in va]
    elif garble == "nan":
        va[2][3] = np.nan
    elif garble == "other_grid":
        va[0] = va[0] * 1.5
    with pytest.raises(MeasureError):
        model.agreement(tr, va)


def test_delay_of_a_pure_delay_and_its_sign():
    f = np.logspace(4, 9, 101)
    h = 0.5 * np.exp(-2j * np.pi * f * 25e-9)
    assert model.delay_ns(f, h, 1e6) == pytest.approx(25, rel=1e-6)
    # an inverting response has the same delay: the sign at low frequency is taken out
    assert model.delay_ns(f, -h, 1e6) == pytest.approx(25, rel=1e-6)
    # a lead reads negative
    assert model.delay_ns(f, np.conj(h), 1e6) == pytest.approx(-25, rel=1e-6)
    # one pole: atan(w tau)/w
    h1 = 1 / (1 + 2j * np.pi * f * 8e-9)
    want = np.arctan(2 * np.pi * 1e6 * 8e-9) / (2 * np.pi * 1e6) * 1e9
    assert model.delay_ns(f, h1, 1e6) == pytest.approx(want, rel=1e-4)


@pytest.mark.parametrize("garble", ["outside", "nan", "short", "falling"])
def test_delay_refuses_garbled_runs(garble):
    f = np.logspace(4, 9, 101)
    h = np.exp(-2j * np.pi * f * 25e-9)
    f_at = 1e6
    if garble == "outside":
        f_at = 2e9
    elif garble == "nan":
        h[10] = np.nan
    elif garble == "short":
        h = h[:-1]
    elif garble == "falling":
        f = f[::-1]
    with pytest.raises(MeasureError):
        model.delay_ns(f, h, f_at)


def test_least_slope_finds_the_flattest_step_in_both_orders():
    i = np.linspace(-40, 40, 21) * U
    other = np.repeat([-1.0, 1.0], len(i)) * 40 * U
    v1 = 0.7 + 5e3 * i
    v2 = 0.7 + 3e3 * i
    for a, b, want in ((v1, v2, 3e3), (v2, v1, 3e3)):
        s, at = model.least_slope(np.concatenate([i, i]), np.concatenate([a, b]), other)
        assert s == pytest.approx(want, rel=1e-9)
    # a pin law that turns over beyond full scale shows a negative slope, where it turns
    v = 0.7 + 5e3 * i - 70e6 * i ** 2
    s, at = model.least_slope(i, v, np.zeros_like(i))
    assert s < 0 and at > 30 * U


@pytest.mark.parametrize("garble", ["nan", "short", "one_point", "repeated"])
def test_least_slope_refuses_garbled_sweeps(garble):
    i = np.linspace(-40, 40, 21) * U
    v, o = 0.7 + 5e3 * i, np.zeros_like(i)
    if garble == "nan":
        v[4] = np.nan
    elif garble == "short":
        v = v[:-1]
    elif garble == "one_point":
        i, v, o = i[:1], v[:1], o[:1]
    elif garble == "repeated":
        i[5] = i[4]
    with pytest.raises(MeasureError):
        model.least_slope(i, v, o)
