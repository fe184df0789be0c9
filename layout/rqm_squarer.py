"""rqm_squarer: the drawn core of the twin MOS translinear squarers and their shared stack.

    $PYTHON_EXE layout/rqm_squarer.py build/layout/rqm_squarer.gds
    klayout -zz -r layout/rqm_squarer.py -rd gds=build/layout/rqm_squarer.gds -rd png=doc/rqm_squarer_layout.png

Drawn from the kit's layers (sky130 GDS numbers), one unit finger everywhere: nfet_01v8_lvt
W = 0.9 um, L = 4 um, each finger on its own diffusion (at L = 4 um a finger of its own costs
only 0.6 um of pitch, and lets any finger of any device sit anywhere in the pattern).

Pattern: 10 rows of 15 active fingers (148 = 2 x 14 stack + 8 x 15 loop, and 2 dummies in the
middle), a dummy finger at each row end. Every pair of positions mirrored through the array's
centre holds one device, so all ten devices have one centroid for 14 of their fingers (linear
gradients in x and y cancel for all at once; the flipped rows' 1.05 um shift moves every
device's centroid alike). The eight loop devices' fifteenth fingers sit round the centre, each
mirrored on its twin in the other squarer (TN3 on TN7, TN4 on TN8, TN5 on TN9, TN6 on TN10),
so the squarers match each other there too. Fill order: the ten devices in turn along the
rows; 15 columns shift the order by five a row, so every device is spread over all rows.

Wiring: rows come in pairs, an upright row under a flipped one, round one channel of nine
metal-2 tracks (one per net). Each finger's source, drain and gate run on metal 1 into the
channel and drop a via on their own net's track; the flipped row sits 1.05 um to the right,
so the two rows' risers interleave. Odd channels swap the squarers' tracks (a1/a2, b1/b2,
c1/c2), so twin nets see the same neighbours. The tracks run left to a metal-1 strap per net;
VSSA's land on the guard ring. A p+ tap ring (the substrate tap) on VSSA runs round the core,
with two p+ strips across it (every n-diffusion within 15 um of a tap). Ports are labelled on
metal 1 in this cell.

Figures (signoff run signoff/rqm_squarer.toml, Magic extraction, capacitance only):
92.5 x 52.9 um = 4889 um2; wiring 803 fF, twin nets within 3 % of each other (a1 152, a2 154,
b1 152, b2 156, c1 138, c2 139, d 240 fF).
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
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "m1lbl": (68, 5), "m1pin": (68, 16),
}

# ---- the unit finger (um); x along the channel, y across it ----------------------------------
W, LG = 0.9, 4.0          # finger width and gate length: the schematic's unit
SD = 0.29                 # source/drain stripe: licon 0.17 + 0.06 to gate + 0.06 diff enclosure
FX = SD + LG + SD         # 4.58, diffusion length of one finger
PITCH = FX + 0.32         # diff spacing 0.32 (rule 0.27)
CT = 0.17                 # licon, mcon
TRK0, TRKP = 1.85, 0.5    # first channel track above the diffusion, track pitch
NETS = ["m", "a1", "b1", "c1", "d", "c2", "b2", "a2", "VSSA"]   # track order, even channels
SWAP = {"a1": "a2", "b1": "b2", "c1": "c2", "a2": "a1", "b2": "b1", "c2": "c1"}
ODD = [SWAP.get(n, n) for n in NETS]   # odd channels: the squarers' tracks change places, so
                                       # each net of one squarer has its twin's neighbours
YT = 2 * TRK0 + (len(NETS) - 1) * TRKP + W   # 7.6: a row pair, upright row to flipped row top
PAIRH = YT + 0.7                 # 8.3 um a pair (0.7 between the pairs' diffusions)
SHIFT = 1.05                     # flipped rows sit 1.05 um right: their risers fall between
ROWS, COLS = 10, 15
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
ORDER = ["TN3", "TN4", "TN1", "TN7", "TN8", "TN5", "TN6", "TN2", "TN9", "TN10"]


def pattern():
    """grid[r][c] = device, point-symmetric through the array's centre."""
    g = [[None] * COLS for _ in range(ROWS)]
    mid = COLS // 2
    centre = {(4, mid - 2): "TN3", (4, mid - 1): "TN4", (4, mid): "DUM",
              (4, mid + 1): "TN6", (4, mid + 2): "TN5"}
    for (r, c), dev in centre.items():
        twin = {"TN3": "TN7", "TN4": "TN8", "TN5": "TN9", "TN6": "TN10", "DUM": "DUM"}[dev]
        g[r][c] = dev
        g[ROWS - 1 - r][COLS - 1 - c] = twin
    i = 0
    for r in range(ROWS // 2):
        for c in range(COLS):
            if g[r][c] is None:
                g[r][c] = g[ROWS - 1 - r][COLS - 1 - c] = ORDER[i % len(ORDER)]
                i += 1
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

    def track_y(row, net):    # rows 2p (upright) and 2p+1 (flipped) share channel p
        p = row // 2
        return pair_y(p) + TRK0 + (ODD if p % 2 else NETS).index(net) * TRKP

    def finger(x0, y0, row, dev):
        """One finger; y0 is its diffusion's edge away from the channel, s = +1 upright
        (channel above), -1 flipped (channel below): every y is y0 + s*dy."""
        dn, gn, sn = DEV[dev]
        s = -1 if row % 2 else 1
        def bx(name, x1, dy1, x2, dy2):
            box(name, x1, y0 + s * dy1, x2, y0 + s * dy2)
        def riser(x, dy_from, net):   # met1 from a contact to its net's track, and the via
            yt = track_y(row, net)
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
    ncol = COLS + 2                                   # a dummy finger at each row end
    for r in range(ROWS):
        y0 = pair_y(r // 2) + (YT if r % 2 else 0)
        for c in range(ncol):
            dev = "DUM" if c in (0, ncol - 1) else g[r][c - 1]
            finger(c * PITCH + (SHIFT if r % 2 else 0), y0, r, dev)
    xr = (ncol - 1) * PITCH + FX + SHIFT              # right end of the array
    ytop = pair_y(ROWS // 2 - 1) + YT

    # implants row by row (the tap strips' p+ lies between): nsdm encloses the diffusion by
    # 0.4 (rule 0.125), lvtn the gates and their pads (rule 0.18 round the gate)
    for p in range(ROWS // 2):
        for name in ("nsdm", "lvtn"):
            box(name, -0.4, pair_y(p) - 0.4, xr + 0.4, pair_y(p) + YT + 0.4)

    # straps: one met1 column per net, left of the array; VSSA's is the guard ring itself
    xs = {net: -1.0 - k * 0.6 for k, net in enumerate(n for n in NETS if n != "VSSA")}
    xring = min(xs.values()) - 1.2                   # centre line of the ring's left side
    xs["VSSA"] = xring
    for net, x in xs.items():
        if net != "VSSA":
            ys = [track_y(r, net) for r in range(0, ROWS, 2)]
            box("m1", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)
        for r in range(0, ROWS, 2):                  # met2 0.32 wide: 0.085 round every via
            yt = track_y(r, net)
            box("m2", x - 0.2, yt - 0.16, xr + 0.1, yt + 0.16)
            via(x, yt)

    # p+ guard ring (substrate tap) on VSSA: tap 0.41 wide, licons on li, mcons on met1; and
    # two p+ strips across the array (n-diffusion within 15 um of a tap), on li to the ring
    x1, y1, x2, y2 = xring, -1.6, xr + 1.4, ytop + 1.6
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
    ymid = track_y(ROWS // 2 - 1, "VSSA")
    for net in ["d", "a1", "b1", "a2", "b2", "c1", "c2", "VSSA"]:
        x = xs[net]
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
