"""The drawn squarer's twin nets, from its extracted netlist: each net's wiring capacitance and
how alike the twins' surroundings are.

    python3 scripts/twincap.py        (run by signoff as rqm_squarer.toml's bench twincap)

Reads the capacitors of subcircuit rqm_squarer in $SIGNOFF_NETLIST (Magic's extraction,
capacitance only, following .include lines). The twins are a1/a2, b1/b2 and c1/c2; a net's
neighbour X has the twin X' (a1 for a2, ..., and itself for d, m, VSSA). Prints, in fF:
  NET_ff              the net's total wiring capacitance (to every other net and VSSA)
  NET_largest_ff      its largest coupling to another signal net (VSSA left out), whose name
                      a comment line gives
and, in % of the pair's mean total, for the worst of the three pairs:
  twin_total_pct      |C(N1) - C(N2)|
  twin_coupling_pct   the largest |C(N1, X) - C(N2, X')| over every neighbour X, VSSA too
A missing netlist, subcircuit or net, or a capacitor line it cannot read, exits non-zero.
"""
import os
import re
import sys
from pathlib import Path

TWINS = [("a1", "a2"), ("b1", "b2"), ("c1", "c2")]
TWIN = {a: b for p in TWINS for a, b in (p, p[::-1])}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?$")


def fail(msg):
    sys.exit(f"twincap: {msg}")


def lines(path, seen):
    if path in seen:
        return
    seen.add(path)
    if not path.exists():
        fail(f"no netlist {path}")
    for line in path.read_text().splitlines():
        f = line.split()
        if f and f[0].lower() == ".include":
            yield from lines((path.parent / f[1].strip("'\"")).resolve(), seen)
        else:
            yield line


def capacitors(netlist):
    """{frozenset(n1, n2): farads} of subcircuit rqm_squarer."""
    caps, inside, found = {}, False, False
    for line in lines(Path(netlist).resolve(), set()):
        f = line.split()
        if not f:
            continue
        head = f[0].lower()
        if head == ".subckt":
            inside = len(f) > 1 and f[1] == "rqm_squarer"
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            m = VALUE.match(f[3]) if len(f) >= 4 else None
            if not m or len(f) > 4:
                fail(f"unread capacitor line: {line}")
            key = frozenset((f[1], f[2]))
            caps[key] = caps.get(key, 0.0) + float(m.group(1)) * SCALE[m.group(2).lower()]
    if not found:
        fail(f"no subcircuit rqm_squarer in {netlist}")
    return caps


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        fail("SIGNOFF_NETLIST is not set: run this through signoff")
    caps = capacitors(netlist)
    nets = sorted({n for k in caps for n in k})
    missing = [n for n in TWIN if n not in nets]
    if missing:
        fail(f"no capacitance on {', '.join(missing)}")

    def c(a, b):
        return caps.get(frozenset((a, b)), 0.0) * 1e15

    total = {n: sum(c(n, x) for x in nets if x != n) for n in nets}
    worst_total = worst_coupling = 0.0
    for n1, n2 in TWINS:
        mean = (total[n1] + total[n2]) / 2
        worst_total = max(worst_total, abs(total[n1] - total[n2]) / mean * 100)
        for x in nets:
            if x not in (n1, n2):
                d = abs(c(n1, x) - c(n2, TWIN.get(x, x)))
                worst_coupling = max(worst_coupling, d / mean * 100)
    for n1, n2 in TWINS:
        for n in (n1, n2):
            x = max((x for x in nets if x not in (n, "VSSA")), key=lambda x: c(n, x))
            print(f"* {n}: {total[n]:.1f} fF in all, {c(n, 'VSSA'):.1f} to VSSA, "
                  f"largest coupling {c(n, x):.1f} fF to {x}")
            print(f"{n}_ff = {total[n]:.2f}")
            print(f"{n}_largest_ff = {c(n, x):.2f}")
    print(f"twin_total_pct = {worst_total:.3f}")
    print(f"twin_coupling_pct = {worst_coupling:.3f}")


if __name__ == "__main__":
    main()
