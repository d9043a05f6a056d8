KAMSA headroom: the input pair's and the tail's VSD at both ends of the input common mode (DR4)
* The column at its operating point with the switches passing the bitlines (CAL = 0, code 0, STROBE low:
* the preamplifier's equalizer open)
* at an input common mode of 0 V and of 0.35 V (alterparam). The pair's VSD is smallest at CM 0 V, where
* its source sits lowest over the folding nodes; the tail's at CM 0.35 V, where the source sits highest.
* Prints pair_vsd_mv (at CM 0 V, the smaller of the two sides) and tail_vsd_mv (at CM 0.35 V), and both
* at the other end for the record.

.include $ROOT/circuits/kamsa_col.spice
.option method=gear reltol=1e-4 rshunt=1e12
XCOL vdd 0 ibias bl blr vcal strobe zero zero zero zero zero zero zero zero dout doutb kamsa_col
.include $ROOT/benches/inc/sources.spice
VSUP vdd 0 {vdd}
VIBIAS ibias_m ibias 0
.param cm=0
VBLS bl_s 0 {cm}
VBLRS blr_s 0 {cm}
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1
* DOUT's load in the product: the FSM's input buffer (benches/inc/fsm.spice)
XBDL dout_l dout vdd 0 sg13g2_buf_1

.control
save all
op
let pair0 = min(v(xcol.xpa.s) - v(xcol.fp), v(xcol.xpa.s) - v(xcol.fn)) * 1e3
let tail0 = (v(vdd) - v(xcol.xpa.s)) * 1e3
alterparam cm=0.35
reset
op
let pair35 = min(v(xcol.xpa.s) - v(xcol.fp), v(xcol.xpa.s) - v(xcol.fn)) * 1e3
let tail35 = (v(vdd) - v(xcol.xpa.s)) * 1e3
let pair_vsd_mv = op1.pair0
let tail_vsd_mv = tail35
let pair_vsd_cm350_mv = pair35
let tail_vsd_cm0_mv = op1.tail0
print pair_vsd_mv tail_vsd_mv pair_vsd_cm350_mv tail_vsd_cm0_mv
.endc
.end
