"""measure.lockin on records with a known tone."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.lockin import (IB, measure_file, noise_points, recover, spread,
                            write_points)

ROOT = Path(__file__).resolve().parents[1]
U = 1e-6
F0, A, IREF = 10e3, 0.1 * U, 10 * U


def record(amp=A, sign=1, interference=(), t_end=20.2e-3, dt=0.25e-6, offset=0.0):
    """The multiplier's ideal output: (tone + interference) times a +-IREF square
    reference in phase with the tone, over 2 Ib, plus an output offset."""
    t = np.arange(0, t_end + dt / 2, dt)
    ix = amp * np.sin(2 * np.pi * F0 * t)
    for a, f in interference:
        ix = ix + a * np.sin(2 * np.pi * f * t + 0.3)
    ph = (t * F0) % 1
    iy = sign * IREF * np.where(ph < 0.5, 1.0, -1.0)
    return t, ix * iy / (2 * IB) + offset


def test_tone_alone_is_recovered():
    t, it = record()
    amp, means = recover(t, it, F0, IREF, 0.2e-3, 200)
    assert amp == pytest.approx(A, rel=2e-3)
    assert len(means) == 200


def test_interference_of_whole_cycles_averages_out():
    # 30 and 20 times the tone; both complete whole cycles in the 20 ms window, as do their
    # products with the reference's harmonics
    t, it = record(interference=((3 * U, 1.5e3), (2 * U, 23.35e3)))
    amp, _ = recover(t, it, F0, IREF, 0.2e-3, 200)
    assert amp == pytest.approx(A, rel=5e-3)


def test_interference_off_the_grid_leaks_and_a_longer_record_leaks_less():
    # 1.37 kHz, 30 times the tone, completes 27.4 cycles in 200 periods: it does not cancel
    # (about 11 % here), and over 1000 periods it leaks about a fifth as much
    t, it = record(interference=((3 * U, 1.37e3),), t_end=100.3e-3)
    short, _ = recover(t, it, F0, IREF, 0.2e-3, 200)
    long, _ = recover(t, it, F0, IREF, 0.2e-3, 1000)
    assert 0.02 < abs(short / A - 1) < 0.3
    assert abs(long / A - 1) < abs(short / A - 1) / 3


def test_inverted_reference_gives_minus_the_amplitude():
    t, it = record(sign=-1)
    amp, _ = recover(t, it, F0, IREF, 0.2e-3, 200)
    assert amp == pytest.approx(-A, rel=2e-3)


def test_reference_twice_as_large_halves_the_reading():
    t, it = record()
    amp, _ = recover(t, it, F0, 2 * IREF, 0.2e-3, 200)
    assert amp == pytest.approx(A / 2, rel=2e-3)


def test_output_offset_does_not_average_out():
    t, it = record(offset=1e-9)    # 1 nA against a mean of A/pi = 31.8 nA
    amp, _ = recover(t, it, F0, IREF, 0.2e-3, 200)
    assert amp / A - 1 == pytest.approx(np.pi * IB * 1e-9 / IREF / A, rel=0.01)


@pytest.mark.parametrize("garble", ["nan", "backwards", "too_short", "half_period", "before"])
def test_garbled_record_fails(garble):
    t, it = record()
    start, periods = 0.2e-3, 200
    if garble == "nan":
        it[1000] = np.nan
    elif garble == "backwards":
        t[500], t[501] = t[501], t[500]
    elif garble == "too_short":
        t, it = t[: len(t) // 2], it[: len(it) // 2]
    elif garble == "half_period":
        periods = 199.5
    elif garble == "before":
        start = -1e-4
    with pytest.raises(MeasureError):
        recover(t, it, F0, IREF, start, periods)


def test_file_and_command_line(tmp_path):
    t, it = record()
    path = tmp_path / "lockin.dat"
    rows = "\n".join(f"{a: .12e} {b: .12e} {0: .3e}" for a, b in zip(t, it))
    path.write_text("time iterm v(out)\n" + rows + "\n")
    out = measure_file(path, F0, A, IREF, 0.2e-3, 200, csv=tmp_path / "l.csv")
    assert out["amp_err_pct"] == pytest.approx(0, abs=0.2)
    assert len((tmp_path / "l.csv").read_text().splitlines()) == 201
    r = subprocess.run([sys.executable, "-m", "measure.lockin", str(path), "--amp", "0.05e-6",
                        "--periods", "200"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = dict(s.split(" = ") for s in r.stdout.splitlines())
    assert float(lines["amp_err_pct"]) == pytest.approx(100, abs=0.5)
    path.write_text("time iterm\n0 1e-9\n")
    r = subprocess.run([sys.executable, "-m", "measure.lockin", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0


def pins_record(gain=1.0, offset=0.0, t_end=20.2e-3, dt=0.25e-6):
    """Pin currents (tone + an off-bin interferer near the reference, times the reference)
    and a macro output of the given gain and offset on them."""
    t = np.arange(0, t_end + dt / 2, dt)
    ix = A * np.sin(2 * np.pi * F0 * t) + 0.3 * U * np.sin(2 * np.pi * 10.2537e3 * t)
    iy = IREF * np.where((t * F0) % 1 < 0.5, 1.0, -1.0)
    return t, gain * ix * iy / (2 * IB) + offset, ix, iy


def write_pins(path, t, it, ix, iy, names=("time", "iterm", "ix", "iy")):
    rows = "\n".join(" ".join(f"{v: .12e}" for v in r) for r in zip(t, it, ix, iy))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


def test_macro_share_is_the_reading_less_the_ideal(tmp_path):
    # an ideal macro reads what the ideal multiplier reads: no share, whatever the leak
    p = write_pins(tmp_path / "a.dat", *pins_record())
    out = measure_file(p, F0, A, IREF, 0.2e-3, 200)
    assert abs(out["ideal_err_pct"]) > 0.5           # the interferer leaks, off the bins
    assert out["macro_err_pct"] == pytest.approx(0, abs=1e-9)
    # a macro 2 % low reads 2 % low against the ideal, to the leak's share of it
    p = write_pins(tmp_path / "b.dat", *pins_record(gain=0.98))
    out = measure_file(p, F0, A, IREF, 0.2e-3, 200)
    assert out["macro_err_pct"] == pytest.approx(-2 * (1 + out["ideal_err_pct"] / 100), rel=1e-6)
    # an output offset of +1 nA reads pi Ib 1 nA / Iref / A = +3.14 %
    p = write_pins(tmp_path / "c.dat", *pins_record(offset=1e-9))
    out = measure_file(p, F0, A, IREF, 0.2e-3, 200)
    assert out["macro_err_pct"] == pytest.approx(np.pi * IB * 1e-9 / IREF / A * 100, rel=1e-3)


def test_one_pin_current_alone_fails(tmp_path):
    t, it, ix, iy = pins_record()
    p = tmp_path / "d.dat"
    rows = "\n".join(f"{a: .12e} {b: .12e} {c: .12e}" for a, b, c in zip(t, it, ix))
    p.write_text("time iterm ix\n" + rows + "\n")
    with pytest.raises(MeasureError, match="without the other"):
        measure_file(p, F0, A, IREF, 0.2e-3, 200)


def test_noise_points_repeat_by_seed_and_have_their_sigma(tmp_path):
    t, v = noise_points(3, 0.1 * U, 5e-6, 100.2e-3)
    t2, v2 = noise_points(3, 0.1 * U, 5e-6, 100.2e-3)
    _, v3 = noise_points(4, 0.1 * U, 5e-6, 100.2e-3)
    assert np.array_equal(v, v2) and not np.array_equal(v, v3)
    assert len(t) == 20041 and t[0] == 0 and t[-1] >= 100.2e-3
    assert np.allclose(np.diff(t), 5e-6)
    assert np.std(v) == pytest.approx(0.1 * U, rel=0.03)
    assert abs(np.mean(v)) < 0.01 * U
    path = tmp_path / "n.txt"
    write_points(path, t, v)
    back = np.loadtxt(path)
    assert back.shape == (len(t), 2)
    assert np.allclose(back[:, 1], v, rtol=1e-5)


@pytest.mark.parametrize("bad", [(-1, 0.1 * U, 5e-6, 1e-3), (1.5, 0.1 * U, 5e-6, 1e-3),
                                 (1, 0.0, 5e-6, 1e-3), (1, 0.1 * U, 5e-6, 1e-6)])
def test_noise_points_refuse_bad_settings(bad):
    with pytest.raises(MeasureError):
        noise_points(*bad)


def test_spread_of_known_values_and_of_too_few():
    assert spread([1.0, 3.0]) == pytest.approx((2.0, np.sqrt(2)))
    assert spread([-0.5, -1.5, -1.0]) == pytest.approx((-1.0, 0.5))
    for bad in ([], [1.0], [1.0, np.nan]):
        with pytest.raises(MeasureError):
            spread(bad)
