"""Two of the kit's layout rules, measured on a drawn block's GDS.

    .venv/bin/python -m kamsa.rules --gds build/layout/kamsa_preamp.gds [--netlist CELLS.spice]

prints
    lub_violations = N            LU.b: parts of N+ Activ outside an NWell more than 20 um from a
                                  substrate tie (P+ Activ outside an NWell, with a contact)
    wide_spacing_violations = N   wide-line spacing: pairs of shapes closer than the rule beside a line
                                  wider than its width, over a parallel run longer than its length
with one line for each violation before them. It exits non-zero on a missing, unreadable or empty GDS.
With --netlist (the sign-off's $SIGNOFF_NETLIST), the netlist must define a subcircuit named as the
GDS's top cell: the figures are then of the block that the netlist holds, not of another GDS.

The wide-line rules (the kit's layout rules, sections Metal1, Metaln and TopMetal2):
    Metal1          0.22 um beside a line wider than 0.30 um over a run above 1 um
    Metal2..Metal5  0.24 um beside a line wider than 0.39 um over a run above 1 um
    Metal1..Metal5  0.60 um where the width and the run pass 10 um
    TopMetal2       5.00 um beside a line wider than 5 um over a run above 50 um
A line's wide part is what is left of the shape after shrinking it by half the width and growing it
back. The run is the length of the other shape inside the band of the rule's space around that part.
"""
import argparse
import sys

import gdstk

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal4': (50, 0), 'Metal5': (67, 0),
         'TopMetal2': (134, 0)}
LU_REACH = 20.0     # um, LU.b

# (name, layers, width above which a line is wide, parallel run above which the space holds, space)
WIDE_RULES = [('M1.e', ['Metal1'], 0.30, 1.0, 0.22)]
WIDE_RULES += [(f'M{n}.e', [f'Metal{n}'], 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f'M{n}.f', [f'Metal{n}'], 10.0, 10.0, 0.60) for n in range(1, 6)]
WIDE_RULES += [('TM2.bR', ['TopMetal2'], 5.0, 50.0, 5.0)]

EPS = 1e-4          # below the 5 nm grid: "wider than" and "closer than" are strict


class RulesError(Exception):
    pass


def load(path):
    """The top cell's polygons, flattened, by (layer, datatype)."""
    try:
        lib = gdstk.read_gds(path)
    except Exception as e:      # gdstk raises OSError or RuntimeError on a missing or garbled file
        raise RulesError(f'{path}: cannot read: {e}') from e
    tops = lib.top_level()
    if len(tops) != 1:
        raise RulesError(f'{path}: {len(tops)} top cells, expected one')
    polys = tops[0].get_polygons()
    if not polys:
        raise RulesError(f'{path}: the top cell holds no shapes')
    out = {}
    for p in polys:
        out.setdefault((p.layer, p.datatype), []).append(p)
    return out


def top_name(path):
    lib = gdstk.read_gds(path)
    return lib.top_level()[0].name


def check_netlist(netlist, cell):
    """The netlist must define .subckt CELL (SPICE is case-insensitive)."""
    try:
        with open(netlist) as f:
            text = f.read()
    except OSError as e:
        raise RulesError(f'{netlist}: cannot read: {e}') from e
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == '.subckt' and t[1].lower() == cell.lower():
            return
    raise RulesError(f'{netlist}: defines no subcircuit {cell}, the GDS\'s top cell')


def _merge(polys):
    return gdstk.boolean(polys, [], 'or') if polys else []


def _touches(a, bs):
    return bool(gdstk.boolean([a], bs, 'and'))


def lub(shapes, reach=LU_REACH):
    """Parts of N+ Activ outside NWell beyond reach of every substrate tie: [(x, y, area)]."""
    act = _merge(shapes.get(ACTIV, []))
    psd = _merge(shapes.get(PSD, []))
    nw = _merge(shapes.get(NWELL, []))
    cont = shapes.get(CONT, [])
    nplus = gdstk.boolean(gdstk.boolean(act, psd, 'not'), nw, 'not')
    pplus = gdstk.boolean(gdstk.boolean(act, psd, 'and'), nw, 'not')
    ties = [p for p in pplus if cont and _touches(p, cont)]
    far = nplus
    if ties:
        zone = gdstk.offset(ties, reach, join='round', tolerance=1e-3)
        far = gdstk.boolean(nplus, zone, 'not')
    out = []
    for p in far:
        if p.area() > 1e-6:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append(((x0 + x1) / 2, (y0 + y1) / 2, p.area()))
    return out


def _box(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def wide_spacing(shapes, rules=WIDE_RULES):
    """Pairs closer than a wide-line rule allows: [(rule, x, y, run)]."""
    out = []
    for name, layers, width, run, space in rules:
        metal = _merge([p for lay in layers for p in shapes.get(METAL[lay], [])])
        if not metal:
            continue
        core = gdstk.offset(metal, -(width / 2 + EPS), join='miter')
        wide = gdstk.offset(core, width / 2 + EPS, join='miter') if core else []
        wide = gdstk.boolean(wide, metal, 'and') if wide else []
        for a in wide:
            band = gdstk.offset([a], space - EPS, join='miter')
            bx = [_box(b) for b in band]
            for b in metal:
                x0, y0, x1, y1 = _box(b)
                if not any(x0 < c[2] and c[0] < x1 and y0 < c[3] and c[1] < y1 for c in bx):
                    continue
                if _touches(a, [b]):
                    continue            # the wide line's own shape: a notch, not a neighbour
                for h in gdstk.boolean(band, [b], 'and'):
                    hx0, hy0, hx1, hy1 = _box(h)
                    length = max(hx1 - hx0, hy1 - hy0)
                    if length > run + EPS:
                        out.append((name, (hx0 + hx1) / 2, (hy0 + hy1) / 2, length))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description='LU.b and the wide-line spacing rules on drawn GDS')
    ap.add_argument('--gds', action='append', required=True, help='a drawn block (repeatable)')
    ap.add_argument('--netlist', help='a netlist that must define each GDS top cell as a subcircuit')
    a = ap.parse_args(argv)
    n_lub = n_wide = 0
    try:
        for path in a.gds:
            shapes = load(path)
            if a.netlist:
                check_netlist(a.netlist, top_name(path))
            for x, y, area in lub(shapes):
                print(f'{path}: LU.b: N+ Activ beyond {LU_REACH:g} um of a substrate tie near '
                      f'({x:.2f}, {y:.2f}) um, {area:.3f} um2')
                n_lub += 1
            for name, x, y, length in wide_spacing(shapes):
                print(f'{path}: {name}: under the wide-line space near ({x:.2f}, {y:.2f}) um, run {length:.2f} um')
                n_wide += 1
    except RulesError as e:
        print(f'rules: {e}', file=sys.stderr)
        return 2
    print(f'lub_violations = {n_lub}')
    print(f'wide_spacing_violations = {n_wide}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
