"""The datasheet's curves: draws doc/*.png from the records of `make sheet` (mk/sheet.mk).

    build/venv/bin/python scripts/plots.py SHEET OUT [--only CURVE ...]

SHEET is the folder `make sheet` fills (build/sheet): tt/ holds the runs of dcgrid (drawn twice:
the transfer family and the error over its 21 x 21 grid), squarer, sqinv, acsweep and noise at
tt_1v80_27c, wake/ the wake record wakerec at tt, thd/ the runs of thdamp and thdamp100k at
tt with --at amp=..., mc/ the 40 Monte Carlo samples of mc at ss_1v62_m20c, lockin/ the lockin
command bench at tt (the Verilog-A model fitted to the transistors there; its lockin.csv, one
row a reference period, and lockin_wave.csv, three periods of the output, from
scripts/model_bench.py). Every run folder is signoff's (spec/BENCH/CORNER[_...]/ with run.log,
post.log or command.log and the files the deck or command wrote).
OUT is where the PNGs go (doc/). The figures the datasheet quotes from these records are
printed on stdout as 'name = value' and written to SHEET/figures.txt.

A record that is missing, short or garbled stops the script with an error: no curve is drawn
from part of its data, and nothing is drawn in its place. --only draws the named curves alone
(dc_transfer, grid_error, bandwidth, thd, wake, mc, k_inversion, lockin, noise), from their records only.
"""

import argparse
import glob
import io
import math
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError, column, read_blocks  # noqa: E402

TT = "tt_1v80_27c"
SS = "ss_1v62_m20c"
I0 = 10e-6            # A: Iout = Ix*Iy/(2*I0)
FS = 5e-6             # A: full-scale output
UT = 0.025852         # V: kT/q at 27 C
DPI = 100
FIG = (6.0, 3.6)      # inches: 600 x 360 pixels
SOURCE = "scripts/plots.py, `make sheet`"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(Exception):
    """A record cannot give its curve."""


def figures_of(path):
    """The 'name = number' lines of a run.log or post.log, as a dict; the file must exist."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    out = {}
    with open(path) as f:
        for line in f:
            m = FIGURE_LINE.match(line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def need(figs, name, where):
    if name not in figs or not math.isfinite(figs[name]):
        raise PlotError(f"{where}: figure {name} missing or not finite")
    return figs[name]


def run_dir(sheet, group, bench, corner):
    d = os.path.join(sheet, group, "spec", bench, corner)
    if not os.path.isdir(d):
        raise PlotError(f"{d}: no run (make sheet runs it)")
    return d


def one_block(path, names):
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise PlotError(f"{path}: {len(blocks)} blocks, expected 1")
    return [column(blocks[0], n) for n in names]


def first_column(path):
    """The scale column of a one-block wrdata file (its name is ngspice's: i-sweep, ...)."""
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise PlotError(f"{path}: {len(blocks)} blocks, expected 1")
    b = blocks[0]
    return b[next(iter(b))]


def finish(fig, out, name, note, palette=False):
    """Footer, then the PNG without text chunks. palette: written as 256 colours (Pillow,
    matplotlib's own dependency), for a busy curve that would not stay small otherwise."""
    fig.text(0.995, 0.005, f"{note}; {SOURCE}", ha="right", va="bottom", fontsize=6,
             color="0.4")
    path = os.path.join(out, name)
    if palette:
        from PIL import Image

        buf = io.BytesIO()
        fig.savefig(buf, dpi=DPI, metadata={"Software": None})
        buf.seek(0)
        with Image.open(buf) as im:
            im.convert("RGB").quantize(256).save(path, "PNG", optimize=True)
    else:
        fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {path}", file=sys.stderr)


# ---- the curves ----------------------------------------------------------------------------

def dc_transfer(sheet, out, figs):
    d = run_dir(sheet, "tt", "dcgrid", TT)
    ix, iy, it = one_block(os.path.join(d, "dcgrid.dat"), ("ix", "iy", "iterm"))
    if len(ix) != 441:
        raise PlotError(f"{d}/dcgrid.dat: {len(ix)} points, expected 441")
    ixu, iyu = np.round(ix * 1e6, 3), np.round(iy * 1e6, 3)
    err = (it - ix * iy / (2 * I0)) / FS * 100
    figs["dc_err_max_pct_fs"] = float(np.max(np.abs(err)))

    fig, (a, b) = plt.subplots(1, 2, figsize=(FIG[0] * 1.5, FIG[1]))
    for y in (-10, -5, 0, 5, 10):
        sel = iyu == y
        if np.count_nonzero(sel) != 21:
            raise PlotError(f"dcgrid: {np.count_nonzero(sel)} points at Iy = {y} uA")
        o = np.argsort(ixu[sel])
        a.plot(ixu[sel][o], it[sel][o] * 1e6, "-", lw=1.4, label=f"Iy = {y:+d} uA")
        a.plot(ixu[sel][o], ixu[sel][o] * y / 20, ":", lw=0.8, color="0.3")
    a.set_xlabel("Ix (uA)")
    a.set_ylabel("Iout, termination current (uA)")
    a.set_title("DC transfer (dotted: Ix Iy / 2Ib)", fontsize=9)
    a.grid(alpha=0.3)
    a.legend(fontsize=7, loc="upper left")

    grid = np.full((21, 21), np.nan)
    for x, y, e in zip(ixu, iyu, err):
        grid[int(round(y)) + 10, int(round(x)) + 10] = e
    if np.isnan(grid).any():
        raise PlotError("dcgrid: the grid has holes")
    lim = max(0.5, float(np.max(np.abs(grid))))
    im = b.imshow(grid, origin="lower", extent=(-10.5, 10.5, -10.5, 10.5), cmap="RdBu_r",
                  vmin=-lim, vmax=lim)
    fig.colorbar(im, ax=b, label="error (% of 5 uA)")
    b.set_xlabel("Ix (uA)")
    b.set_ylabel("Iy (uA)")
    b.set_title(f"error over the 21 x 21 grid: largest {figs['dc_err_max_pct_fs']:.2f} % FS",
                fontsize=9)
    fig.tight_layout()
    finish(fig, out, "dc_transfer.png", "dcgrid, tt 1.80 V 27 C, extr. core")


def grid_error(sheet, out, figs):
    """The product error at each of the 441 points of the dcgrid record, against Ix (one line
    an Iy) and against Iy (one line an Ix). The largest must agree with the figure that
    measure.grid printed for the same record (post.log), or the curve is not drawn."""
    d = run_dir(sheet, "tt", "dcgrid", TT)
    p = figures_of(os.path.join(d, "post.log"))
    printed = need(p, "err_pct_fs", d)
    ix, iy, it = one_block(os.path.join(d, "dcgrid.dat"), ("ix", "iy", "iterm"))
    if len(ix) != 441:
        raise PlotError(f"{d}/dcgrid.dat: {len(ix)} points, expected 441")
    ixu, iyu = np.round(ix * 1e6, 3), np.round(iy * 1e6, 3)
    if not np.allclose(ixu, np.round(ixu)) or not np.allclose(iyu, np.round(iyu)):
        raise PlotError(f"{d}/dcgrid.dat: inputs off the 1 uA grid")
    grid = np.full((21, 21), np.nan)          # [Iy + 10, Ix + 10], % of 5 uA, signed
    for x, y, e in zip(ixu, iyu, (it - ix * iy / (2 * I0)) / FS * 100):
        jx, jy = int(round(x)) + 10, int(round(y)) + 10
        if not (0 <= jx <= 20 and 0 <= jy <= 20) or not np.isnan(grid[jy, jx]):
            raise PlotError(f"{d}/dcgrid.dat: point ({x:g}, {y:g}) uA off the grid or repeated")
        grid[jy, jx] = e
    if np.isnan(grid).any():
        raise PlotError(f"{d}/dcgrid.dat: the grid has holes")
    worst = np.unravel_index(int(np.argmax(np.abs(grid))), grid.shape)
    figs["grid_err_max_pct_fs"] = float(np.abs(grid[worst]))
    figs["grid_err_max_signed_pct_fs"] = float(grid[worst])
    figs["grid_err_worst_ix_ua"] = float(worst[1] - 10)
    figs["grid_err_worst_iy_ua"] = float(worst[0] - 10)
    figs["grid_err_rms_pct_fs"] = float(np.sqrt(np.mean(grid ** 2)))
    figs["grid_err_axes_max_pct_fs"] = float(max(np.max(np.abs(grid[10, :])),
                                                 np.max(np.abs(grid[:, 10]))))
    if not math.isclose(figs["grid_err_max_pct_fs"], printed, rel_tol=1e-3, abs_tol=1e-4):
        raise PlotError(f"{d}: largest error {figs['grid_err_max_pct_fs']:.6g} % FS, "
                        f"measure.grid printed err_pct_fs = {printed:.6g}")

    u = np.arange(-10, 11)
    cmap = plt.get_cmap("coolwarm")
    fig, (a, b) = plt.subplots(1, 2, figsize=(FIG[0] * 1.5, FIG[1]), sharey=True)
    for k in range(21):
        a.plot(u, grid[k, :], "-", lw=0.9, color=cmap(k / 20))
        b.plot(u, grid[:, k], "-", lw=0.9, color=cmap(k / 20))
    for ax, other in ((a, "Iy"), (b, "Ix")):
        ax.axhline(0, color="0.3", lw=0.6)
        ax.grid(alpha=0.3)
        ax.set_xlim(-10.5, 10.5)
        ax.set_xticks(range(-10, 11, 5))
        sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(-10, 10))
        cb = fig.colorbar(sm, ax=ax, pad=0.02)
        cb.set_label(f"{other} (uA), one line each", fontsize=8)
        cb.set_ticks(range(-10, 11, 5))
    wx, wy = worst[1] - 10, worst[0] - 10
    a.plot(wx, grid[worst], "ko", mfc="none", ms=7)
    b.plot(wy, grid[worst], "ko", mfc="none", ms=7)
    a.set_xlabel("Ix (uA)")
    b.set_xlabel("Iy (uA)")
    a.set_ylabel("Iout - Ix Iy / 2Ib (% of 5 uA)")
    a.set_title("against Ix, a line for each Iy", fontsize=9)
    b.set_title("against Iy, a line for each Ix", fontsize=9)
    fig.suptitle(f"DC product error over the 21 x 21 grid: largest {grid[worst]:+.2f} % FS "
                 f"at ({wx:+d}, {wy:+d}) uA (circled)", fontsize=9)
    fig.tight_layout()
    finish(fig, out, "grid_error.png", "dcgrid, tt 1.80 V 27 C, extr. core", palette=True)


def bandwidth(sheet, out, figs):
    d = run_dir(sheet, "tt", "acsweep", TT)
    f = figures_of(os.path.join(d, "run.log"))
    ix = [need(f, f"ix_ua_{n}", d) for n in range(1, 10)]
    bw = [need(f, f"bw_mhz_{n}", d) for n in range(1, 10)]
    figs["bw_worst_mhz"] = min(bw)
    figs["bw_worst_ix_ua"] = ix[int(np.argmin(bw))]

    fig, (a, b) = plt.subplots(1, 2, figsize=(FIG[0] * 1.5, FIG[1]))
    for n, col in ((1, "C0"), (5, "C1"), (9, "C2")):
        fr, h = one_block(os.path.join(d, f"acsweep_{n}.dat"), ("frequency", "h"))
        a.semilogx(fr, 20 * np.log10(h / h[0]), color=col, label=f"Ix = {ix[n - 1]:+g} uA")
    a.axhline(-3, color="0.5", lw=0.8, ls="--")
    a.set_xlim(1e4, 1e9)
    a.set_ylim(-30, 3)
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("|Iout / Ix| over its 10 kHz value (dB)")
    a.set_title("product response, Iy = 10 uA", fontsize=9)
    a.grid(alpha=0.3, which="both")
    a.legend(fontsize=7)
    b.plot(ix, bw, "o-")
    b.axhline(10, color="C3", lw=0.8, ls="--", label="limit 10 MHz")
    b.set_ylim(0, max(bw) * 1.2)
    b.set_xlabel("Ix operating point (uA)")
    b.set_ylabel("-3 dB bandwidth (MHz)")
    b.set_title("bandwidth against Ix, Iy = 10 uA", fontsize=9)
    b.grid(alpha=0.3)
    b.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    finish(fig, out, "bandwidth.png", "acsweep, tt 1.80 V 27 C, extr. core")


def thd(sheet, out, figs):
    fig, a = plt.subplots(figsize=FIG)
    for bench, label, col in (("thdamp100k", "100 kHz", "C0"), ("thdamp", "1 MHz", "C1")):
        runs = sorted(glob.glob(os.path.join(sheet, "thd", "spec", bench, TT + "_amp_*")))
        if len(runs) != 5:
            raise PlotError(f"{bench}: {len(runs)} amplitude runs in {sheet}/thd, expected 5")
        pts = []
        for r in runs:
            amp = r.rsplit("_amp_", 1)[1]
            if not amp.endswith("u"):
                raise PlotError(f"{r}: amplitude {amp!r} not in uA")
            p = figures_of(os.path.join(r, "post.log"))
            pts.append((float(amp[:-1]), need(p, "thd_pct", r), need(p, "h2_pct", r),
                        need(p, "h3_pct", r)))
        pts.sort()
        amp, t, h2, h3 = (np.array(c) for c in zip(*pts))
        a.plot(amp, t, "o-", color=col, label=f"THD, {label}")
        a.plot(amp, h2, "--", color=col, lw=0.8, label=f"H2, {label}")
        a.plot(amp, h3, ":", color=col, lw=0.8, label=f"H3, {label}")
        for x, y in zip(amp, t):
            figs[f"{bench}_a{x:g}u_thd_pct"] = float(y)
    a.axhline(1.5, color="C3", lw=0.8, ls="--", label="limit 1.5 % (1 MHz, 8 uA)")
    a.set_xlabel("Ix amplitude (uA peak), Iy = 10 uA")
    a.set_ylabel("distortion of Iout (%)")
    a.set_title("THD against amplitude (harmonics 2..9)", fontsize=9)
    a.grid(alpha=0.3)
    a.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    finish(fig, out, "thd.png", "thdamp, thdamp100k, tt 1.80 V 27 C, extr. core")


def wake(sheet, out, figs):
    d = run_dir(sheet, "wake", "wakerec", TT)
    p = figures_of(os.path.join(d, "post.log"))
    t0 = 0.5e-6
    t, i, rd, pd = one_block(os.path.join(d, "wakerec.dat"), ("time", "iterm", "ready", "pd"))
    figs["wake_settle_us"] = need(p, "settle_us", d)
    figs["wake_ready_us"] = need(p, "ready_us", d)
    figs["wake_settled_ua"] = need(p, "settled_ua_1", d)
    fig, a = plt.subplots(figsize=FIG)
    r = a.twinx()
    a.plot((t - t0) * 1e6, i * 1e6, color="C0", label="Iout, (Ix, Iy) = (+10, +10) uA")
    r.plot((t - t0) * 1e6, pd, color="0.5", lw=1, label="PD")
    r.plot((t - t0) * 1e6, rd, color="C1", lw=1.2, label="READY")
    a.axvline(figs["wake_settle_us"], color="C0", lw=0.7, ls=":")
    a.axvline(0, color="0.3", lw=0.8)
    a.set_xlim(-0.2, 3.0)
    a.set_xlabel("time after PD falls (us)")
    a.set_ylabel("Iout (uA)")
    r.set_ylabel("PD, READY (V)")
    a.set_title(f"wake-up: within 1 % at {figs['wake_settle_us']:.2f} us (dotted), "
                f"READY at {figs['wake_ready_us']:.2f} us", fontsize=9)
    a.grid(alpha=0.3)
    h1, l1 = a.get_legend_handles_labels()
    h2, l2 = r.get_legend_handles_labels()
    a.legend(h1 + h2, l1 + l2, fontsize=7, loc="lower right")
    fig.tight_layout()
    finish(fig, out, "wake.png", "wakerec, tt 1.80 V 27 C, extr. core, sequencer at transistor level")


def mc(sheet, out, figs):
    runs = sorted(glob.glob(os.path.join(sheet, "mc", "spec", "mc", SS + "*")))
    if len(runs) != 40:
        raise PlotError(f"mc: {len(runs)} sample runs in {sheet}/mc, expected 40")
    off, gain, ok = [], [], []
    for r in runs:
        f = figures_of(os.path.join(r, "run.log"))
        off.append(need(f, "offset_ua", r))
        gain.append(need(f, "gain_err_pct", r))
        ok.append(need(f, "pass", r))
    off = np.array(off)
    figs["mc_samples"] = len(off)
    figs["mc_offset_mean_ua"] = float(off.mean())
    figs["mc_offset_sigma_ua"] = float(off.std(ddof=1))
    figs["mc_gain_err_sigma_pct"] = float(np.std(gain, ddof=1))
    figs["mc_pass"] = float(np.mean(ok))
    fig, a = plt.subplots(figsize=FIG)
    a.hist(off, bins=np.arange(-0.8, 0.81, 0.1), color="C0", edgecolor="white")
    for x in (-0.5, 0.5):
        a.axvline(x, color="C3", lw=0.8, ls="--")
    a.set_xlabel("untrimmed zero-input offset (uA)")
    a.set_ylabel("samples")
    a.set_title(f"Monte Carlo, ss 1.62 V -20 C, 40 seeds: sigma "
                f"{figs['mc_offset_sigma_ua']:.3f} uA, {int(sum(ok))} of 40 pass", fontsize=9)
    a.grid(alpha=0.3)
    fig.tight_layout()
    finish(fig, out, "mc_offset.png", "mc, ss 1.62 V -20 C, 40 fixed seeds, extr. core")


def k_inversion(sheet, out, figs):
    d = run_dir(sheet, "tt", "sqinv", TT)
    f = figures_of(os.path.join(d, "run.log"))
    ib = np.array([need(f, f"ib_ua_{n}", d) for n in range(1, 11)])
    vd = np.array([need(f, f"vd_v_{n}", d) for n in range(1, 11)])
    kk = {t: np.array([need(f, f"k_{t}_{n}", d) for n in range(1, 11)])
          for t in ("c12", "cd", "bs")}
    # The device law of one finger: the scale is its gate-source voltage, i_f its current.
    path = os.path.join(d, "sqinv_finger.dat")
    v_f = first_column(path)
    (i_f,) = one_block(path, ("i_f",))
    if len(i_f) < 1000 or np.any(np.diff(i_f) <= 0) or np.any(np.diff(v_f) <= 0):
        raise PlotError(f"{path}: not a rising sweep")
    # drop the sweep's two end points (one-sided derivatives)
    v_f, i_f = v_f[2:-2], i_f[2:-2]
    gm = np.gradient(i_f, v_f)
    gmid = gm / i_f
    k_law = 2 * np.gradient(np.log(gm), np.log(i_f))
    # EKV reading: n from the weak-inversion end, I_spec where gm/Id has fallen to
    # 2/(1 + sqrt(5)) of its weak-inversion value (IC = 1).
    n_wi = 1 / (UT * np.max(gmid))
    rel = gmid * n_wi * UT
    j = int(np.flatnonzero(rel < 2 / (1 + math.sqrt(5)))[0])
    i_spec = float(i_f[j])
    ic_f = i_f / i_spec
    k_ekv = 2 * (1 - 2 * ic_f / (np.sqrt(1 + 4 * ic_f) * (1 + np.sqrt(1 + 4 * ic_f))))
    # the loop's finger current at each Ib: Ib / 14 (stack of 14 fingers; loops 15 at Ib 15/14)
    i_loop = ib * 1e-6 / 14
    if i_loop.max() > i_f.max() or i_loop.min() < i_f[0]:
        raise PlotError("sqinv: the finger sweep does not cover the loop's currents")
    ic = i_loop / i_spec
    kl = np.interp(i_loop, i_f, k_law) * 14 / 15
    ke = np.interp(ic, ic_f, k_ekv) * 14 / 15
    figs["finger_n"] = float(n_wi)
    figs["finger_ispec_na"] = i_spec * 1e9
    for n in range(10):
        tag = f"{ib[n]:g}".replace(".", "p")
        figs[f"ib{tag}u_ic"] = float(ic[n])
        figs[f"ib{tag}u_k_law"] = float(kl[n])
        figs[f"ib{tag}u_k_ekv"] = float(ke[n])

    fig, a = plt.subplots(figsize=(FIG[0] * 1.25, FIG[1] * 1.15))
    sel = np.linspace(np.log10(ic.min() / 1.5), np.log10(ic.max() * 1.2), 200)
    if 10 ** sel[-1] > ic_f[-20] or 10 ** sel[0] < ic_f[20]:
        raise PlotError("sqinv: the finger sweep does not cover the plotted range")
    a.semilogx(10 ** sel, np.interp(10 ** sel, ic_f, k_ekv) * 14 / 15, "-", color="0.6", lw=2,
               label="EKV, no mobility degradation (IC from the finger)")
    a.semilogx(10 ** sel, np.interp(10 ** sel * i_spec, i_f, k_law) * 14 / 15, "-", color="k",
               lw=1, label="device law of one finger: 2 dln gm / dln I")
    a.semilogx(ic, kk["bs"], "s", color="C2", mfc="none",
               label="squarer, bodies on sources (what-if), c at V(d)")
    a.semilogx(ic, kk["cd"], "o", color="C0", label="squarer, body on VSSA, c at V(d)")
    ok = vd <= 1.5
    a.semilogx(ic[ok], kk["c12"][ok], "^", color="C1",
               label="squarer, body on VSSA, c at 1.2 V")
    i10 = int(np.flatnonzero(np.isclose(ib, 10))[0])
    a.axvline(ic[i10], color="C3", lw=0.8, ls="--")
    a.text(ic[i10] * 1.08, 0.62, "design point, Ib = 10 uA", color="C3", fontsize=7)
    a.axhline(1, color="0.3", lw=0.6)
    a.set_xlabel("inversion coefficient IC of the loop's devices at zero signal")
    a.set_ylabel("k  (Ic = 2Ib' + k s^2 / 8Ib, ratio 14:15 inside)")
    a.set_title("squarer gain against inversion level: Ib = 0.25 .. 160 uA", fontsize=9)
    a.grid(alpha=0.3, which="both")
    a.legend(fontsize=6.5, loc="lower left")
    top = a.secondary_xaxis("top", functions=(lambda x: x * i_spec * 14e6,
                                              lambda y: y / (i_spec * 14e6)))
    top.set_xlabel("Ib (uA)", fontsize=8)
    fig.tight_layout()
    finish(fig, out, "k_inversion.png", "sqinv, tt 27 C, extr. core (what-if: schematic)")


def read_csv(path, names):
    """The columns `names` of a comma-separated record with exactly that header line, as
    float arrays; a missing file, another header, a short row or a non-finite value is an
    error."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as f:
        lines = [s.strip() for s in f if s.strip()]
    if not lines or lines[0].split(",") != list(names):
        raise PlotError(f"{path}: header is not {','.join(names)}")
    rows = []
    for n, s in enumerate(lines[1:], 2):
        w = s.split(",")
        if len(w) != len(names):
            raise PlotError(f"{path}:{n}: {len(w)} fields, expected {len(names)}")
        try:
            rows.append([float(v) for v in w])
        except ValueError:
            raise PlotError(f"{path}:{n}: not a number in {s!r}") from None
    a = np.array(rows, dtype=float).reshape(-1, len(names))
    if len(a) == 0 or not np.all(np.isfinite(a)):
        raise PlotError(f"{path}: no rows, or a non-finite value")
    return [a[:, k] for k in range(len(names))]


# The lock-in record of benches/lockin.sp (measure.lockin.RECORD): a 0.1 uA tone at 10 kHz,
# a +-10 uA square reference, 1000 whole periods measured; the curve is the first noise seed's
# record (lockin.csv), the bench prints the error's mean and spread over all its seeds.
LOCKIN_AMP_UA = 0.1
LOCKIN_F0 = 10e3
LOCKIN_PERIODS = 1000
LOCKIN_IREF = 10e-6


def lockin(sheet, out, figs):
    d = run_dir(sheet, "lockin", "lockin", TT)
    f = figures_of(os.path.join(d, "command.log"))
    for name in ("amp_seed1_ua", "amp_err_pct", "amp_err_sd_pct", "ideal_err_pct",
                 "macro_err_pct", "seeds", "periods", "record_ms", "model_gain",
                 "model_offset_ua"):
        figs[f"lockin_{name}"] = need(f, name, d)
    k, _t_end, mean, running = read_csv(os.path.join(d, "lockin.csv"),
                                       ("period", "t_end_ms", "mean_ua", "amp_running_ua"))
    if figs["lockin_periods"] != LOCKIN_PERIODS or len(k) != LOCKIN_PERIODS \
            or np.any(k != np.arange(1, LOCKIN_PERIODS + 1)):
        raise PlotError(f"{d}/lockin.csv: periods are not 1..{LOCKIN_PERIODS}")
    if not math.isclose(running[-1], figs["lockin_amp_seed1_ua"], rel_tol=1e-5):
        raise PlotError(f"{d}: lockin.csv ends at {running[-1]:.6g} uA, the bench printed "
                        f"amp_seed1_ua = {figs['lockin_amp_seed1_ua']:.6g}")
    tw, iw = read_csv(os.path.join(d, "lockin_wave.csv"), ("t_us", "iterm_ua"))
    if len(tw) < 500 or np.any(np.diff(tw) <= 0):
        raise PlotError(f"{d}/lockin_wave.csv: not three periods of a rising time scale")
    if abs(tw[0] * 1e-6 * LOCKIN_F0 - round(tw[0] * 1e-6 * LOCKIN_F0)) > 1e-6:
        raise PlotError(f"{d}/lockin_wave.csv: starts at {tw[0]:g} us, not on a reference period")
    # the amplitude each period gives alone (A = pi Ib mean / Iref, measure.lockin)
    single = np.pi * I0 * mean / LOCKIN_IREF
    figs["lockin_single_sigma_ua"] = float(np.std(single, ddof=1))
    for n in (10, 100):
        figs[f"lockin_amp_{n}p_err_pct"] = float((running[n - 1] / LOCKIN_AMP_UA - 1) * 100)
    figs["lockin_wave_pp_ua"] = float(np.ptp(iw))

    fig, (a, b) = plt.subplots(1, 2, figsize=(FIG[0] * 1.5, FIG[1]))
    t0 = tw[0]
    # the reference's half periods, high from 50 ns to 50.05 us of each period
    for p in range(int((tw[-1] - t0) * LOCKIN_F0 * 1e-6) + 1):
        ts = p * 1e6 / LOCKIN_F0 + 0.05
        a.axvspan(ts, ts + 50.0, color="0.92", lw=0)
    a.plot(tw - t0, iw, color="C0", lw=0.8)
    a.set_xlim(0, tw[-1] - t0)
    a.set_xlabel("time from 0.2 ms (us); shaded: reference Iy = +10 uA")
    a.set_ylabel("Iout, termination current (uA)")
    a.set_title("output, three reference periods (tone's share: 0.05 uA peak)", fontsize=9)
    a.grid(alpha=0.3)
    b.semilogx(k, running, "-", color="C0", lw=1.4, label="seed 1: mean over the first N periods")
    b.axhline(LOCKIN_AMP_UA, color="C3", lw=0.8, ls="--", label="true amplitude 0.1 uA")
    span = max(0.1, 1.1 * float(np.max(np.abs(running - LOCKIN_AMP_UA))))
    b.set_ylim(LOCKIN_AMP_UA - span, LOCKIN_AMP_UA + span)
    b.set_xlim(1, LOCKIN_PERIODS)
    b.set_xlabel("reference periods averaged, N (100 us each)")
    b.set_ylabel("recovered amplitude (uA)")
    b.set_title(f"seed 1: {figs['lockin_amp_seed1_ua']:.4f} uA "
                f"({(figs['lockin_amp_seed1_ua'] / LOCKIN_AMP_UA - 1) * 100:+.2f} %); "
                f"{figs['lockin_seeds']:.0f} seeds: {figs['lockin_amp_err_pct']:+.2f} "
                f"+- {figs['lockin_amp_err_sd_pct']:.2f} %", fontsize=9)
    b.grid(alpha=0.3, which="both")
    b.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    finish(fig, out, "lockin.png", "lockin, tt 1.80 V 27 C, Verilog-A model fitted to the "
           "extr. core at tt", palette=True)


def noise(sheet, figs):
    d = run_dir(sheet, "tt", "noise", TT)
    f = figures_of(os.path.join(d, "run.log"))
    for t in ("z", "r"):
        for name in ("in_1k_pa", "in_100k_pa", "in_int_na", "dr_db"):
            figs[f"noise_{name}_{t}"] = need(f, f"{name}_{t}", d)


CURVES = (dc_transfer, grid_error, bandwidth, thd, wake, mc, k_inversion, lockin)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("sheet", help="the records' folder, build/sheet")
    ap.add_argument("out", help="where the PNGs go, doc")
    ap.add_argument("--only", nargs="+", metavar="CURVE",
                    choices=[c.__name__ for c in CURVES] + ["noise"],
                    help="draw these alone (default: every curve and the noise figures)")
    args = ap.parse_args(argv)
    chosen = set(args.only) if args.only else None
    figs = {}
    failed = []
    for draw in CURVES:
        if chosen is not None and draw.__name__ not in chosen:
            continue
        try:
            draw(args.sheet, args.out, figs)
        except (PlotError, MeasureError, OSError, KeyError, IndexError, ValueError) as e:
            failed.append(f"{draw.__name__}: {e}")
    if chosen is None or "noise" in chosen:
        try:
            noise(args.sheet, figs)
        except (PlotError, OSError) as e:
            failed.append(f"noise: {e}")
    lines = [f"{k} = {v:.6g}" for k, v in figs.items()]
    print("\n".join(lines))
    with open(os.path.join(args.sheet, "figures.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    for msg in failed:
        print(f"ERROR: {msg}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
