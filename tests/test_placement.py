"""The drawn squarer core's placement, read from the GDS: every matched group in common centroid
about the array's centre, and a dummy finger at both ends of every row.

The GDS is built into a temporary folder by layout/rqm_squarer.py and read by
scripts/placement.py, both under the Python with the klayout module ($PYTHON_EXE, else python3,
as mk/layout.mk). Each finger (gate poly over diffusion) is named by the nets its terminals
reach, matched to the devices of ip/rqm_squarer.sp: the drawn geometry, not the script's intent.
A missing module, a failed build or an unnamed finger fails the test.

Tolerances on a centroid's distance from the array's centre (the extreme gate centres' midpoint):
- a device, 0.6 um: a loop device's fifteenth finger cannot pair with itself, so it sits
  beside the centre and pulls its device's centroid by its offset / 15; the farthest, a column
  and a row off (5.43 um across with the flipped row's shift, 7.05 um up), pulls 0.59 um.
- a group, 0.01 um (the layout's grid is 1 nm): the stack pair TN1 + TN2, each loop (upper and
  lower device, whose fifteenth fingers pair through the centre), each squarer's four loop
  devices and all ten devices centre exactly.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PY = os.environ.get("PYTHON_EXE") or "python3"
CASE = ROOT / "tests/cases/placement_moved_finger.patch"

DEVICE_TOL = 0.6
GROUP_TOL = 0.01
LOOPS1, LOOPS2 = ["TN3", "TN4", "TN5", "TN6"], ["TN7", "TN8", "TN9", "TN10"]
GROUPS = {
    "stack TN1 + TN2": ["TN1", "TN2"],
    "loop a1 TN3 + TN4": ["TN3", "TN4"], "loop b1 TN5 + TN6": ["TN5", "TN6"],
    "loop a2 TN7 + TN8": ["TN7", "TN8"], "loop b2 TN9 + TN10": ["TN9", "TN10"],
    "squarer 1 loops": LOOPS1, "squarer 2 loops": LOOPS2,
    "all ten": ["TN1", "TN2"] + LOOPS1 + LOOPS2,
}


def schematic_devices():
    """(gate, {drain, source}) -> device name, from ip/rqm_squarer.sp (dummies as DUM)."""
    kinds = {}
    for line in (ROOT / "ip/rqm_squarer.sp").read_text().splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        name = "DUM" if f[0].upper().startswith("XDUM") else f[0][1:].upper()
        key = (f[2], frozenset((f[1], f[3])))
        assert kinds.get(key, name) == name, f"two devices on the same nets: {line}"
        kinds[key] = name
    assert kinds, "ip/rqm_squarer.sp: no devices"
    return kinds


def build_and_read(src, tmp):
    """Build the GDS from src/layout/rqm_squarer.py into tmp and read its fingers."""
    gds = tmp / "rqm_squarer.gds"
    r = subprocess.run([KLAYOUT_PY, "layout/rqm_squarer.py", str(gds)], cwd=src,
                       capture_output=True, text=True)
    assert r.returncode == 0 and gds.exists(), "layout build failed:\n" + r.stdout + r.stderr
    r = subprocess.run([KLAYOUT_PY, str(ROOT / "scripts/placement.py"), str(gds)],
                       capture_output=True, text=True)
    assert r.returncode == 0, "placement read failed:\n" + r.stdout + r.stderr
    rows = [line.split() for line in r.stdout.splitlines() if line.strip()]
    assert rows and all(len(f) == 5 for f in rows), "unreadable placement:\n" + r.stdout
    inner = sorted({n for f in rows for n in f[2:] if n.startswith("$")})
    assert len(inner) <= 1, f"more than one unlabelled net (m is the only inner net): {inner}"
    kinds = schematic_devices()
    fingers = []
    for x, y, g, a, b in rows:
        g, a, b = ("m" if n.startswith("$") else n for n in (g, a, b))
        dev = kinds.get((g, frozenset((a, b))))
        assert dev, f"finger at ({x}, {y}) on gate {g}, diffusion {a} / {b} is no device"
        fingers.append((float(x), float(y), dev))
    return fingers


def centroids(fingers):
    xs, ys = [f[0] for f in fingers], [f[1] for f in fingers]
    xc, yc = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    per = {}
    for x, y, dev in fingers:
        per.setdefault(dev, []).append((x - xc, y - yc))
    out = {}
    for name, devs in [(d, [d]) for d in sorted(set(per) - {"DUM"})] + list(GROUPS.items()):
        pts = [p for d in devs for p in per.get(d, [])]
        assert pts, f"{name}: no fingers drawn"
        out[name] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    return out


def placement_faults(fingers):
    """Every breach of the placement rules, as text (empty: the placement holds)."""
    faults = []
    for name, (dx, dy) in centroids(fingers).items():
        tol = GROUP_TOL if name in GROUPS else DEVICE_TOL
        if math.hypot(dx, dy) > tol:
            faults.append(f"{name}: centroid ({dx:+.3f}, {dy:+.3f}) um off the centre, "
                          f"over {tol} um")
    rows = {}
    for x, y, dev in fingers:
        rows.setdefault(round(y, 2), []).append((x, dev))
    for y, row in sorted(rows.items()):
        row.sort()
        if row[0][1] != "DUM" or row[-1][1] != "DUM":
            faults.append(f"row at y = {y} um: ends on {row[0][1]} and {row[-1][1]}, "
                          f"not dummies")
    return faults


def test_drawn_core_placement(tmp_path):
    fingers = build_and_read(ROOT, tmp_path)
    assert len({round(f[1], 2) for f in fingers}) == 10, "the core has ten rows"
    assert placement_faults(fingers) == []


def test_planted_moved_finger_is_rejected(tmp_path):
    src = tmp_path / "src"
    (src / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout/rqm_squarer.py", src / "layout")
    r = subprocess.run(["git", "apply", str(CASE)], cwd=src, capture_output=True, text=True)
    assert r.returncode == 0, "the planted case does not apply:\n" + r.stderr
    faults = placement_faults(build_and_read(src, tmp_path))
    assert any(re.match(r"TN3: centroid", f) for f in faults), faults
    assert any(f.startswith("loop a1 TN3 + TN4") for f in faults), faults


if __name__ == "__main__":           # the centroid table of a GDS, for the datasheet
    import sys
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        src = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT
        fs = build_and_read(src, Path(d))
        for name, (dx, dy) in centroids(fs).items():
            print(f"{name:20s} {dx:+.3f} {dy:+.3f} {math.hypot(dx, dy):.3f}")
        print("\n".join(placement_faults(fs)) or "placement holds")
