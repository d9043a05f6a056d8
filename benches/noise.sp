KAMSA noise: input-referred noise of the preamplifier with the latch as its load, an estimate from .noise
* ngspice has no periodic noise analysis, and its devices are silent in transient, so this is an
* estimate: .noise of the column at its operating point (CAL = 0, code 0, STROBE low: the latch in its
* reset phase loads the outputs, and the preamplifier's equalizer is open), output noise v(outp, outn)
* integrated from 100 Hz to 10 GHz (the preamplifier's own bandwidth limits it; the latch samples the
* outputs at the strobe), divided by the low-frequency gain from the bitline difference. The latch's own
* noise during its decision is not in it. The bitlines come through 10 kOhm onto 100 fF (kit rppd and
* MIM), as in every column bench: the kit's rppd makes thermal noise in .noise (tests/test_noise.py), so
* the figure includes the bitline's own resistance noise as the preamplifier's bandwidth passes it. DOUT
* drives a kit buffer, as in the decks with the FSM.
* Prints vn_rms_mv (input-referred, rms), gain and the output noise.

.include $ROOT/circuits/kamsa_col.spice
* rshunt: without it the operating point failed at slow (ss, 1.08 V, -40 C), as in the CM loop bench
.option rshunt=1e12

VSUP vdd 0 {vdd}
BIREF pref 0 I = {2u}
XMPR pref pref vdd vdd sg13_lv_pmos w=2u l=2u
XMPO ibias pref vdd vdd sg13_lv_pmos w=2u l=2u
VBLS bl_s 0 DC 0.15 AC 0.5
VBLRS blr_s 0 DC 0.15 AC -0.5
XRBL bl_s bl 0 rppd w=0.5u l=17.7u
XCBL bl 0 cap_cmim w=8.2u l=8.2u
XRBLR blr_s blr 0 rppd w=0.5u l=17.7u
XCBLR blr 0 cap_cmim w=8.2u l=8.2u
VCALS vcal_s 0 0.15
XRCAL vcal_s vcal 0 rppd w=0.5u l=1.8u
XCCAL vcal 0 cap_cmim w=26u l=26u
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1
XCOL vdd 0 ibias bl blr vcal zero zero zero zero zero zero zero zero zero dout doutb kamsa_col
XLDOUT dout_l dout vdd 0 sg13g2_buf_1

.control
op
ac dec 20 100 10g
let gd = abs(v(xcol.outp) - v(xcol.outn))
meas ac gain find gd at=1k
noise v(xcol.outp, xcol.outn) vbls dec 20 100 10g
setplot noise2
let vout_rms_mv = onoise_total * 1e3
let vn_rms_mv = onoise_total / ac1.gain * 1e3
let gain_dd = ac1.gain
print gain_dd vout_rms_mv vn_rms_mv
.endc
.end
