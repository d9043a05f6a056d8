# kamsa_latch's floorplan (circuits/kamsa_latch.spice), drawn by layout/draw.py. Rows, bottom first:
#   0  p  precharge of X, CS and Y (drains up into channel 1, where they meet row 1)
#   1  n  StrongARM NMOS: XOMN XM3 | XM1A XM2A | tail | XM2B XM1B | XM4 XOPN, the right half the left
#         mirrored (input pair ABBA about the tail)
#   2  p  upside down (gates down into channel 2): hold capacitor XCHP (MIM), input switch XIP, XOMP
#         XP1 XM5 | XM6 XP2 XOPP XIN XCHN, mirrored
#   3  p  strobe buffer, enable and switch control | SR latch and output buffers (B side mirrored) | flag
#   4  n  upside down: the same, NMOS, gates down into channel 4, which the CMOS gates share
# GP, OM, OP and GN run in channel 2 alone, in that order, on tracks of equal length (GP and GN, OM and
# OP) with empty slots beside each: the hold nodes GP and GN see the same neighbours and crossings, and
# little coupling. OM and OP go on up to the SR latch in channel 4 over spines; X and Y run in channel
# 1. The SR latch sits in the middle of rows 3 and 4, over the StrongARM, so that NA, NB, Q and QB stay
# short. For a MOS whose source and drain are alike, the net on the even strips (source) leaves towards
# the channel away from the gate, the one on the odd strips (drain) as dup says (up or down).
from layout.draw import Block, nmos, pmos, ptap, ntap, cmim

PORTS = ['VDD', 'VSS', 'INP', 'INN', 'STROBE', 'Q', 'QB']


def block():
    b = Block('kamsa_latch', PORTS)
    b.gap = 1.2         # small devices: room for jogs to free columns
    b.row('p', [
        ntap(),
        pmos(0.4, 0.13, 1, 'X', 'EN', 'VDD'),                      # XP3
        pmos(0.4, 0.13, 1, 'CS', 'EN', 'VDD'),                     # XP5
        pmos(0.4, 0.13, 1, 'Y', 'EN', 'VDD', mirror=True),         # XP4
        ntap(),
    ])
    b.row('n', [
        ptap(),
        nmos(0.3, 0.13, 1, 'OMB', 'OM', 'VSS'),                    # XOMN
        nmos(0.8, 0.3, 1, 'OM', 'OP', 'X'),                        # XM3
        nmos(2.5, 0.5, 1, 'X', 'GP', 'CS', dup=False),            # XM1A
        nmos(2.5, 0.5, 1, 'Y', 'GN', 'CS', dup=False),            # XM2A
        nmos(0.5, 0.5, 1, 'CS', 'EN', 'VSS', dup=False),           # XMT
        nmos(2.5, 0.5, 1, 'Y', 'GN', 'CS', dup=False, mirror=True),   # XM2B
        nmos(2.5, 0.5, 1, 'X', 'GP', 'CS', dup=False, mirror=True),   # XM1B
        nmos(0.8, 0.3, 1, 'OP', 'OM', 'Y', mirror=True),           # XM4
        nmos(0.3, 0.13, 1, 'OPB', 'OP', 'VSS', mirror=True),       # XOPN
        ptap(),
    ])
    b.row('p', [
        ntap(),
        cmim('GP', 'VSS', 2.5, 2.5),                               # XCHP
        pmos(0.3, 0.13, 1, 'GP', 'ISB', 'INP', dup=False),         # XIP
        pmos(0.4, 0.13, 1, 'OMB', 'OM', 'VDD', dup=False),         # XOMP
        pmos(0.4, 0.13, 1, 'OM', 'EN', 'VDD', dup=False),          # XP1
        pmos(0.6, 0.3, 1, 'OM', 'OP', 'VDD', dup=False),           # XM5
        ntap(),
        pmos(0.6, 0.3, 1, 'OP', 'OM', 'VDD', dup=False, mirror=True),  # XM6
        pmos(0.4, 0.13, 1, 'OP', 'EN', 'VDD', dup=False, mirror=True),  # XP2
        pmos(0.4, 0.13, 1, 'OPB', 'OP', 'VDD', dup=False, mirror=True),  # XOPP
        pmos(0.3, 0.13, 1, 'GN', 'ISB', 'INN', dup=False, mirror=True),  # XIN
        cmim('GN', 'VSS', 2.5, 2.5, mirror=True),                  # XCHN
        ntap(),
    ], flip=True)
    b.row('p', [
        ntap(),
        pmos(0.6, 0.13, 1, 'SB', 'STROBE', 'VDD'),                 # XS1P
        pmos(0.6, 0.13, 1, 'CK', 'SB', 'VDD'),                     # XS2P
        pmos(1.5, 0.13, 1, 'EN1', 'F', 'VDD'),                     # XE1P
        pmos(1.5, 0.13, 1, 'EN', 'SB', 'EN1'),                     # XE2P
        pmos(1, 0.13, 1, 'ISB1', 'FD', 'VDD'),                     # XI1P
        pmos(1, 0.13, 1, 'ISB', 'SB', 'ISB1'),                     # XI2P
        pmos(1.2, 0.13, 1, 'QB', 'NA', 'VDD'),                     # XQBP
        pmos(0.4, 0.13, 1, 'NA', 'NB', 'VDD'),                     # XAP2
        pmos(0.4, 0.13, 1, 'NA', 'OM', 'VDD'),                     # XAP1
        ntap(),
        pmos(0.4, 0.13, 1, 'NB', 'OP', 'VDD', mirror=True),        # XBP1
        pmos(0.8, 0.13, 1, 'NB', 'NA', 'VDD', mirror=True),        # XBP2
        pmos(1.2, 0.13, 1, 'Q', 'NB', 'VDD', mirror=True),         # XQP
        pmos(0.5, 0.3, 1, 'VDD', 'NB', 'VDD'),                     # XKB (MOS capacitor)
        pmos(0.3, 0.13, 1, 'FB', 'CK', 'VDD'),                     # XFP
        pmos(0.6, 0.13, 1, 'F', 'FB', 'VDD'),                      # XFIP
        pmos(0.15, 1, 1, 'FB', 'F', 'VDD'),                        # XFKP
        pmos(0.3, 0.5, 1, 'FDB', 'F', 'VDD'),                      # XD1P
        pmos(0.3, 0.5, 1, 'FD', 'FDB', 'VDD'),                     # XD2P
        ntap(),
    ])
    b.row('n', [
        ptap(),
        nmos(0.3, 0.13, 1, 'SB', 'STROBE', 'VSS'),                 # XS1N
        nmos(0.3, 0.13, 1, 'CK', 'SB', 'VSS'),                     # XS2N
        nmos(0.4, 0.13, 1, 'EN', 'SB', 'VSS'),                     # XE2N
        nmos(0.4, 0.13, 1, 'EN', 'F', 'VSS'),                      # XE1N
        nmos(0.4, 0.13, 1, 'FB1', 'CK', 'VSS'),                    # XFN5
        nmos(0.3, 0.13, 1, 'ISB', 'FD', 'VSS'),                    # XI1N
        nmos(0.3, 0.13, 1, 'ISB', 'SB', 'VSS'),                    # XI2N
        nmos(0.6, 0.13, 1, 'QB', 'NA', 'VSS', dup=False),          # XQBN
        nmos(0.5, 0.3, 1, 'VSS', 'NA', 'VSS'),                     # XKA (MOS capacitor)
        nmos(0.5, 0.13, 1, 'NA', 'NB', 'NA1', dup=False),          # XAN1
        nmos(0.5, 0.13, 1, 'NA1', 'OM', 'VSS'),                    # XAN2
        ptap(),
        nmos(0.5, 0.13, 1, 'NB1', 'OP', 'VSS', mirror=True),       # XBN2
        nmos(0.5, 0.13, 1, 'NB', 'NA', 'NB1', dup=False, mirror=True),  # XBN1
        nmos(0.6, 0.13, 1, 'Q', 'NB', 'VSS', dup=False, mirror=True),   # XQN
        nmos(0.4, 0.13, 1, 'FB', 'OMB', 'FN1'),                    # XFN1
        nmos(0.4, 0.13, 1, 'FB1', 'Q', 'FN1'),                     # XFN2
        nmos(0.4, 0.13, 1, 'FB1', 'QB', 'FN3'),                    # XFN4
        nmos(0.4, 0.13, 1, 'FB', 'OPB', 'FN3'),                    # XFN3
        nmos(0.3, 0.13, 1, 'F', 'FB', 'VSS'),                      # XFIN
        nmos(0.15, 1, 1, 'FB', 'F', 'VSS'),                        # XFKN
        nmos(0.3, 0.5, 1, 'FDB', 'F', 'VSS'),                      # XD1N
        nmos(0.3, 0.5, 1, 'FD', 'FDB', 'VSS'),                     # XD2N
        ptap(),
    ], flip=True)
    b.order = {1: ['-a', 'X', '-b', 'Y', '-c'],
               2: ['-a', 'GP', '-b', 'OM', '-c', '-d', 'OP', '-e', 'GN', '-f']}
    b.equal = [['X', 'Y'], ['OM', 'OP'], ['GP', 'GN']]
    return b
