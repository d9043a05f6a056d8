KAMSA blk_preamp: differential gain and bandwidth of kamsa_preamp, loaded by the latch
* The preamplifier with its own bias block (IBIAS 2 uA from a bench PMOS mirror), the trim DAC at code 0
* on its folding nodes and the latch on its outputs (STROBE low: the latch's reset phase, the
* preamplifier's equalizer open): the block as it works
* in the column, with its CM loop closed (CMO and CMG joined). The inputs sit at 0.15 V (the calibration
* level) from bench sources through 10 kOhm; an AC difference of 1 V (0.5 V a side, opposite) drives
* them. gain is |v(outp) - v(outn)| / |v(inp) - v(inn)| at 1 kHz, measured at the block's pins;
* f3db_mhz is where it falls 3 dB below that.

.include $ROOT/circuits/kamsa_col.spice
.option method=gear reltol=1e-4 rshunt=1e12

VSUP vdd 0 {vdd}
BIREF pref 0 I = {2u}
XMPR pref pref vdd vdd sg13_lv_pmos w=2u l=2u
XMPO ibias pref vdd vdd sg13_lv_pmos w=2u l=2u
VINP inp_s 0 DC 0.15 AC 0.5
VINN inn_s 0 DC 0.15 AC 0.5 180
XRINP inp_s inp 0 rppd w=0.5u l=17.7u
XRINN inn_s inn 0 rppd w=0.5u l=17.7u
* code 0 and STROBE low: a kit tie-low cell through a kit buffer
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1

XBI vdd 0 ibias vbn vbnc vbp kamsa_bias
XPA vdd 0 inp inn outp outn fp fn vbn vbnc vbp cmg cmg zero kamsa_preamp
XDA vdd 0 vbp zero zero zero zero zero zero zero fp fn kamsa_trimdac
XLA vdd 0 outp outn zero q qb kamsa_latch

.control
op
ac dec 20 1k 1g
let gdiff = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain find gdiff at=1k
let g3 = gain / sqrt(2)
meas ac f3 when gdiff=g3 fall=1
let f3db_mhz = f3 / 1e6
print gain f3db_mhz
.endc
.end
