"""The crossings' table, from what `signoff sim` printed (make crossings).

    python3 scripts/crossings_table.py build/crossings/sim.txt > build/crossings/crossings.md

Reads the bench lines ("BENCH CORNER: name=value, ...") and, for every row of the macro's
configuration whose figure a bench printed, writes its value at each crossing corner, marked
"miss" where it is outside the row's limit. A row that a bench should have printed but did not
is marked "no figure" (also when signoff cut the line short with "and N more"); a line that
cannot be read is an error (exit 1).
"""

import re
import sys
import tomllib

CONFIGS = ["signoff/romquadmult.limits.toml", "signoff/romquadmult.toml"]
LINE = re.compile(r"^(\w+) (\S+): (.*)$")
TRUNC = re.compile(r" ?and \d+ more$")


def rows():
    out = []
    for path in CONFIGS:
        with open(path, "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def main(path):
    figures, corners, benches = {}, [], set()
    with open(path) as f:
        for line in f:
            m = LINE.match(line.rstrip("\n"))
            if not m or "=" not in m.group(3) or m.group(1) in ("row",):
                continue
            bench, corner, rest = m.groups()
            benches.add(bench)
            if corner not in corners:
                corners.append(corner)
            for item in rest.split(", "):
                item = TRUNC.sub("", item)  # signoff's "and N more": those were not printed
                if not item:
                    continue
                name, _, value = item.partition("=")
                if ".." in value:
                    continue
                try:
                    figures[(bench, corner, name)] = float(value)
                except ValueError:
                    sys.exit(f"crossings_table: cannot read '{item}' in: {line.strip()}")
    if not corners:
        sys.exit("crossings_table: no bench line in " + path)
    print("| row | limit | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    misses = 0
    for r in rows():
        bench, _, name = r["figure"].partition(".")
        if bench not in benches:
            continue
        lim = []
        if "min" in r:
            lim.append(f">= {r['min']:g}")
        if "max" in r:
            lim.append(f"<= {r['max']:g}")
        cells = []
        for c in corners:
            v = figures.get((bench, c, name))
            if v is None:
                cells.append("no figure")
                misses += 1
                continue
            bad = ("min" in r and v < r["min"]) or ("max" in r and v > r["max"])
            cell = f"{v:.4g}"
            if bad and not r.get("stretch"):
                cell += " miss"
                misses += 1
            cells.append(cell)
        kind = " (stretch)" if r.get("stretch") else ""
        unit = r.get("unit", "")
        print(f"| {r['name']}{kind} | {' '.join(lim) or 'reported'} {unit} | " + " | ".join(cells) + " |")
    print(f"\n{misses} binding misses or missing figures.")


if __name__ == "__main__":
    main(sys.argv[1])
