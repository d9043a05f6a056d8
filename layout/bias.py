# kamsa_bias's floorplan (circuits/kamsa_bias.spice), drawn by layout/draw.py. Rows, bottom first:
#   0  n  the three 4.4/6 sinks (VBN diode, VBP leg, VBNC replica) side by side, then the two wide
#         stacked devices; substrate ties at both ends and between
#   1  n  VBNC diode and the start-up kick's NMOS
#   2  p  VBP diode, VBNC leg source, start-up detector and inverter; n-well ties at both ends
#   3     the two rhigh resistors, upright
#   4     the three MIM capacitors (VBN and VBNC to VSS, VBP to VDD)
# For a MOS whose source and drain are alike, the net on the even strips (source) leaves downwards,
# the one on the odd strips (drain) as dup says.
from layout.draw import Block, nmos, pmos, ptap, ntap, rhigh, cmim

PORTS = ['VDD', 'VSS', 'IBIAS', 'VBN', 'VBNC', 'VBP']


def block():
    b = Block('kamsa_bias', PORTS)
    b.row('n', [
        ptap(),
        nmos(4.4, 6, 2, 'XD1', 'IBIAS', 'VSS'),                    # XMB1
        nmos(4.4, 6, 2, 'XD2', 'IBIAS', 'VSS'),                    # XMB2
        nmos(4.4, 6, 2, 'XREP', 'IBIAS', 'VSS'),                   # XMB6
        ptap(),
        nmos(40, 1, 8, 'IBIAS', 'IBIAS', 'XD1', dup=True),         # XMB1C
        nmos(40, 1, 8, 'VBP', 'IBIAS', 'XD2', dup=True),           # XMB2C
        ptap(),
    ])
    b.row('n', [
        ptap(),
        nmos(0.5, 2, 1, 'VBNCD', 'VBNCD', 'XREP'),                 # XMB5
        nmos(0.3, 10, 1, 'K', 'IBIAS', 'VSS'),                     # XKL
        nmos(0.3, 0.13, 1, 'KB', 'K', 'VSS'),                      # XKIN
        nmos(0.3, 0.5, 1, 'VBP', 'KB', 'VSS'),                     # XKK
        ptap(),
    ])
    b.row('p', [
        ntap(),
        pmos(4, 2, 2, 'VBP', 'VBP', 'VDD'),                        # XMB3
        pmos(2, 2, 1, 'VBNCD', 'VBP', 'VDD'),                      # XMB4
        pmos(0.5, 2, 1, 'K', 'VBP', 'VDD'),                        # XKD
        pmos(0.6, 0.13, 1, 'KB', 'K', 'VDD'),                      # XKIP
        ntap(),
    ])
    b.row('x', [
        rhigh('IBIAS', 'VBN', 0.5, 17),                            # XRBN
        rhigh('VBNCD', 'VBNC', 0.5, 17),                           # XRBC
    ])
    b.row('x', [
        cmim('VBN', 'VSS', 26, 26),                                # XCBN
        cmim('VBP', 'VDD', 14, 14),                                # XCBP
        cmim('VBNC', 'VSS', 18, 18),                               # XCBC
    ])
    return b
