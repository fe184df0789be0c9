"""rqm_squarer: the drawn core of the twin MOS translinear squarers and their shared stack.

    $PYTHON_EXE layout/rqm_squarer.py build/layout/rqm_squarer.gds
    klayout -zz -r layout/rqm_squarer.py -rd gds=build/layout/rqm_squarer.gds -rd png=doc/rqm_squarer_layout.png

Drawn from the kit's layers (sky130 GDS numbers), one unit finger everywhere: nfet_01v8_lvt
W = 0.9 um, L = 4 um, each finger on its own diffusion (at L = 4 um a finger of its own costs
only 0.6 um of pitch, and lets any finger of any device sit anywhere in the pattern).

Pattern: 10 rows of 15 active fingers (148 = 2 x 14 stack + 8 x 15 loop, and 2 dummies in the
middle), a dummy finger at each row end. Two symmetries hold every position:
- through the array's centre, the same device: every device has its centroid at the centre
  for all its paired fingers, so linear gradients in x and y cancel for all ten at once. A loop
  device's fifteenth finger pairs instead with its loop partner's (TN3-TN4, TN5-TN6, TN7-TN8,
  TN9-TN10), round the centre (rows 3 to 6, the columns beside the middle one): each loop and
  each squarer's four loop devices centre exactly, a lone device within 0.6 um (its odd
  finger's offset / 15).
- left to right, the twin in the other squarer (TN3 for TN7, ..., the stack for itself), so
  a1 and a2 (b, c) reach their fingers over mirrored risers and tracks.
The middle column holds the stack and the two spares. The rest fills the upper left quarter
row by row, each position fixing four: one stack finger a row, the loop devices in turn, each
loop's squarers alternating sides. tests/test_placement.py reads the drawn GDS and holds every
centroid and the row-end dummies to this.

Wiring: rows come in pairs, an upright row under a flipped one, round one channel of nine
metal-2 tracks (one per net). Each finger's source, drain and gate run on metal 1 into the
channel and drop a via on their own net's track; the flipped row sits 1.05 um to the right,
so the two rows' risers interleave. The twin tracks change places at the middle (a1 with a2,
b1 with b2, c1 with c2), so the right half is the left's mirror with the squarers exchanged and
every twin sees its twin's neighbours: one net of a pair jumps on metal 1 in a gap between
risers, the other crosses over it on metal 3 (CROSS). Squarer 1's metal-1 straps stand left of
the array, squarer 2's right, m and d both sides; VSSA's tracks land on the guard ring. A p+
tap ring (the substrate tap) on VSSA runs round the core, with two p+ strips across it (every
n-diffusion within 15 um of a tap). Ports are labelled on metal 1 in this cell.

Figures (signoff run signoff/rqm_squarer.toml, Magic extraction, capacitance only):
93.9 x 52.9 um = 4963 um2; wiring 827 fF; the twins' totals within 0.3 % (a1 155.7, a2 155.2,
b1 159.7, b2 159.3, c1 140.3, c2 140.2 fF; d 251 fF) and each coupling within 0.7 % of the
pair's total of its twin's (twincap bench; before the swap a1-m 34.6 against a2-m 22.1 fF).
"""
import sys

try:  # inside klayout -zz (for the PNG)
    import pya as db
except ImportError:
    import klayout.db as db

# ---- kit layers (sky130 GDS layer/datatype) --------------------------------------------------
L = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "m1lbl": (68, 5), "m1pin": (68, 16),
}

# ---- the unit finger (um); x along the channel, y across it ----------------------------------
W, LG = 0.9, 4.0          # finger width and gate length: the schematic's unit
SD = 0.29                 # source/drain stripe: licon 0.17 + 0.06 to gate + 0.06 diff enclosure
FX = SD + LG + SD         # 4.58, diffusion length of one finger
PITCH = FX + 0.32         # diff spacing 0.32 (rule 0.27)
CT = 0.17                 # licon, mcon
TRK0, TRKP = 1.85, 0.5    # first channel track above the diffusion, track pitch
NETS = ["m", "a1", "b1", "c1", "d", "c2", "b2", "a2", "VSSA"]   # track order, left half
TWIN = {"a1": "a2", "b1": "b2", "c1": "c2", "a2": "a1", "b2": "b1", "c2": "c1"}
YT = 2 * TRK0 + (len(NETS) - 1) * TRKP + W   # 8.6: a row pair, upright row to flipped row top
PAIRH = YT + 0.7                 # 9.3 um a pair (0.7 between the pairs' diffusions)
SHIFT = 1.05                     # flipped rows sit 1.05 um right: their risers fall between
ROWS, COLS = 10, 15
NCOL = COLS + 2                  # a dummy finger at each row end
XR = (NCOL - 1) * PITCH + FX + SHIFT   # 84.03, right end of the array's diffusion
XC = XR / 2                            # the array's centre line
# The twin pairs cross in gaps between risers (none within 0.52 um): a at the centre line, b
# and c 3.825 um either side (the next gaps, 1.075 um off, leave no room for the three metal-3
# hops 0.3 um apart); with b and c placed alike about a, the mixed order between the crossings
# gives each twin the same neighbours for the same length.
CROSS = {"a": XC, "b": XC - 3.825, "c": XC + 3.825}
STRAPL = ["m", "a1", "b1", "c1", "d"]   # metal-1 straps left of the array, from the array out
STRAPR = ["m", "a2", "b2", "c2", "d"]   # and their mirror on the right
STRIPS, STRIPGAP = (1, 2), 1.6   # p+ tap strips after these pairs; the room they take

# ---- the pattern -----------------------------------------------------------------------------
# device: (drain, gate, source); body is the substrate (VSSA)
DEV = {
    "TN1": ("d", "d", "m"), "TN2": ("m", "m", "VSSA"),
    "TN3": ("c1", "d", "a1"), "TN4": ("a1", "a1", "VSSA"),
    "TN5": ("c1", "d", "b1"), "TN6": ("b1", "b1", "VSSA"),
    "TN7": ("c2", "d", "a2"), "TN8": ("a2", "a2", "VSSA"),
    "TN9": ("c2", "d", "b2"), "TN10": ("b2", "b2", "VSSA"),
    "DUM": ("VSSA", "VSSA", "VSSA"),
}
PARTNER = {"TN3": "TN4", "TN5": "TN6", "DUM": "DUM"}   # a fifteenth finger's mate through the centre
TWINDEV = {"TN3": "TN7", "TN4": "TN8", "TN5": "TN9", "TN6": "TN10"}
TWINDEV.update({v: k for k, v in TWINDEV.items()})


def twin(dev):                    # squarer 1's device for squarer 2's, the stack for itself
    return TWINDEV.get(dev, dev)


def pattern():
    """grid[r][c] = device. Two symmetries: through the array's centre a position holds the
    same device (its loop partner for a fifteenth finger), so every device's centroid is the
    centre; mirrored left to right it holds the twin in the other squarer, under the twin
    tracks, so a1 and a2 (b, c) reach their fingers alike."""
    g = [[None] * COLS for _ in range(ROWS)]
    mid = COLS // 2

    def put(r, c, dev, through):   # (r, c), its mirror through the centre, and their twins
        for rr, cc, d in ((r, c, dev), (ROWS - 1 - r, COLS - 1 - c, through)):
            for c2, d2 in ((cc, d), (COLS - 1 - cc, twin(d))):
                assert g[rr][c2] in (None, d2), (rr, c2)
                g[rr][c2] = d2
    # the loops' fifteenth fingers round the centre, each paired through it with its loop
    # partner (TN3-TN4, TN5-TN6, and their twins TN7-TN8, TN9-TN10); two spares in the middle
    odd = {(4, mid - 1): "TN3", (3, mid - 1): "TN5", (4, mid): "DUM"}
    for (r, c), dev in odd.items():
        put(r, c, dev, PARTNER[dev])
    # the middle column holds the stack (its own twin): TN1 three pairs, TN2 one, since off
    # that column a device comes in fours (14 = 2 x 3 + 4 x 2 = 2 x 1 + 4 x 3)
    for r, dev in zip(range(4), ("TN1", "TN2", "TN1", "TN1")):
        put(r, mid, dev, dev)
    # the rest in quads: the upper left quarter in rows, one stack quad a row (TN1 rows 0 and
    # 2, TN2 rows 1, 3, 4) and the loops in turn, each loop's squarers alternating sides
    stack = {0: (3, "TN1"), 1: (5, "TN2"), 2: (0, "TN1"), 3: (2, "TN2"), 4: (4, "TN2")}
    loops, seen = ["TN3", "TN4", "TN5", "TN6"], {}
    i = 0
    for r in range(ROWS // 2):
        for c in range(mid):
            if g[r][c] is not None:
                continue
            if stack[r][0] == c:
                dev = stack[r][1]
            else:
                dev = loops[i % 4]
                i += 1
                seen[dev] = seen.get(dev, 0) + 1
                if seen[dev] % 2 == 0:
                    dev = twin(dev)
            put(r, c, dev, dev)
    return g


# ---- drawing ---------------------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("rqm_squarer")
    lay = {k: layout.layer(*v) for k, v in L.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(lay[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(x, y):            # via1 0.15, centred, with its met1 and met2 landing
        box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def pair_y(p):            # tap strips after pairs 1 and 2 (symmetric about the centre)
        return p * PAIRH + sum(STRIPGAP for k in STRIPS if k < p)

    def track_y(row, net, x):  # rows 2p (upright) and 2p+1 (flipped) share channel p; right
        p = row // 2           # of its pair's crossing a twin net runs on its twin's track
        if net in TWIN and x > CROSS[net[0]]:
            net = TWIN[net]
        return pair_y(p) + TRK0 + NETS.index(net) * TRKP

    def finger(x0, y0, row, dev):
        """One finger; y0 is its diffusion's edge away from the channel, s = +1 upright
        (channel above), -1 flipped (channel below): every y is y0 + s*dy."""
        dn, gn, sn = DEV[dev]
        s = -1 if row % 2 else 1
        def bx(name, x1, dy1, x2, dy2):
            box(name, x1, y0 + s * dy1, x2, y0 + s * dy2)
        def riser(x, dy_from, net):   # met1 from a contact to its net's track, and the via
            assert all(abs(x - xc) > 0.52 for xc in CROSS.values()), "riser at a crossing"
            yt = track_y(row, net, x)
            box("m1", x - 0.13, y0 + s * dy_from, x + 0.13, yt + s * 0.16)
            via(x, yt)
        bx("diff", x0, 0, x0 + FX, W)
        bx("poly", x0 + SD, -0.13, x0 + SD + LG, 1.40)        # endcap 0.13, pad channel-side
        for xs, net in ((x0 + 0.06, sn), (x0 + FX - 0.06 - CT, dn)):    # source left, drain right
            for yc in (0.19, 0.54):
                bx("licon", xs, yc, xs + CT, yc + CT)
            bx("li", xs, 0.11, xs + CT, 0.79)
            bx("mcon", xs, 0.365, xs + CT, 0.535)
            riser(xs + CT / 2, 0.305, net)
        xg = x0 + SD + LG / 2                                            # gate contacts on the pad
        for k in range(-2, 3):
            bx("licon", xg + k * 0.34 - CT / 2, 1.15, xg + k * 0.34 + CT / 2, 1.32)
        bx("npc", xg - 0.68 - 0.185, 1.05, xg + 0.68 + 0.185, 1.42)
        bx("li", xg - 0.68 - 0.165, 1.11, xg + 0.68 + 0.165, 1.36)
        bx("mcon", xg - CT / 2, 1.15, xg + CT / 2, 1.32)
        riser(xg, 1.09, gn)

    g = pattern()
    for r in range(ROWS):
        y0 = pair_y(r // 2) + (YT if r % 2 else 0)
        for c in range(NCOL):
            dev = "DUM" if c in (0, NCOL - 1) else g[r][c - 1]
            finger(c * PITCH + (SHIFT if r % 2 else 0), y0, r, dev)
    xr = XR
    ytop = pair_y(ROWS // 2 - 1) + YT

    # implants row by row (the tap strips' p+ lies between): nsdm encloses the diffusion by
    # 0.4 (rule 0.125), lvtn the gates and their pads (rule 0.18 round the gate)
    for p in range(ROWS // 2):
        for name in ("nsdm", "lvtn"):
            box(name, -0.4, pair_y(p) - 0.4, xr + 0.4, pair_y(p) + YT + 0.4)

    # straps: one met1 column per net at each side, squarer 1's left and squarer 2's right
    # (their mirror), m and d both sides; VSSA's is the guard ring itself
    xl = {net: -1.0 - k * 0.6 for k, net in enumerate(STRAPL)}
    xrt = {net: xr + 1.0 + k * 0.6 for k, net in enumerate(STRAPR)}
    xring = min(xl.values()) - 1.2                   # centre line of the ring's left side
    xl["VSSA"], xrt["VSSA"] = xring, xr - xring
    for side, x0 in ((xl, -0.1), (xrt, xr + 0.1)):   # each side's straps, on their tracks
        for net, x in side.items():
            ys = [track_y(r, net, x) for r in range(0, ROWS, 2)]
            if net != "VSSA":
                box("m1", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)
            for yt in ys:
                via(x, yt)

    # tracks: met2 0.32 wide (0.085 round every via), from strap to strap or the array's end;
    # each twin pair changes tracks at its crossing, one net on a met1 jump (A, squarer 1's in
    # even channels), the other over it on met3 (B)
    for r in range(0, ROWS, 2):
        p = r // 2
        for net in NETS:
            left = xl[net] - 0.2 if net in xl else -0.1
            right = xrt[net] + 0.2 if net in xrt else xr + 0.1
            if net not in TWIN:
                yt = track_y(r, net, 0)
                box("m2", left, yt - 0.16, right, yt + 0.16)
                continue
            x1 = CROSS[net[0]]
            ya, yb = track_y(r, net, x1 - 1), track_y(r, net, x1 + 1)
            if (net[1] == "1") == (p % 2 == 0):      # A: met1 jump at x1
                box("m2", left, ya - 0.16, x1 + 0.16, ya + 0.16)
                box("m2", x1 - 0.16, yb - 0.16, right, yb + 0.16)
                box("m1", x1 - 0.13, min(ya, yb) - 0.16, x1 + 0.13, max(ya, yb) + 0.16)
                via(x1, ya)
                via(x1, yb)
            else:                                     # B: met3 from x1 - 0.95 to x1 + 0.95
                xa, xb = x1 - 0.95, x1 + 0.95
                box("m2", left, ya - 0.16, x1 - 0.39, ya + 0.16)
                box("m2", x1 + 0.39, yb - 0.16, right, yb + 0.16)
                for x, y in ((xa, ya), (xb, yb)):     # via2 0.2, met3 0.065 round it
                    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                box("m3", xa - 0.17, min(ya, yb) - 0.17, xa + 0.17, max(ya, yb) + 0.17)
                box("m3", xa - 0.17, yb - 0.17, xb + 0.17, yb + 0.17)

    # p+ guard ring (substrate tap) on VSSA: tap 0.41 wide, licons on li, mcons on met1; and
    # two p+ strips across the array (n-diffusion within 15 um of a tap), on li to the ring
    x1, y1, x2, y2 = xring, -1.6, xrt["VSSA"], ytop + 1.6
    hw = 0.205
    sides = [(x1 - hw, y1 - hw, x2 + hw, y1 + hw), (x1 - hw, y2 - hw, x2 + hw, y2 + hw),
             (x1 - hw, y1 - hw, x1 + hw, y2 + hw), (x2 - hw, y1 - hw, x2 + hw, y2 + hw)]
    strips = [(x1, pair_y(k) + YT + 1.2 - hw, x2, pair_y(k) + YT + 1.2 + hw) for k in STRIPS]
    for s in sides + strips:
        box("tap", *s)
        box("psdm", s[0] - 0.125, s[1] - 0.125, s[2] + 0.125, s[3] + 0.125)
        box("li", *s)
    for s in sides:
        box("m1", *s)
    cuts = []                                         # one cut each 0.5 um along the centre line
    for xa, ya, xb, yb in sides + strips:
        cx, cy = (xa + xb) / 2, (ya + yb) / 2
        horizontal = (xb - xa) > (yb - ya)
        span = (xa, xb) if horizontal else (ya, yb)
        n = int((span[1] - span[0]) / 0.5)
        for i in range(1, n):
            p = (span[0] + i * 0.5, cy) if horizontal else (cx, span[0] + i * 0.5)
            if all(max(abs(p[0] - q[0]), abs(p[1] - q[1])) >= 0.4 for q in cuts):
                cuts.append(p)
    for cx, cy in cuts:
        box("licon", cx - CT / 2, cy - CT / 2, cx + CT / 2, cy + CT / 2)
    for cx, cy in cuts:
        if any(sa[0] <= cx <= sa[2] and sa[1] <= cy <= sa[3] for sa in sides):
            box("mcon", cx - CT / 2, cy - CT / 2, cx + CT / 2, cy + CT / 2)

    # port labels on metal 1, in this cell
    ymid = track_y(ROWS // 2 - 1, "VSSA", 0)
    for net in ["d", "a1", "b1", "a2", "b2", "c1", "c2", "VSSA"]:
        x = xl.get(net, xrt.get(net))
        top.shapes(lay["m1lbl"]).insert(db.DText(net, db.DTrans(db.DVector(x, ymid))))
        box("m1pin", x - 0.1, ymid - 0.1, x + 0.1, ymid + 0.1)
    return top


def render(gds, png):
    """The PNG for the datasheet: only inside klayout -zz, which has the layout view."""
    import os
    view = db.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):       # the kit's colours and fills
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    b = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(png, 1000, int(1000 * b.height() / b.width()) + 40)


def main(gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    layout.write(gds)
    b = top.dbbox()
    print("rqm_squarer: %.2f x %.2f um = %.0f um2" % (b.width(), b.height(), b.width() * b.height()))


if "png" in globals():           # klayout -zz -r this -rd gds=... -rd png=...
    render(globals()["gds"], globals()["png"])
elif __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rqm_squarer.gds")
