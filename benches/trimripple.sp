KAMSA trim ripple: input-referred error of a cancelled trim code under a 60 mVpp, 33 MHz supply ripple
* The column's blocks wired as in kamsa_col (calibration switches, bias, preamplifier, trim DAC, latch,
* the estimated wire loads), with a fixed bench current of n LSB into the folding node FP standing in for
* the sinks' mismatch, and the DAC at code -n (TS = 1: its units into FN) cancelling it. The bench
* current comes from VSS and does not move with VDD, as the sinks' mismatch does not; what the DAC's
* current does under the ripple is then the error. No mismatch sample: with n = 0 the circuit is
* symmetric and any error left is the preamplifier's own.
*
* Mode: cal = 1 is the calibration vote (inputs shorted to VCAL = 0.15 V), cal = 0 a read (bitlines at
* 0.15 V). The latch is the outputs' load, held in its reset phase (STROBE low through a kit buffer), so
* that no decision's kickback moves the outputs, and the preamplifier's equalizer stays open (this bench
* reads the continuous-time amplifier; its records in docs/blocks.md predate the equalizer); the
* instants of the column's strobes come from the bench's strobe source (benches/inc/sources.spice),
* which drives no block here.
*
* Sequence: operating points first: the gain from a 1 mV bitline difference (cal = 0, code 0), then the
* bench current that cancels code -n at the DC supply (two points, one linear step: the preamplifier's
* output difference equals that of code 0). Then a transient: VDD flat at {vdd} until 400 ns, then the
* ripple, +-30 mV square wave of period 30.3 ns with 0.5 ns edges around {vdd} (two pulse sources in
* series, so the mean holds). The ripple's period against the 50 ns strobe steps the sampled phase by
* 0.65 of a period, so the 20 strobes from 0.51 to 1.46 us sample 20 phases 1.5 ns apart.
*
* Figures (input-referred: the output difference divided by the gain):
*   gain           the preamplifier's differential gain at DC, bitlines to outputs
*   imis_na        the bench current (n LSB) that cancels code -n; lsb_na = imis_na / n
*   vd_ref_mv      the output difference at the last two strobe instants before the ripple (mean)
*   e<k>_uv        k = 1..20: input-referred error at the k-th strobe instant under the ripple, i.e.
*                  (output difference - vd_ref) / gain, in uV
*   err_max_uv     the largest |e<k>|; err_lsb_uv = err_max_uv / n (n > 0)
*   zt_mohm        the transresistance from FP to the output difference at code 0 (10 nA more into FP)
*   gm_us          gain / zt: the input pair's transconductance as the column sees it (its gm/ID is
*                  gm_us / 2 uA, the current of one side)
*   lsb_in_uv      (n > 0) one LSB input-referred: lsb_na x zt / gain, both at code 0's operating point
*   env_max_uv     the largest |error| at any instant from 0.51 to 1.47 us (all phases, not only strobes)
* kamsa/trimripple.py runs this at n = 0, 9 and 31 and subtracts the n = 0 errors strobe by strobe.
* Run time (one thread): about a minute.

.include $ROOT/circuits/kamsa_bias.spice
.include $ROOT/circuits/kamsa_preamp.spice
.include $ROOT/circuits/kamsa_trimdac.spice
.include $ROOT/circuits/kamsa_calsw.spice
.include $ROOT/circuits/kamsa_latch.spice
.include $ROOT/benches/inc/sources.spice
.option method=gear reltol=1e-4 rshunt=1e12

.param n=31 cal=1 tr=400n
.csparam nc={n}
.csparam calc={cal}
.csparam vddc={vdd}

* supply: flat, then the ripple (A: +30 mV in the first half of each period, B: -30 mV in the second)
VSUP vdd_dc 0 {vdd}
VRA vdd_a vdd_dc PULSE(0 30m {tr} 0.5n 0.5n 14.65n 30.3n)
VRB vdd vdd_a PULSE(0 -30m {tr+15.15n} 0.5n 0.5n 14.65n 30.3n)
VIBIAS ibias_m ibias 0
VBLS bl_s 0 0.15
VBLRS blr_s 0 0.15

* control pins from bench levels through kit buffers: CAL, the code -n, STROBE held low
.param m4={floor(n/16) - 2*floor(n/32)} m3={floor(n/8) - 2*floor(n/16)} m2={floor(n/4) - 2*floor(n/8)}
.param m1={floor(n/2) - 2*floor(n/4)} m0={n - 2*floor(n/2)}
.csparam m4v={m4*vdd}
.csparam m3v={m3*vdd}
.csparam m2v={m2*vdd}
.csparam m1v={m1*vdd}
.csparam m0v={m0*vdd}
VCALP cal_s 0 {cal*vdd}
VTSP ts_s 0 {vdd*(n > 0)}
VTM4 tm4_s 0 0
VTM3 tm3_s 0 0
VTM2 tm2_s 0 0
VTM1 tm1_s 0 0
VTM0 tm0_s 0 0
XBCA calp cal_s vdd 0 sg13g2_buf_1
XBTS ts ts_s vdd 0 sg13g2_buf_1
XBT4 tm4 tm4_s vdd 0 sg13g2_buf_1
XBT3 tm3 tm3_s vdd 0 sg13g2_buf_1
XBT2 tm2 tm2_s vdd 0 sg13g2_buf_1
XBT1 tm1 tm1_s vdd 0 sg13g2_buf_1
XBT0 tm0 tm0_s vdd 0 sg13g2_buf_1
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1

* the blocks, wired as kamsa_col wires them (CMO and CMG joined)
XSW vdd 0 bl blr vcal calp inp inn kamsa_calsw
XBI vdd 0 ibias vbn vbnc vbp kamsa_bias
XPA vdd 0 inp inn outp outn fp fn vbn vbnc vbp cmg cmg zero kamsa_preamp
XDA vdd 0 vbp ts zero tm0 tm1 tm2 tm3 tm4 fp fn kamsa_trimdac
XLA vdd 0 outp outn zero q qb kamsa_latch
CWINP inp 0 4f
CWINN inn 0 4f
CWOUTP outp 0 3f
CWOUTN outn 0 3f
CWFP fp 0 6f
CWFN fn 0 6f

* the sinks' mismatch stand-in: a fixed current from VSS into FP
IMIS 0 fp DC 0

.control
save v(outp) v(outn) v(strobe) v(vdd) v(vbp)
* --- gain: read mode, code 0, 1 mV between the bitlines ---
alter vcalp dc = 0
alter vtsp dc = 0
op
let vd0 = v(outp) - v(outn)
alter vbls dc = 0.1505
alter vblrs dc = 0.1495
op
let gainv = (v(outp) - v(outn) - op1.vd0) / 1m
set gaintxt = "$&gainv"
alter vbls dc = 0.15
alter vblrs dc = 0.15
* --- the mode, code 0: the reference output difference ---
if calc > 0.5
  alter vcalp dc = $&vddc
end
op
let vdz = v(outp) - v(outn)
set vdztxt = "$&vdz"
* --- the transresistance from FP to the outputs at code 0: 10 nA more into FP ---
alter imis dc = 10n
op
let zt0 = (v(outp) - v(outn) - $vdztxt) / 10n
set zttxt = "$&zt0"
alter imis dc = 0
* --- code -n, and the bench current that cancels it ---
let imisv = 0
if nc > 0
  alter vtsp dc = $&vddc
  alter vtm4 dc = $&m4v
  alter vtm3 dc = $&m3v
  alter vtm2 dc = $&m2v
  alter vtm1 dc = $&m1v
  alter vtm0 dc = $&m0v
  let i1 = nc * 15n
  set i1txt = "$&i1"
  alter imis dc = $&i1
  op
  let va = v(outp) - v(outn)
  set vatxt = "$&va"
  let i2 = nc * 16.5n
  set i2txt = "$&i2"
  alter imis dc = $&i2
  op
  let vb = v(outp) - v(outn)
  let imisv = $i1txt + ($i2txt - $i1txt) * ($vdztxt - $vatxt) / (vb - $vatxt)
  alter imis dc = $&imisv
end
let imis_na = imisv * 1e9
set imistxt = "$&imis_na"
* --- transient: flat, then the ripple ---
tran 0.1n 1.5u 0 1n
let vd = v(outp) - v(outn)
let hv = vddc / 2
meas tran ta when v(strobe)=$&hv rise=7
meas tran tb when v(strobe)=$&hv rise=8
meas tran vda find vd at=$&ta
meas tran vdb find vd at=$&tb
let vdref = (vda + vdb) / 2
let vd_ref_mv = vdref * 1e3
let gain = $gaintxt
let imis_na = $imistxt
echo "gain = $&gain"
echo "imis_na = $&imis_na"
echo "vd_ref_mv = $&vd_ref_mv"
let errw = 0
let k = 1
while k le 20
  let rk = k + 10
  meas tran tk when v(strobe)=$&hv rise=$&rk
  meas tran vdk find vd at=$&tk
  let ek = (vdk - vdref) / gain * 1e6
  set ks = "$&k"
  echo "e{$ks}_uv = $&ek"
  if abs(ek) > errw
    let errw = abs(ek)
  end
  let k = k + 1
end
let err_max_uv = errw
echo "err_max_uv = $&err_max_uv"
if nc > 0
  let err_lsb_uv = errw / nc
  let lsb_na = imis_na / nc
  echo "err_lsb_uv = $&err_lsb_uv"
  echo "lsb_na = $&lsb_na"
  let lsb_in_uv = lsb_na * 1e-9 * $zttxt / gain * 1e6
  echo "lsb_in_uv = $&lsb_in_uv"
end
let zt_mohm = $zttxt * 1e-6
let gm_us = gain / $zttxt * 1e6
echo "zt_mohm = $&zt_mohm"
echo "gm_us = $&gm_us"
let win = (time gt 0.51u) * (time lt 1.47u)
let env = abs(vd - vdref) * win / gain * 1e6
let env_max_uv = vecmax(env)
echo "env_max_uv = $&env_max_uv"
.endc
.end
