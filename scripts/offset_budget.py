"""The offset budget bench: each device's share of the zero-input offset sigma, by group.

    build/venv/bin/python scripts/offset_budget.py

A command bench of signoff/romquadmult.toml (a design bench: no row reads it), run once a
corner with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the blocks as the macro's
benches simulate them: the squarer as its drawn core extracted, the others as schematics) and
SIGNOFF_DIR. It writes a copy of the blocks with a 0 V source in series with every MOS gate
(measure.offset.gate_sources), runs the mc bench's circuit at zero input (benches/mc.sp, no
mismatch), steps each source to 1 mV in turn and reads the termination current's change;
measure.offset turns those into sigma shares with the kit's sigma(Vt). Prints the shares by
group (nA) and their sum in squares, offset_sigma_na, and writes budget.txt with each row.
Any failed simulation, missing point or unknown device exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import offset  # noqa: E402
from model_bench import BenchError, env, ngspice  # noqa: E402  (scripts/, beside this one)

INSTANCE = {"rqm_bias": "xbias", "rqm_input": "xin", "rqm_squarer": "xsq", "rqm_output": "xout"}


def models_global(header):
    """The kit's models_global.spice, from the corner's header."""
    for line in Path(header).read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".include" and f[1].endswith("models_global.spice"):
            return f[1].strip("\"'")
    raise MeasureError(f"{header}: no models_global.spice include")


def deck(header, cells, devices):
    """The mc bench's circuit, then one op a source."""
    src = (ROOT / "benches/mc.sp").read_text().splitlines()
    body = []
    for line in src[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip().lower().startswith(".include"):
            continue
        body.append(line)
    ctl = [".control", "set num_threads=1", "op", "let t = i(vterm)", "set ib = $&t",
           'echo "base $ib"']
    for d in devices:
        v = f"v.xdut.{INSTANCE[d['block']]}.{d['source']}"
        ctl += [f"alter {v} dc = 1m", "op", "let t = i(vterm)", "let dt = t - $ib",
                f'echo "sens {d["source"]} $&dt"', f"alter {v} dc = 0"]
    ctl += [".endc", ".end"]
    head = [f"* offset budget, {os.environ.get('SIGNOFF_CORNER', '?')}: written by "
            "scripts/offset_budget.py from benches/mc.sp",
            f".include {header}", f".include {cells}", f".include {ROOT / 'ip/rqm_core.sp'}"]
    return "\n".join(head + body + ctl) + "\n"


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    text, devices = offset.gate_sources(Path(netlist).read_text())
    cells = work / "os_cells.spice"
    cells.write_text(text)
    path = work / "offset_budget.sp"
    path.write_text(deck(header, cells, devices))
    base, sens = offset.read_sens(ngspice(work, path))
    groups, total = offset.budget(devices, sens, offset.read_mm(models_global(header)))
    rows = sorted(groups.items(), key=lambda kv: -kv[1][0])
    with open(work / "budget.txt", "w") as f:
        f.write(f"# offset budget at {os.environ.get('SIGNOFF_CORNER', '?')}: sigma shares "
                "(nA), summed in squares; devices\n")
        for name, (s, n) in rows:
            f.write(f"{name:32s} {s:8.1f} {n:4d}\n")
        f.write(f"{'all':32s} {total:8.1f} {len(devices):4d}\n")
    for name, (s, n) in rows:
        key = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        print(f"share_{key}_na = {s:.4g}")
    print(f"offset_nominal_na = {base * 1e9:.4g}")
    print(f"offset_sigma_na = {total:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
