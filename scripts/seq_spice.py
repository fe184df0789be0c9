#!/usr/bin/env python3
"""Write the sequencer's gate netlist as a SPICE subcircuit of kit cells.

    python3 scripts/seq_spice.py [NETLIST.v [build/seq/rqm_seq.sp]]

NETLIST.v defaults to the stock OpenROAD flow's final netlist,
build/flow/results/sky130hd/rqm_seq/base/6_final.v (flow/rqm_seq_flow.sh, `make seq`),
written without the physical-only cells (taps, fills). Reads that structural Verilog (one
module, sky130_fd_sc_hd cell instances with named pins, plain 'assign a = b;' aliases)
and writes one X line per cell, pins in the order of the kit's own .subckt,
supplies VGND and VNB on VSSD, VPWR and VPB on VDDD. The kit file is not
included or copied: the bench that uses the result includes it. Any construct
it does not understand stops it with a non-zero exit.
"""

import os
import re
import sys

SUPPLY = {"VGND": "VSSD", "VNB": "VSSD", "VPWR": "VDDD", "VPB": "VDDD"}
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A", "libs.ref", "sky130_fd_sc_hd")
CELL_PREFIX = "sky130_fd_sc_hd__"


def fail(msg):
    sys.exit("seq_spice.py: error: " + msg)


def kit_ports(path):
    """Port order of every .subckt in the kit's SPICE file (with + lines)."""
    ports, cur = {}, None
    with open(path) as f:
        for line in f:
            if cur is not None and line.startswith("+"):
                ports[cur] += line[1:].split()
                continue
            cur = None
            w = line.split()
            if w and w[0].lower() == ".subckt":
                cur = w[1]
                ports[cur] = w[2:]
    return ports


def kit_outputs(path):
    """Output pins of every cell, from the kit's black-box Verilog models."""
    outs, cur = {}, None
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*module\s+(\w+)", line)
            if m:
                cur = m.group(1)
                outs[cur] = set()
            elif cur and re.match(r"\s*endmodule", line):
                cur = None
            elif cur:
                m = re.match(r"\s*output\s+([\w\s,]+);", line)
                if m:
                    outs[cur] |= {p.strip() for p in m.group(1).split(",")}
    return outs


TOKEN = re.compile(r"""
    (?P<esc>\\\S+)                         # escaped identifier, ends at space
  | (?P<num>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\].,;=:{}])
  | (?P<space>\s+)
  | (?P<bad>.)
""", re.X)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "(*" in text:
        fail("attributes in the netlist; write it with -noattr")
    out = []
    for m in TOKEN.finditer(text):
        kind = m.lastgroup
        if kind == "space":
            continue
        if kind == "bad":
            fail("cannot parse character %r" % m.group())
        val = m.group()
        if kind == "esc":
            kind, val = "id", val[1:]
        out.append((kind, val))
    return out


class Parser:
    def __init__(self, toks):
        self.t, self.i = toks, 0

    def peek(self):
        return self.t[self.i][1] if self.i < len(self.t) else None

    def take(self, want=None, kind=None):
        if self.i >= len(self.t):
            fail("netlist ends early")
        k, v = self.t[self.i]
        if (want is not None and v != want) or (kind is not None and k != kind):
            fail("expected %s, found %r" % (want or kind, v))
        self.i += 1
        return v

    def net(self):
        """A net reference: name or name[bit]; returns its text."""
        if self.peek() is not None and self.t[self.i][0] == "num":
            fail("constant %r on a net; run hilomap" % self.peek())
        name = self.take(kind="id")
        if self.peek() == "[":
            self.take("[")
            bit = self.take(kind="num")
            self.take("]")
            name += "[%s]" % bit
        return name

    def module(self):
        self.take("module")
        name = self.take(kind="id")
        self.take("(")
        ports = []
        while self.peek() != ")":
            ports.append(self.take(kind="id"))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        decl, cells, aliases = {}, [], []
        while self.peek() != "endmodule":
            word = self.take(kind="id")
            if word in ("input", "output", "inout", "wire"):
                width = 1
                if self.peek() == "[":
                    self.take("[")
                    hi = int(self.take(kind="num"))
                    self.take(":")
                    lo = int(self.take(kind="num"))
                    self.take("]")
                    width = abs(hi - lo) + 1
                while True:
                    n = self.take(kind="id")
                    if word != "wire":
                        decl[n] = (word, width)
                    if self.peek() != ",":
                        break
                    self.take(",")
                self.take(";")
            elif word == "assign":
                lhs = self.net()
                self.take("=")
                rhs = self.net()
                self.take(";")
                aliases.append((lhs, rhs))
            else:
                inst = self.take(kind="id")
                self.take("(")
                pins = {}
                while self.peek() != ")":
                    self.take(".")
                    pin = self.take(kind="id")
                    self.take("(")
                    if self.peek() != ")":
                        pins[pin] = self.net()
                    self.take(")")
                    if self.peek() == ",":
                        self.take(",")
                    elif self.peek() != ")":
                        fail("in %s: expected ',' or ')'" % inst)
                self.take(")")
                self.take(";")
                cells.append((word, inst, pins))
        self.take("endmodule")
        if self.peek() is not None:
            fail("more than one module in the netlist")
        return name, ports, decl, cells, aliases


def spice_name(text):
    """Plain SPICE node or instance name for a Verilog net or name."""
    s = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return s if s else fail("empty name")


def main(argv):
    src = argv[1] if len(argv) > 1 else "build/flow/results/sky130hd/rqm_seq/base/6_final.v"
    dst = argv[2] if len(argv) > 2 else "build/seq/rqm_seq.sp"
    try:
        with open(src) as f:
            text = f.read()
    except OSError as e:
        fail(str(e))
    name, ports, decl, cells, aliases = Parser(tokens(text)).module()
    order = kit_ports(os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice"))
    outs = kit_outputs(os.path.join(KIT, "verilog", "sky130_fd_sc_hd__blackbox.v"))

    for p in ports:
        if p not in decl:
            fail("port %s has no direction" % p)
        if decl[p][1] != 1:
            fail("port %s is a bus; the subcircuit takes one-bit ports" % p)
        if p in SUPPLY.values():
            fail("port %s clashes with a supply name" % p)

    # assign a = b: one node. A port names its class; two ports cannot share.
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            fail("ports %s and %s are joined by assign" % (ra, rb))
        if ra in ports:
            parent[rb] = ra
        else:
            parent[ra] = rb

    used = {}  # lower-case SPICE name -> Verilog name (ngspice ignores case)

    def node(net):
        v = find(net)
        s = spice_name(v)
        if used.setdefault(s.lower(), v) != v:
            fail("nets %s and %s both become %s" % (used[s.lower()], v, s))
        return s

    for p in ports:
        node(p)
    for s in SUPPLY.values():
        used[s.lower()] = s

    lines = []
    for cell, inst, pins in cells:
        if not cell.startswith(CELL_PREFIX) or cell not in order:
            fail("%s: cell %s has no subcircuit in the kit" % (inst, cell))
        kit = order[cell]
        extra = set(pins) - set(kit)
        if extra:
            fail("%s: pins %s not on %s" % (inst, sorted(extra), cell))
        nodes = []
        for pin in kit:
            if pin in SUPPLY:
                if pin in pins:
                    fail("%s: supply pin %s is wired in the netlist" % (inst, pin))
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            elif pin in outs.get(cell, ()):
                nodes.append(node("nc_%s_%s" % (spice_name(inst), pin)))
            else:
                fail("%s: input %s of %s is not connected" % (inst, pin, cell))
        xname = "X" + spice_name(inst)
        if used.setdefault(xname.lower(), inst) != inst:
            fail("instance name %s is not unique" % xname)
        lines.append(" ".join([xname] + nodes + [cell]))
    if not lines:
        fail("no cells in %s" % src)

    sig = [spice_name(p) for p in ports]
    body = [
        "* %s: transistor-level view of the wake-up sequencer's gate netlist" % name,
        "* (its cells only: no wiring, no tap or fill cells).",
        "* Generated by scripts/seq_spice.py from %s; do not edit." % src,
        "* %d cells of sky130_fd_sc_hd, named, not copied: the including deck"
        % len(lines),
        "* must .include the kit's sky130_fd_sc_hd.spice and its device models.",
        ".subckt %s %s VDDD VSSD" % (name, " ".join(sig)),
    ] + lines + [".ends %s" % name, ""]
    os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
    with open(dst, "w") as f:
        f.write("\n".join(body))


if __name__ == "__main__":
    main(sys.argv)
