# Renders a drawn block (build/layout/<cell>.gds) to a small PNG with matplotlib, from gdstk polygons.
#
#   .venv/bin/python -m layout.png build/layout/kamsa_preamp.gds docs/layout_preamp.png ["TITLE'S NOTE"]
#
# The title names the cell and its size, then the note (default: drawn by make layout).
import sys

import gdstk
import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (layer, datatype): (colour, alpha, label), drawn in this order
STYLE = [
    ((31, 0), ('#c8e6c9', 0.6, 'NWell')),
    ((1, 0), ('#4caf50', 0.8, 'Activ')),
    ((14, 0), ('#ffe082', 0.25, 'pSD')),
    ((5, 0), ('#e53935', 0.8, 'GatPoly')),
    ((128, 0), ('#8d6e63', 0.8, 'PolyRes')),
    ((8, 0), ('#1e88e5', 0.45, 'Metal1')),
    ((10, 0), ('#8e24aa', 0.45, 'Metal2')),
    ((30, 0), ('#00897b', 0.55, 'Metal3')),
    ((50, 0), ('#f4511e', 0.45, 'Metal4')),
    ((67, 0), ('#757575', 0.35, 'Metal5')),
    ((36, 0), ('#fdd835', 0.35, 'MIM')),
    ((126, 0), ('#3949ab', 0.3, 'TopMetal1')),
    ((134, 0), ('#90a4ae', 0.3, 'TopMetal2')),
]


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit('usage: png.py GDS PNG [NOTE]')
    note = argv[3] if len(argv) == 4 else 'drawn, make layout'
    lib = gdstk.read_gds(argv[1])
    tops = lib.top_level()
    if len(tops) != 1:
        sys.exit(f'png: {argv[1]} has {len(tops)} top cells')
    cell = tops[0]
    polys = cell.get_polygons()
    if not polys:
        sys.exit(f'png: {argv[1]} holds no polygons')
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 7.0 / max(x1 - x0, y1 - y0)
    fig, ax = plt.subplots(figsize=(max(3.0, (x1 - x0) * scale) + 1.6, max(3.0, (y1 - y0) * scale)), dpi=110)
    handles = []
    for key, (colour, alpha, name) in STYLE:
        pts = [p.points for p in polys if (p.layer, p.datatype) == key]
        if pts:
            ax.add_collection(PolyCollection(pts, facecolors=colour, edgecolors='none', alpha=alpha))
            handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for lb in cell.labels:
        if lb.texttype == 25:
            ax.text(lb.origin[0], lb.origin[1], lb.text, fontsize=5, color='black', va='center')
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect('equal')
    ax.set_xlabel('um')
    ax.set_title(f'{cell.name}: {x1 - x0:.1f} um x {y1 - y0:.1f} um ({note})', fontsize=8)
    ax.legend(handles=handles, fontsize=5, loc='upper left', bbox_to_anchor=(1.0, 1.0))
    ax.tick_params(labelsize=6)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=110)


if __name__ == '__main__':
    main(sys.argv)
