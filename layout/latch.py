# kamsa_latch's floorplan (circuits/kamsa_latch.spice), drawn by layout/draw.py. Rows, bottom first:
#   0  n  logic NMOS: strobe buffer, enable, switch control | flag, keeper, delay
#   1  p  upside down (gates down into channel 1, which the logic's CMOS gates share): the same, PMOS
#   2  p  precharge of X, CS and Y (drains up into channel 3, where they meet row 3)
#   3  n  StrongARM NMOS: XM1A XM2A XM3 | tail | XM4 XM2B XM1B, the right half the left mirrored (input
#         pair ABBA about the tail, the cross-coupled NMOS beside the tail so that OM and OP stay short)
#   4  p  upside down (gates down into channel 4): hold capacitor XCHP (MIM), input switch XIP, XP1 XM5 |
#         XM6 XP2 XIN XCHN, mirrored
#   5  p  SR latch, OM/OP inverters and output buffers (B side mirrored), over the StrongARM
#   6  n  upside down: the same, NMOS, gates down into channel 6, which the SR latch's gates share
# The decision path (StrongARM, SR latch) sits in rows 3 to 6, narrow and centred, and the logic away
# from it at the bottom, with the enable's NOR in the middle, under the StrongARM: EN leaves the logic
# in channel 1 and reaches the precharge, tail and output precharge gates in channels 3 and 4 over one
# short spine. OM and OP live in channels 4 and 6, joined by short spines through row 5; NA and NB stay
# in channel 6, an empty slot apart. Channel 4 holds, bottom first, VSS, GP, GN, a VSS shield, EN, OM,
# OP and ISB, with empty slots: GP and GN see the same neighbours, OM and OP see EN and ISB (which rise
# together as an evaluation starts) at the same distance, and no OM/OP spine crosses GP or GN. The
# spines that cross channel 4 are mirrored pairs (EN and ISB, OM and OP, OMB and OPB). X and Y run in
# channel 3. For a MOS whose source and drain are alike, the net on the even strips (source) leaves
# towards the channel away from the gate, the one on the odd strips (drain) as dup says (up or down).
from layout.draw import Block, nmos, pmos, ptap, ntap, cmim

PORTS = ['VDD', 'VSS', 'INP', 'INN', 'STROBE', 'Q', 'QB']


def block():
    b = Block('kamsa_latch', PORTS)
    b.gap = 1.2         # small devices: room for jogs to free columns
    b.row('n', [
        ptap(),
        nmos(0.3, 0.13, 1, 'SB', 'STROBE', 'VSS', dup=False),     # XS1N
        nmos(0.3, 0.13, 1, 'CK', 'SB', 'VSS', dup=False),         # XS2N
        nmos(0.4, 0.13, 1, 'FB1', 'CK', 'VSS', dup=False),        # XFN5
        nmos(0.3, 0.13, 1, 'ISB', 'FD', 'VSS', dup=False),        # XI1N
        nmos(0.3, 0.13, 1, 'ISB', 'SB', 'VSS', dup=False),        # XI2N
        nmos(0.4, 0.13, 1, 'EN', 'SB', 'VSS'),                    # XE2N: EN up to channel 1
        nmos(0.4, 0.13, 1, 'EN', 'F', 'VSS'),                     # XE1N
        ptap(),
        nmos(0.4, 0.13, 1, 'FB', 'OMB', 'FN1', dup=False),        # XFN1
        nmos(0.4, 0.13, 1, 'FB1', 'Q', 'FN1', dup=False),         # XFN2
        nmos(0.4, 0.13, 1, 'FB1', 'QB', 'FN3', dup=False),        # XFN4
        nmos(0.4, 0.13, 1, 'FB', 'OPB', 'FN3', dup=False),        # XFN3
        nmos(0.3, 0.13, 1, 'F', 'FB', 'VSS', dup=False),          # XFIN
        nmos(0.15, 1, 1, 'FB', 'F', 'VSS', dup=False),            # XFKN
        nmos(0.3, 0.5, 1, 'FDB', 'F', 'VSS', dup=False),          # XD1N
        nmos(0.3, 0.5, 1, 'FD', 'FDB', 'VSS', dup=False),         # XD2N
        ptap(),
    ])
    b.row('p', [
        ntap(),
        pmos(0.6, 0.13, 1, 'SB', 'STROBE', 'VDD', dup=False),     # XS1P
        pmos(0.6, 0.13, 1, 'CK', 'SB', 'VDD', dup=False),         # XS2P
        pmos(1, 0.13, 1, 'ISB1', 'FD', 'VDD'),                    # XI1P
        pmos(1, 0.13, 1, 'ISB', 'SB', 'ISB1', dup=False),         # XI2P
        pmos(1.5, 0.13, 1, 'EN1', 'F', 'VDD'),                    # XE1P: EN1 up, beside XE2P's source
        pmos(1.5, 0.13, 1, 'EN', 'SB', 'EN1', dup=False),         # XE2P
        ntap(),
        pmos(0.3, 0.13, 1, 'FB', 'CK', 'VDD', dup=False),         # XFP
        pmos(0.6, 0.13, 1, 'F', 'FB', 'VDD', dup=False),          # XFIP
        pmos(0.15, 1, 1, 'FB', 'F', 'VDD', dup=False),            # XFKP
        pmos(0.3, 0.5, 1, 'FDB', 'F', 'VDD', dup=False),          # XD1P
        pmos(0.3, 0.5, 1, 'FD', 'FDB', 'VDD', dup=False),         # XD2P
        ntap(),
    ], flip=True)
    b.row('p', [
        ntap(),
        pmos(0.4, 0.13, 1, 'X', 'EN', 'VDD'),                      # XP3
        pmos(0.4, 0.13, 1, 'CS', 'EN', 'VDD'),                     # XP5
        pmos(0.4, 0.13, 1, 'Y', 'EN', 'VDD', mirror=True),         # XP4
        ntap(),
    ])
    b.row('n', [
        ptap(),
        nmos(2.5, 0.5, 1, 'X', 'GP', 'CS', dup=False),            # XM1A
        nmos(2.5, 0.5, 1, 'Y', 'GN', 'CS', dup=False),            # XM2A
        nmos(0.8, 0.3, 1, 'OM', 'OP', 'X'),                        # XM3: beside the tail, OM short
        nmos(0.5, 0.5, 1, 'CS', 'EN', 'VSS', dup=False),           # XMT
        nmos(0.8, 0.3, 1, 'OP', 'OM', 'Y', mirror=True),           # XM4
        nmos(2.5, 0.5, 1, 'Y', 'GN', 'CS', dup=False, mirror=True),   # XM2B
        nmos(2.5, 0.5, 1, 'X', 'GP', 'CS', dup=False, mirror=True),   # XM1B
        ptap(),
    ])
    b.row('p', [
        ntap(up=True),                                             # VDD over the row, out of channel 4
        cmim('GP', 'VSS', 2.5, 2.5),                               # XCHP
        pmos(0.3, 0.13, 1, 'GP', 'ISB', 'INP', dup=False),         # XIP
        pmos(0.4, 0.13, 1, 'OM', 'EN', 'VDD', dup=False),          # XP1
        pmos(0.6, 0.3, 1, 'OM', 'OP', 'VDD', dup=False),           # XM5
        ntap(up=True),
        pmos(0.6, 0.3, 1, 'OP', 'OM', 'VDD', dup=False, mirror=True),  # XM6
        pmos(0.4, 0.13, 1, 'OP', 'EN', 'VDD', dup=False, mirror=True),  # XP2
        pmos(0.3, 0.13, 1, 'GN', 'ISB', 'INN', dup=False, mirror=True),  # XIN
        cmim('GN', 'VSS', 2.5, 2.5, mirror=True),                  # XCHN
        ntap(up=True),
    ], flip=True)
    b.row('p', [
        ntap(),
        pmos(1.2, 0.13, 1, 'QB', 'NA', 'VDD'),                     # XQBP
        pmos(0.8, 0.13, 1, 'NA', 'NB', 'NA1', dup=False),          # XAP2
        pmos(0.8, 0.13, 1, 'NA1', 'OPB', 'VDD'),                   # XAP1
        pmos(0.8, 0.13, 1, 'OMB', 'OM', 'VDD'),                    # XOMP
        ntap(),
        pmos(0.8, 0.13, 1, 'OPB', 'OP', 'VDD', mirror=True),       # XOPP
        pmos(0.8, 0.13, 1, 'NB1', 'OMB', 'VDD', mirror=True),      # XBP1
        pmos(1.6, 0.13, 1, 'NB', 'NA', 'NB1', dup=False, mirror=True),  # XBP2
        pmos(1.2, 0.13, 1, 'Q', 'NB', 'VDD', mirror=True),         # XQP
        pmos(0.5, 0.3, 1, 'VDD', 'NB', 'VDD'),                     # XKB (MOS capacitor)
        ntap(),
    ])
    b.row('n', [
        ptap(),
        nmos(0.6, 0.13, 1, 'QB', 'NA', 'VSS', dup=False),          # XQBN
        nmos(0.5, 0.3, 1, 'VSS', 'NA', 'VSS'),                     # XKA (MOS capacitor)
        nmos(0.5, 0.13, 1, 'NA', 'NB', 'VSS'),                     # XAN2
        nmos(0.5, 0.13, 1, 'NA', 'OPB', 'VSS'),                    # XAN1
        nmos(0.4, 0.13, 1, 'OMB', 'OM', 'VSS', dup=False),         # XOMN
        ptap(),
        nmos(0.4, 0.13, 1, 'OPB', 'OP', 'VSS', dup=False, mirror=True),  # XOPN
        nmos(0.5, 0.13, 1, 'NB', 'OMB', 'VSS', mirror=True),       # XBN1
        nmos(0.5, 0.13, 1, 'NB', 'NA', 'VSS', mirror=True),        # XBN2
        nmos(0.6, 0.13, 1, 'Q', 'NB', 'VSS', dup=False, mirror=True),   # XQN
        ptap(),
    ], flip=True)
    b.order = {3: ['-a', 'X', '-b', 'Y', '-c'],
               4: ['VSS', 'GP', '-a', 'GN', 'VSS/4', 'EN', '-b', 'OM', '-c', 'OP', '-d', 'ISB'],
               6: ['OM', '-a', 'NA', '-b', 'NB', '-c', 'OP']}
    b.equal = [['X', 'Y'], ['OM', 'OP'], ['GP', 'GN']]
    # spines that cross channel 4 in mirrored pairs about the block's middle, so that GP and GN see the
    # same columns: EN (at the tail's gate) and ISB, both rising as the evaluation starts; OM and OP;
    # OMB and OPB (Q and QB find no mirrored places clear of the logic's columns: they move only after
    # a decision)
    b.spine_pairs = [('EN', 'ISB', -0.9), ('OM', 'OP', -1.25), ('OMB', 'OPB', -3.0)]
    return b
