"""measure.wake on wake-up records with known settling and READY times."""

import numpy as np
import pytest

from measure import MeasureError
from measure.wake import main, wake, worst

U = 1e-6
VDDD = 1.8
T0 = 0.5e-6                           # PD falls here
TAU = 0.2e-6
T = np.linspace(0, 8e-6, 8001)        # 1 ns steps


def approach(final, start=0.0, tau=TAU, t0=T0):
    """Output held at `start` in power-down, then an exponential approach to `final`."""
    x = np.clip(T - t0, 0, None)
    return final + (start - final) * np.exp(-x / tau)


def ready_at(t_rise, high_before=None):
    """READY low, rising linearly over 10 ns from t_rise (crossing VDDD/2 at +5 ns)."""
    r = np.interp(T, [t_rise, t_rise + 10e-9], [0, VDDD])
    if high_before is not None:
        r[T < high_before] = VDDD
    return r


def test_exponential_approach():
    f = wake(T, approach(5 * U), ready_at(2.0e-6), VDDD, T0)
    assert f["settled_ua"] == pytest.approx(5.0, rel=1e-9)
    assert f["settle_us"] == pytest.approx(TAU * np.log(100) * 1e6, abs=1e-4)
    assert f["ready_us"] == pytest.approx(1.505, abs=1e-6)
    assert f["ready_margin_us"] == pytest.approx(1.505 - TAU * np.log(100) * 1e6, abs=1e-4)


def test_overshooting_approach():
    # From 3x the final value: the excess is twice the settled value, 200 times the band.
    f = wake(T, approach(5 * U, start=15 * U), ready_at(2.0e-6), VDDD, T0)
    assert f["settle_us"] == pytest.approx(TAU * np.log(200) * 1e6, abs=1e-4)


def test_late_excursion_sets_the_settling_time():
    # A 0.15 uA triangle at 3.0..3.2 us leaves the 0.05 uA band at 3.0333 us and
    # comes back for good at 3.1667 us.
    bump = np.interp(T, [3.0e-6, 3.1e-6, 3.2e-6], [0, 0.15 * U, 0])
    f = wake(T, approach(5 * U) + bump, ready_at(3.5e-6), VDDD, T0)
    assert f["settle_us"] == pytest.approx(3.2 - 0.1 / 3 - 0.5, abs=1e-5)
    assert f["ready_margin_us"] == pytest.approx(3.005 - (3.2 - 0.1 / 3 - 0.5), abs=1e-5)


def test_negative_output():
    # (+10, -10) uA gives -5 uA: the band is about -5 uA, 0.05 uA wide.
    f = wake(T, approach(-5 * U), ready_at(2.0e-6), VDDD, T0)
    assert f["settled_ua"] == pytest.approx(-5.0, rel=1e-9)
    assert f["settle_us"] == pytest.approx(TAU * np.log(100) * 1e6, abs=1e-4)
    bump = np.interp(T, [3.0e-6, 3.1e-6, 3.2e-6], [0, -0.15 * U, 0])
    f = wake(T, approach(-5 * U) + bump, ready_at(3.5e-6), VDDD, T0)
    assert f["settle_us"] == pytest.approx(3.2 - 0.1 / 3 - 0.5, abs=1e-5)


def test_in_band_from_release_is_zero():
    f = wake(T, np.full_like(T, 5 * U), ready_at(1.0e-6), VDDD, T0)
    assert f["settle_us"] == 0
    assert f["ready_us"] == pytest.approx(0.505, abs=1e-6)


def test_out_of_band_before_release_does_not_count():
    i = np.where(T < 0.4e-6, 0, 5 * U)
    f = wake(T, i, ready_at(1.0e-6), VDDD, T0)
    assert f["settle_us"] == 0


def test_early_ready_glitch_counts():
    r = ready_at(2.0e-6)
    r[1000] = VDDD                        # one sample high at 1.0 us
    f = wake(T, approach(5 * U), r, VDDD, T0)
    assert f["ready_us"] == pytest.approx(0.4995, abs=1e-6)
    assert f["ready_margin_us"] == pytest.approx(0.4995 - TAU * np.log(100) * 1e6, abs=1e-4)
    assert f["ready_margin_us"] < 0


def test_ready_searched_from_release():
    # READY high before t0 (an earlier wake) is not this rise.
    f = wake(T, approach(5 * U), ready_at(2.0e-6, high_before=0.3e-6), VDDD, T0)
    assert f["ready_us"] == pytest.approx(1.505, abs=1e-6)


def test_ready_high_at_release_is_zero():
    f = wake(T, approach(5 * U), ready_at(2.0e-6, high_before=0.6e-6), VDDD, T0)
    assert f["ready_us"] == 0
    assert f["ready_margin_us"] < 0


def test_ready_threshold_is_half_vddd():
    r = np.interp(T, [1.0e-6, 2.0e-6], [0, 1.62])   # a slow ramp to 1.62 V
    f = wake(T, approach(5 * U), r, 1.62, T0)
    assert f["ready_us"] == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(MeasureError, match="never rises"):
        wake(T, approach(5 * U), r, 3.3, T0)


def test_zero_or_small_settled_fails():
    with pytest.raises(MeasureError, match="within"):
        wake(T, np.zeros_like(T), ready_at(2e-6), VDDD, T0)
    with pytest.raises(MeasureError, match="within"):
        wake(T, approach(-2.4 * U), ready_at(2e-6), VDDD, T0)


def test_unsettled_end_fails():
    i = approach(5 * U) + np.clip(T - 7e-6, 0, None) * 0.5   # 0.5 uA/us ramp in the last us
    with pytest.raises(MeasureError, match="end of the record"):
        wake(T, i, ready_at(2e-6), VDDD, T0)


def test_short_record_fails():
    k = T <= T0 + 5.9e-6
    with pytest.raises(MeasureError, match="before t0"):
        wake(T[k], approach(5 * U)[k], ready_at(2e-6)[k], VDDD, T0)


def test_ready_never_rises_fails():
    with pytest.raises(MeasureError, match="never rises"):
        wake(T, approach(5 * U), np.zeros_like(T), VDDD, T0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two(order):
    a = wake(T, approach(5 * U, tau=0.2e-6), ready_at(2.0e-6), VDDD, T0)    # settles 0.921
    b = wake(T, approach(-5 * U, tau=0.3e-6), ready_at(1.9e-6), VDDD, T0)  # settles 1.382
    cases = [(a, b)[k] for k in order]
    f = worst(cases)
    assert f["settle_us"] == pytest.approx(0.3 * np.log(100), abs=1e-4)      # from b
    assert f["ready_us"] == pytest.approx(1.505, abs=1e-6)                   # from a
    assert f["ready_margin_us"] == pytest.approx(1.405 - 0.3 * np.log(100), abs=1e-4)
    assert f["settle_us_1"] == cases[0]["settle_us"]
    assert f["ready_us_2"] == cases[1]["ready_us"]


def write(path, blocks):
    """A wrdata file, one header per block as with `set appendwrite`."""
    text = ""
    for names, cols in blocks:
        text += " ".join(names) + "\n"
        text += "\n".join(" ".join(f"{v: .8e}" for v in row) for row in zip(*cols)) + "\n"
    path.write_text(text)
    return path


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines())}


def test_cli_two_files_and_blocks(tmp_path, capsys):
    names = ["time", "iterm", "v(ready)"]
    a = write(tmp_path / "pp.txt", [(names, [T, approach(5 * U), ready_at(2.0e-6)])])
    b = write(tmp_path / "pn.txt", [(names, [T, approach(-5 * U, tau=0.3e-6), ready_at(1.9e-6)]),
                                    (names, [T, approach(5 * U, tau=0.1e-6), ready_at(2.5e-6)])])
    main([str(a), str(b), "--vddd", "1.8", "--t0", "0.5e-6"])
    f = figures(capsys.readouterr().out)
    assert f["settle_us"] == pytest.approx(0.3 * np.log(100), abs=1e-4)
    assert f["ready_us"] == pytest.approx(2.005, abs=1e-6)
    assert f["ready_margin_us"] == pytest.approx(1.405 - 0.3 * np.log(100), abs=1e-4)
    assert f["settle_us_3"] == pytest.approx(0.1 * np.log(100), abs=1e-4)
    assert f["settled_ua_2"] == pytest.approx(-5, rel=1e-6)
    assert "settle_us_4" not in f


def test_cli_missing_column_fails(tmp_path, capsys):
    p = write(tmp_path / "w.txt", [(["time", "iterm"], [T, approach(5 * U)])])
    with pytest.raises(SystemExit) as e:
        main([str(p), "--vddd", "1.8", "--t0", "0.5e-6"])
    assert e.value.code != 0
    out = capsys.readouterr()
    assert "ready" in out.err and out.out == ""


def test_cli_one_bad_case_fails_all(tmp_path, capsys):
    names = ["time", "iterm", "ready"]
    a = write(tmp_path / "a.txt", [(names, [T, approach(5 * U), ready_at(2.0e-6)])])
    b = write(tmp_path / "b.txt", [(names, [T, 0 * T, ready_at(2.0e-6)])])
    with pytest.raises(SystemExit) as e:
        main([str(a), str(b), "--vddd", "1.8", "--t0", "0.5e-6"])
    assert e.value.code != 0
    out = capsys.readouterr()
    assert "b.txt" in out.err and out.out == ""


def test_cli_requires_vddd(tmp_path):
    p = write(tmp_path / "w.txt", [(["time", "iterm", "ready"], [T, approach(5 * U), ready_at(2e-6)])])
    with pytest.raises(SystemExit) as e:
        main([str(p)])
    assert e.value.code != 0


def test_cli_per_file_release_time(tmp_path, capsys):
    """A short power-down case: awake, then PD pulses and falls at 2 us (FILE@T0)."""
    names = ["time", "iterm", "ready"]
    a = write(tmp_path / "a.txt", [(names, [T, approach(5 * U), ready_at(2.0e-6)])])
    # output held at 0 up to its release at 2 us, then approaching 5 uA; READY high before
    # 1.9 us (the earlier wake), low through the pulse, back at 3.8 us
    b = write(tmp_path / "b.txt", [(names, [T, approach(5 * U, tau=0.25e-6, t0=2e-6),
                                           ready_at(3.8e-6, high_before=1.9e-6)])])
    main([str(a), f"{b}@2e-6", "--vddd", "1.8", "--t0", "0.5e-6"])
    f = figures(capsys.readouterr().out)
    assert f["settle_us_2"] == pytest.approx(0.25 * np.log(100), abs=1e-4)
    assert f["ready_us_2"] == pytest.approx(1.805, abs=1e-6)      # from its own release
    assert f["settle_us"] == pytest.approx(0.25 * np.log(100), abs=1e-4)
    assert f["ready_us"] == pytest.approx(1.805, abs=1e-6)        # 1.805 > 1.505 of a


def test_cli_garbled_release_time_fails(tmp_path, capsys):
    p = write(tmp_path / "w.txt", [(["time", "iterm", "ready"], [T, approach(5 * U), ready_at(2e-6)])])
    with pytest.raises(SystemExit) as e:
        main([f"{p}@soon", "--vddd", "1.8"])
    assert e.value.code != 0
    assert "soon" in capsys.readouterr().err
