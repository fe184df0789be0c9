"""The model's command benches: the fit at one corner, then the model against the transistors
(`model`) or the long lock-in record on the model (`lockin`).

    build/venv/bin/python scripts/model_bench.py model|lockin

Run by signoff once a corner (command benches in signoff/romquadmult.toml), from the project's
root, with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the blocks: the squarer
extracted, the others as schematics) and SIGNOFF_DIR (where everything is written). Needs
build/model/rqm.osdi (`make model`).

Both benches first run the transistors on the fit's runs (benches/model_tr.sp: a 6 x 6 DC grid
off the 21 x 21 points and six ac runs) and fit the model to them (measure.fit), leaving
tr_fit.dat, tr_ac.dat, fit.txt and the card rqm_fit.sp. Then
  model   runs the transistors on the 21 x 21 DC grid and in the thd bench's case
          (benches/model_trgrid.sp) and the model on the same grid, the six ac runs, the
          thd bench's case, 4 x full scale and a
          resistive driver (benches/model_va.sp); prints agree_pct_fs (worst |model -
          transistors| over the 21 x 21 grid, %FS of 5 uA: none of its points was fitted)
          apart from fit_resid_pct_fs (the fit's in-sample residual on its own grid), the
          fitted parameters, both bandwidths, both delays at 1 MHz at Ix = -10, 0, +10 uA,
          THD and H2 (size and phase) of both in the thd case, the pins' least slope beyond full
          scale and the resistive driver's operating point; writes grid.csv;
  lockin  runs benches/lockin.sp on the model once for each noise seed of measure.lockin.SEEDS
          and prints the amplitude error's mean (amp_err_pct) and spread over the seeds, the
          ideal multiplier's reading of the same pin currents and the macro's share (the
          difference); writes lockin.csv (one row a reference period) and lockin_wave.csv
          (three periods of the output) of the first seed, and deletes each raw record once
          it is measured.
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

from measure import MeasureError, print_figures, read_blocks, read_one  # noqa: E402
from measure import fit, lockin, model, thd  # noqa: E402

OSDI = ROOT / "build/model/rqm.osdi"
ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)
IX_POINTS = {-10: "m10", 0: "0", 10: "p10"}   # uA: the Ix-driven ac runs, Iy = 10 uA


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


def ngspice(workdir, deck, outputs=()):
    """Run one deck in batch mode and return what it printed; it fails on a non-zero exit, an
    error line in either log or a missing output file. Standard output and standard error go
    to DECK.log and DECK.err apart, so ngspice's notes never split a printed line."""
    for o in outputs:
        (workdir / o).unlink(missing_ok=True)
    log = workdir / (Path(deck).stem + ".log")
    err = log.with_suffix(".err")
    with open(log, "w") as f, open(err, "w") as e:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=f,
                            stderr=e).returncode
    text = log.read_text(errors="replace")
    bad = [s for s in (text + err.read_text(errors="replace")).splitlines()
           if ERROR_LINE.match(s)]
    if rc != 0 or bad:
        raise BenchError(f"ngspice {deck} failed (exit {rc}): {bad[:3]} (log {log})")
    for o in outputs:
        if not (workdir / o).is_file():
            raise BenchError(f"ngspice {deck} wrote no {o} (log {log})")
    return text


def transistor_deck(work, name):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    deck = work / f"{name}.sp"
    write_deck(deck, ROOT / f"benches/{name}.sp", [header, netlist, ROOT / "ip/rqm_core.sp"])
    return deck


def transistors_and_fit(work):
    """The transistors on the fit's runs at this corner and the fit; params and figures."""
    ngspice(work, transistor_deck(work, "model_tr"), ["tr_fit.dat", "tr_ac.dat"])
    grid = fit.read_grid(work / "tr_fit.dat")
    levels = sorted(set(np.round(grid[0] * 1e7).astype(int).tolist()))
    if levels != np.round(fit.FIT_UA * 10).astype(int).tolist():
        raise BenchError(f"the fit grid's levels {levels} (0.1 uA) are not measure.fit's FIT_UA")
    params, figs = fit.fit_grid(*grid)
    params, more = fit.fit_ac(params, fit.read_ac(work / "tr_ac.dat"))
    figs.update(more)
    (work / "rqm_fit.sp").write_text(fit.model_card(params))
    with open(work / "fit.txt", "w") as f:
        f.write(f"# model/rqm.va parameters fitted at {os.environ.get('SIGNOFF_CORNER')} "
                "(measure.fit; SI units) from tr_fit.dat and tr_ac.dat\n")
        for k in fit.PARAM_ORDER:
            f.write(f"{k} = {params[k]:.10g}\n")
        for k, v in figs.items():
            f.write(f"# {k} = {v:.6g}\n")
    return params, figs


def ix_runs(path):
    """The Ix-driven ac runs of a record, {Ix tag: (f, h of the macro's own current, h of the
    termination current)}; all three Ix points must be there."""
    runs = {}
    for b in read_blocks(path):
        if b["drive"][0] != 1:
            continue
        tag = IX_POINTS.get(round(float(b["ixdc"][0]) * 1e6))
        if tag is None or tag in runs:
            raise BenchError(f"{path}: an Ix-driven run at {b['ixdc'][0]:g} A is not one of "
                             "-10, 0, +10 uA, or repeats")
        runs[tag] = (b["frequency"], b["hr"] + 1j * b["hi"], b["tr"] + 1j * b["ti"])
    if len(runs) != 3:
        raise BenchError(f"{path}: {len(runs)} Ix-driven ac runs, expected 3")
    return runs


def bench_model(work, params, figs):
    ngspice(work, transistor_deck(work, "model_trgrid"), ["tr_grid.dat", "tr_thd.dat"])
    header = env("SIGNOFF_HEADER")
    deck = work / "model_va.sp"
    write_deck(deck, ROOT / "benches/model_va.sp", [header, work / "rqm_fit.sp"], osdi=True)
    ngspice(work, deck, ["va_grid.dat", "va_ac.dat", "va_thd.dat", "va_beyond.dat",
                         "va_r1k.dat"])
    tr = fit.read_grid(work / "tr_grid.dat")
    va = fit.read_grid(work / "va_grid.dat")
    agree, wx, wy, points = model.agreement(tr, va)
    with open(work / "grid.csv", "w") as f:
        f.write("ix_ua,iy_ua,transistors_ua,model_ua,ideal_ua\n")
        for x, y, a, b in points:
            f.write(f"{x:.4f},{y:.4f},{a * 1e6:.6f},{b * 1e6:.6f},"
                    f"{x * y / (2 * fit.IB * 1e6):.6f}\n")
    out = {"agree_pct_fs": agree, "agree_ix_ua": wx, "agree_iy_ua": wy,
           **fit.figures_of(params), **figs}
    # bandwidth (termination current) and delay at 1 MHz (the macro's own current)
    rt, rv = ix_runs(work / "tr_ac.dat"), ix_runs(work / "va_ac.dat")
    out["bw_tr_mhz"] = min(fit.bandwidth(f, t) for f, _, t in rt.values()) / 1e6
    out["bw_model_mhz"] = min(fit.bandwidth(f, t) for f, _, t in rv.values()) / 1e6
    for who, runs in (("tr", rt), ("model", rv)):
        for tag in IX_POINTS.values():
            f, h, _ = runs[tag]
            out[f"delay_{who}_{tag}_ns"] = model.delay_ns(f, h, 1e6)
    # the thd bench's case on both, measured as the thd bench measures it
    for who, record in (("tr", "tr_thd.dat"), ("model", "va_thd.dat")):
        t, it = read_one(work / record, ("time", "iterm"))
        d = thd.thd(t, it)
        out[f"thd_{who}_pct"] = d["thd_pct"]
        out[f"h2_{who}_pct"] = d["h2_pct"]
        out[f"h2_phase_{who}_deg"] = d["h2_phase_deg"]
        out[f"h3_{who}_pct"] = d["h3_pct"]
    # beyond full scale: each pin's least slope over +-40 uA, and the resistive driver
    ix, iy, _, vx, vy = read_one(work / "va_beyond.dat", ("ix", "iy", "iterm", "vix", "viy"))
    if len(ix) != 21 * 21 or np.abs(ix).max() < 39e-6 or np.abs(iy).max() < 39e-6:
        raise BenchError("va_beyond.dat: not the 21 x 21 sweep to +-40 uA")
    px, py = fit.pin_currents(ix, iy, vx, vy)
    sx, at_x = model.least_slope(px, vx, iy)
    sy, at_y = model.least_slope(py, vy, ix)
    out["beyond_slope_min_kohm"] = min(sx, sy) / 1e3
    out["beyond_slope_at_ua"] = (at_x if sx <= sy else at_y) * 1e6
    vd, ix, iy, it, vx, vy = read_one(work / "va_r1k.dat",
                                      ("v-sweep", "ix", "iy", "iterm", "vix", "viy"))
    if len(ix) != 11 or abs(vd[5] - 0.9) > 1e-6:
        raise BenchError("va_r1k.dat: not the driver's 0.85..0.95 V in 10 mV steps")
    px, _ = fit.pin_currents(ix, iy, vx, vy)
    s1k, at1k = model.least_slope(px, vx, iy)
    if s1k < min(sx, sy):
        out["beyond_slope_min_kohm"], out["beyond_slope_at_ua"] = s1k / 1e3, at1k * 1e6
    out["r1k_slope_kohm"] = s1k / 1e3
    k = 5                                       # the driver at 0.9 V
    out["r1k_ix_ua"] = float(px[k]) * 1e6
    out["r1k_vx_v"] = float(vx[k])
    out["r1k_iout_ua"] = float(it[k]) * 1e6
    print_figures(out)


def bench_lockin(work, params, figs):
    header = env("SIGNOFF_HEADER")
    deck = work / "lockin.sp"
    write_deck(deck, ROOT / "benches/lockin.sp", [header, work / "rqm_fit.sp"], osdi=True)
    r, n = lockin.RECORD, lockin.NOISE
    per_seed = []
    for k, seed in enumerate(lockin.SEEDS):
        lockin.write_points(work / "lockin_noise.txt",
                            *lockin.noise_points(seed, n["sigma"], n["hold"], n["t_end"]))
        ngspice(work, deck, ["lockin.dat"])
        first = k == 0
        res = lockin.measure_file(work / "lockin.dat", csv=work / "lockin.csv" if first else None,
                                  **r)
        if not {"ideal_err_pct", "macro_err_pct"} <= set(res):
            raise BenchError("lockin.dat holds no pin currents ix, iy")
        if first:
            # a short look at the output for the datasheet: three periods from the start,
            # every 0.5 us
            tt, it = read_one(work / "lockin.dat", ("time", "iterm"))
            tw = np.arange(r["start"], r["start"] + 3 / r["f0"], 0.5e-6)
            with open(work / "lockin_wave.csv", "w") as f:
                f.write("t_us,iterm_ua\n")
                for a, b in zip(tw, np.interp(tw, tt, it)):
                    f.write(f"{a * 1e6:.3f},{b * 1e6:.6f}\n")
        (work / "lockin.dat").unlink()
        (work / "lockin_noise.txt").unlink()
        per_seed.append(res)
        print(f"# seed {seed}: amp_err_pct {res['amp_err_pct']:+.4f}, ideal "
              f"{res['ideal_err_pct']:+.4f}, macro {res['macro_err_pct']:+.4f}")
    with open(work / "lockin_seeds.csv", "w") as f:
        f.write("seed,amp_ua,amp_err_pct,ideal_err_pct,macro_err_pct\n")
        for seed, res in zip(lockin.SEEDS, per_seed):
            f.write(f"{seed},{res['amp_ua']:.8f},{res['amp_err_pct']:.6f},"
                    f"{res['ideal_err_pct']:.6f},{res['macro_err_pct']:.6f}\n")
    out = {}
    for name in ("amp_err_pct", "ideal_err_pct", "macro_err_pct"):
        m, sd = lockin.spread([res[name] for res in per_seed])
        out[name] = m
        out[name.replace("_pct", "_sd_pct")] = sd
    out["amp_ua"] = float(np.mean([res["amp_ua"] for res in per_seed]))
    out["amp_seed1_ua"] = per_seed[0]["amp_ua"]
    out["seeds"] = float(len(per_seed))
    out["periods"] = per_seed[0]["periods"]
    out["record_ms"] = per_seed[0]["record_ms"]
    print_figures({**out, "model_gain": params["g"], "model_gain_fs": fit.gain_fs(params),
                   "model_offset_ua": params["ioff"] * 1e6})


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
