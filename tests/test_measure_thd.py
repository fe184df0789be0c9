"""measure.thd on sines with known harmonics."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.thd import thd

ROOT = Path(__file__).resolve().parents[1]
F0 = 1e6
U = 1e-6


def record(harmonics, stop=8e-6, step=1e-9, offset=0.3 * U, seed=1):
    """Time points with ngspice-like uneven steps, and a sum of harmonics h: (amp, phase)."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate(([0], step * rng.uniform(0.5, 1.5, int(stop / step * 1.1)))))
    t = t[t <= stop]
    t = np.append(t, stop)
    i = offset + sum(a * np.sin(2 * np.pi * h * F0 * t + ph) for h, (a, ph) in harmonics.items())
    return t, i


def test_pure_sine_is_clean():
    t, i = record({1: (8 * U, 0.4)})
    f = thd(t, i)
    assert f["thd_pct"] < 1e-3
    assert f["fund_ua"] == pytest.approx(8.0, rel=1e-4)


def test_known_second_and_third():
    t, i = record({1: (8 * U, 0.1), 2: (0.08 * U, 1.0), 3: (0.04 * U, -2.0)})
    f = thd(t, i)
    assert f["thd_pct"] == pytest.approx(np.sqrt(1.25), rel=1e-3)
    assert f["h2_pct"] == pytest.approx(1.0, rel=1e-3)
    assert f["h3_pct"] == pytest.approx(0.5, rel=1e-3)
    assert f["fund_ua"] == pytest.approx(8.0, rel=1e-4)


def test_second_harmonic_phase_against_the_fundamental():
    # sin 1 with sin 2 in phase: phi2 - 2 phi1 of the cosine series is 90 degrees
    t, i = record({1: (8 * U, 0.0), 2: (0.08 * U, 0.0)})
    assert thd(t, i)["h2_phase_deg"] == pytest.approx(90, abs=0.05)
    # the whole record later by 0.3 rad of the fundamental: unchanged
    t, i = record({1: (8 * U, 0.3), 2: (0.08 * U, 0.6)})
    assert thd(t, i)["h2_phase_deg"] == pytest.approx(90, abs=0.05)
    # the second harmonic's sign swapped: 180 degrees away
    t, i = record({1: (8 * U, 0.3), 2: (-0.08 * U, 0.6)})
    assert thd(t, i)["h2_phase_deg"] == pytest.approx(270, abs=0.05)
    # the second 45 degrees late against twice the fundamental
    t, i = record({1: (8 * U, 0.0), 2: (0.08 * U, -np.pi / 4)})
    assert thd(t, i)["h2_phase_deg"] == pytest.approx(45, abs=0.05)


def test_ninth_counts_and_tenth_does_not():
    t, i = record({1: (8 * U, 0), 9: (0.16 * U, 0), 10: (0.8 * U, 0)})
    f = thd(t, i)
    assert f["thd_pct"] == pytest.approx(2.0, rel=1e-3)
    assert f["h2_pct"] < 1e-3


def test_amplitude_scales():
    t, i = record({1: (3 * U, 0)})
    assert thd(t, i)["fund_ua"] == pytest.approx(3.0, rel=1e-4)


def test_window_is_exactly_four_periods():
    # 10 ns beyond the window (3 + 4 = 7 us) the signal jumps; 10 ns before it, it is
    # garbage. Neither may leak in, nor may the 4.6 periods on record be used.
    t, i = record({1: (8 * U, 0), 2: (0.08 * U, 0)}, stop=7.6e-6)
    i = np.where(t > 7.01e-6, 50 * U, i)
    i = np.where(t < 2.99e-6, -50 * U * np.cos(7.3e6 * t), i)
    f = thd(t, i)
    assert f["h2_pct"] == pytest.approx(1.0, rel=1e-3)
    assert f["thd_pct"] == pytest.approx(1.0, rel=1e-3)


def test_other_window():
    t, i = record({1: (8 * U, 0), 3: (0.4 * U, 0)}, stop=20e-6)
    f = thd(t, i, f0=F0, start=10e-6, periods=8)
    assert f["h3_pct"] == pytest.approx(5.0, rel=1e-3)


def test_short_record_fails():
    t, i = record({1: (8 * U, 0)}, stop=6.9e-6)
    with pytest.raises(MeasureError, match="outside record"):
        thd(t, i)


def test_record_starting_late_fails():
    t, i = record({1: (8 * U, 0)})
    with pytest.raises(MeasureError, match="outside record"):
        thd(t[t > 3.1e-6], i[t > 3.1e-6])


def test_dead_output_fails():
    t, i = record({1: (0, 0)})
    with pytest.raises(MeasureError, match="dead"):
        thd(t, i)
    with pytest.raises(MeasureError, match="dead"):
        thd(t, 0.05 * U * np.sin(2 * np.pi * F0 * t))


def test_nan_fails():
    t, i = record({1: (8 * U, 0)})
    i[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        thd(t, i)


def write(path, names, cols):
    rows = [" ".join(f"{v: .8e}" for v in vals) for vals in zip(*cols)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.thd", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_cli(tmp_path):
    t, i = record({1: (8 * U, 0), 2: (0.08 * U, 0)})
    p = write(tmp_path / "thd.txt", ["time", "iterm", "v(out)"], [t, i, t * 0])
    r = cli(p, "--f0", "1e6", "--start", "3e-6", "--periods", "4")
    assert r.returncode == 0, r.stderr
    fig = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert set(fig) == {"thd_pct", "h2_pct", "h2_phase_deg", "h3_pct", "fund_ua"}
    assert float(fig["thd_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(fig["fund_ua"]) == pytest.approx(8.0, rel=1e-4)
    r = cli(p, "--start", "4e-6")          # the window ends exactly at the record end
    assert r.returncode == 0, r.stderr
    r = cli(p, "--start", "4.5e-6")
    assert r.returncode != 0 and r.stdout == ""
    p = write(tmp_path / "bad.txt", ["time", "i(vterm)"], [t, i])
    r = cli(p)
    assert r.returncode != 0 and "iterm" in r.stderr
