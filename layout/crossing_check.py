#!/usr/bin/env python3
"""The crossing check of the drawn first stage: no shape of an I input net overlaps a shape of a Q input net in
plan view, on any layer. Neither drc nor lvs sees a crossing, so this stands in for it.

    $PYTHON_EXE layout/crossing_check.py build/gds/baciq_fe.gds [TOPCELL]

The nets are traced on the GDS itself: KLayout's LayoutToNetlist with the kit's conducting layers and vias (as the
kit's LVS deck connects them, libs.tech/klayout/tech/lvs/rule_decks/general_connections.lvs; diffusion is cut by
the gates, so a switch separates its two sides) and the labels in the layout. The input nets are the pins to the
input capacitors and their multiplexer switches: INIP, ININ and the I capacitors' plates ip1, ip2, in1, in2 with
their trim arrays' bottom plates ip_n0..3, in_n0..3; INQP, INQN, qp1, qp2, qn1, qn2 and qp_n0..3, qn_n0..3 for Q.
Past the multiplexer the wires are the halves' summing nodes, which both sides reach.

It fails (exit 1) when an input net has no label or several nets carry one name, when one net carries an I and a
Q name (a short), when an input net has no shapes, when an I shape overlaps a Q shape, and when the GDS is missing
or unreadable. It prints PASS only after every test ran.
"""
import sys

import klayout.db as db

# (name, layer, datatype) of conductors, and the vias joining them, after general_connections.lvs
CONDUCTORS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
              'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
              'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
              'TopVia2': (133, 0), 'TopMetal2': (134, 0), 'MIM': (36, 0), 'Vmim': (129, 0)}
STACK = ['Cont', 'Metal1', 'Via1', 'Metal2', 'Via2', 'Metal3', 'Via3', 'Metal4', 'Via4', 'Metal5', 'TopVia1',
         'TopMetal1', 'TopVia2', 'TopMetal2']
TEXTS = {'Metal1': [(8, 25), (8, 2)], 'Metal2': [(10, 25), (10, 2)], 'Metal3': [(30, 25), (30, 2)],
         'Metal4': [(50, 25), (50, 2)], 'Metal5': [(67, 25), (67, 2)], 'TopMetal1': [(126, 25), (126, 2)],
         'TopMetal2': [(134, 25), (134, 2)]}

I_NETS = ['INIP', 'ININ', 'ip1', 'ip2', 'in1', 'in2'] + ['%s_n%d' % (p, k) for p in ('ip', 'in') for k in range(4)]
Q_NETS = ['INQP', 'INQN', 'qp1', 'qp2', 'qn1', 'qn2'] + ['%s_n%d' % (p, k) for p in ('qp', 'qn') for k in range(4)]


def fail(msg):
    print('crossing_check: FAIL: %s' % msg)
    sys.exit(1)


def main(argv):
    if len(argv) < 2:
        fail('usage: crossing_check.py GDS [TOPCELL]')
    path = argv[1]
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:          # missing or unreadable: never a pass
        fail('cannot read %s: %s' % (path, str(e).splitlines()[0] if str(e) else type(e).__name__))
    tops = [c for c in ly.top_cells()]
    if len(argv) > 2:
        top = ly.cell(argv[2])
    elif len(tops) == 1:
        top = tops[0]
    else:
        top = None
    if top is None:
        fail('no single top cell in %s' % path)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    reg = {}
    for name, (ln, dt) in CONDUCTORS.items():
        reg[name] = l2n.make_polygon_layer(ly.layer(ln, dt), name)
    sd = reg['Activ'] - reg['GatPoly']          # diffusion cut by the gates: a switch keeps its two sides apart
    l2n.register(sd, 'SD')
    texts = {}
    for metal, lays in TEXTS.items():
        for ln, dt in lays:
            t = l2n.make_text_layer(ly.layer(ln, dt), '%s_t%d' % (metal, dt))
            texts.setdefault(metal, []).append(t)
    for name in STACK + ['SD', 'GatPoly', 'MIM', 'Vmim']:
        r = sd if name == 'SD' else reg[name]
        l2n.connect(r)
    l2n.connect(reg['GatPoly'], reg['Cont'])
    l2n.connect(sd, reg['Cont'])
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(reg[a], reg[b])
    l2n.connect(reg['TopMetal1'], reg['Vmim'])     # the MIM top plate
    l2n.connect(reg['Vmim'], reg['MIM'])
    for metal, ts in texts.items():
        for t in ts:
            l2n.connect(reg[metal], t)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        fail('no circuit %s in the extraction' % top.name)

    owner = {}
    for net in circuit.each_net():
        for n in (net.name or '').split(','):
            if n in I_NETS or n in Q_NETS:
                owner.setdefault(n, []).append(net)
    problems = []
    for n in I_NETS + Q_NETS:
        if n not in owner:
            problems.append('input net %s: no label, cannot trace it' % n)
        elif len(owner[n]) > 1:
            problems.append('input net %s: %d separate nets carry the name (an open)' % (n, len(owner[n])))
    if problems:
        fail('; '.join(problems))

    layers = [sd, reg['GatPoly']] + [reg[n] for n in STACK + ['MIM', 'Vmim']]

    def plan(names):
        out, count = db.Region(), {}
        for n in names:
            net = owner[n][0]
            r = db.Region()
            for lay in layers:
                r += l2n.shapes_of_net(net, lay, True)
            count[n] = r.count()
            if r.is_empty():
                problems.append('input net %s has no shapes' % n)
            out += r
        return out.merged(), count

    for n in I_NETS:
        if any(m in Q_NETS for m in (owner[n][0].name or '').split(',')):
            problems.append('net %s carries I and Q names: %s (a short)' % (n, owner[n][0].name))
    if problems:
        fail('; '.join(problems))
    ri, ci = plan(I_NETS)
    rq, cq = plan(Q_NETS)
    if problems:
        fail('; '.join(problems))
    over = ri & rq
    print('crossing_check: %s, top cell %s: %d I input nets (%d shapes, %.0f um2), %d Q input nets (%d shapes, '
          '%.0f um2) traced' % (path, top.name, len(I_NETS), sum(ci.values()), ri.area() * ly.dbu ** 2,
                                len(Q_NETS), sum(cq.values()), rq.area() * ly.dbu ** 2))
    if not over.is_empty():
        where = ', '.join('(%.2f, %.2f)' % (p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu)
                          for p in list(over.each())[:5])
        fail('%d places where an I input shape overlaps a Q input shape in plan view, %.3f um2, at %s' % (
            over.count(), over.area() * ly.dbu ** 2, where))
    print('crossing_check: PASS: no I input shape overlaps a Q input shape on any layer')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
