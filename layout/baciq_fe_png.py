#!/usr/bin/env python3
"""Generates docs/baciq_fe_layout.png, the plot of the drawn first stage, from its GDS.

    python3 layout/baciq_fe_png.py build/gds/baciq_fe.gds docs/baciq_fe_layout.png   (klayout and matplotlib)
    python3 layout/baciq_fe_png.py build/gds/baciq_fe.gds docs/baciq_fe_trim.png 28,-40,74,-6   (a window, in um)

Drawn with matplotlib from the merged shapes of a few layers: Activ, GatPoly, NWell, Metal2, Metal3, Metal4, the
MIM capacitors and TopMetal1; the I input nets' labels in blue, Q's in red.
"""
import sys

import klayout.db as db
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

LAYERS = [((31, 0), '#f2e6c9', 1.0, 'NWell'), ((1, 0), '#2e8b57', 1.0, 'Activ'), ((5, 0), '#c0392b', 1.0, 'GatPoly'),
          ((10, 0), '#8e44ad', 0.6, 'Metal2'), ((30, 0), '#2980b9', 0.5, 'Metal3'),
          ((50, 0), '#e67e22', 0.6, 'Metal4'), ((67, 0), '#7f8c8d', 0.35, 'Metal5'),
          ((36, 0), '#34495e', 0.5, 'MIM'), ((126, 0), '#d4ac0d', 0.25, 'TopMetal1')]


def main(src, dst, window=None):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    fig, ax = plt.subplots(figsize=(9, 6), dpi=110)
    for (ln, dt), color, alpha, name in LAYERS:
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        polys = [[(pt.x * ly.dbu, pt.y * ly.dbu) for pt in p.each_point_hull()] for p in reg.each()]
        ax.add_collection(PolyCollection(polys, facecolors=color, edgecolors='none', alpha=alpha, label=name))
    for li in (ly.find_layer(30, 2), ly.find_layer(30, 25)):
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text() and s.text_string in ('INIP', 'ININ', 'INQP', 'INQN'):
                c = 'blue' if s.text_string.startswith('INI') else 'red'
                ax.annotate(s.text_string, (s.text_pos.x * ly.dbu, s.text_pos.y * ly.dbu), color=c, fontsize=7,
                            ha='left', va='center')
    b = top.bbox()
    if window:
        x0, y0, x1, y1 = window
        title = 'baciq_fe, window x %g to %g um, y %g to %g um' % (x0, x1, y0, y1)
    else:
        x0, y0, x1, y1 = b.left * ly.dbu - 5, b.bottom * ly.dbu - 5, b.right * ly.dbu + 5, b.top * ly.dbu + 5
        title = 'baciq_fe first cut: input column (I above, Q below) beside halves A (above) and B (below)'
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect('equal')
    ax.axhline(0, color='k', lw=0.4, ls=':')
    ax.set_xlabel('x (um)')
    ax.set_ylabel('y (um); centre line at 0')
    ax.set_title(title, fontsize=9)
    ax.legend(loc='upper center', bbox_to_anchor=(0.5, -0.1), ncol=9, fontsize=6, frameon=False)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2], tuple(float(v) for v in sys.argv[3].split(',')) if len(sys.argv) > 3 else None)
