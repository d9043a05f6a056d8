# Draws the core blocks of KAMSA (kamsa_preamp, kamsa_latch, kamsa_bias) into build/layout/<cell>.gds.
#
#   .venv/bin/python -m layout.draw [--out build/layout] [CELL ...]
#
# Devices are the kit's PCells, made one at a time by layout/pcells.py under $PYTHON_EXE (a Python with
# the klayout module). A block is rows of devices with a channel of tracks under, between and over them.
# Each device's gate leaves upwards, its source downwards (both the other way in a row drawn upside down;
# the table may send the source either way), its drain the way its table says; a one-finger switch may be
# drawn as its own mirror image (sym), both its nets out alike. Rows are centred on the widest, or lined
# up with its left or right end; a row may stand beside the rows over a channel (a MIM beside small rows),
# its terminals all down into that channel. Layers, one job each: Metal1 inside a device; Metal2 joins a
# device's drain fingers and makes short jogs; Metal3 runs vertically from a terminal to its net's track;
# Metal4 tracks run horizontally, one a net in each channel, in the order that the block's table gives
# (nets of the row under the channel lowest, nets of both rows in the middle). A net in more than one
# channel is joined by a Metal3 spine, placed where it clears every column, near the middle of the net's
# columns; a block's spine_pairs are placed first, two nets' spines mirrored about the rows' middle
# (matched nets crossing a matched pair's tracks); a table may also want a spine at an x (spine_at) or
# near its net's columns in one channel (spine_near). Ports are labelled on their Metal4 track (pin and
# text layers). Each Metal3 column takes the first free x of its candidates (the terminal's own strips,
# then places over a Metal2 jog); a terminal with none free stops the script with an error.
import argparse
import datetime
import importlib
import os
import subprocess
import sys

import gdstk

# GDS layers (the kit's sg13g2.map)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = {M1: V1, M2: V2, M3: V3, M4: V4}      # via from this metal to the next one up

VIA = 0.19          # Via1..Via4 size
TRACK_W = 0.30      # Metal4 track width (Via3 enclosure 0.055 across, the track's length along)
PITCH = 0.60        # track and spine pitch
COL_W = 0.20        # Metal3 column width
SPACE3 = 0.21       # Metal3 spacing
GAP = 0.60          # between the extents of neighbouring devices in a row
CH_MARGIN = 0.9     # between a channel's outer tracks and the rows' wiring


def snap(v):
    return round(v / 0.005) * 0.005


class Term:
    """A net leaving a device: candidate x positions, start y and metal, direction (up to the channel
    over the row, or down to the one under it)."""

    def __init__(self, net, xs, y, layer, up, at=None):
        self.net, self.xs, self.y, self.layer, self.up = net, xs, y, layer, up
        self.at = at        # the one x its column may take (a sym switch's), on its own metal


class Device:
    def __init__(self, kind, nets, **kw):
        self.kind, self.nets, self.kw = kind, nets, kw
        self.terms = []

    def exits(self):
        """(net, up) for each terminal, known before the device is drawn."""
        n, f = self.nets, self.kw.get('flip', False)
        if self.kind in ('nmos', 'pmos'):
            return [(n['G'], not f), (n['S'], self.source_up()), (n['D'], self.kw.get('dup', True))]
        if self.kind in ('ptap1', 'ntap1'):
            return [(n['T'], self.kw.get('up', False))]
        if self.kind == 'rhigh':
            return [(n['A'], f), (n['B'], not f)]
        if self.kind == 'cmim':
            up = self.kw.get('up', False)
            return [(n['TOP'], up), (n['BOT'], up)]
        raise ValueError(self.kind)

    def source_up(self):
        """A MOS's source leaves upwards: as its table's sup says, else only in a row drawn upside down."""
        sup = self.kw.get('sup')
        return self.kw.get('flip', False) if sup is None else sup


def mos(kind, w, l, ng, d, g, s, dup=True, mirror=False, sup=None, sym=None):
    """sup: the source's way out (True up, False down; None: down, up in a flipped row). sym (um): a
    one-finger switch drawn as its own mirror image, so that its two nets see it alike: source and drain
    each leave on Metal1 under the device, out sideways to a Metal3 column sym um either side of the
    finger's middle (the source's on the side of the even strip), the gate's contact and column over
    the finger's middle; each column takes that place or none."""
    return Device(kind, dict(D=d, G=g, S=s), w=w, l=l, ng=ng, dup=dup, mirror=mirror, sup=sup, sym=sym)


def nmos(w, l, ng, d, g, s, **kw):
    return mos('nmos', w, l, ng, d, g, s, **kw)


def pmos(w, l, ng, d, g, s, **kw):
    return mos('pmos', w, l, ng, d, g, s, **kw)


def ptap(net='VSS', up=False):
    return Device('ptap1', dict(T=net), up=up)


def ntap(net='VDD', up=False):
    return Device('ntap1', dict(T=net), up=up)


def rhigh(a, b, w, l):
    return Device('rhigh', dict(A=a, B=b), w=w, l=l)


def cmim(top, bot, w, l, up=False, mirror=False):
    return Device('cmim', dict(TOP=top, BOT=bot), w=w, l=l, up=up, mirror=mirror)


class Block:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports
        self.rows = []              # (polarity 'n', 'p' or 'x', [Device])
        self.order = {}             # channel -> nets in track order, bottom first (others follow)
        self.equal = []             # groups of nets whose tracks are drawn equally long
        self.rects = []             # (layer, x0, y0, x1, y1)
        self.polys = []             # (layer, points)
        self.m3 = []                # (net, x0, y0, x1, y1) for the column checks
        self.gap = GAP              # between neighbouring devices; a wider gap gives more columns
        self.ends = []              # (net, x, y) of the vias at the ends of the columns
        self.spine_pairs = []       # (net a, net b, wanted x of a's spine from the rows' middle)
        self.spine_at = {}          # net -> wanted x of its spine from the rows' middle, or 'right' (as
                                    # far right as the rows allow)
        self.spine_near = {}        # net -> channel: its spine near the middle of its columns there
        self.align = {}             # row index -> (side, shift): see row
        self.beside = {}            # row index -> index of an earlier row it stands beside (see row)

    def row(self, polarity, devices, flip=False, align=None, shift=0.0, beside=None):
        """A row of devices, left to right; flip=True draws it upside down. Rows are centred on the
        widest; align 'left' or 'right' lines this one up with the widest row's left or right end
        instead, and shift (um) moves it to the right from there. beside (an earlier row's index): this
        row stands on the channel under that row, beside it and the rows between (none may overlap it in
        x), and its terminals all go down into that channel."""
        for d in devices:
            d.kw['flip'] = flip
        if align is not None or shift:
            self.align[len(self.rows)] = (align, shift)
        if beside is not None:
            self.beside[len(self.rows)] = beside
        self.rows.append((polarity, devices))

    def channel(self, r, up):
        """The channel that a terminal of row r going up (or down) reaches."""
        if r in self.beside:
            if up:
                sys.exit(f'draw: {self.name}: row {r} stands beside row {self.beside[r]}: nothing may go up')
            return self.beside[r]
        return r + 1 if up else r

    # ---- drawing primitives ----------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.rects.append((layer, x0, y0, x1, y1))

    def box(self, layer, xc, yc, w, h):
        self.rect(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo to metal hi at (x, y), with pads that meet the enclosure and area rules."""
        i0, i1 = sorted((METALS.index(lo), METALS.index(hi)))
        for k in range(i0, i1):
            self.box(VIAS[METALS[k]], x, y, VIA, VIA)
        for k in range(i0, i1 + 1):
            m = METALS[k]
            if m == M1:
                self.box(M1, x, y, 0.29, 0.31)        # 0.09 um2
            elif m == M3:
                self.box(M3, x, y, COL_W, 0.29)       # end caps along y; the column gives the area
            else:
                self.box(m, x, y, 0.50, 0.29)         # 0.145 um2, end caps along x

    # ---- devices ---------------------------------------------------------------------------------
    def key(self, d):
        def f(v):
            return ('%g' % v).replace('.', 'p')
        k = d.kw
        if d.kind in ('nmos', 'pmos'):
            return (f"{d.kind}_w{f(k['w'])}_l{f(k['l'])}_ng{k['ng']}",
                    f"{d.kind}:w={k['w']:g}u,l={k['l']:g}u,ng={k['ng']}")
        if d.kind == 'ptap1':
            return 'ptap1_w0p78', 'ptap1:w=0.78u,l=0.78u'
        if d.kind == 'ntap1':
            return 'ntap1_w1', 'ntap1:w=1u,l=1u'
        if d.kind in ('rhigh', 'cmim'):
            return f"{d.kind}_w{f(k['w'])}_l{f(k['l'])}", f"{d.kind}:w={k['w']:g}u,l={k['l']:g}u"
        raise ValueError(d.kind)

    def load_pcells(self, devdir):
        want = {}
        for _, devs in self.rows:
            for d in devs:
                k, spec = self.key(d)
                want[k] = spec
        missing = [k for k in want if not os.path.exists(os.path.join(devdir, k + '.gds'))]
        if missing:
            exe = os.environ.get('PYTHON_EXE')
            if not exe:
                sys.exit('draw: PYTHON_EXE (a Python with the klayout module) is not set')
            script = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'pcells.py')
            subprocess.run([exe, script, devdir] + [f'{k}={want[k]}' for k in missing], check=True)
        self.pcell = {}
        for k in want:
            lib = gdstk.read_gds(os.path.join(devdir, k + '.gds'))
            cells = [c for c in lib.top_level() if c.name == k]
            if not cells:
                sys.exit(f'draw: {k}.gds holds no cell {k}')
            # drawn shapes only; the n-well tie's own nBuLay is left out: with the n-well's generated
            # buried layer it leaves slivers under 1 um (NBL.a), and a tie needs none
            polys = [p for p in cells[0].polygons if p.datatype == 0 and p.layer != 32]
            self.pcell[k] = (polys, cells[0].bounding_box())

    def extent(self, d):
        """(x0, x1, y0, y1) of a device and its own wiring, in its PCell's coordinates."""
        polys, bb = self.pcell[self.key(d)[0]]
        (x0, y0), (x1, y1) = bb
        if d.kind in ('nmos', 'pmos'):
            s, _, act_top, _ = self.mos_geometry(d)
            return -0.31, s[-1] + 0.15 + 0.31, -0.75, max(act_top, 0.30) + 0.75
        if d.kind == 'cmim':
            return -0.6, d.kw['l'] + 3.4, -0.6, d.kw['w'] + 0.6     # TopMetal1 space 1.64 to the next
        if d.kind == 'rhigh':
            return x0, x1, y0 - 0.1, y1 + 0.1
        return x0, x1, y0, y1

    def mos_geometry(self, d):
        """From the PCell: diffusion strip centres, gate fingers (x0, x1), tops of Activ and GatPoly."""
        polys, _ = self.pcell[self.key(d)[0]]
        strips = sorted({snap((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2)
                         for p in polys if (p.layer, p.datatype) == M1})
        fingers = sorted({(snap(p.bounding_box()[0][0]), snap(p.bounding_box()[1][0]))
                          for p in polys if (p.layer, p.datatype) == GATPOLY})
        act_top = max(p.bounding_box()[1][1] for p in polys if (p.layer, p.datatype) == ACTIV)
        poly_top = max(p.bounding_box()[1][1] for p in polys if (p.layer, p.datatype) == GATPOLY)
        if len(strips) != d.kw['ng'] + 1 or len(fingers) != d.kw['ng']:
            sys.exit(f'draw: {self.key(d)[0]}: {len(strips)} strips and {len(fingers)} fingers')
        return strips, fingers, act_top, poly_top

    def draw_device(self, d, x0, y0):
        """Places d with its extent's left edge at x0 and its PCell origin at height y0 (upside down in a
        flipped row: gate to the channel under it, source to the one over it)."""
        polys, bb = self.pcell[self.key(d)[0]]
        ex0, ex1, _, _ = self.extent(d)
        mirror, flip = d.kw.get('mirror', False), d.kw.get('flip', False)

        def X(x):
            return x0 + (ex1 - x if mirror else x - ex0)

        def Y(y):
            return y0 - y if flip else y0 + y

        for p in polys:
            self.polys.append(((p.layer, p.datatype), [(X(x), Y(y)) for x, y in p.points]))
        R, n = self.rect, d.nets
        d.span = (X(ex0), X(ex1)) if not mirror else (X(ex1), X(ex0))
        if d.kind in ('nmos', 'pmos'):
            ng = d.kw['ng']
            s, fingers, act_top, poly_top = self.mos_geometry(d)
            top = max(act_top, 0.30)
            # gate: fingers lengthened to a poly bar over the device, contacts, a Metal1 bar
            R(GATPOLY, X(s[0] - 0.15), Y(top + 0.14), X(s[-1] + 0.15), Y(top + 0.56))
            for fx0, fx1 in fingers:
                R(GATPOLY, X(fx0), Y(poly_top - 0.08), X(fx1), Y(top + 0.20))
                if fx1 - fx0 >= 0.16:
                    fc = (fx0 + fx1) / 2
                    R(CONT, X(fc - 0.08), Y(top + 0.27), X(fc + 0.08), Y(top + 0.43))
            mid = (s[0] + s[-1]) / 2
            sym = d.kw.get('sym')
            if sym is not None and ng != 1:
                sys.exit(f'draw: {self.key(d)[0]}: a sym switch has one finger')
            if fingers[0][1] - fingers[0][0] < 0.16:
                xc = s[0] if sym is None else mid
                R(CONT, X(xc - 0.08), Y(top + 0.27), X(xc + 0.08), Y(top + 0.43))
            R(M1, X(s[0] - 0.15), Y(top + 0.18), X(s[-1] + 0.15), Y(top + 0.52))
            s_up = d.source_up()
            if sym is not None:
                # source and drain alike: each strip down to Metal1 under the device, out to its column
                for xi, xc in ((s[0], mid - sym), (s[1], mid + sym)):
                    R(M1, X(xi - 0.08), Y(-0.20), X(xi + 0.08), Y(0.05))
                    R(M1, X(min(xi - 0.08, xc - 0.145)), Y(-0.505), X(max(xi + 0.08, xc + 0.145)),
                      Y(-0.195))
                xg, xs, xd = (snap(X(mid + k * sym)) for k in (0, -1, 1))
                d.terms = [Term(n['G'], [xg], Y(top + 0.35), M1, not flip, xg),
                           Term(n['S'], [xs], Y(-0.35), M1, s_up, xs),
                           Term(n['D'], [xd], Y(-0.35), M1, d.kw.get('dup', True), xd)]
            else:
                # sources, the even strips: Metal1 down to a bar under the device (over it, flipped)
                ev = list(range(0, ng + 1, 2))
                for i in ev:
                    R(M1, X(s[i] - 0.08), Y(-0.20), X(s[i] + 0.08), Y(0.05))
                R(M1, X(s[ev[0]] - 0.08), Y(-0.50), X(s[ev[-1]] + 0.08), Y(-0.20))
                # drains, the odd strips: Via1 at the foot of each (a pad of 0.09 um2), a Metal2 bar across
                yd = Y(0.15)
                od = list(range(1, ng + 1, 2))
                for i in od:
                    R(M1, X(s[i] - 0.16), yd - 0.145, X(s[i] + 0.16), yd + 0.145)
                    self.box(V1, X(s[i]), yd, VIA, VIA)
                R(M2, X(s[od[0]] - 0.25), yd - 0.145, X(s[od[-1]] + 0.25), yd + 0.145)
                d.terms = [Term(n['G'], [X(s[i]) for i in ev], Y(top + 0.35), M1, not flip),
                           Term(n['S'], [X(s[i]) for i in ev], Y(-0.35), M1, s_up),
                           Term(n['D'], [X(s[i]) for i in od], yd, M2, d.kw.get('dup', True))]
        elif d.kind in ('ptap1', 'ntap1'):
            c = 0.39 if d.kind == 'ptap1' else 0.5
            d.terms = [Term(n['T'], [X(c)], Y(c), M1, d.kw.get('up', False))]
        elif d.kind == 'rhigh':
            l = d.kw['l']
            d.terms = [Term(n['A'], [X(0.25)], Y(-0.28), M1, flip),
                       Term(n['B'], [X(0.25)], Y(l + 0.28), M1, not flip)]
        elif d.kind == 'cmim':
            l, w = d.kw['l'], d.kw['w']
            yc = Y(w / 2)
            # top plate: TopMetal1 out to the right, TopVia1 onto a Metal5 island clear of the bottom plate
            tm = [p.bounding_box() for p in polys if (p.layer, p.datatype) == TM1]
            (px0, py0), (px1, py1) = tm[0]
            # a plate under TopMetal1's width (small MIMs) lies wholly inside the strip
            R(TM1, X(px0 if py1 - py0 < 1.64 else l - 1.0), yc - 0.82, X(l + 2.3), yc + 0.82)
            R(M5, X(l + 1.1), yc - 0.4, X(l + 1.9), yc + 0.4)
            self.box(TV1, X(l + 1.5), yc, 0.42, 0.42)
            up = d.kw.get('up', False)
            d.terms = [Term(n['TOP'], [X(l + 1.5)], yc, M5, up),
                       Term(n['BOT'], [X(-0.3)], yc, M5, up)]

    # ---- assembly --------------------------------------------------------------------------------
    def build(self, devdir):
        self.load_pcells(devdir)
        nrow = len(self.rows)
        # nets of each channel (channel r is under row r; channel nrow is over the top row)
        # Tracks: nets that only the row under the channel reaches at the bottom, nets of both rows
        # in the middle (the table's own order first), nets of the row over it at the top, so that
        # columns from under and from over a channel seldom meet.
        chan = [[] for _ in range(nrow + 1)]
        side = [{} for _ in range(nrow + 1)]
        for r, (_, devs) in enumerate(self.rows):
            for d in devs:
                for net, up in d.exits():
                    c = self.channel(r, up)
                    if net not in chan[c]:
                        chan[c].append(net)
                    side[c][net] = side[c].get(net, 0) | (1 if up else 2)
        for c, nets in enumerate(chan):
            first = list(self.order.get(c, []))
            rest = [n for n in nets if n not in first]
            chan[c] = ([n for n in rest if side[c][n] == 1] + first + [n for n in rest if side[c][n] == 3]
                       + [n for n in rest if side[c][n] == 2])
        self.chan = chan
        multi = sorted({base(n) for c in chan for n in c if not n.startswith('-') and
                        (sum(base(n) in [base(m) for m in cc] for cc in chan) > 1 or n != base(n))})
        for p in self.ports:
            if not any(p in c for c in chan):
                sys.exit(f'draw: {self.name}: port {p} reaches no device')
        x_rows = 1.0
        # y: channel 0, row 0, channel 1, ...
        y = 0.0
        track_y = {}
        row_y = []
        row_start = {}
        top = 0.0
        for r in range(nrow + 1):
            nets = chan[r]
            y += CH_MARGIN
            for i, net in enumerate(nets):
                track_y[(r, net)] = y + i * PITCH
            y += max(len(nets) - 1, 0) * PITCH + CH_MARGIN
            if r < nrow:
                ext = [self.extent(d) for d in self.rows[r][1]]
                lo = min(e[2] for e in ext)
                hi = max(e[3] for e in ext)
                if self.rows[r][1][0].kw.get('flip'):
                    lo, hi = -hi, -lo
                if r in self.beside:
                    row_y.append(row_start[self.beside[r]] - lo)
                    top = max(top, row_start[self.beside[r]] + hi - lo)
                    continue
                row_start[r] = y
                row_y.append(y - lo)
                y += hi - lo
        self.height = max(y, top)
        self.track_y = track_y
        # devices
        # rows centred on the widest, so that a block's middle lines up from row to row
        widths = [sum(self.extent(d)[1] - self.extent(d)[0] for d in devs) + self.gap * (len(devs) - 1)
                  for _, devs in self.rows]
        middle = x_rows + max(widths) / 2
        width = x_rows
        for r, (pol, devs) in enumerate(self.rows):
            x = snap(x_rows + (max(widths) - widths[r]) / 2)
            if r in self.align:
                side, shift = self.align[r]
                x = {'left': x_rows, 'right': x_rows + max(widths) - widths[r]}.get(side, x) + shift
                x = snap(x)
            for d in devs:
                e = self.extent(d)
                self.draw_device(d, x, row_y[r])
                x += e[1] - e[0] + self.gap
            width = max(width, x - self.gap)
            a0 = min(d.span[0] for d in devs)
            a1 = max(d.span[1] for d in devs)
            for k in range(self.beside.get(r, r), r):
                b0 = min(d.span[0] for d in self.rows[k][1])
                b1 = max(d.span[1] for d in self.rows[k][1])
                if a0 < b1 + self.gap and b0 < a1 + self.gap:
                    sys.exit(f'draw: {self.name}: row {r} overlaps row {k}, which it stands beside')
            if pol == 'p':
                x0 = min(d.span[0] for d in devs)
                x1 = max(d.span[1] for d in devs)
                tops = [max(d.kw['w'] / d.kw['ng'], 1.0) for d in devs if d.kind == 'pmos'] + [1.0]
                sign = -1 if devs[0].kw.get('flip') else 1
                self.rect(NWELL, x0, row_y[r] - 0.31 * sign, x1, row_y[r] + (max(tops) + 0.31) * sign)
        self.width = width + 1.0
        # columns from each terminal to its net's track
        spans = {}
        for r, (_, devs) in enumerate(self.rows):
            for d in devs:
                for t in d.terms:
                    c = self.channel(r, t.up)
                    ty = track_y[(c, t.net)]
                    x, x0 = self.pick(t, ty, d, f'{self.name}: {d.kind} {d.nets}')
                    if x == x0:
                        self.stack(x, t.y, t.layer, M3)
                    else:       # a Metal2 jog inside the device's own extent
                        self.stack(x0, t.y, t.layer, M2)
                        self.rect(M2, min(x, x0) - 0.25, t.y - 0.145, max(x, x0) + 0.25, t.y + 0.145)
                        self.stack(x, t.y, M2, M3)
                    self.rect(M3, x - COL_W / 2, min(t.y, ty) - 0.145, x + COL_W / 2, max(t.y, ty) + 0.145)
                    self.stack(x, ty, M3, M4)
                    s = spans.setdefault((c, t.net), [x, x])
                    s[0], s[1] = min(s[0], x), max(s[1], x)
        # spines, and tracks out to them
        # tracks that no terminal reaches (shields, and nets named in a channel's order): as long as
        # the others in their channel
        for c, nets in enumerate(chan):
            for n in nets:
                if (c, n) not in spans:
                    group = next((g for g in self.equal if n in g), nets)
                    real = [spans[(c, m)] for m in group if (c, m) in spans]
                    spans[(c, n)] = [min(r[0] for r in real), max(r[1] for r in real)]
        # A spine goes where its Metal3 keeps its spacing to every column, as near as can be to the
        # middle of its net's columns; failing that, beyond the rows at the right.
        self.spine_x = {}
        right = self.width
        # pairs of spines drawn as mirror images about the rows' middle (the table's spine_pairs), at
        # the first offset from the wanted one where both clear every column; then all the others
        placed = {}
        for a, bn, off in self.spine_pairs:
            ka = [(c, m) for c in range(nrow + 1) for m in chan[c] if base(m) == a]
            kb = [(c, m) for c in range(nrow + 1) for m in chan[c] if base(m) == bn]
            ya = [track_y[k] for k in ka]
            yb = [track_y[k] for k in kb]
            for i in range(1200):
                xa = snap(middle + off + (i // 2 + 0.0) * 0.05 * (1 if i % 2 else -1))
                xb = snap(2 * middle - xa)
                ra = (xa - COL_W / 2, min(ya) - 0.145, xa + COL_W / 2, max(ya) + 0.145)
                rb = (xb - COL_W / 2, min(yb) - 0.145, xb + COL_W / 2, max(yb) + 0.145)
                if not self.clash(ra, a) and not self.clash(rb, bn) and not close(ra, rb, SPACE3):
                    placed[a], placed[bn] = xa, xb
                    break
            else:
                sys.exit(f'draw: {self.name}: no mirrored place for the spines of {a} and {bn}')
            for n, sx, ks, ys in ((a, xa, ka, ya), (bn, xb, kb, yb)):
                r = (sx - COL_W / 2, min(ys) - 0.145, sx + COL_W / 2, max(ys) + 0.145)
                self.m3.append((n, *r))
                self.spine_x[n] = sx
                self.ends += [(n, sx, y) for y in ys]
                self.rect(M3, *r)
                for k in ks:
                    self.stack(sx, track_y[k], M3, M4)
                    spans[k][0] = min(spans[k][0], sx)
                    spans[k][1] = max(spans[k][1], sx)
        for n in [n for n in multi if n not in placed]:
            keys = [(c, m) for c in range(nrow + 1) for m in chan[c] if base(m) == n]
            ys = [track_y[k] for k in keys]
            xs = [x for k in keys if k in spans for x in spans[k]]
            mid = sum(xs) / len(xs) if xs else right
            at = self.spine_at.get(n)
            if at == 'right':
                mid = self.width
            elif at is not None:
                mid = middle + at
            elif n in self.spine_near:
                xs = spans[(self.spine_near[n], n)]
                mid = sum(xs) / len(xs)
            cands = sorted((snap(1.0 + i * 0.05) for i in range(int((self.width - 2.0) / 0.05))),
                           key=lambda x: abs(x - mid))
            r = None
            for sx in cands:
                r = (sx - COL_W / 2, min(ys) - 0.145, sx + COL_W / 2, max(ys) + 0.145)
                if not self.clash(r, n):
                    break
            else:
                sx = right + 0.5
                right += PITCH
                r = (sx - COL_W / 2, min(ys) - 0.145, sx + COL_W / 2, max(ys) + 0.145)
            self.m3.append((n, *r))
            self.spine_x[n] = sx
            self.ends += [(n, sx, y) for y in ys]
            self.rect(M3, *r)
            for k in keys:
                self.stack(sx, track_y[k], M3, M4)
                spans[k][0] = min(spans[k][0], sx)
                spans[k][1] = max(spans[k][1], sx)
        self.width = max(self.width, right)
        # equal-length groups
        for group in self.equal:
            for c in range(nrow + 1):
                keys = [(c, n) for n in group if (c, n) in spans]
                if keys:
                    lo = min(spans[k][0] for k in keys)
                    hi = max(spans[k][1] for k in keys)
                    for k in keys:
                        spans[k] = [lo, hi]
        for (c, n), (x0, x1) in spans.items():
            if n.startswith('-'):
                continue        # an empty slot: space between tracks
            ty = track_y[(c, n)]
            self.rect(M4, x0 - 0.25, ty - TRACK_W / 2, x1 + 0.25, ty + TRACK_W / 2)
        self.spans = spans
        # labels: each port on its first track, at the track's left end
        self.labels = []
        for p in self.ports:
            c = min(c for c in range(nrow + 1) if (c, p) in spans)
            x0, x1 = spans[(c, p)]
            ty = track_y[(c, p)]
            self.labels.append((p, x0 - 0.25, ty, min(x1, x0 + 1.0) + 0.25))

    def pick(self, t, ty, d, what):
        """The first candidate x whose Metal3 column keeps its spacing to the columns already drawn:
        the terminal's own strips first, then (over a Metal2 jog) places inside the device's extent
        and up to the middle of the gaps beside it; a sym switch's terminal has its one place."""
        cands = [(x, x) for x in t.xs]
        if t.at is not None:
            cands = [(t.at, t.at)]
        elif t.layer in (M1, M2) and d.kind in ('nmos', 'pmos', 'ntap1', 'ptap1'):
            reach = max(0.0, self.gap / 2 - 0.35)       # into the gap, half of it at most
            lo, hi = d.span[0] + 0.25 - reach, d.span[1] - 0.25 + reach
            n = int((hi - lo) / 0.3)
            alt = [snap(lo + i * 0.3) for i in range(n + 1)]
            # the net's own columns that end on the same track within reach: share them
            alt += [ex for net, ex, ey in self.ends
                    if net == t.net and abs(ey - ty) < 1e-6 and lo <= ex <= hi]
            cands += sorted(((x, t.xs[0]) for x in alt), key=lambda c: abs(c[0] - c[1]))
        for x, x0 in cands:
            y0 = min(t.y, ty) - 0.145
            y1 = max(t.y, ty) + 0.145
            r = (x - COL_W / 2, y0, x + COL_W / 2, y1)
            if not self.clash(r, t.net, [(x, t.y), (x, ty)]):
                self.m3.append((t.net, *r))
                self.ends += [(t.net, x, t.y), (t.net, x, ty)]
                return x, x0
        sys.exit(f'draw: {what}: no free Metal3 column for {t.net}')

    def clash(self, r, net, ends=None):
        """True when Metal3 rectangle r of net comes closer than the spacing to a drawn one of another
        net. Its own net's may touch it, but a via at one of its ends (all along it, for a spine: ends
        None) must not overlap one of the net's vias in part."""
        x = (r[0] + r[2]) / 2
        for n, *o in self.m3:
            if n != net and close(r, o, SPACE3):
                return True
            if n == net and ends is None and close(r, o, SPACE3) and abs((o[0] + o[2]) / 2 - x) > 1e-6:
                return True     # a spine beside its own net's column: a notch
        for n, ex, ey in self.ends:
            if n != net or abs(ex - x) < 1e-6 or abs(ex - x) >= 0.45:
                continue
            if ends is None and r[1] - 0.3 < ey < r[3] + 0.3:
                return True
            if ends is not None and any(abs(ey - y) < 0.45 for _, y in ends):
                return True
        return False

    def write(self, path):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = lib.new_cell(self.name)
        # shapes in a fixed order, so that the file does not depend on the order of drawing
        for layer, x0, y0, x1, y1 in sorted(self.rects):
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        def order(lp):
            return lp[0], [(round(x, 4), round(y, 4)) for x, y in lp[1]]
        for layer, pts in sorted(self.polys, key=order):
            cell.add(gdstk.Polygon(pts, layer=layer[0], datatype=layer[1]))
        for p, x0, ty, x1 in self.labels:
            cell.add(gdstk.rectangle((x0, ty - TRACK_W / 2), (x1, ty + TRACK_W / 2), layer=50, datatype=2))
            cell.add(gdstk.Label(p, (x0 + 0.2, ty), layer=50, texttype=2))
            cell.add(gdstk.Label(p, (x0 + 0.2, ty), layer=50, texttype=25))
        lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))    # the same bytes on every run
        return (self.width, self.height)


def base(net):
    """A shield track 'VSS/2' is a piece of net VSS; a name that starts with '-' is an empty slot."""
    return net.split('/')[0]


def close(a, b, space):
    """True when rectangles a and b overlap or lie closer than space (Euclidean at corners)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return dx * dx + dy * dy < space * space - 1e-9


CELLS = ['kamsa_preamp', 'kamsa_latch', 'kamsa_bias']


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument('--out', default='build/layout')
    ap.add_argument('cells', nargs='*', default=CELLS)
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    for name in a.cells:
        if name not in CELLS:
            sys.exit(f'draw: unknown cell {name}')
        mod = importlib.import_module('layout.' + name.replace('kamsa_', ''))
        blk = mod.block()
        blk.build(os.path.join(a.out, 'dev'))
        w, h = blk.write(os.path.join(a.out, name + '.gds'))
        print(f'{name}: {w:.2f} um x {h:.2f} um = {w * h:.0f} um2')


if __name__ == '__main__':
    main()
