KAMSA cmfb: loop gain and phase margin of the preamplifier's common-mode loop
* The CM loop of kamsa_preamp runs from its CM amplifier's output (pin CMO) to the loads' gates (pin CMG);
* the column joins the two pins, and here the probe below joins them. The probe breaks the loop with a
* series voltage source VPRB (CMG = CMO + VPRB) and a current source IPRB into CMO, each in its own AC run,
* and the measurement section computes the return ratio T from the two runs: for a driver that delivers
* Gm v(CMG) into an admittance Yd at CMO, and a load admittance Yl at CMG,
*     run 1 (1 V in series):  X1 = v(CMO),  run 2 (1 A into CMO):  X2 = v(CMO),  S2 = current into CMG,
*     Yl = S2 / X2,  Yd - Gm = 1/X2 - Yl,  Gm = X1 (Yd - Gm) + Yl (X1 + 1),  T = -Gm / (Yd + Yl).
* T is positive at low frequency for negative feedback; pm_deg = 180 + phase(T) where |T| = 1, the
* phase counted from its low-frequency value. A loop with T below 1 at low frequency (positive feedback
* gives T < 0) prints pm_deg = -180.
* tests/test_cmfb.py runs this measurement section on a loop of known T.
*
* Each block is loaded as in the column: the calibration switches on the inputs (CAL = 1, inputs at VCAL
* = 0.15 V), the trim DAC at code 0 on the folding nodes, the latch on the outputs (STROBE low, its
* reset phase, the preamplifier's equalizer open; its output Q driving a kit buffer as DOUT does in the
* column) and the column's estimated wire loads, the inputs' included. The bitlines come through 10 kOhm
* onto 100 fF, as in every column bench.

* --- circuit ------------------------------------------------------------------------------------
.include $ROOT/circuits/kamsa_bias.spice
.include $ROOT/circuits/kamsa_preamp.spice
.include $ROOT/circuits/kamsa_trimdac.spice
.include $ROOT/circuits/kamsa_calsw.spice
.include $ROOT/circuits/kamsa_latch.spice
.option method=gear reltol=1e-4 rshunt=1e12
VSUP vdd 0 {vdd}
BIREF pref 0 I = {2u}
XMPR pref pref vdd vdd sg13_lv_pmos w=2u l=2u
XMPO ibias pref vdd vdd sg13_lv_pmos w=2u l=2u
VCALS vcal_s 0 0.15
XRCAL vcal_s vcal 0 rppd w=0.5u l=1.8u
VBLS bl_s 0 0.15
XRBL bl_s bl 0 rppd w=0.5u l=17.7u
XCBL bl 0 cap_cmim w=8.2u l=8.2u
XRBLR bl_s blr 0 rppd w=0.5u l=17.7u
XCBLR blr 0 cap_cmim w=8.2u l=8.2u
* control pins from tie levels through kit buffers: CAL = 1, code 0, TH = 0, STROBE = 0
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo
XBCAL cal hi vdd 0 sg13g2_buf_1
XBLO code0 lo vdd 0 sg13g2_buf_1
XSW vdd 0 bl blr vcal cal inp inn kamsa_calsw
XBI vdd 0 ibias vbn vbnc vbp kamsa_bias
XPA vdd 0 inp inn outp outn fp fn vbn vbnc vbp cmo cmg code0 kamsa_preamp
XDA vdd 0 vbp code0 code0 code0 code0 code0 code0 code0 fp fn kamsa_trimdac
XLA vdd 0 outp outn code0 q qb kamsa_latch
XLDQ q_l q vdd 0 sg13g2_buf_1
CWINP inp 0 4f
CWINN inn 0 4f
CWOUTP outp 0 3f
CWOUTN outn 0 3f
CWFP fp 0 6f
CWFN fn 0 6f

* --- measurement: the probe between CMO and CMG, and the return ratio ------------------------------
.param inj=0
VPRB cmg cmo DC 0 AC {1-inj}
IPRB 0 cmo DC 0 AC {inj}
.control
op
ac dec 40 100 10g
let x1 = v(cmo)
alterparam inj=1
reset
ac dec 40 100 10g
let x2 = v(cmo)
let s2 = -i(vprb)
let yl = s2 / x2
let ydg = 1 / x2 - yl
let gm = ac1.x1 * ydg + yl * (ac1.x1 + 1)
let tloop = -gm / (ydg + gm + yl)
let tmag = abs(tloop)
let tph = 180 / pi * cph(tloop)
let tdb = db(tloop)
meas ac t_dc_db find tdb at=100
* the phase is counted from its low-frequency value. T below 1 (or negative, positive feedback) at low
* frequency means that the loop does not hold the common mode at all: pm_deg is then -180, a failing figure
let ph_dc = tph[0]
let t_low = real(tloop[0])
if t_low < 1
  echo "* the CM loop has no gain above 1 at low frequency (T = $&t_low): it does not regulate"
  let pm_deg = -180
  let ugf_mhz = 0
else
  meas ac ugf when tmag=1 fall=1
  meas ac ph_ugf find tph when tmag=1 fall=1
  let pm_deg = ph_ugf - ph_dc + 180
  let ugf_mhz = ugf / 1e6
end
print t_dc_db pm_deg ugf_mhz
.endc
.end
