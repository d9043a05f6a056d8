# kamsa_preamp's floorplan (circuits/kamsa_preamp.spice), drawn by layout/draw.py. Rows, bottom first:
#   0  n  CM amplifier's sinks, pairs and mirror, CM reference sink: substrate ties at both ends
#   1  n  sinks M3/M4 as six single fingers, interleaved ABA|BAB between dummies, with the cascodes
#         M5/M6 in the middle (short folding nodes); the equalizer's FP-FN switch XEF at the right end,
#         beside the last finger, and a dummy of its size at the left end, so the row stays symmetric
#   2  p  input pair ABBA (M1A M2A | n-well tie | M2B M1B) between dummies; tail MT; ties at both ends
#   3  p  loads M7/M8 between dummies, the OUTP-OUTN switch XEO between them; CM reference; CM
#         amplifier's diodes and mirrors
#   4  n  the equalizer's inverters XE0N..XE3N, at the left end
#   5  p  (upside down) XE0P..XE3P over them: EA, EB, EQB and EQ meet in channel 5
#   6     the CM loop's capacitor (MIM, CMO to VDD), beside rows 4 and 5 on channel 4
# FP and FN meet in channel 2 (pair drains down, sink drains and cascode sources up), on tracks of equal
# length with empty slots beside them (two between them, one outside each): the same neighbours at the
# same distances, and little coupling. OUTP and OUTN run so too, with one empty slot between them. A
# dummy has all its terminals on one supply. Rows are centred on the widest.
# The equalizer's nets stay out of the channels of FP/FN, OUTP/OUTN and INP/INN but for each switch's
# own gate: XEF and XEO are drawn as their own mirror images (sym), their two nets' columns either side
# of the gate's. EQB runs from the inverters to XEO over channel 5 (short: XE2, L = 1.5 um, drives it);
# EQ, which the minimum inverter XE3 drives, runs over channel 5 under the MIM's VDD plate, down a spine
# at the block's right edge, and into channel 2 on the lowest track, under VSS, to XEF's gate. VBN's
# spine sits between OUTP's and OUTN's, away from both (beside OUTN's, it put 1.7 fF more on OUTN than
# on OUTP).
# For a MOS whose source and drain are alike, the net on the even strips (source) leaves downwards,
# the one on the odd strips (drain) as dup says.
from layout.draw import Block, nmos, pmos, ptap, ntap, cmim

PORTS = ['VDD', 'VSS', 'INP', 'INN', 'OUTP', 'OUTN', 'FP', 'FN', 'VBN', 'VBNC', 'VBP', 'CMO', 'CMG', 'STROBE']


def block():
    b = Block('kamsa_preamp', PORTS)
    b.row('n', [
        ptap(),
        nmos(1.1, 6, 1, 'XR', 'VBN', 'VSS'),                       # XMRS
        nmos(10, 1, 2, 'XR', 'VBN', 'VREF', dup=False),            # XMRSC (XR below with XMRS's)
        nmos(1.1, 6, 1, 'TA', 'VBN', 'VSS'),                       # XMTA
        nmos(2, 0.5, 1, 'TA', 'OUTP', 'X', dup=False),             # XMA1
        nmos(2, 0.5, 1, 'TA', 'VREF', 'Y', dup=False),             # XMA2
        ptap(),
        nmos(2, 0.5, 1, 'TB', 'VREF', 'Y', dup=False),             # XMB2
        nmos(2, 0.5, 1, 'TB', 'OUTN', 'X', dup=False),             # XMB1
        nmos(1.1, 6, 1, 'TB', 'VBN', 'VSS'),                       # XMTB
        nmos(1, 2, 1, 'Z', 'Z', 'VSS'),                            # XMZ
        nmos(1, 2, 1, 'CMO', 'Z', 'VSS', dup=True),                # XMOZ
        ptap(),
    ])
    sink_a = dict(d='FP', g='VBN', s='VSS')
    sink_b = dict(d='FN', g='VBN', s='VSS')
    b.row('n', [
        ptap(),
        nmos(2.2, 6, 1, 'VSS', 'VSS', 'VSS'),                      # dummy
        nmos(0.5, 0.13, 1, 'VSS', 'VSS', 'VSS'),                   # dummy: XEF's twin
        nmos(2.2, 6, 1, **sink_a),                                 # XM3, finger 1 of 3
        nmos(2.2, 6, 1, **sink_b),                                 # XM4
        nmos(2.2, 6, 1, **sink_a),
        nmos(2, 0.5, 1, 'FP', 'VBNC', 'OUTP'),                     # XM5: FP up to channel 2
        ptap(),
        nmos(2, 0.5, 1, 'FN', 'VBNC', 'OUTN'),                     # XM6
        nmos(2.2, 6, 1, **sink_b),
        nmos(2.2, 6, 1, **sink_a),
        nmos(2.2, 6, 1, **sink_b),
        nmos(0.5, 0.13, 1, 'FP', 'EQ', 'FN', sup=True, sym=0.9),   # XEF: FP and FN up to channel 2
        nmos(2.2, 6, 1, 'VSS', 'VSS', 'VSS'),                      # dummy
        ptap(),
    ])
    pair_a = dict(d='FN', g='INP', s='S', dup=False)
    pair_b = dict(d='FP', g='INN', s='S', dup=False)
    b.row('p', [
        ntap(),
        pmos(9.75, 1.3, 1, 'VDD', 'VDD', 'VDD'),                   # dummy
        pmos(39, 1.3, 4, **pair_a),                                # XM1A
        pmos(39, 1.3, 4, **pair_b),                                # XM2A
        ntap(up=True),                                             # at the centre: LU.a
        pmos(39, 1.3, 4, **pair_b),                                # XM2B
        pmos(39, 1.3, 4, **pair_a),                                # XM1B
        pmos(9.75, 1.3, 1, 'VDD', 'VDD', 'VDD'),                   # dummy
        pmos(8, 2, 4, 'S', 'VBP', 'VDD', dup=False),               # XMT
        ntap(),
    ])
    b.row('p', [
        ntap(),
        pmos(0.6, 4, 1, 'VDD', 'VDD', 'VDD'),                      # dummy
        pmos(0.6, 4, 1, 'OUTP', 'CMG', 'VDD', dup=False),          # XM7
        pmos(0.5, 0.13, 1, 'OUTP', 'EQB', 'OUTN', dup=False, mirror=True, sym=0.45),  # XEO: OUTP left
        pmos(0.6, 4, 1, 'OUTN', 'CMG', 'VDD', dup=False),          # XM8
        pmos(0.6, 4, 1, 'VDD', 'VDD', 'VDD'),                      # dummy
        ntap(),
        pmos(0.5, 7, 1, 'RM', 'VSS', 'VDD'),                       # XMR1
        pmos(0.5, 7, 1, 'RM', 'VSS', 'VREF', dup=False),           # XMR2
        ntap(),
        pmos(4, 1, 1, 'X', 'X', 'VDD'),                            # XMX
        pmos(4, 1, 1, 'CMO', 'X', 'VDD'),                          # XMOX
        pmos(4, 1, 1, 'Z', 'Y', 'VDD'),                            # XMOY
        pmos(4, 1, 1, 'Y', 'Y', 'VDD'),                            # XMY
        ntap(),
    ])
    b.row('n', [
        ptap(),
        nmos(0.3, 0.13, 1, 'EA', 'STROBE', 'VSS'),                 # XE0N
        nmos(0.3, 1.5, 1, 'EB', 'EA', 'VSS'),                      # XE1N
        nmos(0.3, 1.5, 1, 'EQB', 'EB', 'VSS'),                     # XE2N
        nmos(0.3, 0.13, 1, 'EQ', 'EQB', 'VSS'),                    # XE3N
        ptap(),
    ], align='left', shift=0.64)                                   # each under its PMOS
    b.row('p', [
        ntap(up=True),
        pmos(0.6, 0.13, 1, 'EA', 'STROBE', 'VDD', dup=False),      # XE0P
        pmos(0.3, 1.5, 1, 'EB', 'EA', 'VDD', dup=False),           # XE1P
        pmos(0.3, 1.5, 1, 'EQB', 'EB', 'VDD', dup=False),          # XE2P
        pmos(0.6, 0.13, 1, 'EQ', 'EQB', 'VDD', dup=False),         # XE3P
        ntap(up=True),
    ], flip=True, align='left')
    b.row('x', [cmim('CMO', 'VDD', 26, 26)], beside=4)
    b.order = {1: ['-a', 'OUTP', '-b', 'OUTN', '-c'],
               2: ['EQ', 'VSS', 'VBN', 'VBNC', '-a', 'FP', '-b', '-c', 'FN', '-d'],
               3: ['-a', 'OUTP', '-b', 'OUTN', '-c'], 5: ['EQB', 'STROBE', 'EA', 'EB', 'EQ']}
    b.equal = [['FP', 'FN'], ['OUTP', 'OUTN']]
    b.spine_at = {'EQ': 'right', 'VBN': -7.0}
    b.spine_near = {'EQB': 4}
    return b
