"""The device list of benches/headroom.sp, from the analog blocks' netlists.

    python3 scripts/headroom_list.py            write benches/headroom.sp: its head, the list, its tail
    python3 scripts/headroom_list.py --check    exit 1 unless the deck's list equals it

Every kit device of rqm_bias, rqm_input, rqm_squarer and rqm_output is listed but those named
in EXCLUDED (switches, clamps, enable inverters, dummies), which carry no bias current, and
rqm_bias's XNIB, a MOS meant to run in triode (vbni's level, where a resistor stood before).

The squarer is simulated as its drawn core extracted: one device a finger, renumbered, so its
devices cannot be probed by name. For each of its devices the deck gets a replica finger
(nfet_01v8_lvt W = 0.9 L = 4, body on VSSA) whose terminals are driven, through unit VCVS, from
the core's own nets (its ports in rqm_core, and its inner net m): every finger of a device sits
at the same Vgs and Vds, so the replica has that device's Vds - Vdsat. The replicas are typed
out here from ip/rqm_squarer.sp, so they follow its connections.
"""

import re
import sys

BLOCKS = {"rqm_bias": "xbias", "rqm_input": "xin", "rqm_squarer": "xsq", "rqm_output": "xout"}

# Named switches and clamps, enable inverters and dummies: not held to the margin.
EXCLUDED = {
    "rqm_bias": {"XEB1P", "XEB1N", "XEB2P", "XEB2N", "XEF1P", "XEF1Q", "XEF1N", "XEF1M",
                 "XEF2P", "XEF2N",                                  # enable inverters
                 "XTVN", "XTVP", "XKVN", "XTCN", "XTCP", "XKCS", "XTFN", "XTFP",
                 "XKG", "XKB", "XKC", "XKN", "XKI",                 # switches and clamps
                 "XNIB",            # vbni's level: a MOS in triode by design (stands for a resistor)
                 # start legs: on only while en_fast is high, off when awake and settled
                 "XPSC", "XNSD", "XKSC", "XNDM", "XDMP", "XDMN",
                 "XPGS", "XNGS", "XSGS", "XTGN", "XTGP", "XKGS",
                 "XPBS", "XNBS", "XSBS", "XTBN", "XTBP", "XKBS"},
    "rqm_input": {"XEI1P", "XEI1N", "XKX", "XKY"},
    "rqm_output": {"XEO1P", "XEO1N", "XEO2P", "XEO2N",
                   "XSE1", "XSD1", "XSE2", "XSD2"},             # steering switches
    "rqm_squarer": {"XDUM1", "XDUM2", "XDUM3", "XDUM4"},
}


# Replica fingers for the drawn squarer: one finger's size and junctions, as drawn.
FINGER = "w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38"
SQUARER_PORTS = {"d", "a1", "b1", "a2", "b2", "c1", "c2"}


def squarer_replicas():
    """Replica lines and probe names for rqm_squarer's devices (dummies excluded)."""
    lines, probes, nets = [], [], []
    for line in open("ip/rqm_squarer.sp"):
        f = line.split()
        if not f or not f[0].upper().startswith("X") or f[0] in EXCLUDED["rqm_squarer"]:
            continue
        name, d, g, s_, b, model = f[0].lower(), *f[1:6]
        if b != "VSSA" or "nfet_01v8_lvt" not in model:
            raise SystemExit(f"rqm_squarer: {f[0]} is not an nfet_01v8_lvt on VSSA")
        term = []
        for n in (d, g, s_):
            if n == "VSSA":
                term.append("0")
                continue
            term.append("r_" + n)
            if n not in nets:
                nets.append(n)
        lines.append(f"xr_{name} {' '.join(term)} 0 {model} {FINGER}")
        probes.append(f"xr_{name}.m{model}")
    src = []
    for n in nets:
        where = f"xdut.{n}" if n in SQUARER_PORTS else f"xdut.xsq.{n}"
        src.append(f"er_{n} r_{n} 0 {where} 0 1")
    return src + lines, probes


def devices():
    out = []
    for block, inst in BLOCKS.items():
        seen = set()
        for line in open(f"ip/{block}.sp"):
            f = line.split()
            if not f or not f[0].upper().startswith("X"):
                continue
            model = [w for w in f if w.startswith("sky130_fd_pr__")]
            if not model or "fet" not in model[0]:
                continue                                    # resistors carry no margin
            seen.add(f[0])
            if f[0] in EXCLUDED.get(block, set()) or block == "rqm_squarer":
                continue
            out.append(f"xdut.{inst}.{f[0].lower()}.m{model[0]}")
        stale = EXCLUDED.get(block, set()) - seen
        if stale:                                  # an exclusion must name a real device
            raise SystemExit(f"{block}: excluded devices not in the netlist: {sorted(stale)}")
    return out + squarer_replicas()[1]


def deck_list(path="benches/headroom.sp"):
    text = open(path).read()
    m = re.search(r"^set devs = \((.*?)\)", text, re.S | re.M)
    if not m:
        raise SystemExit(f"{path}: no 'set devs = ( ... )'")
    return m.group(1).replace("\n+", " ").split()


def main():
    devs = devices()
    if "--check" in sys.argv:
        have = deck_list()
        if have != devs:
            missing = sorted(set(devs) - set(have))
            extra = sorted(set(have) - set(devs))
            print(f"headroom list differs: missing {missing}, extra {extra}")
            sys.exit(1)
        reps = squarer_replicas()[0]
        text = open("benches/headroom.sp").read()
        if "\n".join(reps) not in text:
            print("headroom deck: the squarer's replica fingers differ from ip/rqm_squarer.sp")
            sys.exit(1)
        print(f"headroom list: {len(devs)} devices, as the netlists")
        return
    lines = ["set devs = ( " + devs[0]] + ["+ " + d for d in devs[1:]]
    head = open("benches/headroom.sp.head").read()
    tail = open("benches/headroom.sp.tail").read()
    net, sep, ctl = head.partition("\n.control\n")
    if not sep:
        raise SystemExit("benches/headroom.sp.head: no .control line")
    reps = ("* Replica fingers of the drawn squarer's devices, driven from its nets (typed out by\n"
            "* scripts/headroom_list.py from ip/rqm_squarer.sp)\n" + "\n".join(squarer_replicas()[0]))
    note = ("* The device list below is typed out by scripts/headroom_list.py from the block\n"
            "* netlists; the head and tail of this deck are hand-written (benches/headroom.sp.*).\n")
    with open("benches/headroom.sp", "w") as f:
        f.write(net + "\n" + reps + sep + ctl + note + "\n".join(lines) + " )\n" + tail)
    print(f"benches/headroom.sp: {len(devs)} devices")


if __name__ == "__main__":
    main()
