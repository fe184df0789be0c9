"""measure.func on held points with known currents."""

import numpy as np
import pytest

from measure import MeasureError
from measure.func import func_check, main, parse_points

U = 1e-6
VDDD = 1.8
T = np.linspace(0, 8e-6, 8001)        # 1 ns steps
# Five points of the four quadrants, from 2 us; expected 5, -5, -5, 5 and 0 uA.
WINDOWS = [(2.0e-6, 2.9e-6, 10, 10), (3.0e-6, 3.9e-6, 10, -10), (4.0e-6, 4.9e-6, -10, 10),
           (5.0e-6, 5.9e-6, -10, -10), (6.0e-6, 6.9e-6, 0, 0)]
POINTS = ",".join(f"{a:g}:{b:g}:{x:g}:{y:g}" for a, b, x, y in WINDOWS)


def held(values_ua, windows=WINDOWS):
    """20 uA through the first 80% of each window (must not count), then the value,
    held 50 ns past the window's end."""
    i = np.zeros_like(T)
    for (t0, t1, _, _), v in zip(windows, values_ua):
        tail = t1 - 0.2 * (t1 - t0)
        i[(T > t0 - 1e-12) & (T < t1 + 50e-9)] = 20 * U
        i[(T > tail - 1e-12) & (T < t1 + 50e-9)] = v * U
    return i


def ready_at(t_rise):
    return np.interp(T, [t_rise, t_rise + 10e-9], [0, VDDD])


def test_known_errors():
    # Errors 2, 1, 3, 0 and 2 %FS: the third window is the worst.
    f = func_check(T, held([5.1, -5.05, -4.85, 5.0, 0.1]), ready_at(1.5e-6), VDDD, WINDOWS)
    assert f["err_pct_fs"] == pytest.approx(3.0, abs=1e-9)
    assert f["ready_ok"] == 1
    assert [f[f"i_{n}_ua"] for n in range(1, 6)] == pytest.approx([5.1, -5.05, -4.85, 5.0, 0.1])
    assert [f[f"err_pct_{n}"] for n in range(1, 6)] == pytest.approx([2, 1, 3, 0, 2])


def test_sign_error_is_large():
    f = func_check(T, held([5, 5, -5, 5, 0]), ready_at(1.5e-6), VDDD, WINDOWS)
    assert f["err_pct_fs"] == pytest.approx(200)
    assert f["err_pct_2"] == pytest.approx(200)


def test_mean_is_over_the_last_fifth_time_weighted():
    # A ramp from 4 to 6 uA across the last 20% of one window, sampled ten times more
    # densely in its first half: the time-weighted mean is 5 uA, a sample mean 4.6.
    t = np.concatenate((np.linspace(0, 2.9e-6, 2901), np.linspace(2.9e-6, 3e-6, 11)[1:]))
    i = np.interp(t, [2.8e-6, 3.0e-6], [4 * U, 6 * U])
    i[t < 2.8e-6 - 1e-12] = 50 * U
    r = np.interp(t, [1e-6, 1.01e-6], [0, VDDD])
    f = func_check(t, i, r, VDDD, [(2.0e-6, 3.0e-6, 10, 10)])
    assert f["i_1_ua"] == pytest.approx(5.0, abs=1e-9)
    assert f["err_pct_fs"] == pytest.approx(0, abs=1e-6)


def test_ready_after_first_window_fails():
    with pytest.raises(MeasureError, match="READY"):
        func_check(T, held([5, -5, -5, 5, 0]), ready_at(2.5e-6), VDDD, WINDOWS)
    with pytest.raises(MeasureError, match="READY"):
        func_check(T, held([5, -5, -5, 5, 0]), ready_at(2.0e-6), VDDD, WINDOWS)


def test_ready_never_rises_fails():
    with pytest.raises(MeasureError, match="READY"):
        func_check(T, held([5, -5, -5, 5, 0]), np.zeros_like(T), VDDD, WINDOWS)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError, match="outside record"):
        func_check(T, held([5, -5, -5, 5, 0]), ready_at(1.5e-6), VDDD,
                   WINDOWS + [(7.5e-6, 8.5e-6, 1, 1)])


def test_parse_points():
    assert parse_points("2e-6:3e-6:10:-10,3e-6:4e-6:0:5") == [(2e-6, 3e-6, 10, -10),
                                                             (3e-6, 4e-6, 0, 5)]
    for bad in ("2e-6:3e-6:10", "2e-6:3e-6:10:x", "", "2e-6:3e-6:1:1,"):
        with pytest.raises(MeasureError):
            parse_points(bad)
    with pytest.raises(MeasureError, match="bad window"):
        func_check(T, T * 0, ready_at(1e-6), VDDD, [(3e-6, 2e-6, 1, 1)])


def write(path, names, cols):
    rows = [" ".join(f"{v: .8e}" for v in vals) for vals in zip(*cols)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_cli(tmp_path, capsys):
    p = write(tmp_path / "f.txt", ["time", "iterm", "v(ready)"],
              [T, held([5.1, -5.05, -4.85, 5.0, 0.1]), ready_at(1.5e-6)])
    main([str(p), "--vddd", "1.8", "--points", POINTS])
    f = {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.splitlines())}
    assert f["err_pct_fs"] == pytest.approx(3.0, abs=1e-6)
    assert f["ready_ok"] == 1
    assert f["i_3_ua"] == pytest.approx(-4.85, abs=1e-6)


def test_cli_missing_column_fails(tmp_path, capsys):
    p = write(tmp_path / "f.txt", ["time", "iterm"], [T, held([5, -5, -5, 5, 0])])
    with pytest.raises(SystemExit) as e:
        main([str(p), "--vddd", "1.8", "--points", POINTS])
    assert e.value.code != 0
    out = capsys.readouterr()
    assert "ready" in out.err and out.out == ""
