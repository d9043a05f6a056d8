KAMSA trim DAC block bench: unit current, every code -31..+31, half unit, step errors, carry DNL
* kamsa_trimdac with its inputs from kit buffers, its folding-node outputs held at 0.17 V by bench
* sources (stand-in of the preamplifier's cascode sources, about 1/gm = 30 kOhm in the column, here
* ideal so that their currents are the measurement). VBP comes from a stand-in of the bias block's
* VBP leg: a PMOS diode 2u/2u carrying 1 uA into a bench sink, decoupled to VDD by a kit MIM cap.
*
* The code is swept as a bench voltage 0..62 (code = sweep - 31); bench behavioural sources turn it
* into CMOS levels at the kit buffers' inputs (TS = 1 for negative codes, TM4..TM0 = |code|). Two DC
* sweeps: TH = 0 (the codes) and TH = 1 (the half unit against TS).
*
* Figures (currents in nA, differential I(FP) - I(FN), positive = into FP):
*   lsb_na            unit current, end points: (I(+31) - I(-31)) / 62
*   i_p0_na .. i_p31_na, i_m1_na .. i_m31_na   the current at every code
*   i_half_na, half_lsb   the half unit at code 0 (TH = 1 minus TH = 0), and in LSB
*   max_step_err_lsb  largest |step / LSB - 1| over the 62 steps of the code
*   dnl_carry_p_lsb, dnl_carry_m_lsb   step 15 -> 16 and -15 -> -16, minus 1 LSB (signed)
*   dnl_carry_lsb     the larger magnitude of the two
*   leak_na           largest current into the folding node that no enabled unit feeds (TH = 0)
*   vdump_min_v, vdump_max_v   the DUMP node over the codes; vbp_v the bias node
* Run time (one thread): about 13 s of CPU at tt with the grouped units (21 s unit by unit, 2026-12-26).

.include $ROOT/circuits/kamsa_trimdac.spice

VDD vdd 0 {vdd}

* --- VBP stand-in (bias block's VBP leg) ---
XDB vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u
IB vbp 0 1u
XCB vbp vdd cap_cmim w=15u l=15u

* --- code stimulus: bench sweep -> CMOS levels -> kit buffers ---
VCODE code 0 31
VTHSEL thsel 0 0
BTS ts_in 0 V = {vdd} * u(30.5 - v(code))
BTH th_in 0 V = {vdd} * v(thsel)
BT0 t0_in 0 V = {vdd} * (floor(abs(v(code) - 31) + 0.5) - 2 * floor((floor(abs(v(code) - 31) + 0.5)) / 2))
BT1 t1_in 0 V = {vdd} * (floor((floor(abs(v(code) - 31) + 0.5)) / 2) - 2 * floor((floor(abs(v(code) - 31) + 0.5)) / 4))
BT2 t2_in 0 V = {vdd} * (floor((floor(abs(v(code) - 31) + 0.5)) / 4) - 2 * floor((floor(abs(v(code) - 31) + 0.5)) / 8))
BT3 t3_in 0 V = {vdd} * (floor((floor(abs(v(code) - 31) + 0.5)) / 8) - 2 * floor((floor(abs(v(code) - 31) + 0.5)) / 16))
BT4 t4_in 0 V = {vdd} * (floor((floor(abs(v(code) - 31) + 0.5)) / 16) - 2 * floor((floor(abs(v(code) - 31) + 0.5)) / 32))
XBTS ts ts_in vdd 0 sg13g2_buf_1
XBTH th th_in vdd 0 sg13g2_buf_1
XBT0 tm0 t0_in vdd 0 sg13g2_buf_1
XBT1 tm1 t1_in vdd 0 sg13g2_buf_1
XBT2 tm2 t2_in vdd 0 sg13g2_buf_1
XBT3 tm3 t3_in vdd 0 sg13g2_buf_1
XBT4 tm4 t4_in vdd 0 sg13g2_buf_1

* --- folding nodes held at 0.17 V; their currents are the measurement ---
VFP fp 0 0.17
VFN fn 0 0.17

XDUT vdd 0 vbp ts th tm0 tm1 tm2 tm3 tm4 fp fn kamsa_trimdac

* At tt and slow Newton fails at most code changes here (most likely the units' drain nodes, fed by
* current sources, while their switches' gates move within one iteration) and the point falls back
* to gmin stepping: itl2 = 8 gets there sooner (same figures to 1e-5 LSB as the default); the
* 1 TOhm shunts on every node cost 0.2 pA at a bit node (1e-5 LSB).
.option rshunt=1e12 itl2=8
* retry = 1 (kamsa/dacstep.py, after a failed run): itl2 = 50, for a sample whose sweep fails to converge
* with itl2 = 8 (slow, seed 18 of the trim DAC with its dummy drains: gmin and source stepping failed)
.param retry=0
.csparam retryc={retry}
.control
if retryc > 0
  option itl2=50
end
save vfp#branch vfn#branch v(vdd) v(code) v(xdut.dump) v(vbp) v(ts) v(tm0) v(tm4)
* --- TH = 0: every code ---
alter vthsel dc = 0
dc vcode 0 62 1
let c = v(code) - 31
let ifp = vfp#branch
let ifn = vfn#branch
let idiff = ifp - ifn
* a code that did not reach the block fails the run (buffers at the wrong level)
let tsok = vecmin((v(ts) gt 0.9 * v(vdd)) * (c lt 0) + (v(ts) lt 0.1 * v(vdd)) * (c ge 0))
let tmok = vecmin((v(tm4) gt 0.9 * v(vdd)) * (abs(c) ge 16) + (v(tm4) lt 0.1 * v(vdd)) * (abs(c) lt 16))
let odd = abs(c) - 2 * floor(abs(c) / 2)
let t0ok = vecmin((v(tm0) gt 0.9 * v(vdd)) * (odd gt 0.5) + (v(tm0) lt 0.1 * v(vdd)) * (odd lt 0.5))
if tsok < 1
  echo "ERROR: TS did not follow the code"
end
if t0ok < 1
  echo "ERROR: TM0 did not follow the code"
end
if tmok < 1
  echo "ERROR: TM4 did not follow the code"
end
let lsb = (idiff[62] - idiff[0]) / 62
let lsb_na = lsb * 1e9
let steps = idiff[1,62] - idiff[0,61]
let max_step_err_lsb = vecmax(abs(steps / lsb - 1))
let dnl_carry_p_lsb = (idiff[47] - idiff[46]) / lsb - 1
let dnl_carry_m_lsb = (idiff[16] - idiff[15]) / lsb - 1
if abs(dnl_carry_m_lsb) > abs(dnl_carry_p_lsb)
  let dnl_carry_lsb = abs(dnl_carry_m_lsb)
else
  let dnl_carry_lsb = abs(dnl_carry_p_lsb)
end
let leakp = vecmax(abs(ifp) * (c le 0))
let leakn = vecmax(abs(ifn) * (c ge 0))
if leakp > leakn
  let leak_na = leakp * 1e9
else
  let leak_na = leakn * 1e9
end
let vdump_min_v = vecmin(v(xdut.dump))
let vdump_max_v = vecmax(v(xdut.dump))
let vbp_v = v(vbp)[31]
let vsg_v = v(vdd)[31] - v(vbp)[31]
let i0 = idiff[31]
set lsbtxt = "$&lsb"
print lsb_na max_step_err_lsb dnl_carry_lsb dnl_carry_p_lsb dnl_carry_m_lsb leak_na
print vdump_min_v vdump_max_v vbp_v vsg_v
* every code, in nA
let k = 0
while k < 63
  let cc = abs(k - 31)
  let val = idiff[k] * 1e9
  set cs = "$&cc"
  if k < 31
    echo "i_m{$cs}_na = $&val"
  else
    echo "i_p{$cs}_na = $&val"
  end
  let k = k + 1
end
* --- TH = 1: the half unit steered against TS, at codes -1, 0, +1 ---
alter vthsel dc = 1
dc vcode 30 32 1
let ihd = vfp#branch - vfn#branch
let i_half_na = (dc1.idiff[31] - ihd[1]) * 1e9
let half_lsb = (dc1.idiff[31] - ihd[1]) / $lsbtxt
* rounding: with TH = 1 code +1 sits at +0.5 LSB, code 0 at -0.5, code -1 at -0.5 (half toward zero)
let i_th_p1_lsb = ihd[2] / $lsbtxt
let i_th_0_lsb = ihd[1] / $lsbtxt
let i_th_m1_lsb = ihd[0] / $lsbtxt
print i_half_na half_lsb i_th_p1_lsb i_th_0_lsb i_th_m1_lsb
.endc
.end
