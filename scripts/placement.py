"""The drawn squarer core's fingers, read from its GDS: one line a finger.

    $PYTHON_EXE scripts/placement.py build/layout/rqm_squarer.gds

Needs a Python with the klayout module (as layout/rqm_squarer.py does). A finger is a piece of
gate poly over diffusion; its nets are those its gate poly and the diffusion either side of it
reach through contacts and metal (met1 to met3), named by the port labels on met1 (an unlabelled
net keeps klayout's $N name). Prints, for each finger, its gate's centre and those nets:

    x_um y_um gate_net left_net right_net

tests/test_placement.py reads these lines; this script judges nothing. A missing file, an empty
layout or a finger whose diffusion reaches no net exits non-zero.
"""
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20)}
LABEL = (68, 5)                      # met1 port labels
UP = ["licon", "li", "mcon", "m1", "via", "m2", "via2", "m3"]   # contacts and metal, in order


def fingers(gds):
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {k: l2n.make_layer(ly.layer(*v), k) for k, v in LAYERS.items()}
    labels = l2n.make_text_layer(ly.layer(*LABEL), "labels")
    gate = lay["poly"] & lay["diff"]
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    for a in [sd, lay["tap"], lay["poly"]] + [lay[k] for k in UP]:
        l2n.connect(a)
    for a in (sd, lay["tap"], lay["poly"]):
        l2n.connect(a, lay["licon"])
    for a, b in zip(UP, UP[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["m1"], labels)
    l2n.extract_netlist()

    def net(layer, x, y):
        n = l2n.probe_net(layer, db.DPoint(x, y))
        if n is None:
            raise SystemExit(f"placement: no net at ({x:.3f}, {y:.3f})")
        return n.expanded_name()

    out = []
    dbu = ly.dbu
    for poly in gate.merged().each():
        b = poly.bbox()
        x1, y1, x2, y2 = b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        out.append((xc, yc, net(lay["poly"], xc, yc), net(sd, x1 - 0.05, yc),
                    net(sd, x2 + 0.05, yc)))
    if not out:
        raise SystemExit(f"placement: no gate poly over diffusion in {gds}")
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    for f in fingers(sys.argv[1]):
        print("%.4f %.4f %s %s %s" % f)
