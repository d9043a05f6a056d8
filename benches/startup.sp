KAMSA startup: bias and preamplifier settle after VDD rises from 0, with no help
* VDD ramps from 0 to {vdd} in 1 us with STROBE running at 20 MHz. The switches pass the bitlines
* (CAL = 0, from a kit tie cell through a kit buffer) and the trim code is 0, so that the preamplifier
* amplifies a fixed 3 mV input difference at a common mode of 0.15 V: its differential output has a real
* final value to settle to, and a slow node anywhere in the path shows. The waveforms go to startup.txt;
* kamsa/settle.py prints t_settle_us, measured from VDD's 90 % crossing: the time after which VBN, VBP,
* VBNC and the outputs' common mode stay within 2 mV of their final values, and the differential output
* within 0.1 mV x gain of its own (the outputs sampled at the STROBE edges, where the latch reads them).

.include $ROOT/circuits/kamsa_col.spice
.option method=gear reltol=1e-4

VSUP vdd 0 PWL(0 0 1u {vdd})
BIREF pref 0 I = {2u} * min(1, max(0, v(vdd) / 0.9))
XMPR pref pref vdd vdd sg13_lv_pmos w=2u l=2u
XMPO ibias pref vdd vdd sg13_lv_pmos w=2u l=2u

* bitlines: 0.1515 and 0.1485 V through 10 kOhm onto 100 fF (as every column bench: kit rppd and MIM);
* VCAL 0.15 V through 1 kOhm onto 1 pF
VBLS bl_s 0 0.1515
VBLRS blr_s 0 0.1485
XRBL bl_s bl 0 rppd w=0.5u l=17.7u
XCBL bl 0 cap_cmim w=8.2u l=8.2u
XRBLR blr_s blr 0 rppd w=0.5u l=17.7u
XCBLR blr 0 cap_cmim w=8.2u l=8.2u
VCALS vcal_s 0 0.15
XRCAL vcal_s vcal 0 rppd w=0.5u l=1.8u
XCCAL vcal 0 cap_cmim w=26u l=26u

VSTRS strobe_s 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
XRSTR strobe_s strobe_r 0 rppd w=0.5u l=1.8u
XIS1 strobe_b strobe_r vdd 0 sg13g2_inv_1
XIS2 strobe strobe_b vdd 0 sg13g2_inv_2

* CAL = 0 and code 0: a kit tie-low cell through a kit buffer
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1

XCOL vdd 0 ibias bl blr vcal strobe zero zero zero zero zero zero zero zero dout doutb kamsa_col
* DOUT drives its next stage, a kit buffer, as in the decks with the FSM
XLDOUT dout_l dout vdd 0 sg13g2_buf_1

.control
save vdd strobe xcol.vbn xcol.vbp xcol.vbnc xcol.outp xcol.outn ibias xcol.xbi.k
tran 1n 5u
let vbn = v(xcol.vbn)
let vbp = v(xcol.vbp)
let vbnc = v(xcol.vbnc)
let outp = v(xcol.outp)
let outn = v(xcol.outn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(strobe) vbn vbp vbnc outp outn v(ibias) v(xcol.xbi.k)
.endc
.end
