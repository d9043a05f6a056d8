# kamsa_latch's floorplan (circuits/kamsa_latch.spice), drawn by layout/draw.py. Three rows, bottom first:
#   row 0  the core, one block device to draw.py, drawn here device by device (the kit's PCells) with its
#          own Metal1 to Metal4 wiring and no channel: the strobe buffer, the enable's and the switch
#          control's NORs, the StrongARM with its input switches and hold capacitors, the OM/OP inverters,
#          the NOR SR latch and the output buffers. Its terminals leave at its edges into the channels:
#          STROBE, INP, INN down into channel 0; Q, QB, OMB, OPB, CK, F, FD and the supplies up into
#          channel 1 (CK, F and FD on Metal3 lines up the core's outer edges: no line crosses the core)
#   row 1  the flag's NMOS, upside down, so that its gates meet the core's terminals in channel 1, each
#          device over its terminal (XFN2 over Q, XFN1 over OMB, XFN5 on the axis, XFN3, XFN4 mirrored)
#   row 2  the flag's PMOS, the keeper and the delay of F, upside down; rows 1 and 2 are routed by
#          draw.py's channels as before (their nets do not decide the latch's speed)
# The core is two mirror images about x = 0: the A side (X, OM, GP, OMB, NB, Q) left, the B side (Y, OP,
# GN, OPB, NA, QB) right; a wire of one side is drawn with its mirror image, so that matched nets have
# equal wiring and a net that reaches both sides (EN, ISB, the supplies) couples equally to them. Levels
# in the core, bottom first:
#   gates       strobe buffer XS1, CK's inverter XS2, EN's NOR (XE2 next to the axis, under XMT) and
#               ISB's NOR: each NMOS over its PMOS on one poly gate; SB on Metal4 over the gate bars
#   tail        XMT on the axis (EN on Metal3 straight up from its NOR), XP5 (CS precharge) beside it;
#               the input switches XIP/XIN far out, each in its own n-well with a tie; ISB to both
#               switches on one Metal4 line
#   pair        XM1 (XM1A and XM1B as one two-finger PCell: X on the shared middle strip) | XM2, the
#               hold capacitors XCHP/XCHN outside them, GP/GN on Metal2 from the capacitor to the gate
#   cross       XM3 | XM4 over the pair's drains (X on one Metal2 line from pair drain to XM3's source),
#               XM5 | XM6 over them on the same poly gate (an inverter each); the precharges XP1 | XP2
#               (OM, OP) and XP3 | XP4 (X, Y) beside XM5 | XM6. OM and OP cross the middle on Metal3
#               once each, equally long; EN's Metal4 runs up the axis across both and to the
#               precharges' gates halfway between them
#   SR latch    each NMOS under its PMOS on one poly gate: (XBN2, XBP2) next to the axis, (XBN1, XBP1),
#               (XOMN, XOMP), (XQN, XQP) and XKB outwards on the A side; the B side mirrored with the NA
#               side's devices and XKA. Each side holds the NOR that its own inverter drives, so that
#               OM -> OMB -> NB -> Q stays on one side; NA and NB cross the middle once each on Metal3
from layout.draw import (Block, Device, Term, nmos, pmos, ptap, ntap, cmim, snap,
                         M1, M2, M3, M4, M5, NWELL)

PSD = (14, 0)
V1L, V2L, V3L = (19, 0), (29, 0), (49, 0)     # vias drawn by hand where a stack's pads don't fit

PORTS = ['VDD', 'VSS', 'INP', 'INN', 'STROBE', 'Q', 'QB']


class Core(Device):
    """The core as one device of row 0: its shapes are drawn once at local coordinates (x = 0 its axis of
    symmetry) and moved into place by draw_device."""

    def __init__(self):
        super().__init__('core', {})
        self.parts = []         # (Device, origin x, origin y, flip, mirror)
        self.wires = []         # (layer, x0, y0, x1, y1)
        self.vias = []          # (x, y, lo, hi)
        self.ports = []         # (net, x, y at the edge, layer, y inside, up): terminals

    def exits(self):
        return [(n, up) for n, _, _, _, _, up in self.ports]


def core():
    c = Core()
    P, W, V, T = c.parts.append, c.wires.append, c.vias.append, c.ports.append

    def pair(da, db, ax, oy, flip=False):
        """da at origin ax (not mirrored), db its mirror image about x = 0."""
        P((da, ax, oy, flip, False))
        P((db, -ax, oy, flip, True))

    def w(layer, x0, y0, x1, y1):
        """A wire and its mirror image."""
        W((layer, x0, y0, x1, y1))
        W((layer, -x1, y0, -x0, y1))

    def v(x, y, lo, hi):
        V((x, y, lo, hi))
        V((-x, y, lo, hi))

    def h(layer, x0, x1, y, wd=0.29):
        """A horizontal wire from x0 to x1 (ends square, half its width beyond), as tall as a via pad."""
        e = 0.1 if layer in (M2, M3) else wd / 2
        return (layer, min(x0, x1) - e, y - wd / 2, max(x0, x1) + e, y + wd / 2)

    def u(layer, x, y0, y1, wd=0.2):
        """A vertical wire from y0 to y1, ends 0.145 beyond (a via pad's half height)."""
        return (layer, x - wd / 2, min(y0, y1) - 0.145, x + wd / 2, max(y0, y1) + 0.145)

    def pad3(x, y):
        """Metal3 of a via stack that passes through Metal3 alone: upright, 0.15 um2."""
        return (M3, x - 0.1, y - 0.375, x + 0.1, y + 0.375)

    ybot, ytop = -7.1, 11.6     # the terminals' ends: the channels' columns start there

    def port(na, nb, x, y, lo, up):
        """Terminal pair (A side at x < 0, B side mirrored): a stack from lo to Metal3 at (x, y) and a
        Metal3 line to the core's edge (top when up), where the channel's column starts."""
        for n, xx in ((na, x), (nb, -x)):
            if n is None:
                continue
            if lo != M3:
                V((xx, y, lo, M3))
            e = ytop if up else ybot
            W(u(M3, xx, e, y))
            T((n, xx, e, M3, y, up))

    # ---- tail: Activ -1.8 to -1.3 -----------------------------------------------------------------
    yt = -1.8
    P((nmos(0.5, 0.5, 1, 'CS', 'EN', 'VSS'), -0.59, yt, False, False))      # XMT: long, 25 uA
    P((pmos(0.4, 0.13, 1, 'CS', 'EN', 'VDD'), 1.4, yt, False, False))       # XP5: CS precharge
    P((ntap(), 3.6, -2.3, False, False))                                    # XP5's well tie
    P((ptap(), -2.2, -2.35, False, False))                                  # the tail's substrate tie
    W(h(M2, 0.19, 2.31, yt + 0.15, 0.29))     # CS: XMT's and XP5's drains
    W((M1, 0.59, yt + 0.68, 1.4, yt + 0.92))  # EN: XMT's and XP5's gates
    W((M1, -1.9, yt - 0.50, -0.36, yt - 0.20))  # XMT's source to its tie
    W((M1, 1.47, yt - 0.50, 4.1, yt - 0.20))  # XP5's source to its tie
    W((NWELL, 1.09, -2.54, 5.1, -1.09))         # joins XIN's well
    W(u(M2, 0.44, yt + 0.15, -0.35))          # CS: up to the pair's sources
    V((0.44, -0.35, M1, M2))
    W((M1, -1.89, -2.6, -1.73, -2.2))         # the tail's tie to the gates' VSS
    V((4.1, -1.8, M1, M3))                    # XP5's tie to VDD under the gates
    W(u(M3, 4.1, -6.6, -1.8))
    V((4.1, -6.6, M2, M3))
    # EN: from its NOR under the middle up to XMT's gate, and on Metal4 up the axis
    V((-0.25, -0.95, M1, M4))
    W(pad3(-0.25, -0.95))
    W((M4, -0.4, -1.1, 0.15, -0.8))
    W(u(M4, 0.0, -0.95, 6.0, 0.3))
    # input switches XIP / XIN: drain GP / GN, gate ISB, source INP / INN; each in a well with a tie
    pair(pmos(0.3, 0.13, 1, 'GP', 'ISB', 'INP'), pmos(0.3, 0.13, 1, 'GN', 'ISB', 'INN'), -6.2, yt)
    pair(ntap(), ntap(), -8.4, -2.3)
    w(NWELL, -8.64, -2.54, -5.08, -1.19)
    w(M1, -6.9, yt - 0.50, -6.13, yt - 0.20)  # source bar out to INP's column
    port('INP', 'INN', -6.8, yt - 0.35, M1, False)
    w(M1, -6.5, yt + 0.48, -6.2, yt + 0.82)   # gate bar out to ISB's Metal3
    v(-6.3, yt + 0.65, M1, M3)
    w(*u(M3, -6.3, yt + 0.65, -2.7))
    v(-6.3, -2.7, M3, M4)
    w(*u(M2, -5.54, yt + 0.15, 2.85))         # GP up to the capacitor's plate
    w(*pad3(-5.68, 2.85))
    # ---- the strobe buffer, the enable's NOR and the switch control's NOR, under the tail: each NMOS
    # (upside down, Activ up from yb0) over its PMOS (Activ up to yb0 - 0.7) on one poly gate; VSS on
    # Metal1 over the NMOS, VDD on Metal2 under the PMOS
    yb0 = -3.4
    gates = [  # (Activ's left edge, mirrored, NMOS, PMOS)
        (-6.0, False, nmos(0.3, 0.13, 1, 'ISB', 'FD', 'VSS'), pmos(1, 0.13, 1, 'ISB1', 'FD', 'VDD')),    # XI1N/P
        (-4.6, False, nmos(0.3, 0.13, 1, 'ISB', 'SB', 'VSS'), pmos(1, 0.13, 1, 'ISB', 'SB', 'ISB1')),    # XI2N/P
        (-3.2, False, nmos(0.3, 0.13, 1, 'CK', 'SB', 'VSS'), pmos(0.6, 0.13, 1, 'CK', 'SB', 'VDD')),     # XS2N/P
        (-1.8, False, nmos(0.3, 0.13, 1, 'SB', 'STROBE', 'VSS'), pmos(0.6, 0.13, 1, 'SB', 'STROBE', 'VDD')),  # XS1N/P
        (-0.4, True, nmos(0.4, 0.13, 1, 'EN', 'SB', 'VSS'), pmos(1.5, 0.13, 1, 'EN', 'SB', 'EN1')),     # XE2N/P
        (1.0, True, nmos(0.4, 0.13, 1, 'EN', 'F', 'VSS'), pmos(1.5, 0.13, 1, 'EN1', 'F', 'VDD')),       # XE1N/P
    ]
    for ax, mir, dn, dp in gates:
        o = ax + 0.81 if mir else ax
        P((dn, o, yb0 + dn.kw['w'], True, mir))
        P((dp, o, yb0 - 0.7 - dp.kw['w'], False, mir))
    yg0 = yb0 - 0.35                               # the gate bars' middle
    P((ntap(), 2.3, -5.6, False, False))
    W((NWELL, -6.31, -5.91, 3.54, yb0 - 0.39))
    W((PSD, -6.18, -5.9, 1.99, yb0 - 0.4))
    W((M1, -8.7, yb0 + 0.6, 1.9, yb0 + 0.9))       # VSS
    W(h(M2, -7.9, 7.9, -6.6))                      # VDD, and Metal2 down to it from each PMOS source
    for x, y in ((-5.85, -5.45), (-3.05, -5.05), (-1.65, -5.05), (1.66, -5.95), (2.8, -6.6)):
        # Via1 with its Metal1 pad; the Metal2 line itself encloses it (no wide pad beside CK's line)
        W((M1, x - 0.145, y - 0.155, x + 0.145, y + 0.155))
        W((V1L, x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        W(u(M2, x, y, -6.6))
    W((M1, 2.38, -6.75, 3.22, -5.0))               # the well's tie
    # SB: XS1's drains to the gates of XI2, XS2 and XE2 on Metal4 over the gate bars
    W(u(M2, -1.14, -4.55, yb0 + 0.15))
    W((V2L, -1.235, yg0 - 0.095, -1.045, yg0 + 0.095))   # on SB's line: no Metal2 pad by STROBE's
    W((V3L, -1.235, yg0 - 0.095, -1.045, yg0 + 0.095))
    W(pad3(-1.14, yg0))
    W(h(M4, -4.5, 0.33, yg0, 0.3))
    for x in (-4.5, -3.15, 0.33):
        V((x, yg0, M1, M4))
        W(pad3(x, yg0))
    # EN: the NOR's drains, then up to XMT's gate on Metal3
    W(u(M3, -0.25, -4.3, -0.95))                   # from the top of XE2P's drain
    V((-0.25, -4.3, M1, M3))
    V((-0.25, yb0 + 0.25, M2, M3))
    W(h(M2, -0.25, 1.15, yb0 + 0.25))
    W((M1, 0.18, -6.1, 1.23, -5.8))                # EN1: XE2P's source to XE1P's drain
    W((M1, 1.07, -6.1, 1.23, -5.6))
    # ISB: the NOR's drains, then on Metal4 to both switches
    W(u(M2, -3.94, -4.95, yb0 + 0.15))
    W(h(M2, -5.34, -3.94, yb0 + 0.15))
    W((M1, -5.42, -5.6, -4.37, -5.3))              # ISB1: XI2P's source to XI1P's drain
    W((M1, -5.42, -5.6, -5.26, -5.1))
    V((-5.0, yb0 + 0.15, M2, M4))
    W(pad3(-5.0, yb0 + 0.15))
    W(u(M4, -5.0, yb0 + 0.15, -2.7, 0.3))
    W(h(M4, -6.3, 6.3, -2.7, 0.3))
    # STROBE leaves downwards; CK, F and FD run on Metal4 under the gates to Metal3 lines up the core's
    # outer edges and leave at its top, towards the flag: no line of theirs crosses the core
    port('STROBE', None, -1.75, yg0, M1, False)
    W(u(M2, -2.54, -5.5, yb0 + 0.15))
    W((V2L, -2.635, -5.595, -2.445, -5.405))      # vias on the line itself: no Metal2 pad beside it
    W((V3L, -2.635, -5.595, -2.445, -5.405))
    W(pad3(-2.54, -5.5))
    W(h(M4, -11.4, -2.54, -5.5, 0.3))
    V((-11.4, -5.5, M3, M4))
    port('CK', None, -11.4, -5.5, M3, True)
    V((1.405, yg0, M1, M3))
    W(u(M3, 1.405, yg0, -4.9))
    V((1.405, -4.9, M3, M4))
    W(h(M4, 1.405, 10.8, -4.9, 0.3))
    V((10.8, -4.9, M3, M4))
    port(None, 'F', -10.8, -4.9, M3, True)
    V((-5.6, yg0, M1, M3))
    W(u(M3, -5.6, yg0, -4.9))
    V((-5.6, -4.9, M3, M4))
    W(h(M4, -10.8, -5.6, -4.9, 0.3))
    V((-10.8, -4.9, M3, M4))
    port('FD', None, -10.8, -4.9, M3, True)
    # ---- the pair: Activ 0 to 2.5 ---------------------------------------------------------------
    pair(nmos(5, 0.5, 2, 'X', 'GP', 'CS'), nmos(5, 0.5, 2, 'Y', 'GN', 'CS'), -3.6, 0.0)
    W((M1, -3.53, -0.50, 3.53, -0.20))        # CS: the pair's sources, across the middle
    # hold capacitors: top plate (M5 island at x = -5.68) at the height of the pair's gate bar
    pair(cmim('GP', 'VSS', 2.5, 2.5), cmim('GN', 'VSS', 2.5, 2.5, mirror=True), -9.68, 1.6)
    v(-5.68, 2.85, M2, M5)
    w(*h(M2, -5.68, -3.4, 2.85, 0.29))        # GP to the pair's gate bar
    v(-3.4, 2.85, M1, M2)
    # ---- cross-coupled NMOS (Activ 3.8 to 4.6) and PMOS (Activ 5.3 to 5.9), one poly gate each ----
    pair(nmos(0.8, 0.3, 1, 'OM', 'OP', 'X'), nmos(0.8, 0.3, 1, 'OP', 'OM', 'Y'), -2.72, 3.8)
    pair(pmos(0.6, 0.3, 1, 'OM', 'OP', 'VDD'), pmos(0.6, 0.3, 1, 'OP', 'OM', 'VDD'), -2.72, 5.9, True)
    pair(pmos(0.4, 0.13, 1, 'OM', 'EN', 'VDD'), pmos(0.4, 0.13, 1, 'OP', 'EN', 'VDD'), -4.13, 5.9, True)
    pair(pmos(0.4, 0.13, 1, 'X', 'EN', 'VDD'), pmos(0.4, 0.13, 1, 'Y', 'EN', 'VDD'), -5.54, 5.9, True)
    pair(ntap(), ntap(), -7.2, 5.0)
    w(NWELL, -7.5, 4.99, 0.0, 6.21)
    W((PSD, -5.72, 5.0, 5.72, 6.2))            # one pSD over the row's PMOS
    w(*u(M2, -2.57, 0.15, 3.45))              # X: pair's drain to XM3's source
    v(-2.57, 3.45, M1, M2)
    w(*h(M2, -4.88, -2.57, 3.45))             # X on to XP3's drain
    w(*u(M2, -4.88, 3.45, 5.75))
    w(*u(M2, -1.89, 3.95, 5.75))              # OM: XM3's drain to XM5's
    w(*h(M2, -3.47, -1.89, 5.75, 0.29))       # OM: XP1's drain
    w(M1, -5.54, 4.98, -3.32, 5.32)           # EN: XP3's and XP1's gates
    w(M1, -1.74, 4.78, -1.0, 5.12)            # the inverters' gate bars towards the middle
    w(M1, -7.2, 6.1, 7.2, 6.4)                # VDD over the PMOS
    w(M1, -7.12, 5.9, -6.28, 6.4)
    # OM and OP cross the middle once each on Metal3, equally long: OM over the gate bars to XM4/XM6,
    # OP under them to XM3/XM5; EN's Metal4 runs between them and up the axis across both
    V((-1.89, 5.6, M2, M3))
    W(h(M3, -1.89, 1.15, 5.6))
    V((1.15, 5.6, M1, M3))
    W((M1, 1.005, 4.78, 1.295, 5.755))
    V((1.89, 4.45, M2, M3))
    W(h(M3, 1.89, -1.15, 4.45))
    V((-1.15, 4.45, M1, M3))
    W((M1, -1.295, 4.295, -1.005, 5.12))
    W((M4, -3.85, 4.875, 3.85, 5.175))        # EN to the precharges' gates, halfway between OM and OP
    v(-3.7, 5.15, M1, M4)
    w(*pad3(-3.7, 5.15))
    # ---- OM/OP inverters and the NOR SR latch: each NMOS under its PMOS on one poly gate (NMOS Activ up
    # to yg, PMOS from yg + 0.7), so that a gate is one contact on a shared poly bar. Each side holds
    # the NOR that its own inverter drives (A: NB = NOR(OMB, NA) and Q; B: NA = NOR(OPB, NB) and QB), so
    # that OM -> OMB -> NB -> Q stays on one side; only NA and NB cross the middle, once each. VSS
    # under the NMOS, VDD over the PMOS --------------------------------------------------------------
    yg = 7.72
    yv = yg + 3.13                             # VDD rail's middle, 0.18 over XBP2's (1.6 um) source

    def sr(ax, dn, dp, mirror=False):
        """dn (NMOS, Activ up to yg) and dp (PMOS, Activ from yg + 0.7) at Activ's left edge ax."""
        o = ax + 0.81 if mirror else ax
        P((dn, o, yg - dn.kw['w'], False, mirror))
        P((dp, o, yg + 0.7 + dp.kw['w'], True, mirror))

    cols = [  # A side NMOS, PMOS; B side NMOS, PMOS (mirrored) -- at Activ's left edge ax (A side)
        (-1.31, nmos(0.5, 0.13, 1, 'NB', 'NA', 'VSS'), pmos(1.6, 0.13, 1, 'NB', 'NA', 'NB1'),      # XBN2 XBP2
         nmos(0.5, 0.13, 1, 'NA', 'NB', 'VSS'), pmos(0.8, 0.13, 1, 'NA', 'NB', 'NA1')),            # XAN2 XAP2
        (-2.57, nmos(0.5, 0.13, 1, 'NB', 'OMB', 'VSS'), pmos(0.8, 0.13, 1, 'NB1', 'OMB', 'VDD'),   # XBN1 XBP1
         nmos(0.5, 0.13, 1, 'NA', 'OPB', 'VSS'), pmos(0.8, 0.13, 1, 'NA1', 'OPB', 'VDD')),         # XAN1 XAP1
        (-3.98, nmos(0.4, 0.13, 1, 'OMB', 'OM', 'VSS'), pmos(0.8, 0.13, 1, 'OMB', 'OM', 'VDD'),    # XOMN XOMP
         nmos(0.4, 0.13, 1, 'OPB', 'OP', 'VSS'), pmos(0.8, 0.13, 1, 'OPB', 'OP', 'VDD')),          # XOPN XOPP
        (-5.39, nmos(0.6, 0.13, 1, 'Q', 'NB', 'VSS'), pmos(1.2, 0.13, 1, 'Q', 'NB', 'VDD'),        # XQN XQP
         nmos(0.6, 0.13, 1, 'QB', 'NA', 'VSS'), pmos(1.2, 0.13, 1, 'QB', 'NA', 'VDD')),            # XQBN XQBP
    ]
    for ax, an, ap, bn, bp in cols:
        sr(ax, an, ap)
        sr(-ax - 0.81, bn, bp, mirror=True)
    # PMOS sources to the VDD rail (XBP2's and XAP2's are NB1 and NA1: left off); the NMOS sources all
    # sit on the VSS rail
    for x, wp in ((-2.42, 0.8), (-3.83, 0.8), (-5.24, 1.2)):
        w(M1, x - 0.08, yg + 0.7 + wp + 0.2, x + 0.08, yv)
    P((pmos(0.5, 0.3, 1, 'VDD', 'NB', 'VDD'), -6.97, yg + 1.2, True, False))      # XKB
    P((nmos(0.5, 0.3, 1, 'VSS', 'NA', 'VSS'), 6.97, yg - 0.5, False, True))       # XKA
    W((M1, -6.9, yg + 1.4, -6.74, yv))        # XKB's source and drain to VDD
    W((M1, -6.22, yg + 0.7, -6.06, yv))
    W((M1, 6.06, yg - 1.0, 6.9, yg - 0.7))    # XKA's source and drain to VSS
    W((M1, 6.06, yg - 1.0, 6.22, yg - 0.5))
    P((ntap(), -8.5, yv - 1.25, False, False))
    P((ntap(), 6.0, yv - 1.25, False, False))
    W((NWELL, -8.8, yg + 0.39, 7.3, yv + 0.3))
    W((PSD, -7.15, yg + 0.4, 5.57, yg + 0.7 + 1.6 + 0.3))   # one pSD over the PMOS
    W((M1, -8.4, yv - 0.15, 7.0, yv + 0.15))  # VDD over the PMOS
    W((M1, -8.42, yv - 0.4, -7.58, yv))
    W((M1, 6.08, yv - 0.4, 6.92, yv))
    W((M1, -6.1, yg - 1.1, 6.1, yg - 0.8))    # VSS under the NMOS
    w(*h(M2, -8.6, -6.0, yg - 0.85))          # ... and on Metal2 over the wells' ties to Metal3 (M1.e)
    v(-6.0, yg - 0.85, M1, M2)
    V((6.82, yg - 0.85, M1, M2))              # XKA's source
    # the gates: XQN's (NB) joined to XKB's, XQBN's (NA) to XKA's
    w(M1, -5.99, yg + 0.18, -5.39, yg + 0.52)
    # NB (A) and NA (B): the NMOS drains and the PMOS's
    w(*h(M2, -1.91, -0.65, yg - 0.35))
    W(u(M2, -0.65, yg - 0.35, yg + 2.15))
    W(u(M2, 0.65, yg - 0.35, yg + 1.35))
    # NB1 (A): XBP1's drain to XBP2's source; NA1 (B): XAP1's drain to XAP2's source
    W(u(M2, -1.91, yg + 1.35, yg + 2.6))
    W(h(M2, -1.91, -1.16, yg + 2.6, 0.2))
    W((M1, -1.305, yg + 2.445, -1.015, yg + 2.755))
    W((V1L, -1.255, yg + 2.505, -1.065, yg + 2.695))    # the line's end encloses it: no pad by NB's
    W((M2, -1.26, yg + 2.5, -1.01, yg + 2.7))
    W(u(M2, 1.91, yg + 1.35, yg + 1.85))
    W(h(M2, 1.16, 1.91, yg + 1.85, 0.2))
    V((1.16, yg + 1.85, M1, M2))
    # NB to XAN2/XAP2's gate (B) and NA to XBN2/XBP2's (A) on Metal3, each across at its own height and
    # down to the gate bar 0.44 um from the OM/OP line beside it, so that OM and OP see them alike
    V((-0.65, yg + 0.85, M2, M3))
    W(h(M3, -0.65, 1.25, yg + 0.85))
    W(u(M3, 1.25, yg + 0.35, yg + 0.85))
    V((1.25, yg + 0.35, M1, M3))
    V((0.65, yg + 1.35, M2, M3))
    W(h(M3, 0.65, -1.25, yg + 1.35))
    W(u(M3, -1.25, yg + 0.35, yg + 1.35))
    V((-1.25, yg + 0.35, M1, M3))
    # NB / NA out to the buffers' and the MOS capacitors' gates on Metal4, under the gate bars
    v(-0.65, yg - 0.27, M2, M4)
    w(*h(M3, -0.9, -0.4, yg - 0.27))
    w(*h(M4, -5.69, -0.65, yg - 0.27, 0.3))
    w(*u(M4, -5.69, yg - 0.27, yg + 0.35, 0.3))
    v(-5.69, yg + 0.35, M1, M4)
    w(*pad3(-5.69, yg + 0.35))
    # OM / OP up on Metal3 to their inverters' gates
    v(-1.89, 5.6, M2, M3)
    w(*u(M3, -1.89, 5.6, yg + 0.9))
    w(*h(M3, -3.88, -1.89, yg + 0.9))
    w(*u(M3, -3.88, yg + 0.35, yg + 0.9))
    v(-3.88, yg + 0.35, M1, M3)
    # OMB / OPB: the inverters' drains, to the NOR's gate beside them and up to the flag
    w(*u(M2, -3.32, yg - 0.25, ytop - 0.3))
    w(*h(M2, -3.32, -2.6, yg + 0.35))
    v(-2.6, yg + 0.35, M1, M2)
    port('OMB', 'OPB', -3.32, ytop - 0.3, M2, True)
    # Q / QB: the buffers' drains, up to the channel
    w(*u(M2, -4.73, yg - 0.45, ytop - 0.3))
    port('Q', 'QB', -4.73, ytop - 0.3, M2, True)
    # supplies: VDD on Metal3 at x = -7.9 joining the rails, VSS at -8.6 and through the capacitors' plates
    for y in (-1.8, 6.25, yv):
        V((-7.9, y, M1, M3))
    V((7.9, -1.8, M1, M3))                    # XIN's tie
    w(*u(M3, -7.9, -6.6, -1.8))
    v(-7.9, -6.6, M2, M3)
    W(u(M3, -7.9, -1.8, yv))
    port('VDD', None, -7.9, yv, M3, True)
    W((M1, -8.0, 6.1, -7.2, 6.4))
    V((-8.6, yg - 0.85, M2, M3))
    V((-8.6, -2.65, M1, M3))
    W(u(M3, -8.6, -2.65, yg - 0.85))
    port('VSS', None, -8.6, yg - 0.85, M3, True)
    w(*h(M3, -9.98, -8.6, 2.85))
    V((8.6, yg - 0.85, M2, M3))
    W(u(M3, 8.6, 2.85, yg - 0.85))
    v(-9.98, 2.85, M3, M5)
    port(None, 'VSS', -9.98, 2.85, M3, True)  # XCHN's bottom plate (XCHP's joins at -8.6)
    return c


class LatchBlock(Block):
    """Block with one extra kind of device: the hand-drawn core."""

    def subdevices(self):
        return [d for _, devs in self.rows for d in devs if d.kind != 'core'] + \
               [p[0] for _, devs in self.rows for d in devs if d.kind == 'core' for p in d.parts]

    def load_pcells(self, devdir):
        rows = self.rows
        self.rows = [('x', self.subdevices())]
        try:
            super().load_pcells(devdir)
        finally:
            self.rows = rows
        for _, devs in self.rows:
            for d in devs:
                if d.kind == 'core':
                    self.draw_core(d)

    def draw_core(self, d):
        """Draws the core at local coordinates into its own lists; its extent is their bounding box."""
        sub = Block('core', [])
        sub.pcell = self.pcell
        for dev, ax, oy, flip, mirror in d.parts:
            dev.kw['flip'], dev.kw['mirror'] = flip, mirror
            ex0, ex1, _, _ = sub.extent(dev)
            sub.draw_device(dev, ax - ex1 if mirror else ax + ex0, oy)
        for layer, x0, y0, x1, y1 in d.wires:
            sub.rect(layer, x0, y0, x1, y1)
        for x, y, lo, hi in d.vias:
            sub.stack(x, y, lo, hi)
        xs = [x for _, x0, _, x1, _ in sub.rects for x in (x0, x1)] + \
             [p[0] for _, pts in sub.polys for p in pts]
        ys = [y for _, _, y0, _, y1 in sub.rects for y in (y0, y1)] + \
             [p[1] for _, pts in sub.polys for p in pts]
        d.local = sub
        # symmetric about the core's axis, so that the rows over it (centred on the widest row) centre
        # on the axis too
        half = max(-min(xs), max(xs)) + 0.5
        d.box = (-half, half, min(ys) - 0.5, max(ys) + 0.5)

    def extent(self, d):
        if d.kind == 'core':
            return d.box
        return super().extent(d)

    def draw_device(self, d, x0, y0):
        if d.kind != 'core':
            return super().draw_device(d, x0, y0)
        dx = x0 - d.box[0]
        sub = d.local
        for layer, a, b, c_, e in sub.rects:
            self.rect(layer, a + dx, b + y0, c_ + dx, e + y0)
            if layer == M3:
                # a Metal3 line that ends at a terminal is that terminal's net (the channel's column
                # continues it); the others only keep the columns away
                net = next((n for n, x, y, _, top, _ in d.ports if a - 1e-6 <= x <= c_ + 1e-6 and
                            b - 0.2 <= max(y, top) and min(y, top) <= e + 0.2), 'core')
                self.m3.append((net, a + dx, b + y0, c_ + dx, e + y0))
        for layer, pts in sub.polys:
            self.polys.append((layer, [(x + dx, y + y0) for x, y in pts]))
        d.span = (x0, x0 + d.box[1] - d.box[0])
        d.terms = [Term(n, [snap(x + dx)], y + y0, layer, up) for n, x, y, layer, _, up in d.ports]


def logic_rows(b):
    """The flag (FB, F: the decision seen at the output) and the delay of F (FD), over the core. The NMOS
    row is upside down, so that its gates meet the core's terminals in the channel between them: Q, QB,
    OMB and OPB reach the flag's pull-down gates on short tracks, each device over its terminal."""
    b.row('n', [
        ptap(),
        nmos(0.3, 0.5, 1, 'FD', 'FDB', 'VSS', dup=False),         # XD2N
        nmos(0.3, 0.5, 1, 'FDB', 'F', 'VSS', dup=False),          # XD1N
        nmos(0.4, 0.13, 1, 'FB1', 'Q', 'FN1', dup=False),         # XFN2: over Q
        nmos(0.4, 0.13, 1, 'FB', 'OMB', 'FN1', dup=False),        # XFN1: over OMB
        nmos(0.4, 0.13, 1, 'FB1', 'CK', 'VSS', dup=False),        # XFN5: on the axis
        nmos(0.4, 0.13, 1, 'FB', 'OPB', 'FN3', dup=False, mirror=True),   # XFN3: over OPB
        nmos(0.4, 0.13, 1, 'FB1', 'QB', 'FN3', dup=False, mirror=True),   # XFN4: over QB
        nmos(0.15, 1, 1, 'FB', 'F', 'VSS', dup=False),            # XFKN
        nmos(0.3, 0.13, 1, 'F', 'FB', 'VSS', dup=False),          # XFIN
        ptap(),
    ], flip=True)
    b.row('p', [
        ntap(),
        pmos(0.3, 0.5, 1, 'FD', 'FDB', 'VDD', dup=False),         # XD2P
        pmos(0.3, 0.5, 1, 'FDB', 'F', 'VDD', dup=False),          # XD1P
        pmos(0.15, 1, 1, 'FB', 'F', 'VDD', dup=False),            # XFKP
        pmos(0.3, 0.13, 1, 'FB', 'CK', 'VDD', dup=False),         # XFP
        pmos(0.6, 0.13, 1, 'F', 'FB', 'VDD', dup=False),          # XFIP
        ntap(),
    ], flip=True)


def block():
    b = LatchBlock('kamsa_latch', PORTS)
    b.gap = 1.2         # small devices: room for jogs to free columns
    b.row('x', [core()])
    logic_rows(b)
    # OMB/OPB and Q/QB reach devices placed mirror-wise over their terminals: their own tracks are
    # mirror images already (an equal group would stretch both to the union of their spans)
    b.equal = [['INP', 'INN']]
    return b
