"""measure.grid on grids with known errors."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.grid import product_error, read_grid

ROOT = Path(__file__).resolve().parents[1]
U = 1e-6


def full_grid():
    ix, iy = np.meshgrid(np.arange(-10, 11) * U, np.arange(-10, 11) * U, indexing="ij")
    return ix.ravel(), iy.ravel()


def ideal(ix, iy):
    return ix * iy / 20e-6


def at(ix, iy, x_ua, y_ua):
    return int(np.flatnonzero(np.isclose(ix, x_ua * U) & np.isclose(iy, y_ua * U))[0])


def write(path, names, cols):
    """An ngspice wrdata file: header, then the scale and one column per vector."""
    rows = [" ".join(f"{v: .8e}" for v in [k, *vals]) for k, vals in enumerate(zip(*cols))]
    path.write_text(" ".join(["index", *names]) + "\n" + "\n".join(rows) + "\n")
    return path


def test_exact_product_is_zero():
    ix, iy = full_grid()
    f = product_error(ix, iy, ideal(ix, iy))
    assert f["err_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert f["gain"] == pytest.approx(1, rel=1e-12)
    assert f["offset_ua"] == pytest.approx(0, abs=1e-12)


def test_injected_error_is_three_percent_at_its_point():
    ix, iy = full_grid()
    iterm = ideal(ix, iy)
    iterm[at(ix, iy, 7, -3)] += 0.15 * U
    f = product_error(ix, iy, iterm)
    assert f["err_pct_fs"] == pytest.approx(3.0, abs=1e-9)
    assert (f["worst_ix_ua"], f["worst_iy_ua"]) == pytest.approx((7, -3))


def test_offset_is_read_at_zero_inputs():
    ix, iy = full_grid()
    iterm = ideal(ix, iy) + 0.2 * U
    f = product_error(ix, iy, iterm)
    assert f["offset_ua"] == pytest.approx(0.2)
    assert f["err_pct_fs"] == pytest.approx(4.0)
    assert f["gain"] == pytest.approx(1)


def test_doubled_product_fails_by_full_scale():
    ix, iy = full_grid()
    f = product_error(ix, iy, 2 * ideal(ix, iy))
    assert f["err_pct_fs"] == pytest.approx(100)
    assert f["gain"] == pytest.approx(2)
    assert abs(f["worst_ix_ua"]) == abs(f["worst_iy_ua"]) == pytest.approx(10)


def test_sign_swapped_product_fails_by_twice_full_scale():
    ix, iy = full_grid()
    f = product_error(ix, iy, -ideal(ix, iy))
    assert f["err_pct_fs"] == pytest.approx(200)
    assert f["gain"] == pytest.approx(-1)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_larger_of_two_errors_wins(flip, reverse):
    ix, iy = full_grid()
    iterm = ideal(ix, iy)
    small, large = ((2, 3), (-4, 5)) if not flip else ((-4, 5), (2, 3))
    iterm[at(ix, iy, *small)] += 0.1 * U
    iterm[at(ix, iy, *large)] -= 0.2 * U
    if reverse:
        ix, iy, iterm = ix[::-1], iy[::-1], iterm[::-1]
    f = product_error(ix, iy, iterm)
    assert f["err_pct_fs"] == pytest.approx(4.0)
    assert (f["worst_ix_ua"], f["worst_iy_ua"]) == pytest.approx(large)


def test_pin_ranges():
    ix, iy = full_grid()
    f = product_error(ix, iy, ideal(ix, iy), pins={"vix": 0.6 + ix / U * 0.01})
    assert (f["vix_min"], f["vix_max"]) == pytest.approx((0.5, 0.7))


def test_missing_point_fails():
    ix, iy = full_grid()
    with pytest.raises(MeasureError, match="440 points"):
        product_error(ix[1:], iy[1:], ideal(ix, iy)[1:])


def test_duplicated_point_fails():
    ix, iy = full_grid()
    ix[5], iy[5] = ix[6], iy[6]
    with pytest.raises(MeasureError, match="repeated"):
        product_error(ix, iy, ideal(ix, iy))


def test_nan_fails():
    ix, iy = full_grid()
    iterm = ideal(ix, iy)
    iterm[17] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        product_error(ix, iy, iterm)


def test_wrong_grid_values_fail():
    ix, iy = full_grid()
    with pytest.raises(MeasureError, match="not the grid"):
        product_error(ix * 1e3, iy * 1e3, ideal(ix, iy) * 1e6)


def test_smaller_grid_with_points():
    ix, iy = np.meshgrid(np.array([-10, 0, 10]) * U, np.array([-10, 0, 10]) * U)
    ix, iy = ix.ravel(), iy.ravel()
    iterm = ideal(ix, iy)
    iterm[at(ix, iy, 10, -10)] += 0.25 * U
    f = product_error(ix, iy, iterm, points=9, grid_ua=None)
    assert f["err_pct_fs"] == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        product_error(ix, iy, iterm)          # the default insists on 441 points


def test_file_round_trip_and_case_insensitive_names(tmp_path):
    ix, iy = full_grid()
    p = write(tmp_path / "g.txt", ["IX", "iy", "I(ITERM)", "v(vix)"],
              [ix, iy, ideal(ix, iy), ix * 0 + 0.9])
    gx, gy, gt, pins = read_grid(p)
    f = product_error(gx, gy, gt, pins=pins)
    assert f["err_pct_fs"] == pytest.approx(0, abs=1e-6)
    assert f["vix_max"] == pytest.approx(0.9)


def test_missing_column_fails(tmp_path):
    ix, iy = full_grid()
    p = write(tmp_path / "g.txt", ["ix", "iy", "iout"], [ix, iy, ideal(ix, iy)])
    with pytest.raises(MeasureError, match="iterm"):
        read_grid(p)


def test_garbled_line_fails(tmp_path):
    ix, iy = full_grid()
    p = write(tmp_path / "g.txt", ["ix", "iy", "iterm"], [ix, iy, ideal(ix, iy)])
    lines = p.read_text().splitlines()
    lines[100] = lines[100].replace("e-06", "e-O6", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_grid(p)


def test_short_line_fails(tmp_path):
    ix, iy = full_grid()
    p = write(tmp_path / "g.txt", ["ix", "iy", "iterm"], [ix, iy, ideal(ix, iy)])
    lines = p.read_text().splitlines()
    lines[50] = lines[50].rsplit(" ", 1)[0]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_grid(p)


def test_nan_in_file_fails(tmp_path):
    ix, iy = full_grid()
    iterm = ideal(ix, iy)
    iterm[3] = np.nan
    p = write(tmp_path / "g.txt", ["ix", "iy", "iterm"], [ix, iy, iterm])
    with pytest.raises(MeasureError, match="non-finite"):
        read_grid(p)


def test_header_only_fails(tmp_path):
    p = tmp_path / "g.txt"
    p.write_text(" i-sweep ix iy iterm\n")
    with pytest.raises(MeasureError, match="without data"):
        read_grid(p)


def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.grid", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_cli_on_ngspice_case():
    r = cli("tests/cases/grid_case.txt")
    assert r.returncode == 0, r.stderr
    fig = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(fig["err_pct_fs"]) == pytest.approx(3.0, abs=1e-6)
    assert (float(fig["worst_ix_ua"]), float(fig["worst_iy_ua"])) == (7, -3)
    assert float(fig["gain"]) == pytest.approx(1, abs=1e-3)
    assert float(fig["offset_ua"]) == pytest.approx(0, abs=1e-9)
    assert (float(fig["vix_min"]), float(fig["vix_max"])) == pytest.approx((0.8, 1.0))
    assert "viy_min" in fig and "vibias_max" in fig


def test_cli_fails_on_missing_file_and_short_grid(tmp_path):
    r = cli(tmp_path / "none.txt")
    assert r.returncode != 0 and "error" in r.stderr and r.stdout == ""
    lines = (ROOT / "tests/cases/grid_case.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    r = cli(short)
    assert r.returncode != 0 and "440 points" in r.stderr and r.stdout == ""
