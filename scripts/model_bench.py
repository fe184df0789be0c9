"""The model's command benches: the fit at one corner, then the model against the transistors
(`model`) or the long lock-in record on the model (`lockin`).

    build/venv/bin/python scripts/model_bench.py model|lockin

Run by signoff once a corner (command benches in signoff/romquadmult.toml), from the project's
root, with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the blocks: the squarer
extracted, the others as schematics) and SIGNOFF_DIR (where everything is written). Needs
build/model/rqm.osdi (`make model`).

Both benches first run the transistors (benches/model_tr.sp: the 21 x 21 DC grid and six ac
runs) and fit the model to them (measure.fit), leaving tr_grid.dat, tr_ac.dat, fit.txt and the
card rqm_fit.sp. Then
  model   runs the model on the same grid and ac (benches/model_va.sp), prints
          agree_pct_fs (worst |model - transistors| over the grid, %FS of 5 uA), the fitted
          parameters and both bandwidths, and writes grid.csv;
  lockin  runs benches/lockin.sp on the model and prints measure.lockin's figures; writes
          lockin.csv (one row a reference period) and lockin_wave.csv (three periods of the
          output), and deletes the raw record lockin.dat once it is measured.
Any failed simulation, missing output or unreadable figure exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, print_figures, read_blocks  # noqa: E402
from measure import fit, lockin  # noqa: E402

OSDI = ROOT / "build/model/rqm.osdi"
ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this through signoff")
    return v


def write_deck(path, source, includes, osdi=False):
    """The deck `path`: a title, the includes, then `source` without its title line."""
    lines = Path(source).read_text().splitlines()
    head = [f"* {Path(source).stem}, {os.environ.get('SIGNOFF_CORNER', '?')}: written by "
            f"scripts/model_bench.py from {Path(source).relative_to(ROOT)}"]
    if osdi:
        head += [".control", f"pre_osdi {OSDI}", ".endc"]
    head += [f".include {p}" for p in includes]
    Path(path).write_text("\n".join(head + lines[1:]) + "\n")


def ngspice(workdir, deck, outputs):
    """Run one deck in batch mode; it fails on a non-zero exit, an error line in its log or
    a missing output file."""
    for o in outputs:
        (workdir / o).unlink(missing_ok=True)
    log = workdir / (Path(deck).stem + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace").splitlines()
    bad = [s for s in text if ERROR_LINE.match(s)]
    if rc != 0 or bad:
        raise BenchError(f"ngspice {deck} failed (exit {rc}): {bad[:3]} (log {log})")
    for o in outputs:
        if not (workdir / o).is_file():
            raise BenchError(f"ngspice {deck} wrote no {o} (log {log})")


def transistors_and_fit(work):
    """The transistor runs at this corner and the fit; returns params and figures."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    deck = work / "model_tr.sp"
    write_deck(deck, ROOT / "benches/model_tr.sp", [header, netlist, ROOT / "ip/rqm_core.sp"])
    ngspice(work, deck, ["tr_grid.dat", "tr_ac.dat"])
    params, figs = fit.fit_grid(*fit.read_grid(work / "tr_grid.dat"))
    params, more = fit.fit_ac(params, fit.read_ac(work / "tr_ac.dat"))
    figs.update(more)
    (work / "rqm_fit.sp").write_text(fit.model_card(params))
    with open(work / "fit.txt", "w") as f:
        f.write(f"# model/rqm.va parameters fitted at {os.environ.get('SIGNOFF_CORNER')} "
                "(measure.fit; SI units)\n")
        for k in fit.PARAM_ORDER:
            f.write(f"{k} = {params[k]:.10g}\n")
        for k, v in figs.items():
            f.write(f"# {k} = {v:.6g}\n")
    return params, figs


def ac_bandwidths(path):
    """Worst -3 dB frequency (Hz) of the termination current over the Ix-driven runs."""
    bws = []
    for b in read_blocks(path):
        if b["drive"][0] == 1:
            bws.append(fit.bandwidth(b["frequency"], b["tr"] + 1j * b["ti"]))
    if len(bws) != 3:
        raise BenchError(f"{path}: {len(bws)} Ix-driven ac runs, expected 3")
    return min(bws)


def agreement(tr, va):
    """Worst |model - transistors| over the grid, matched point by point, in %FS."""
    def keyed(g):
        ix, iy, it = g[0], g[1], g[2]
        fit.check_grid(ix, iy, it)
        k = list(zip(np.round(ix / fit.QUANTUM).astype(int).tolist(),
                     np.round(iy / fit.QUANTUM).astype(int).tolist()))
        return dict(zip(k, it.tolist())), ix, iy
    a, ix, iy = keyed(tr)
    b, _, _ = keyed(va)
    if set(a) != set(b):
        raise BenchError("the model's grid and the transistors' grid differ in points")
    keys = list(a)
    diff = np.array([b[k] - a[k] for k in keys])
    w = int(np.argmax(np.abs(diff)))
    return (float(abs(diff[w]) / fit.FULL_SCALE * 100), keys[w][0] * fit.QUANTUM * 1e6,
            keys[w][1] * fit.QUANTUM * 1e6, keys, a, b)


def bench_model(work, params, figs):
    header = env("SIGNOFF_HEADER")
    deck = work / "model_va.sp"
    write_deck(deck, ROOT / "benches/model_va.sp", [header, work / "rqm_fit.sp"], osdi=True)
    ngspice(work, deck, ["va_grid.dat", "va_ac.dat"])
    tr = fit.read_grid(work / "tr_grid.dat")
    va = fit.read_grid(work / "va_grid.dat")
    agree, wx, wy, keys, a, b = agreement(tr, va)
    with open(work / "grid.csv", "w") as f:
        f.write("ix_ua,iy_ua,transistors_ua,model_ua,ideal_ua\n")
        for k in keys:
            x, y = k[0] * fit.QUANTUM, k[1] * fit.QUANTUM
            f.write(f"{x * 1e6:.4f},{y * 1e6:.4f},{a[k] * 1e6:.6f},{b[k] * 1e6:.6f},"
                    f"{x * y / (2 * fit.IB) * 1e6:.6f}\n")
    bw_tr, bw_va = ac_bandwidths(work / "tr_ac.dat"), ac_bandwidths(work / "va_ac.dat")
    print_figures({
        "agree_pct_fs": agree, "agree_ix_ua": wx, "agree_iy_ua": wy,
        **fit.figures_of(params), **figs,
        "bw_tr_mhz": bw_tr / 1e6, "bw_model_mhz": bw_va / 1e6,
    })


def bench_lockin(work, params, figs):
    header = env("SIGNOFF_HEADER")
    deck = work / "lockin.sp"
    write_deck(deck, ROOT / "benches/lockin.sp", [header, work / "rqm_fit.sp"], osdi=True)
    ngspice(work, deck, ["lockin.dat"])
    out = lockin.measure_file(work / "lockin.dat", csv=work / "lockin.csv",
                              **lockin.RECORD)
    # a short look at the output for the datasheet: three periods from the start, every
    # 0.5 us, then the raw record (tens of MB) goes
    t, it = lockin.read_one(work / "lockin.dat", ("time", "iterm"))
    r = lockin.RECORD
    tw = np.arange(r["start"], r["start"] + 3 / r["f0"], 0.5e-6)
    with open(work / "lockin_wave.csv", "w") as f:
        f.write("t_us,iterm_ua\n")
        for a, b in zip(tw, np.interp(tw, t, it)):
            f.write(f"{a * 1e6:.3f},{b * 1e6:.6f}\n")
    (work / "lockin.dat").unlink()
    print_figures({**out, "model_gain": params["g"], "model_offset_ua": params["ioff"] * 1e6})


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lockin"):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        work = Path(env("SIGNOFF_DIR"))
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing: run `make model`")
        params, figs = transistors_and_fit(work)
        (bench_model if sys.argv[1] == "model" else bench_lockin)(work, params, figs)
    except (BenchError, MeasureError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
