KAMSA fold: the column's transresistance from the folding nodes, its own offset, and replicas at its operating point
* The block bench of the model (kamsa/model.py) for what the other block benches do not give. The column
* (kamsa_col: switches passing the bitlines, bias, preamplifier, trim DAC at code 0, latch in its reset
* phase with STROBE low, the preamplifier's equalizer open) at its operating point, bitlines at 0.15 V
* (the calibration level) through the bench's 10 kOhm, DOUT loaded by the FSM's input buffer, as in
* every column bench. DC operating points only (about ten); the column's own MOS as in the other column
* decks (240 with the schematic DAC), and six replica MOS of the bench's own.
*
*   vd0_mv        the output difference OUTP - OUTN at zero input (the column's own systematic offset
*                 times the gain)
*   gain_dc       the differential gain at DC: the bitlines +-0.25 mV each (+-0.5 mV between them)
*   zt_fp_mohm, zt_fn_mohm   the transresistance from a bench current into FP (into FN) to OUTP - OUTN,
*                 +-10 nA (two thirds of an LSB): the gain that the trim DAC's current sees; FN's is negative
*   vfp_v, vfn_v, vs_v, vbn_v, vbp_v, vcmg_v, voutp_v   the column's nodes at the operating point
*   Replicas: bench devices of the column's devices' sizes (kamsa/model.py reads them from circuits/ and
*   sets the parameters below), each at the terminal voltages of its twin in the column, set from the
*   operating point (they load nothing of the column); their current and their transconductance from
*   their gate stepped by +-1 mV:
*   i_sink_na, gm_sink_us    a sink (XM3: gate VBN, drain FP)
*   i_pair_na, gm_pair_us    one side of the input pair (its instances as m; gate 0.15 V, source S,
*                            drain FN, n-well VDD)
*   i_load_na, g_load_us     a triode load (XM7: gate CMG, drain OUTP), dI/dVSG
*   i_unit_na, gm_unit_us    a trim DAC unit (three devices in series: gate VBP, drain FP)
*   i_unit_dacbias_na        the same unit at VBP = vbp_dac, the VBP of the DAC block bench (its stand-in
*                            of the bias leg), drain FP: the ratio of i_unit_na to it carries the DAC
*                            bench's currents over to the column's bias
* Parameters (no defaults: kamsa/model.py gives each, a missing one stops the run): sink_w, sink_l,
* sink_ng, pair_w, pair_l, pair_ng, pair_m, load_w, load_l, unit_w, unit_l, vbp_dac.
* Run time (one thread): a few seconds.

.include $ROOT/circuits/kamsa_col.spice
.option method=gear reltol=1e-4 rshunt=1e12
XCOL vdd 0 ibias bl blr vcal strobe zero zero zero zero zero zero zero zero dout doutb kamsa_col
.include $ROOT/benches/inc/sources.spice
VSUP vdd 0 {vdd}
VIBIAS ibias_m ibias 0
VBLS bl_s 0 DC 0.15
VBLRS blr_s 0 DC 0.15
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1
XBDL dout_l dout vdd 0 sg13g2_buf_1
* bench currents into the folding nodes (0 but for the transresistance)
IFP 0 xcol.fp DC 0
IFN 0 xcol.fn DC 0

* --- replicas: their terminals from bench sources, set from the operating point ---
VRSG rsg 0 DC 0
VRSD rsd 0 DC 0
XRS rsd rsg 0 0 sg13_lv_nmos w={sink_w} l={sink_l} ng={sink_ng}
VRPS rps 0 DC 0
VRPG rpg 0 DC 0
VRPD rpd 0 DC 0
XRP rpd rpg rps vdd sg13_lv_pmos w={pair_w} l={pair_l} ng={pair_ng} m={pair_m}
VRLG rlg 0 DC 0
VRLD rld 0 DC 0
XRL rld rlg vdd vdd sg13_lv_pmos w={load_w} l={load_l}
VRUG rug 0 DC 0
VRUD rud 0 DC 0
XRU1 ru1 rug vdd vdd sg13_lv_pmos w={unit_w} l={unit_l}
XRU2 ru2 rug ru1 vdd sg13_lv_pmos w={unit_w} l={unit_l}
XRU3 rud rug ru2 vdd sg13_lv_pmos w={unit_w} l={unit_l}
.csparam vbpdac={vbp_dac}

.control
op
* the operating point, kept as variables (each op makes a plot of its own)
let x = v(xcol.outp) - v(xcol.outn)
set vd0 = "$&x"
let x = v(xcol.fp)
set vfp = "$&x"
let x = v(xcol.fn)
set vfn = "$&x"
let x = v(xcol.xpa.s)
set vs = "$&x"
let x = v(xcol.vbn)
set vbn = "$&x"
let x = v(xcol.vbp)
set vbp = "$&x"
let x = v(xcol.cmg)
set vcmg = "$&x"
let x = v(xcol.outp)
set voutp = "$&x"
let x = v(xcol.inp)
set vinp = "$&x"
* the replicas at their twins' terminals
alter vrsg dc = $vbn
alter vrsd dc = $vfp
alter vrps dc = $vs
alter vrpg dc = $vinp
alter vrpd dc = $vfn
alter vrlg dc = $vcmg
alter vrld dc = $voutp
alter vrug dc = $vbp
alter vrud dc = $vfp
op
let x = -i(vrsd)
set isink = "$&x"
let x = i(vrpd)
set ipair = "$&x"
let x = i(vrld)
set iload = "$&x"
let x = i(vrud)
set iunit = "$&x"
* gates +1 mV, then -1 mV
let g = $vbn + 1m
alter vrsg dc = $&g
let g = $vinp + 1m
alter vrpg dc = $&g
let g = $vcmg + 1m
alter vrlg dc = $&g
let g = $vbp + 1m
alter vrug dc = $&g
op
let x = -i(vrsd)
set isink_up = "$&x"
let x = i(vrpd)
set ipair_up = "$&x"
let x = i(vrld)
set iload_up = "$&x"
let x = i(vrud)
set iunit_up = "$&x"
let g = $vbn - 1m
alter vrsg dc = $&g
let g = $vinp - 1m
alter vrpg dc = $&g
let g = $vcmg - 1m
alter vrlg dc = $&g
let g = $vbp - 1m
alter vrug dc = $&g
op
let x = -i(vrsd)
set isink_dn = "$&x"
let x = i(vrpd)
set ipair_dn = "$&x"
let x = i(vrld)
set iload_dn = "$&x"
let x = i(vrud)
set iunit_dn = "$&x"
* the unit at the DAC block bench's VBP
alter vrug dc = $&vbpdac
op
let x = i(vrud)
set iunitdac = "$&x"
* transresistance from FP and from FN, +-10 nA
alter ifp dc = 10n
op
let x = v(xcol.outp) - v(xcol.outn)
set vfpu = "$&x"
alter ifp dc = -10n
op
let x = v(xcol.outp) - v(xcol.outn)
set vfpd = "$&x"
alter ifp dc = 0
alter ifn dc = 10n
op
let x = v(xcol.outp) - v(xcol.outn)
set vfnu = "$&x"
alter ifn dc = -10n
op
let x = v(xcol.outp) - v(xcol.outn)
set vfnd = "$&x"
alter ifn dc = 0
* gain: bitlines +-0.25 mV about 0.15 V
alter vbls dc = 0.15025
alter vblrs dc = 0.14975
op
let x = v(xcol.outp) - v(xcol.outn)
set vgu = "$&x"
alter vbls dc = 0.14975
alter vblrs dc = 0.15025
op
let x = v(xcol.outp) - v(xcol.outn)
set vgd = "$&x"
let vd0_mv = $vd0 * 1e3
let gain_dc = ($vgu - $vgd) / 1m
let zt_fp_mohm = ($vfpu - $vfpd) / 20n * 1e-6
let zt_fn_mohm = ($vfnu - $vfnd) / 20n * 1e-6
let vfp_v = $vfp
let vfn_v = $vfn
let vs_v = $vs
let vbn_v = $vbn
let vbp_v = $vbp
let vcmg_v = $vcmg
let voutp_v = $voutp
let i_sink_na = $isink * 1e9
let gm_sink_us = ($isink_up - $isink_dn) / 2m * 1e6
let i_pair_na = $ipair * 1e9
let gm_pair_us = ($ipair_dn - $ipair_up) / 2m * 1e6
let i_load_na = $iload * 1e9
let g_load_us = ($iload_dn - $iload_up) / 2m * 1e6
let i_unit_na = $iunit * 1e9
let gm_unit_us = ($iunit_dn - $iunit_up) / 2m * 1e6
let i_unit_dacbias_na = $iunitdac * 1e9
print vd0_mv gain_dc zt_fp_mohm zt_fn_mohm
print vfp_v vfn_v vs_v vbn_v vbp_v vcmg_v voutp_v
print i_sink_na gm_sink_us i_pair_na gm_pair_us i_load_na g_load_us
print i_unit_na gm_unit_us i_unit_dacbias_na
.endc
.end
