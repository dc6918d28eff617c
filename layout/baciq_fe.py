#!/usr/bin/env python3
"""baciq_fe layout: the first stage of both halves, drawn with the kit's PCells and plain shapes.

    $PYTHON_EXE layout/baciq_fe.py build/gds/baciq_fe.gds

Floorplan (architecture section 7). The centre line is y = 0.
  Input column (left): C_inI and C_inQ in one row on the centre line, in the order dummy, Cip, Cqp, Cqn, Cin,
  dummy (I and Q share one centroid). The I capacitors, their trim arrays (on the same top plate, tied at code 8)
  and their switches are wired from above, and the I pins enter at the top edge; the Q side is the mirror below,
  with the TRIM pins at the bottom edge.
  Halves column (right): half A above the centre line, half B its mirror below. From the centre line outward:
  the clock bus (the gate tracks of the half's switch row), the switch row, the capacitor row (dummy, C1a, C2b,
  Cdp, Cdn, C2a, C1b, dummy: C1 and C2 of the exchange and the two DAC capacitors share one centroid), then
  OTA1 with its input pair and its mirrors in ABBA order, and its own capacitors.
Wiring: every row of devices has a channel of Metal3 tracks on each side, one track a net; Metal2 stubs join the
device terminals to their tracks, Metal4 stubs the capacitor plates, and a Metal4 jumper joins the tracks of one net
in two channels, at the nearest x where it meets no other Metal4 and keeps off the capacitors. The OTAs' CMFB
control nets (VC, VC1) run on guarded tracks at the outer edge of their channels, and their jumpers keep 2 um from
every other net's Metal4. The input nets of I
stay in the upper input column and those of Q in the lower one, so no I input shape crosses a Q input shape
(layout/crossing_check.py checks this on the GDS).
Sizes are the schematic's (spice/baciq_fe.spice, spice/baciq_stage.spice, xschem/baciq_ota1, baciq_trim,
baciq_tg); a transistor may be split into fingers or ABBA units of the same total width and length.
"""
import os
import sys

K = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/python')
sys.path[:0] = [K, os.path.join(K, 'pycell4klayout-api/source/python')]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LY = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0),
      'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0),
      'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0), 'TM1': (126, 0)}

# dimensions in nm
P = 600          # track and jumper pitch
TW = 240         # Metal3 track and Metal4 stub width
SW = 260         # Metal2 stub width
VH = 95          # half a Via1..Via4 (0.19 um)
UNIT = 1140      # trim capacitor unit (baciq_trim: 1.14 x 1.145 um, 1.3053 um2, the least over the deck's 1.30 um2
UNIT_L = 1145    # of MIM.f)
TAP_Y = 1500     # tap Activ from 1.5 to 2.5 um in its row


def snap(v):
    return int(round(v / 5.0)) * 5


class Frame:
    """Block placement: local (x, y) -> (ox + x, oy + fy * y)."""
    def __init__(self, ox, oy, fy):
        self.ox, self.oy, self.fy = ox, oy, fy

    def sub(self, dy, flip=1):
        return Frame(self.ox, self.oy + self.fy * dy, self.fy * flip)

    def y(self, y):
        return self.oy + self.fy * y

    def box(self, x0, y0, x1, y1):
        ya, yb = self.y(y0), self.y(y1)
        return (self.ox + min(x0, x1), min(ya, yb), self.ox + max(x0, x1), max(ya, yb))


class Drawing:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell('baciq_fe')
        self.li = {k: self.ly.layer(*v) for k, v in LY.items()}
        self.cache = {}
        self.channels = []
        self.m4 = []          # (box, net) of every vertical Metal4 piece, and keep-outs (net None)
        self.labels = []      # (net, layer, x, y, port)

    def rect(self, layer, b):
        x0, y0, x1, y1 = (snap(v) for v in b)
        self.top.shapes(self.li[layer]).insert(pya.Box(x0, y0, x1, y1))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.ly.create_cell(name, 'SG13_dev', params)
        return self.cache[key]

    def place(self, cell, fr, x, y):
        gx, gy = fr.ox + x, fr.y(y)
        t = pya.Trans(pya.Trans.R0 if fr.fy > 0 else pya.Trans.M0, snap(gx), snap(gy))
        self.top.insert(pya.CellInstArray(cell.cell_index(), t))

    def via(self, layer, x, y):
        self.rect(layer, (x - VH, y - VH, x + VH, y + VH))


D = None


def um(v):
    return '%gu' % (v,)


# ------------------------------------------------------------------ channels
class Channel:
    def __init__(self, name):
        self.name = name
        self.nets = []
        self.stubs = []       # (net, layer 'M2'|'M4', x, y_from)  global
        self.track_y = {}
        self.ext = {}         # net -> [xmin, xmax]
        self.guards = {}      # guard net -> nets whose whole track length it runs beside
        self.outer_first = False    # the outer edge (away from the row or capacitors) is the last track
        D.channels.append(self)

    def add(self, net):
        if net not in self.nets:
            self.nets.append(net)

    def height(self):
        return 500 + len(self.nets) * P + 300

    def isolate(self, outer, guards):
        """Move the nets of `outer` (a list, first the outermost) to the channel's outer edge, where no other net's
        stub crosses them; `guards` maps a quiet net (supply or reference) in that list to the nets whose tracks it
        runs the whole length of."""
        self.nets = [n for n in self.nets if n not in outer]
        self.nets = (list(outer) + self.nets) if self.outer_first else (self.nets + list(reversed(outer)))
        self.guards.update(guards)

    def place(self, fr, y0):
        """Tracks from local y0 (nearest the row or capacitors that it serves) outward."""
        for k, n in enumerate(self.nets):
            self.track_y[n] = fr.y(y0 + 500 + k * P + TW // 2)
        self.fr = fr

    def stub(self, net, layer, x, y_from):
        self.add(net)
        self.stubs.append((net, layer, x, y_from))


def move_after(ch, nets, after):
    """Put the tracks of `nets` right after net `after`'s (at the inner edge when after is None), the order of
    the others kept."""
    rest = [n for n in ch.nets if n not in nets]
    k = 0 if after is None else rest.index(after) + 1
    ch.nets = rest[:k] + [n for n in nets if n in ch.nets] + rest[k:]


# ------------------------------------------------------------------ device rows
def mos_geometry(cell):
    """Columns (S/D Metal1 centres), gate stripes and Activ height of a MOS PCell."""
    cols, gates, act = set(), [], pya.Box()
    for s in cell.shapes(D.ly.layer(8, 0)).each():
        b = s.bbox()
        cols.add((b.left + b.right) // 2)
    for s in cell.shapes(D.ly.layer(5, 0)).each():
        b = s.bbox()
        gates.append((b.left, b.right))
    for s in cell.shapes(D.ly.layer(1, 0)).each():
        act += s.bbox()
    return sorted(cols), sorted(set(gates)), act


class Row:
    """A row of transistors and taps. Items: ('n'|'p', w_um, l_um, fingers, S, G, D) or ('ptap',) / ('ntap',).
    S/D terminals go to the channel on the S/D side, gates to the channel on the gate side."""
    def __init__(self, name, items):
        self.name, self.items = name, items
        self.sd = Channel(name + '.sd')
        self.g = Channel(name + '.g')
        self.g.outer_first = True     # below the row: its first track is the farthest from the gates
        self.placed = []
        x, prev = 0, None
        for it in items:
            kind = it[0]
            if kind in ('n', 'p'):
                w, l, nf = it[1], it[2], it[3]
                cell = D.pcell('nmos' if kind == 'n' else 'pmos', w=um(w), l=um(l), ng=nf)
                cols, gates, act = mos_geometry(cell)
            else:
                cell = D.pcell(kind + '1', w=um(1), l=um(1))
                cols, gates, act = [500], [], pya.Box(0, TAP_Y, 1000, TAP_Y + 1000)
            well = kind in ('p', 'ntap')
            if prev is not None:
                x += (600 if kind in ('n', 'ptap') else 800) if well == prev else 2000
            self.placed.append((it, cell, x, cols, gates, act))
            x += act.width()
            prev = well
        self.width = x
        self.hmax = max(p[5].top for p in self.placed)
        for it, cell, x, cols, gates, act in self.placed:
            if it[0] in ('n', 'p'):
                S, G, Dn = it[4], it[5], it[6]
                for k, _ in enumerate(cols):
                    self.sd.add(S if k % 2 == 0 else Dn)
                self.g.add(G)
            else:
                self.sd.add('VSS' if it[0] == 'ptap' else 'VDD')

    def draw(self, fr, x0):
        """fr: row frame (local y = 0 at the Activ bottom, S/D side toward +y)."""
        for it, cell, x, cols, gates, act in self.placed:
            xa = x0 + x
            if it[0] in ('n', 'p'):
                D.place(cell, fr, xa, 0)
                w = act.height()
                nets = [it[4] if k % 2 == 0 else it[6] for k in range(len(cols))]
                for c, n in zip(cols, nets):
                    cx = xa + c
                    yv = w - 145
                    D.rect('M1', fr.box(cx - 145, w - 290, cx + 145, w))
                    D.rect('V1', fr.box(cx - VH, yv - VH, cx + VH, yv + VH))
                    self.sd.stub(n, 'M2', fr.ox + cx, fr.y(yv))
                # gate bar: poly below the Activ, one contact a finger, Metal1 over them
                gx0, gx1 = gates[0][0], gates[-1][1]
                cxs = [(a + b) // 2 for a, b in gates]
                D.rect('GatPoly', fr.box(xa + min(gx0, cxs[0] - 150), -500, xa + max(gx1, cxs[-1] + 150), -170))
                for c in cxs:
                    D.rect('Cont', fr.box(xa + c - 80, -430, xa + c + 80, -270))
                D.rect('M1', fr.box(xa + cxs[0] - 180, -480, xa + cxs[-1] + 180, -220))
                gc = xa + cxs[len(cxs) // 2]
                D.rect('V1', fr.box(gc - VH, -350 - VH, gc + VH, -350 + VH))
                self.g.stub(it[5], 'M2', fr.ox + gc, fr.y(-350))
            else:
                cx, cy = xa + 500, TAP_Y + 500
                D.place(cell, fr, xa, TAP_Y)
                D.rect('V1', fr.box(cx - VH, cy - VH, cx + VH, cy + VH))
                self.sd.stub('VSS' if it[0] == 'ptap' else 'VDD', 'M2', fr.ox + cx, fr.y(cy))
        # one NWell over each run of PMOS and n-taps; an n-tap sits 1.5 um inside the well's ends and its middle
        # height, so that its nBuLay lies inside the one that the deck derives from the well (NBL.a)
        run = None
        for it, cell, x, cols, gates, act in self.placed + [(('end',), None, 0, [], [], None)]:
            if it[0] in ('p', 'ntap'):
                x1 = x0 + x + act.width()
                run = [x0 + x - (1500 if it[0] == 'ntap' else 400) if run is None else run[0],
                       x1 + (1500 if it[0] == 'ntap' else 400)]
            elif run is not None:
                D.rect('NWell', fr.box(run[0], -400, run[1], max(self.hmax, 4000) + 400))
                run = None


def with_taps(items, every=10000):
    """Body ties: a p-tap before an NMOS when the last one is more than `every` nm of devices away (and at both
    ends), and an n-tap at the start of each run of PMOS and every `every` nm inside it (each well is tied)."""
    out, since, prev = [('ptap',)], {'n': 0, 'p': 0}, None
    for it in items:
        k = it[0]
        if k == 'n' and since['n'] > every:
            out.append(('ptap',))
            since['n'] = 0
        if k == 'p' and (prev != 'p' or since['p'] > every):
            out.append(('ntap',))
            since['p'] = 0
        out.append(it)
        since['n'] += 500 * it[3] + 1500
        since['p'] += 500 * it[3] + 1500
        prev = k
    out.append(('ptap',))
    return out


def tg(m, a, b, en, enb):
    """baciq_tg times m: NMOS 1u and PMOS 2u a unit, L 0.13u, drawn with 2u and 4u fingers."""
    return [('n', 1.0 * m, 0.13, m // 2, a, en, b), ('p', 2.0 * m, 0.13, m // 2, b, enb, a)]


# ------------------------------------------------------------------ capacitors
class Cap:
    """A cap_cmim with its plate exits on one side (local -y): the bottom plate (Metal5) at the left, the top
    plate (TopMetal1 -> TopVia1 -> Metal5 island) at the right, each to a Metal4 stub."""
    def __init__(self, w, l, top, bot, dummy=False, xb=300):
        self.w, self.l, self.top, self.bot, self.dummy = w, l, top, bot, dummy
        self.W, self.L = snap(w * 1000), snap(l * 1000)
        self.xb = xb if xb >= 0 else self.W + xb

    def draw(self, fr, x, y, ch):
        W = self.W
        cell = D.pcell('cmim', w=um(self.w), l=um(self.l))
        tm = bbox_of(cell, 'TM1')
        D.place(cell, fr, x, y)
        xb, xt = x + self.xb, x + tm.right - 1000
        D.rect('M5', fr.box(xb - 500, y - 2000, xb + 500, y - 500))
        D.via('V4', fr.ox + xb, fr.y(y - 1600))
        D.rect('TM1', fr.box(x + tm.right - 2000, y - 4700, x + tm.right, y + tm.bottom + min(2000, self.L)))
        D.rect('TV1', fr.box(xt - 210, y - 4110, xt + 210, y - 3690))
        if self.dummy:     # both plates on one net: the island joins the bottom plate's tab
            D.rect('M5', fr.box(xb - 500, y - 5400, xt + 600, y - 1500))
        else:
            D.rect('M5', fr.box(xt - 600, y - 5400, xt + 600, y - 3400))
            D.via('V4', fr.ox + xt, fr.y(y - 5100))
            ch.stub(self.top, 'M4', fr.ox + xt, fr.y(y - 5100))
        ch.stub(self.bot, 'M4', fr.ox + xb, fr.y(y - 1600))
        keep(fr.box(x - 700, y - 700, x + W + 700, y + self.L + 700))


def bbox_of(cell, layer):
    return cell.bbox_per_layer(D.li[layer])


def keep(b):
    D.m4.append((b, None))


def trim_block(fr, x, y, nbits, ch):
    """The 15 trim units of baciq_trim above the main capacitor, x at its left edge and y at the bottom of the units.
    Two columns of units on a 3.3 um row pitch (TopMetal1 straps need 1.64 um of space, TM1.b): bit 3 in the left
    column, bits 2, 1 and 0 in the right one, bit 0 the farthest from the capacitor so that the smallest bit's exit
    is the shortest (the right column's first place is empty). Each unit is the PCell's MIM with its own Metal5
    bottom plate (0.6 um around the MIM, MIM.c) and one TopMetal1 strap, 1.64 um wide (TM1.a), from its top plate to
    a TopMetal1 bus beside the column (left of the left column, right of the right one), 1.5 um from the bottom
    plates; the buses run down to the main capacitor's top plate. So every unit has the same top-plate metal over its
    own bottom plate, and no top-plate metal lies over the gaps between units: the bits keep their binary weights.
    The units of a bit join by Metal5 bridges across those gaps; each bit leaves by Via4 and a Metal4 stub that runs
    under its column's bottom plates toward the channel."""
    cell = D.pcell('cmim', w=um(UNIT / 1000), l=um(UNIT_L / 1000))
    PY, HS = 3300, 820                     # row pitch; half the strap width
    xl, xr = x + 3900, x + 7240            # MIM left edges of the two columns (rings 1.0 um apart)
    bus = [(xl - 3740, xl - 2100), (xr + UNIT + 2100, xr + UNIT + 3740)]   # 1.5 um from the rings
    groups = {3: [(0, r) for r in range(8)], 2: [(1, r) for r in range(1, 5)], 1: [(1, 5), (1, 6)], 0: [(1, 7)]}
    cols = (xl, xr)
    cyr = lambda r: y + r * PY + UNIT_L // 2   # noqa: E731  unit centres
    for bit, units in groups.items():
        for c, r in units:
            x0, y0 = cols[c], y + r * PY
            D.place(cell, fr, x0, y0)
            b0, b1 = bus[c]
            D.rect('TM1', fr.box(min(b1, x0 - 60), cyr(r) - HS, max(b0, x0 + UNIT + 60), cyr(r) + HS))
            if (c, r + 1) in units:       # bridge to the unit above, across the gap, under no top-plate metal
                xc = x0 + UNIT // 2
                D.rect('M5', fr.box(xc - 250, y0 + UNIT_L + 500, xc + 250, y0 + PY - 500))
        c, r = max(units, key=lambda u: u[1])
        xc = cols[c] + UNIT // 2
        vx = {3: xc, 2: xc + 870, 1: xc - 870, 0: xc}[bit]
        vy = y + r * PY + (UNIT_L + 300 if r == 7 else UNIT_L // 2)
        D.via('V4', fr.ox + vx, fr.y(vy))
        ch.stub(nbits[bit], 'M4', fr.ox + vx, fr.y(vy))
    top = y + 7 * PY + UNIT_L // 2 + HS
    for b0, b1 in bus:
        D.rect('TM1', fr.box(b0, y - 2900, b1, top))
    keep(fr.box(bus[0][0] - 700, y - 700, bus[1][1] + 700, y + 7 * PY + UNIT_L + 700))
    return y + 7 * PY + UNIT_L + 600 + 1500


# ------------------------------------------------------------------ the circuit
def trim_items(A, T, pre):
    """baciq_trim's switches, off-level ties and inverters: T = (T0, T1, T2, T3) gate nets."""
    items = []
    for k in range(4):
        tb, n = '%s_t%db' % (pre, k), '%s_n%d' % (pre, k)
        items += [('p', 1.0, 0.13, 1, 'VDD', T[k], tb), ('n', 0.5, 0.13, 1, 'VSS', T[k], tb),
                  ('n', 0.5, 0.13, 1, 'VSS', tb, n),
                  ('n', 1.0, 0.13, 1, A, T[k], n), ('p', 2.0, 0.13, 1, n, tb, A)]
    return items


def input_side(fr, x_caps, side):
    """One side of the input column (I above, Q below; fr flips for Q): its two capacitors in the centre row with
    their trim arrays, its switch row, its gate channel and its pin channel."""
    if side == 'I':
        caps = [('ip', 'INIP', 'SAN', 'SBN'), ('in', 'ININ', 'SAP', 'SBP')]
        T = ('VSS', 'VSS', 'VSS', 'VDD')        # tied at code 8
    else:
        caps = [('qp', 'INQP', 'SBP', 'SAP'), ('qn', 'INQN', 'SBN', 'SAN')]
        T = ('TRIM0', 'TRIM1', 'TRIM2', 'TRIM3')
    items = []
    for pre, pin, ma, mb in caps:
        x1, x2 = pre + '1', pre + '2'
        items += trim_items(x1, T, pre)
        items += tg(4, x1, pin, 'SMP', 'SMPB') + tg(4, x1, 'VCMI', 'ICM', 'ICMB') + tg(8, x2, 'VCMX', 'P1E', 'P1EB')
        items += tg(8, x2, ma, 'I2A', 'I2AB') + tg(8, x2, mb, 'I2B', 'I2BB')
    row = Row('in' + side, with_taps(items))
    ch = row.sd                       # the capacitors' plates share the row's S/D channel
    L = snap(17.95 * 1000)
    ytop = 0
    for pre, pin, ma, mb in caps:
        xc = x_caps[pre]
        cap = Cap(17.95, 17.95, pre + '2', pre + '1', xb=-3500)    # the trim array takes the left part
        # plate exits toward this side: draw in a frame whose -y points outward
        cfr = Frame(fr.ox, fr.oy, -fr.fy)
        cap.draw(cfr, xc, -L // 2, ch)
        ytop = max(ytop, trim_block(fr, xc, L // 2 + 2200, ['%s_n%d' % (pre, k) for k in range(4)], ch))
    if side == 'I':
        for xd in x_caps['dummies']:
            Cap(5.0, 17.95, 'VSS', 'VSS', dummy=True).draw(Frame(fr.ox, fr.oy, -fr.fy), xd, -L // 2, ch)
    # Track order, from the capacitors toward the row: the trim bits' bottom plates first (their stubs cross no other
    # track), beside each other and the input plates only (an on bit's plate is its input plate, an off bit's sits on
    # VSS: neither moves charge into a summing-side plate); the inverters' outputs; the pins; then each summing-side
    # plate between quiet nets (VDD, VCMX) and its summing nodes, away from every trim bit and pin track.
    (p1, pin1, ma1, mb1), (p2, pin2, ma2, mb2) = caps
    bits = lambda pre, f: [f % (pre, k) for k in range(4)]   # noqa: E731
    order = (bits(p1, '%s_n%d') + bits(p2, '%s_n%d') + [p1 + '1', p2 + '1'] + bits(p1, '%s_t%db') +
             bits(p2, '%s_t%db') + [pin1, pin2, 'VCMI', 'VDD', p1 + '2', ma1, mb1, 'VCMX', p2 + '2', ma2, mb2, 'VSS'])
    assert sorted(order) == sorted(ch.nets), (sorted(set(order) ^ set(ch.nets)))
    ch.nets = order
    y = ytop
    ch.place(fr, y)
    y += ch.height()
    rfr = fr.sub(y + row.hmax + 400, -1)      # S/D toward the capacitors
    row.draw(rfr, 0)
    y += row.hmax + 1100
    row.g.place(fr, y)
    y += row.g.height()
    pins = Channel('pins' + side)
    for pre, pin, ma, mb in caps:
        pins.add(pin)
    if side == 'Q':
        for t in T:
            pins.add(t)
    pins.place(fr, y)
    y += pins.height()
    return row.width, y, pins


def half(fr, h):
    """One half's stage 1 (spice/baciq_stage.spice around baciq_ota1). h = 'A' or 'B'."""
    SP, SN, OP, ON = ('SAP', 'SAN', 'OA1P', 'OA1N') if h == 'A' else ('SBP', 'SBN', 'OB1P', 'OB1N')
    O1, X1, O2, X2, DS, DX = ('O1' + h, 'X1' + h, 'O2' + h, 'X2' + h, 'DS' + h, 'DX' + h)
    n = lambda s: h + '_' + s      # noqa: E731  nets inside the half
    caps = [Cap(5.0, 43.0, 'VSS', 'VSS', True),
            Cap(43.0, 43.0, n('c1sa'), n('c1oa')), Cap(43.0, 43.0, n('c2sb'), n('c2ob')),
            Cap(14.62, 14.62, n('dp2'), n('dp1')), Cap(14.62, 14.62, n('dn2'), n('dn1')),
            Cap(43.0, 43.0, n('c2sa'), n('c2oa')), Cap(43.0, 43.0, n('c1sb'), n('c1ob')),
            Cap(5.0, 43.0, 'VSS', 'VSS', True)]

    def group(c, side):      # the five switches of one exchange capacitor
        s, o = n('c%ds%s' % (c, side)), n('c%do%s' % (c, side))
        own, oth, out = (SN, SP, OP) if side == 'a' else (SP, SN, ON)
        Oc, Xc, Hc, Vc, Rc = (O1, X1, 'H1', 'V1', 'RX1') if c == 1 else (O2, X2, 'H2', 'V2', 'RX2')
        return (tg(16, s, own, Oc, Oc + 'B') + tg(16, s, oth, Xc, Xc + 'B') + tg(4, s, 'VCMX', Rc, Rc + 'B') +
                tg(12, o, out, Hc, Hc + 'B') + tg(12, o, 'VCMO', Vc, Vc + 'B'))

    def dac(p):
        d1, d2 = n('d%s1' % p), n('d%s2' % p)
        r1, r2, st, cr = ('VREFP', 'VREFN', SN, SP) if p == 'p' else ('VREFN', 'VREFP', SP, SN)
        return (tg(2, d1, r1, 'P1', 'P1B') + tg(2, d1, r2, 'P2', 'P2B') + tg(4, d2, 'VCMX', 'P1E', 'P1EB') +
                tg(4, d2, st, DS, DS + 'B') + tg(4, d2, cr, DX, DX + 'B'))

    items = group(1, 'a') + group(2, 'b') + dac('p') + dac('n') + group(2, 'a') + group(1, 'b')
    row = Row('sw' + h, with_taps(items))
    # the clock bus is this row's gate channel, on the centre line
    y = 0
    row.g.place(fr, y)
    y += row.g.height()
    row.draw(fr.sub(y + 700), 0)
    y += row.hmax + 1100
    ch = row.sd
    ch_y = y
    y += 0          # placed once the capacitors' exits are known
    # capacitor row: exits toward the switch row
    xs, x = [], 0
    for c in caps:
        xs.append(x)
        x += c.W + 3000
    capw = x - 3000
    x0 = max(0, (row.width - capw) // 2)
    ch.place(fr, ch_y)
    yc = ch_y + ch.height() + 5700
    for c, xc in zip(caps, xs):
        c.draw(fr, x0 + xc, yc, ch)
    y = yc + max(c.L for c in caps) + 3000

    # OTA1 (xschem/baciq_ota1.sch): the input pair, the mirrors and the output stage in ABBA order
    INP, INN, IBN = SP, SN, 'IBN' + h
    P1B, P2B = n('P1B'), n('P2B')
    nitems = [
        ('n', 6.0, 1.0, 3, 'VSS', IBN, IBN), ('n', 6.0, 1.0, 3, 'VSS', IBN, n('VBP')),
        ('n', 6.0, 1.0, 3, 'VSS', IBN, n('VBPC')), ('n', 0.5, 2.0, 1, 'VSS', n('VBNC'), n('VBNC')),
        ('n', 5.0, 1.0, 2, 'VSS', IBN, n('VXR')), ('n', 4.2, 1.0, 2, 'VSS', IBN, n('TR')),
        ('n', 1.7, 0.26, 1, n('TR'), n('VBNC'), n('FR')), ('n', 2.0, 0.5, 1, 'VSS', n('VB7'), n('HR')),
        ('n', 2.0, 0.26, 1, n('HR'), n('VBNC'), n('VB7')), ('n', 1.2, 0.5, 1, 'VSS', n('XR'), n('GR')),
        ('n', 0.8, 0.26, 1, n('GR'), n('VBNC'), n('XR')),
        ('n', 84.0, 1.0, 21, 'VSS', IBN, n('T')), ('n', 34.0, 0.26, 10, n('T'), n('VBNC'), n('S')),
        ('n', 12.0, 0.5, 3, n('S'), INP, n('FA')), ('n', 12.0, 0.5, 3, n('S'), INN, n('FB')),
        ('n', 12.0, 0.5, 3, n('S'), INN, n('FB')), ('n', 12.0, 0.5, 3, n('S'), INP, n('FA')),
        ('n', 4.0, 0.26, 1, n('GA'), n('VBNC'), n('XA')), ('n', 4.0, 0.26, 1, n('GB'), n('VBNC'), n('XB')),
        ('n', 4.0, 0.26, 1, n('GB'), n('VBNC'), n('XB')), ('n', 4.0, 0.26, 1, n('GA'), n('VBNC'), n('XA')),
        ('n', 6.0, 0.5, 2, 'VSS', n('VC1'), n('GA')), ('n', 6.0, 0.5, 2, 'VSS', n('VC1'), n('GB')),
        ('n', 6.0, 0.5, 2, 'VSS', n('VC1'), n('GB')), ('n', 6.0, 0.5, 2, 'VSS', n('VC1'), n('GA')),
        ('n', 25.0, 0.5, 5, 'VSS', n('VC'), OP), ('n', 25.0, 0.5, 5, 'VSS', n('VC'), ON),
        ('n', 25.0, 0.5, 5, 'VSS', n('VC'), ON), ('n', 25.0, 0.5, 5, 'VSS', n('VC'), OP),
        ('n', 3.0, 0.5, 1, OP, n('ZGA'), n('ZA')), ('n', 3.0, 0.5, 1, ON, n('ZGB'), n('ZB')),
        ('n', 0.5, 0.13, 1, 'VSS', 'P1', P1B), ('n', 0.5, 0.13, 1, 'VSS', 'P2', P2B),
    ]
    for s in 'AB':
        T_, B_, U_, W_, O_, X_ = (n('T' + s), n('B' + s), n('U' + s), n('W' + s),
                                  OP if s == 'A' else ON, n('X' + s))
        nitems += [('n', 0.5, 0.13, 1, n('VB7'), 'P2', T_), ('n', 0.5, 0.13, 1, n('VC'), 'P1', T_),
                   ('n', 0.5, 0.13, 1, 'VCMO', 'P2', B_), ('n', 0.5, 0.13, 1, O_, 'P1', B_),
                   ('n', 0.5, 0.13, 1, n('XR'), 'P2', U_), ('n', 0.5, 0.13, 1, n('VC1'), 'P1', U_),
                   ('n', 0.5, 0.13, 1, n('VXR'), 'P2', W_), ('n', 0.5, 0.13, 1, X_, 'P1', W_)]
    # the nulling resistors' gate replicas (MZR), last in the row so that the tracks before them keep their order
    nitems += [('n', 0.7, 0.5, 1, OP, n('ZGA'), n('ZGA')), ('n', 0.7, 0.5, 1, ON, n('ZGB'), n('ZGB'))]
    pitems = [
        ('p', 4.0, 0.26, 2, 'VDD', n('VBP'), n('VBP')), ('p', 1.0, 0.5, 1, 'VDD', n('VBPC'), n('VBPC')),
        ('p', 2.0, 0.26, 1, 'VDD', n('VBP'), n('VBNC')), ('p', 1.6, 0.26, 1, 'VDD', n('VXR'), n('VXR')),
        ('p', 1.6, 0.26, 1, 'VDD', n('VXR'), n('VB7')), ('p', 4.4, 0.26, 1, 'VDD', n('VBP'), n('FR')),
        ('p', 2.4, 0.26, 1, n('FR'), n('VBPC'), n('XR')),
        ('p', 22.0, 0.26, 5, 'VDD', n('VBP'), n('FA')), ('p', 22.0, 0.26, 5, 'VDD', n('VBP'), n('FB')),
        ('p', 22.0, 0.26, 5, 'VDD', n('VBP'), n('FB')), ('p', 22.0, 0.26, 5, 'VDD', n('VBP'), n('FA')),
        ('p', 12.0, 0.26, 3, n('FA'), n('VBPC'), n('XA')), ('p', 12.0, 0.26, 3, n('FB'), n('VBPC'), n('XB')),
        ('p', 12.0, 0.26, 3, n('FB'), n('VBPC'), n('XB')), ('p', 12.0, 0.26, 3, n('FA'), n('VBPC'), n('XA')),
        ('p', 20.0, 0.26, 5, 'VDD', n('XA'), OP), ('p', 20.0, 0.26, 5, 'VDD', n('XB'), ON),
        ('p', 20.0, 0.26, 5, 'VDD', n('XB'), ON), ('p', 20.0, 0.26, 5, 'VDD', n('XA'), OP),
        ('p', 1.0, 0.13, 1, 'VDD', 'P1', P1B), ('p', 1.0, 0.13, 1, 'VDD', 'P2', P2B),
        ('p', 1.0, 0.13, 1, n('WA'), P2B, n('VXR')), ('p', 1.0, 0.13, 1, n('WA'), P1B, n('XA')),
        ('p', 1.0, 0.13, 1, n('WB'), P2B, n('VXR')), ('p', 1.0, 0.13, 1, n('WB'), P1B, n('XB')),
    ]
    # their current sources (MPZ), last in the row likewise
    pitems += [('p', 6.0, 0.26, 2, 'VDD', n('VBP'), n('ZGA')), ('p', 6.0, 0.26, 2, 'VDD', n('VBP'), n('ZGB'))]
    # The CMFB control nodes VC1 (first stage) and VC (output stage) are high-impedance nets held by small MIMs
    # (2 x 19 fF, 2 x 74 fF); a track of the CMFB's switched plates (UA, BA, WA, TA) beside them kicks them at every
    # phase edge with a charge that follows the outputs (VC1 beside UA and BA: 0.14% settling error at ss_cold
    # where 0.02% without it). They take the outer edge of each channel, where no other net's stub crosses them:
    # VC1 between VDD and VSS (outermost in the S/D channel, beside VSS), VC between the supplies or VSS and the bias
    # input IBN, never VCMO, which carries the reset switches' charge; each guard track runs the whole length of
    # what it guards (docs/notes/layout-fe-settling.md).
    VC1, VC = n('VC1'), n('VC')
    ZG = [n('ZGA'), n('ZGB')]
    LATE.update(ZG)
    for name, its in (('otan' + h, with_taps(nitems)), ('otap' + h, with_taps(pitems))):
        r = Row(name, its)
        if name.startswith('otan'):
            r.g.isolate(['VDD', VC1, 'VSS', VC, IBN], {'VDD': [VC1], 'VSS': [VC1, VC]})
            r.sd.isolate([VC1, 'VSS', VC, 'VDD'], {'VSS': [VC1, VC], 'VDD': [VC]})
            # ZG follows one output: its tracks go beside quiet nets and the rows, never beside the CMFBs' switched
            # plates (beside WB, the last S/D track before the guards, 11 fF into the first-stage CMFB)
            move_after(r.g, ZG, IBN)
            move_after(r.sd, ZG, None)
        else:
            move_after(r.sd, ZG, 'VDD')
        r.g.place(fr, y)
        y += r.g.height()
        r.draw(fr.sub(y + 700), 0)
        y += r.hmax + 1100
        r.sd.place(fr, y)
        y += r.sd.height()
    ocaps = [Cap(17.07, 17.07, n('XA'), n('ZA')), Cap(7.02, 7.02, n('VC'), OP), Cap(5.11, 5.11, n('TA'), n('BA')),
             Cap(3.60, 3.60, n('VC1'), n('XA')), Cap(2.53, 2.53, n('UA'), n('WA')),
             Cap(2.53, 2.53, n('UB'), n('WB')), Cap(3.60, 3.60, n('VC1'), n('XB')),
             Cap(5.11, 5.11, n('TB'), n('BB')), Cap(7.02, 7.02, n('VC'), ON),
             Cap(17.07, 17.07, n('XB'), n('ZB'))]
    och = Channel('otacap' + h)
    och.outer_first = True      # below the capacitors: its first track is the farthest from their plates
    och.place(fr, y)
    # channel nets are known only after the capacitors are drawn; draw them at a provisional y, then place
    yc = y + 500 + 20 * P + 300 + 5700
    x = 2000
    for c in ocaps:
        c.draw(fr, x, yc, och)
        x += c.W + 3000
    och.isolate(['VSS', VC1, 'VDD', VC, IBN], {'VSS': [VC1], 'VDD': [VC1, VC], IBN: [VC]})
    och.place(fr, y)
    assert och.height() <= 500 + 20 * P + 300, 'OTA capacitor channel too full'
    y = yc + 17070 + 2000
    pins = Channel('out' + h)
    pins.add(OP)
    pins.add(ON)
    pins.place(fr, y)
    y += pins.height()
    return max(row.width, x0 + capw), y


# ------------------------------------------------------------------ tracks and jumpers
class Index:
    """Boxes by net in 2 um buckets, for the jumpers' spacing tests."""
    def __init__(self):
        self.b = {}

    def add(self, box, net):
        for k in self.keys(box):
            self.b.setdefault(k, []).append((box, net))

    @staticmethod
    def keys(box, g=2000):
        x0, y0, x1, y1 = box
        for i in range(int(x0 // g), int(x1 // g) + 1):
            for j in range(int(y0 // g), int(y1 // g) + 1):
                yield (i, j)

    def hit(self, box, net, space=360, quiet=(), far=2000):
        """Whether box comes within `space` of another shape, or within `far` of another net's shape where one
        of the two nets is in `quiet` (the guarded CMFB nets: their jumpers run apart from every other net's)."""
        x0, y0, x1, y1 = box
        wide = max(space, far) if quiet else space
        big = (x0 - wide, y0 - wide, x1 + wide, y1 + wide)
        for k in self.keys(big):
            for (a0, b0, a1, b1), n in self.b.get(k, ()):
                if n is not None and n == net and ((a0, a1) == (x0, x1) or (b0, b1) == (y0, y1)):
                    continue     # the same net in line: it merges; beside it would leave a notch
                sp = far if (n is not None and n != net and (n in quiet or net in quiet)) else space
                if a0 - sp < x1 and x0 < a1 + sp and b0 - sp < y1 and y0 < b1 + sp:
                    return True
        return False


LATE = set()


def route():
    """Stubs to tracks, then one Metal4 jumper between consecutive channels of each net (by y)."""
    m3, m4 = Index(), Index()
    for b, n in D.m4:
        m4.add(b, n)
    for ch in D.channels:
        for net, layer, x, yf in ch.stubs:
            yt = ch.track_y[net]
            e = ch.ext.setdefault(net, [x, x])
            e[0], e[1] = min(e[0], x), max(e[1], x)
            lo, hi = min(yf, yt), max(yf, yt)
            if layer == 'M2':
                D.rect('M2', (x - SW // 2, lo - 150, x + SW // 2, hi + 150))
                D.via('V2', x, yt)
            else:
                b = (x - TW // 2, lo - 150, x + TW // 2, hi + 150)
                D.rect('M4', b)
                m4.add(b, net)
                D.via('V3', x, yt)
    where = {}
    for ch in D.channels:
        for net in ch.nets:
            where.setdefault(net, []).append(ch)
    for ch in D.channels:
        for net, (a, b) in ch.ext.items():
            y = ch.track_y[net]
            m3.add((a - 200, y - TW // 2, b + 200, y + TW // 2), net)
    quiet = {n for ch in D.channels for nets in ch.guards.values() for n in nets}
    jumpers = 0
    # the nets in LATE (the nulling resistors' gate nets) take their jumpers after all others: each jumper takes the
    # nearest free x, so an earlier one moves the later ones, and a phase line's jumper that lands beside a CMFB
    # net's moves that CMFB's rest point (docs/notes/ota-phi1-rz-supply.md)
    for net in sorted(where, key=lambda n: (n in LATE, n)):
        chs = sorted(where[net], key=lambda c: c.track_y[net])
        for c1, c2 in zip(chs, chs[1:]):
            y1, y2 = c1.track_y[net], c2.track_y[net]
            xs = [v for c in (c1, c2) for v in c.ext.get(net, [])]
            x0 = snap(sum(xs) / len(xs)) if xs else 0
            for k in range(6000):
                x = x0 + (k + 1) // 2 * P * (1 if k % 2 else -1)
                jb = (x - TW // 2, y1 - 150, x + TW // 2, y2 + 150)
                if m4.hit(jb, net, quiet=quiet):
                    continue
                ok = True
                for c in (c1, c2):
                    a, b = c.ext.get(net, [x, x])
                    tb = (min(a, x) - 200, c.track_y[net] - TW // 2, max(b, x) + 200, c.track_y[net] + TW // 2)
                    if m3.hit(tb, net):
                        ok = False
                if ok:
                    break
            else:
                raise RuntimeError('no jumper for %s' % net)
            m4.add(jb, net)
            D.rect('M4', jb)
            D.via('V3', x, y1)
            D.via('V3', x, y2)
            for c in (c1, c2):
                e = c.ext.setdefault(net, [x, x])
                e[0], e[1] = min(e[0], x), max(e[1], x)
                y = c.track_y[net]
                m3.add((e[0] - 200, y - TW // 2, e[1] + 200, y + TW // 2), net)
            jumpers += 1
    for ch in D.channels:       # guard tracks: the whole length of the tracks beside them, and 1 um beyond
        for g, nets in ch.guards.items():
            ends = [v for n in nets for v in ch.ext.get(n, [])] + ch.ext.get(g, [])
            ch.ext[g] = [min(ends) - 1000, max(ends) + 1000]
    for ch in D.channels:
        for net, (a, b) in ch.ext.items():
            y = ch.track_y[net]
            D.rect('M3', (a - 200, y - TW // 2, max(b, a + 400) + 200, y + TW // 2))   # 0.8 um at least (M3.d)
    return jumpers


PORTS = ('VDD VSS INIP ININ INQP INQN VCMI VCMX VCMO VREFP VREFN IBNA IBNB TRIM3 TRIM2 TRIM1 TRIM0 '
         'OA1P OA1N OB1P OB1N P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B '
         'V2 V2B RX1 RX1B RX2 RX2B O1A O1AB X1A X1AB O2A O2AB X2A X2AB DSA DSAB DXA DXAB '
         'O1B O1BB X1B X1BB O2B O2BB X2B X2BB DSB DSBB DXB DXBB').split()
# the input nets, labelled (Metal3 text, not ports) for layout/crossing_check.py and for reading the extraction
INPUT_NETS = ['ip1', 'ip2', 'in1', 'in2', 'qp1', 'qp2', 'qn1', 'qn2'] + \
    ['%s_n%d' % (p, k) for p in ('ip', 'in', 'qp', 'qn') for k in range(4)]


def labels(pref):
    """Ports: a Metal3 pin box and label on one track of each port net (the pin channels for the inputs, TRIM and
    the OTA outputs; the clock bus of half A for the rest). Input nets: a Metal3 text label."""
    order = {n: i for i, n in enumerate(pref)}
    pin = D.ly.layer(30, 2)
    txt = D.ly.layer(30, 25)
    found = {}
    for ch in sorted(D.channels, key=lambda c: order.get(c.name, 99)):
        for net, (a, b) in ch.ext.items():
            if net in found:
                continue
            if net in PORTS or net in INPUT_NETS:
                found[net] = (ch, a, b)
    missing = [p for p in PORTS if p not in found]
    if missing:
        raise RuntimeError('ports with no track: %s' % ' '.join(missing))
    for net, (ch, a, b) in found.items():
        y = ch.track_y[net]
        x = b
        if net in PORTS:
            D.top.shapes(pin).insert(pya.Box(snap(x - 200), snap(y - TW // 2), snap(x + 200), snap(y + TW // 2)))
            D.top.shapes(pin).insert(pya.Text(net, pya.Trans(snap(x), snap(y))))
        else:
            D.top.shapes(txt).insert(pya.Text(net, pya.Trans(snap(x), snap(y))))


def build():
    global D
    D = Drawing()
    LATE.clear()
    # input column: the centre row of capacitors
    L = snap(17.95 * 1000)
    xs, x = {}, 3000
    order = ['dl', 'ip', 'qp', 'qn', 'in', 'dr']
    for k in order:
        xs[k] = x
        x += (5000 if k in ('dl', 'dr') else L) + 3000
    xs['dummies'] = [xs['dl'], xs['dr']]
    wI, hI, pinsI = input_side(Frame(0, 0, 1), xs, 'I')
    wQ, hQ, pinsQ = input_side(Frame(0, 0, -1), xs, 'Q')
    x_half = max(wI, wQ, x) + 30000
    wA, hA = half(Frame(x_half, 600, 1), 'A')
    wB, hB = half(Frame(x_half, -600, -1), 'B')
    # the I pins at the top edge, the Q and TRIM pins at the bottom edge (level with the halves' output pins)
    pinsI.place(Frame(0, 0, 1), 600 + hA - pinsI.height())
    pinsQ.place(Frame(0, 0, -1), 600 + hB - pinsQ.height())
    jumpers = route()
    labels(['pinsI', 'pinsQ', 'outA', 'outB', 'swA.g', 'inI.sd', 'inQ.sd'])
    bb = D.top.bbox()
    return bb, jumpers


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/baciq_fe.gds'
    bb, jumpers = build()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    D.ly.write(out)
    print('baciq_fe: %.1f x %.1f um = %.0f um2, %d channels, %d jumpers -> %s' % (
        bb.width() / 1000, bb.height() / 1000, bb.width() * bb.height() / 1e6, len(D.channels), jumpers, out))


if __name__ == '__main__':
    main()
