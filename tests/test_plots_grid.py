"""scripts/plots.py's grid error curve on a made-up record of the dcgrid bench's shape."""

import pytest

from plotcheck import plots, png_chunks

TT = "tt_1v80_27c"


def make_run(sheet, printed=None, drop=None, repeat=None):
    """A dcgrid run folder as signoff leaves it: dcgrid.dat (wrdata, one block, the grid's
    441 points) and post.log with measure.grid's figures. The made-up product has a gain of
    0.999 and an x feedthrough of 0.15 % FS at full scale; drop leaves one point out, repeat
    writes one point twice in place of another."""
    d = sheet / "tt" / "spec" / "dcgrid" / TT
    d.mkdir(parents=True)
    rows, worst = [], 0.0
    for y in range(-10, 11):
        for x in range(-10, 11):
            if (x, y) == drop:
                continue
            px, py = ((x, y) if (x, y) != repeat else (-10, -10))
            ix, iy = px * 1e-6, py * 1e-6
            it = 0.999 * ix * iy / 20e-6 + 7.5e-4 * ix
            worst = max(worst, abs(it - ix * iy / 20e-6) / 5e-6 * 100)
            rows.append(f" {ix:.10e} {ix:.10e} {iy:.10e} {it:.10e} 0.74 0.74 0.81")
    (d / "dcgrid.dat").write_text(" i-sweep ix iy iterm vix viy vibias\n" + "\n".join(rows) + "\n")
    (d / "post.log").write_text(f"err_pct_fs = {worst if printed is None else printed:.6g}\n"
                                "gain = 0.999\n")
    return d


def test_grid_error_draws_a_small_png_without_text(tmp_path):
    make_run(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    figs = {}
    plots.grid_error(str(tmp_path), str(out), figs)
    png = out / "grid_error.png"
    assert png.stat().st_size < 70_000
    assert not {"tEXt", "zTXt", "iTXt"} & set(png_chunks(png))
    # gain 0.999 and 0.15 % FS of x feedthrough: largest where both add, Ix = Iy = -10 uA
    assert figs["grid_err_max_pct_fs"] == pytest.approx(0.25, abs=1e-6)
    assert figs["grid_err_max_signed_pct_fs"] == pytest.approx(-0.25, abs=1e-6)
    assert (figs["grid_err_worst_ix_ua"], figs["grid_err_worst_iy_ua"]) == (-10, -10)
    assert figs["grid_err_axes_max_pct_fs"] == pytest.approx(0.15, abs=1e-6)


def test_grid_error_refuses_a_record_that_disagrees_with_the_bench(tmp_path):
    make_run(tmp_path, printed=0.5)
    with pytest.raises(plots.PlotError, match="printed"):
        plots.grid_error(str(tmp_path), str(tmp_path), {})


def test_grid_error_refuses_a_short_grid(tmp_path):
    make_run(tmp_path, drop=(3, 4))
    with pytest.raises(plots.PlotError, match="440 points"):
        plots.grid_error(str(tmp_path), str(tmp_path), {})


def test_grid_error_refuses_a_repeated_point(tmp_path):
    make_run(tmp_path, repeat=(3, 4))
    with pytest.raises(plots.PlotError, match="repeated"):
        plots.grid_error(str(tmp_path), str(tmp_path), {})


def test_grid_error_needs_the_bench_figure(tmp_path):
    d = make_run(tmp_path)
    (d / "post.log").write_text("gain = 0.999\n")
    with pytest.raises(plots.PlotError, match="err_pct_fs"):
        plots.grid_error(str(tmp_path), str(tmp_path), {})
