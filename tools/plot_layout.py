"""Draws the core's GDS as a small PNG (doc/core_layout.png is made by this script).

usage: python3 tools/plot_layout.py build/layout/atilev_core.gds doc/core_layout.png
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# bottom to top: (layer, datatype), colour, alpha
LAYERS = [
    ((64, 20), "#e8e0c0", 0.5),   # nwell
    ((65, 20), "#3a9d3a", 0.8),   # diff
    ((66, 20), "#d03030", 0.8),   # poly
    ((68, 20), "#3050c0", 0.35),  # met1
    ((69, 20), "#b040b0", 0.35),  # met2
    ((70, 20), "#20a0a0", 0.45),  # met3
    ((89, 44), "#404040", 0.6),   # capm
    ((71, 20), "#e08020", 0.35),  # met4
    ((72, 20), "#806020", 0.45),  # met5
]


def main(gds, png):
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    fig, ax = plt.subplots(figsize=(6.4, 5.2), dpi=110)
    for (ln, dt), colour, alpha in LAYERS:
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        polys = []
        for p in reg.each():
            pts = [(pt.x * ly.dbu, pt.y * ly.dbu) for pt in p.each_point_hull()]
            polys.append(pts)
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    bb = top.dbbox()
    ax.set_xlim(bb.left, bb.right)
    ax.set_ylim(bb.bottom, bb.top)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    ax.set_title("atilev_core: MIM array above, device rows below (%.0f x %.0f um)"
                 % (bb.width(), bb.height()), fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
