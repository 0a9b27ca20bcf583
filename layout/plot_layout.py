#!/usr/bin/env python3
"""Makes the committed pictures of the drawn blocks from the GDS that `make layout` writes:
doc/img/wz_opamp_core.png (build/gds/wz_opamp_core.gds) and doc/img/wz_opamp_out.png
(build/gds/wz_opamp_out.gds). This script generates those PNGs:
    make layout && build/venv/bin/python layout/plot_layout.py [CELL ...]
with no CELL: both blocks.
"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

TITLES = {
    "wz_opamp_core": "wz_opamp_core, drawn (layout/wz_opamp_core.py): tails, ABBA quad,\ntrim and half-step pairs, degeneration strings",
    "wz_opamp_out": "wz_opamp_out, drawn (layout/wz_opamp_out.py): folding sinks ABBAABBA, NMOS cascodes and\noutput device, PMOS mirror and cascodes, PMOS load; Cc (two MIM plates) and Rz at the right",
}
# (layer, datatype): (name, face, edge, alpha), drawn in this order
LAYERS = {
    (31, 0): ("NWell", "none", "#2a7a2a", 1.0),
    (1, 0): ("Activ", "#3cb371", "none", 0.5),
    (128, 0): ("rppd body", "#a0522d", "none", 0.8),
    (5, 0): ("GatPoly", "#d62728", "none", 0.55),
    (8, 0): ("Metal1", "#1f77b4", "none", 0.35),
    (10, 0): ("Metal2", "#9467bd", "none", 0.45),
    (30, 0): ("Metal3", "#ff7f0e", "none", 0.6),
    (50, 0): ("Metal4", "#17becf", "none", 0.5),
    (36, 0): ("MIM", "#8c564b", "none", 0.35),
    (126, 0): ("TopMetal1", "#e377c2", "none", 0.3),
}


def plot(cell, gds, png):
    """One block's picture: its layers, port labels at the left edge, the title of TITLES."""
    lib = gdstk.read_gds(gds)
    top = [c for c in lib.top_level() if c.name == cell][0].copy("flat").flatten()
    fig, ax = plt.subplots(figsize=(7.2, 6.2), dpi=110)
    handles = []
    for key, (name, face, edge, alpha) in LAYERS.items():
        polys = [p.points for p in top.polygons if (p.layer, p.datatype) == key]
        if not polys:
            continue
        pc = PolyCollection(polys, facecolors=face, edgecolors=edge, alpha=alpha, linewidths=0.6)
        ax.add_collection(pc)
        handles.append(plt.Rectangle((0, 0), 1, 1, fc=face if face != "none" else "white", ec=edge if edge != "none" else face, alpha=alpha, label=name))
    for lab in top.labels:
        if (lab.layer, lab.texttype) == (50, 25):
            left = lab.origin[0] < 0
            ax.text(lab.origin[0] + (-2.5 if left else 2.5), lab.origin[1], lab.text, fontsize=6,
                    ha="right" if left else "left", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    ax.set_xlim(x0 - 14, x1 + 14)
    ax.set_ylim(y0 - 2, y1 + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(TITLES[cell], fontsize=9)
    ax.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    print(f"wrote {png}")


if __name__ == "__main__":
    for cell in sys.argv[1:] or list(TITLES):
        plot(cell, f"build/gds/{cell}.gds", f"doc/img/{cell}.png")
