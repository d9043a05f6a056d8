KAMSA blk_latch: decision time of kamsa_latch for a 3 mV read
* The supply ramps from 0 (10 to 110 ns) with STROBE low; STROBE then runs at 20 MHz from 200 ns, through
* two kit inverters. INP and INN sit at VDD - 0.15 V (the preamplifier's output level) with a difference
* of 36 mV, what a 3 mV read gives after the preamplifier's gain of 12 (benches/blk_preamp.sp at tt; the
* latch's own offset, 3.5 mV sigma, is why it never sees 3 mV unamplified). The sign flips 2 ns after
* every rising edge, first INP above INN: each strobe must toggle Q
* after the first. The inputs come through about 200 kOhm (kit rhigh, the preamplifier's loads) onto
* 20 fF (kit MIM); Q drives a kit buffer, as DOUT does. t_dec_ns is the worst of strobes 2 to 5, from
* the STROBE pin's 50 % rise to Q's next 50 % crossing: a wrong decision leaves Q for the next strobe,
* about 50 ns later, and a Q that never moves leaves a measure failed, which voids the run.

.include $ROOT/circuits/kamsa_col.spice
.option method=gear reltol=1e-4
.param vid=36m vcm={vdd-0.15} per=50n t1=200n
.csparam vddc={vdd}
.csparam t1c={t1}
.csparam perc={per}

VDDL vdd 0 PWL(0 0 10n 0 110n {vdd})
VDDB vddb 0 {vdd}
VCK ck0 0 PULSE(0 {vdd} {t1} 0.2n 0.2n {per/2-0.2n} {per})
XC1 ckb ck0 vddb 0 sg13g2_inv_1
XC2 strobe ckb vddb 0 sg13g2_inv_1
VSP sp 0 PULSE({vcm+vid/2} {vcm-vid/2} {t1+2n} 0.5n 0.5n {per-0.5n} {2*per})
VSN sn 0 PULSE({vcm-vid/2} {vcm+vid/2} {t1+2n} 0.5n 0.5n {per-0.5n} {2*per})
XRP sp inp 0 rhigh w=0.5u l=62u
XRN sn inn 0 rhigh w=0.5u l=62u
XCP inp 0 cap_cmim w=3.65u l=3.65u
XCN inn 0 cap_cmim w=3.65u l=3.65u

XDUT vdd 0 inp inn strobe q qb kamsa_latch
XLD dout q vddb 0 sg13g2_buf_1

.control
save v(strobe) v(q)
tran 5p 460n 0 20p
let hv = vddc / 2
* strobes 2 to 5 (the first sets Q from its power-up state): each must move Q within its own period
let k = 2
let tdw = 0
while k le 5
  let tsrc = t1c + (k - 1) * perc
  meas tran ts when v(strobe)=hv rise=1 td=$&tsrc
  meas tran tq when v(q)=hv cross=1 td=$&tsrc
  let d = tq - ts
  if d gt tdw
    let tdw = d
  end
  let k = k + 1
end
let t_dec_ns = tdw / 1e-9
print t_dec_ns
.endc
.end
