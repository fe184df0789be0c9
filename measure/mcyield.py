"""The mismatch yield of many fixed-seed mc samples, and what it says about the 40-seed row.

    python -m measure.mcyield DIR CORNER [--expect N]

DIR is a `signoff sim ... mc --samples N --out DIR` folder; each sample's log
(DIR/spec/mc/CORNER_sample_K/run.log) holds the mc bench's 'offset_ua = ...' and
'pass = ...'. Prints the count, the offset's mean and sigma (uA), the share passing, the
largest offset and the probability that a fresh set of 40 seeds meets the mismatch_yield
row (at least 38 passing), from the binomial law at the measured share. A sample without
both figures, or fewer samples than --expect, is an error.
"""

import argparse
import math
import re
from pathlib import Path

from measure import MeasureError, print_figures, run

FIG = re.compile(r"^\s*(offset_ua|pass)\s*=\s*(\S+)\s*$")


def read_sample(log):
    """(offset_ua, pass) from one sample's log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as e:
        raise MeasureError(f"{log}: cannot read: {e.strerror}") from None
    got = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{log}: not a number: {line.strip()!r}") from None
    if set(got) != {"offset_ua", "pass"}:
        raise MeasureError(f"{log}: missing {sorted({'offset_ua', 'pass'} - set(got))}")
    if got["pass"] not in (0.0, 1.0):
        raise MeasureError(f"{log}: pass is {got['pass']}, not 0 or 1")
    return got["offset_ua"], got["pass"]


def p_at_least(k, n, p):
    """P(at least k successes of n) for success probability p."""
    return sum(math.comb(n, j) * p ** j * (1 - p) ** (n - j) for j in range(k, n + 1))


def summarize(offsets, passes):
    n = len(offsets)
    if n < 2 or len(passes) != n:
        raise MeasureError(f"{n} samples: too few to summarize")
    mean = sum(offsets) / n
    sigma = math.sqrt(sum((o - mean) ** 2 for o in offsets) / (n - 1))
    share = sum(passes) / n
    worst = max(offsets, key=abs)
    return {"samples": n, "offset_mean_ua": mean, "offset_sigma_ua": sigma,
            "pass_share": share, "offset_worst_ua": worst,
            "p_row_40": p_at_least(38, 40, share)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("dir")
    ap.add_argument("corner")
    ap.add_argument("--expect", type=int, default=0)
    a = ap.parse_args()
    logs = sorted(Path(a.dir, "spec", "mc").glob(f"{a.corner}_sample_*/run.log"))
    if len(logs) < max(a.expect, 2):
        raise MeasureError(f"{a.dir}: {len(logs)} sample logs at {a.corner}, "
                           f"expected {a.expect}")
    offsets, passes = zip(*(read_sample(p) for p in logs))
    print_figures(summarize(list(offsets), list(passes)))


if __name__ == "__main__":
    run(main)
