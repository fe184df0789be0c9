"""The offset budget: each device's share of the zero-input offset sigma, summed by group.

Mismatch in this kit is a threshold shift per device, sigma(Vt) = A / sqrt(W L mult) with A
the model's sw_mm_vth0 (models_global.spice). A threshold shift is a voltage in series with
the gate, so the offset's sensitivity to each device is read by putting a source of its own
in series with its gate (gate_sources), stepping it by 1 mV, and reading the output's change
at zero input (scripts/offset_budget.py runs the deck). Then

    share_i = |dIout_i / 1 mV| * sigma(Vt)_i,   sigma = sqrt(sum of share_i^2)

per group and in all (independent draws). The groups are the budget's rows (group_of).
"""

import math
import re

from measure import MeasureError

# The analog blocks whose devices draw mismatch; the sequencer's cells are outside the path.
BLOCKS = ("rqm_bias", "rqm_input", "rqm_squarer", "rqm_output")
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def read_mm(path):
    """{model: A in V um} from the kit's models_global.spice (sw_mm_vth0_<model> = value)."""
    mm = {}
    for line in open(path):
        m = re.search(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            mm[m.group(1)] = float(m.group(2))
    if not mm:
        raise MeasureError(f"{path}: no sw_mm_vth0 values")
    return mm


def _params(fields):
    p = {}
    for f in fields:
        if "=" in f:
            k, v = f.split("=", 1)
            p[k.lower()] = v
    return p


def gate_sources(netlist_text):
    """The netlist with a 0 V source in series with every kit MOS gate of the four blocks.

    Returns (text, devices); devices is a list of dicts: block, name, source (the source's
    name inside its block), model, w, l, mult, d, g, s (the device's original nets)."""
    out, devices, block, n = [], [], None, 0
    for line in netlist_text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            block = f[1] if len(f) > 1 and f[1] in BLOCKS else None
        elif f and f[0].lower() == ".ends":
            block = None
        if block and f and f[0][0] in "xX" and len(f) >= 6 and FET.match(f[5]):
            if line.rstrip().endswith("\\") or "+" == f[-1]:
                raise MeasureError(f"{block}: a continued device line: {line!r}")
            p = _params(f[6:])
            try:
                w, l = float(p["w"]), float(p["l"])
                mult = float(p.get("mult", p.get("m", "1")))
            except (KeyError, ValueError):
                raise MeasureError(f"{block}: no W, L on {line!r}")
            n += 1
            src = f"vos{n}"
            gnet = f"gos{n}"
            devices.append({"block": block, "name": f[0], "source": src, "model": f[5],
                            "w": w, "l": l, "mult": mult, "d": f[1], "g": f[2], "s": f[3]})
            f = f[:2] + [gnet] + f[3:]
            out.append(" ".join(f))
            out.append(f"{src} {devices[-1]['g']} {gnet} 0")
            continue
        out.append(line)
    found = {d["block"] for d in devices}
    missing = [b for b in BLOCKS if b not in found]
    if missing:
        raise MeasureError(f"no devices found in {', '.join(missing)}")
    return "\n".join(out) + "\n", devices


def sigma_vt(dev, mm):
    """sigma(Vt) of one device, V."""
    if dev["model"] not in mm:
        raise MeasureError(f"no mismatch value for {dev['model']}")
    return mm[dev["model"]] / math.sqrt(dev["w"] * dev["l"] * dev["mult"])


# The budget's rows. Input: by the net on the gate. Squarer: by the loop node each device
# serves (the lower diode's gate, the upper device's source). Output and bias: by function.
def group_of(dev):
    b, name, g, s = dev["block"], dev["name"].upper(), dev["g"], dev["s"]
    if b == "rqm_input":
        if name.startswith(("XEI", "XKX", "XKY")):
            return "switches"
        if g in ("IX", "IY"):
            return f"pin {g}"
        if g in ("fx", "fy"):
            return f"fold node {g}"
        if g == "vbni":
            return "input cascodes (vbni)"
        if name.startswith(("XPX", "XPY")):
            return "static: pedestals"
        if name.startswith(("XFX", "XFY")):
            return "static: fold sources"
        if name.startswith(("XRA", "XRB")):
            return "static: returns"
    if b == "rqm_squarer":
        for node in ("a1", "b1", "a2", "b2"):
            if g == node or s == node:
                return f"loop node {node}"
        if dev["d"] == dev["s"] == g:
            return "squarer dummies"
        return "squarer stack (d, m)"
    if b == "rqm_output":
        if name.startswith(("XS1", "XS2")) and "_" in name:
            return "static: output sources S"
        if name.startswith(("XME1", "XMO1")):
            return "mirror node e1" if not name.endswith("C") else "output cascodes (vbnc)"
        if name.startswith("XMC"):
            return "common gates (vbc)"
        return "switches"
    if b == "rqm_bias":
        return "bias"
    raise MeasureError(f"{b}: {dev['name']} has no group")


def budget(devices, sens, mm):
    """Shares by group, nA: sens is {source: dIout per 1 mV, A}. Returns (groups, total) with
    groups {name: (sigma_nA, count)}, in the order first met."""
    groups = {}
    for dev in devices:
        if dev["source"] not in sens:
            raise MeasureError(f"no sensitivity for {dev['block']} {dev['name']}")
        share = abs(sens[dev["source"]]) / 1e-3 * sigma_vt(dev, mm) * 1e9
        grp = group_of(dev)
        s2, n = groups.get(grp, (0.0, 0))
        groups[grp] = (s2 + share * share, n + 1)
    total = math.sqrt(sum(v[0] for v in groups.values()))
    return {k: (math.sqrt(v[0]), v[1]) for k, v in groups.items()}, total


def read_sens(text):
    """{source: dI} from 'sens NAME VALUE' lines; the base line 'base VALUE' must be there."""
    sens, base = {}, None
    for line in text.splitlines():
        f = line.split()
        if len(f) == 2 and f[0] == "base":
            base = float(f[1])
        elif len(f) == 3 and f[0] == "sens":
            sens[f[1].lower()] = float(f[2])
    if base is None:
        raise MeasureError("no base point in the sensitivity log")
    return base, sens
