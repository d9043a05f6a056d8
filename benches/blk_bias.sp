KAMSA blk_bias: start-up of kamsa_bias's outputs from VDD = 0
* VDD ramps from 0 to {vdd} in 1 us. IBIAS takes 2 uA from a bench PMOS mirror whose reference follows
* VDD up to 0.9 V. The bias block drives its loads in the column: the preamplifier (inputs at 0.15 V
* through 10 kOhm, its CM loop closed) and the trim DAC at code 0 (about 2.6 pF on VBP). t_start_us is
* the time from VDD's 90 % crossing after which VBN, VBNC and VBP all stay within 2 mV of their values at
* the end of the run (6 us); the start-up budget is 1 us (limit 2 us).

.include $ROOT/circuits/kamsa_col.spice
.option method=gear reltol=1e-4
.csparam vddc={vdd}

VSUP vdd 0 PWL(0 0 1u {vdd})
BIREF pref 0 I = {2u} * min(1, max(0, v(vdd) / 0.9))
XMPR pref pref vdd vdd sg13_lv_pmos w=2u l=2u
XMPO ibias pref vdd vdd sg13_lv_pmos w=2u l=2u
VINS in_s 0 0.15
XRINP in_s inp 0 rppd w=0.5u l=17.7u
XRINN in_s inn 0 rppd w=0.5u l=17.7u
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1

XBI vdd 0 ibias vbn vbnc vbp kamsa_bias
XPA vdd 0 inp inn outp outn fp fn vbn vbnc vbp cmg cmg zero kamsa_preamp
XDA vdd 0 vbp zero zero zero zero zero zero zero fp fn kamsa_trimdac

.control
save v(vdd) v(vbn) v(vbnc) v(vbp)
tran 2n 6u
meas tran t90 when v(vdd)=0.9*vddc rise=1
meas tran vbn_f find v(vbn) at=6u
meas tran vbnc_f find v(vbnc) at=6u
meas tran vbp_f find v(vbp) at=6u
let e1 = abs(v(vbn) - vbn_f)
let e2 = abs(v(vbnc) - vbnc_f)
let e3 = abs(v(vbp) - vbp_f)
let dev = e1 * (e1 ge e2) * (e1 ge e3) + e2 * (e2 gt e1) * (e2 ge e3) + e3 * (e3 gt e1) * (e3 gt e2)
meas tran tset when dev=2m fall=last
let t_start_us = (tset - t90) / 1e-6
print t_start_us vbn_f vbnc_f vbp_f
.endc
.end
