"""scripts/plots.py's lock-in curve on a made-up record of the lockin bench's shape."""

import numpy as np
import pytest

from plotcheck import plots, png_chunks

TT = "tt_1v80_27c"


def make_run(sheet, amp_ua=0.1, periods=1000, printed=None, wave_rows=600):
    """A lockin run folder as scripts/model_bench.py leaves it: command.log, lockin.csv and
    lockin_wave.csv. The per-period means scatter about the tone's pi-scaled mean."""
    d = sheet / "lockin" / "spec" / "lockin" / TT
    d.mkdir(parents=True)
    rng = np.random.default_rng(1)
    mean = amp_ua / np.pi + rng.normal(0, 0.05, periods)
    running = np.pi * np.cumsum(mean) / np.arange(1, periods + 1)
    with open(d / "lockin.csv", "w") as f:
        f.write("period,t_end_ms,mean_ua,amp_running_ua\n")
        for k in range(periods):
            f.write(f"{k + 1},{0.2 + (k + 1) * 0.1:.6f},{mean[k]:.8f},{running[k]:.8f}\n")
    with open(d / "lockin_wave.csv", "w") as f:
        f.write("t_us,iterm_ua\n")
        for k in range(wave_rows):
            t = 200 + 0.5 * k
            f.write(f"{t:.3f},{np.sin(2 * np.pi * t / 43):.6f}\n")
    amp = running[-1] if printed is None else printed
    (d / "command.log").write_text(
        f"amp_err_pct = -0.9\namp_err_sd_pct = 0.7\nideal_err_pct = -0.2\n"
        f"macro_err_pct = -0.7\namp_ua = 0.0991\namp_seed1_ua = {amp:.8g}\nseeds = 8\n"
        f"periods = {periods}\nrecord_ms = 100.2\n"
        "model_gain = 1.0028\nmodel_offset_ua = 0.00073\n")
    return d


def test_lockin_draws_a_small_png_without_text(tmp_path):
    make_run(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    figs = {}
    plots.lockin(str(tmp_path), str(out), figs)
    png = out / "lockin.png"
    assert png.stat().st_size < 70_000
    assert not {"tEXt", "zTXt", "iTXt"} & set(png_chunks(png))
    assert figs["lockin_periods"] == 1000
    assert figs["lockin_model_gain"] == pytest.approx(1.0028)
    assert figs["lockin_seeds"] == 8
    assert figs["lockin_amp_err_sd_pct"] == pytest.approx(0.7)


def test_lockin_refuses_a_record_that_disagrees_with_the_bench(tmp_path):
    make_run(tmp_path, printed=0.2)
    with pytest.raises(plots.PlotError, match="printed"):
        plots.lockin(str(tmp_path), str(tmp_path), {})


def test_lockin_refuses_a_short_record(tmp_path):
    make_run(tmp_path, periods=999)
    with pytest.raises(plots.PlotError, match="periods"):
        plots.lockin(str(tmp_path), str(tmp_path), {})


def test_lockin_refuses_a_missing_run(tmp_path):
    with pytest.raises(plots.PlotError, match="no run"):
        plots.lockin(str(tmp_path), str(tmp_path), {})


def test_only_draws_the_named_curve(tmp_path):
    make_run(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(tmp_path), str(out), "--only", "lockin"]) == 0
    assert [p.name for p in out.iterdir()] == ["lockin.png"]
    assert "lockin_amp_seed1_ua" in (tmp_path / "figures.txt").read_text()
