#!/usr/bin/env python3
"""Plants a slip in a copy of the drawn first stage, for tests/test_layout_crossing.py.

    $PYTHON_EXE tests/cases/layout_crossing_plant.py crossing|unlabel IN.gds OUT.gds

crossing: a TopMetal2 strip, joined by a TopVia2 to the top plate of C_inI's P capacitor (net ip2), runs over the
          Q P capacitor next to it (qp2, qp1): an I input wire over a Q input one, which neither drc nor lvs sees.
unlabel:  the label of INQP is removed, so the check can't trace that net.
The capacitors are found on the layout: the four 17.95 um MIM squares of the centre row, Cip, Cqp, Cqn, Cin from
the left.
"""
import sys

import klayout.db as db

mode, src, dst = sys.argv[1:4]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
if mode == 'crossing':
    mim = db.Region(top.begin_shapes_rec(ly.layer(36, 0))).merged()
    side = round(17.95 / ly.dbu)
    caps = sorted((p.bbox() for p in mim.each() if abs(p.bbox().width() - side) <= 10 and
                   abs(p.bbox().height() - side) <= 10), key=lambda b: b.left)
    assert len(caps) == 4, 'expected the four input capacitors, found %d' % len(caps)
    cip, cqp = caps[0].center(), caps[1].center()
    h = round(0.45 / ly.dbu)
    top.shapes(ly.layer(133, 0)).insert(db.Box(cip.x - h, cip.y - h, cip.x + h, cip.y + h))
    w = round(1.0 / ly.dbu)
    top.shapes(ly.layer(134, 0)).insert(db.Box(cip.x - w, cip.y - w, cqp.x + w, cqp.y + w))
elif mode == 'unlabel':
    gone = 0
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text_string == 'INQP':
                s.delete()
                gone += 1
    assert gone, 'no INQP label found'
else:
    sys.exit('unknown mode %s' % mode)
ly.write(dst)
