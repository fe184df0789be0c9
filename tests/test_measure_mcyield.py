"""measure.mcyield: a sample's figures, the summary and the 40-seed row's odds."""

import pytest

from measure import MeasureError
from measure import mcyield


def test_read_sample(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("No. of Data Rows : 1\noffset_ua = -0.25\ngain_err_pct = 3\npass = 1\n")
    assert mcyield.read_sample(p) == (-0.25, 1.0)
    p.write_text("offset_ua = -0.25\n")
    with pytest.raises(MeasureError):
        mcyield.read_sample(p)
    p.write_text("offset_ua = nan?\npass = 1\n")
    with pytest.raises(MeasureError):
        mcyield.read_sample(p)
    p.write_text("offset_ua = 0.1\npass = 0.5\n")
    with pytest.raises(MeasureError):
        mcyield.read_sample(p)
    with pytest.raises(MeasureError):
        mcyield.read_sample(tmp_path / "none.log")


def test_summary_of_a_known_set():
    # offsets -0.3, 0.1, 0.2 (mean 0, sigma sqrt(0.14/2)); the worst is the largest in size
    s = mcyield.summarize([-0.3, 0.1, 0.2], [1, 1, 0])
    assert s["offset_mean_ua"] == pytest.approx(0.0)
    assert s["offset_sigma_ua"] == pytest.approx((0.14 / 2) ** 0.5)
    assert s["pass_share"] == pytest.approx(2 / 3)
    assert s["offset_worst_ua"] == pytest.approx(-0.3)
    s = mcyield.summarize([0.3, -0.1, -0.2], [1, 1, 0])
    assert s["offset_worst_ua"] == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        mcyield.summarize([0.1], [1])


def test_binomial_odds():
    assert mcyield.p_at_least(38, 40, 1.0) == pytest.approx(1.0)
    assert mcyield.p_at_least(38, 40, 0.0) == pytest.approx(0.0)
    # p = 0.95: P(>= 38 of 40) = 0.6767 (sum of the last three binomial terms)
    assert mcyield.p_at_least(38, 40, 0.95) == pytest.approx(0.6767, abs=1e-4)


def test_folder(tmp_path):
    for k, (o, ok) in enumerate([(0.1, 1), (-0.6, 0), (0.2, 1)], 1):
        d = tmp_path / "spec" / "mc" / f"ss_1v62_m20c_sample_{k}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"offset_ua = {o}\npass = {ok}\n")
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-m", "measure.mcyield", str(tmp_path), "ss_1v62_m20c",
                        "--expect", "3"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "samples = 3" in r.stdout and "pass_share = 0.666667" in r.stdout
    r = subprocess.run([sys.executable, "-m", "measure.mcyield", str(tmp_path), "ss_1v62_m20c",
                        "--expect", "4"], capture_output=True, text=True)
    assert r.returncode != 0
