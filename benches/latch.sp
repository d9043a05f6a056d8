kamsa_latch block bench: decision time, errors, supply current, kickback, start-up
* The block's supply ramps from 0 (10 to 110 ns) with STROBE low, then STROBE runs at 20 MHz (50 %).
* INP and INN come from two bench sources through kit rhigh resistors of about 200 kOhm (the preamp's
* triode loads) with 20 fF of kit MIM capacitance on each input node. The difference alternates sign on
* every strobe, switched 2 ns after each rising edge of the strobe source, so that every decision must
* toggle Q. STROBE comes through two kit inverters; Q drives a kit buffer (the DOUT path).
*
* Parameters: vid = input difference (alternating +vid and -vid at the latch's input nodes), vcm = input
* common mode (default vdd - 0.15 V, the middle of the preamp's VDD - 0.1 to VDD - 0.25 V), vofs = a
* fixed difference added to every strobe (0; an offset search runs vid = 0 and moves vofs),
* nskip = strobes not counted (2: the first follows power-up), ncount = strobes counted (10), per = the
* strobe period (50 ns), tmax = the transient's largest step (20 ps), ramp = a difference swept
* linearly over the counted strobes, from -ramp/2 at the first to +ramp/2 at the last (0; the offset
* search of kamsa/latch_offset.py runs vid = 0, a ramp and a short period, and reads the strobe where
* Q turns to 1).
*
* Figures, over the counted strobes:
*   t_dec_ns    worst delay, STROBE pin 50 % to Q 50 %, of the strobes that toggled Q correctly
*               (nan when no strobe did)
*   errors      strobes where Q did not go from the other level to the expected one (below 10 % or
*               above 90 % of vdd) within 3 ns of the STROBE pin's rising edge
*   ones        strobes that left Q high just before STROBE fell (for the offset search)
*   idd_ua      the block's average supply current over the counted strobe periods (whole periods)
*   kick_mv     worst peak kickback on either input after a rising edge of STROBE: the input's voltage
*               minus that of the reference network (below), which is loaded by a latch never strobed
*   t_kick_ns   worst time from the STROBE pin's rising edge until the kickback on both inputs stays
*               within 1 mV (0 if it never left)
*   vin_err_mv  worst differential error at the latch inputs at a rising edge: (INP - INN) minus the
*               sources' difference, i.e. what kickback and settling leave for the decision
*   q0_v        Q just before the first strobe (after the supply ramp): must be a logic level
*   dec<k>, vd<k>_mv   with ramp > 0 only: Q (1 or 0) just before STROBE falls on the k-th counted
*               strobe, and the sources' difference at its rising edge (mV)

.include $ROOT/circuits/kamsa_latch.spice

.param vid=36m vcm={vdd-0.15} vofs=0 nskip=2 ncount=10 ramp=0
.param t1=200n per=50n tramp=100n tmax=20p
.param tstop={t1+(nskip+ncount)*per}
.csparam vddc={vdd}
.csparam vidc={vid}
.csparam vofsc={vofs}
.csparam nskipc={nskip}
.csparam ncountc={ncount}
.csparam t1c={t1}
.csparam perc={per}
.csparam rampc={ramp}
.csparam tstopc={tstop}
.csparam tmaxc={tmax}

* supplies: the bench's cells from VDDB, the block alone from VDDL (its current is idd_ua)
VDDB vddb 0 {vdd}
VDDL vddl 0 PWL(0 0 10n 0 {10n+tramp} {vdd})

* strobe: pulse source, two kit inverters (real edges), the block's STROBE pin
VCK ck0 0 PULSE(0 {vdd} {t1} 0.2n 0.2n {per/2-0.2n} {per})
XC1 ckb ck0 vddb 0 sg13g2_inv_1
XC2 strobe ckb vddb 0 sg13g2_inv_1

* inputs: strobe 1 sees INP below INN, then the sign flips 2 ns after every rising edge
VSP sp0 0 PULSE({vcm+vofs/2-vid/2} {vcm+vofs/2+vid/2} {t1+2n} 0.5n 0.5n {per-0.5n} {2*per})
VSN sn0 0 PULSE({vcm-vofs/2+vid/2} {vcm-vofs/2-vid/2} {t1+2n} 0.5n 0.5n {per-0.5n} {2*per})
* the ramp (zero unless ramp is set): half of it on each side, flat outside the counted strobes
.param ta={t1+nskip*per} tb={t1+(nskip+ncount-1)*per}
VRP sp sp0 PWL(0 {-ramp/4} {ta} {-ramp/4} {tb} {ramp/4})
VRN sn sn0 PWL(0 {ramp/4} {ta} {ramp/4} {tb} {-ramp/4})
* rhigh 0.5 um x 62 um: 200 kOhm at tt (318 kOhm slow, 137 kOhm fast, measured)
XRP sp inp 0 rhigh w=0.5u l=62u
XRN sn inn 0 rhigh w=0.5u l=62u
* cmim 3.65 um x 3.65 um: 20.6 fF at tt (22.6 slow, 18.6 fast, measured)
XCP inp 0 cap_cmim w=3.65u l=3.65u
XCN inn 0 cap_cmim w=3.65u l=3.65u

XDUT vddl 0 inp inn strobe q qb kamsa_latch
XLD dout q vddb 0 sg13g2_buf_1

* kickback reference: the same sources, resistors and capacitors, loaded by a second kamsa_latch that is
* never strobed (STROBE held low by a kit inverter): its inputs show the settling alone, so the DUT's
* inputs minus these are the kickback alone
VDDR vddr 0 PWL(0 0 10n 0 {10n+tramp} {vdd})
XRPR sp inpr 0 rhigh w=0.5u l=62u
XRNR sn innr 0 rhigh w=0.5u l=62u
XCPR inpr 0 cap_cmim w=3.65u l=3.65u
XCNR innr 0 cap_cmim w=3.65u l=3.65u
XC3 strober vddb vddb 0 sg13g2_inv_1
XREF vddr 0 inpr innr strober qr qbr kamsa_latch

.option method=gear reltol=1e-4

.control
save v(strobe) v(q) v(inp) v(inn) v(inpr) v(innr) v(sp) v(sn) i(vddl)
tran 2p $&tstopc 0 $&tmaxc
let hv = vddc/2
let npts = length(time)
let idx = vector(npts)
let big = npts + 1
let ntot = nskipc + ncountc
let nk = 1
let tdw = -1
let nerr = 0
let nones = 0
let kickw = 0
let tkw = 0
let errw = 0
let kpa = abs(v(inp) - v(inpr))
let kna = abs(v(inn) - v(innr))
let kabs = kpa * (kpa ge kna) + kna * (kpa lt kna)
let dfe = (v(inp) - v(inn)) - (v(sp) - v(sn))
let qhi = v(q) gt hv
let sup = v(strobe) gt hv
while nk le ntot
  * the STROBE pin's rising 50 % crossing in this strobe's window, interpolated
  let tw0 = t1c + (nk - 1)*perc - 2n
  let tw1 = tw0 + perc/2
  let win = (time gt tw0) * (time lt tw1)
  let cand = win * sup * idx + (1 - win * sup) * big
  let ix = vecmin(cand)
  if ix ge npts
    echo "latch bench: no STROBE edge in strobe window $&nk"
    let nerr = nerr + 1
    let nk = nk + 1
    continue
  end
  let ts = time[ix-1] + (time[ix]-time[ix-1])*(hv - v(strobe)[ix-1])/(v(strobe)[ix] - v(strobe)[ix-1])
  * the expected decision: the sources' difference at the edge (still the previous strobe's value)
  let vexp = v(sp)[ix] - v(sn)[ix]
  let want = vexp gt 0
  * Q just before the edge, 3 ns after it, and just before STROBE falls
  let ia = ix - 1
  let t3 = ts + 3n
  let m3 = (time ge t3)
  let cand = m3 * idx + (1 - m3) * big
  let ib = vecmin(cand)
  let tf = ts + perc/2 - 1n
  let mf = (time ge tf)
  let cand = mf * idx + (1 - mf) * big
  let ic = vecmin(cand)
  let qa = v(q)[ia]
  let qb3 = v(q)[ib]
  let qf = v(q)[ic]
  let counted = nk gt nskipc
  if counted
    if qf gt hv
      let nones = nones + 1
    end
    if rampc gt 0
      let kc = nk - nskipc
      set kcs = "$&kc"
      let qd = qf gt hv
      let vdm = vexp * 1e3
      echo "dec{$kcs} = $&qd"
      echo "vd{$kcs}_mv = $&vdm"
    end
    let okpre = (want * (qa lt 0.1*vddc)) + ((1 - want) * (qa gt 0.9*vddc))
    let okpost = (want * (qb3 gt 0.9*vddc)) + ((1 - want) * (qb3 lt 0.1*vddc))
    if okpre * okpost
      * first 50 % crossing of Q after the edge, interpolated
      let wq = (time gt ts) * (time le time[ib])
      let cand = wq * (qhi eq want) * idx + (1 - wq * (qhi eq want)) * big
      let iq = vecmin(cand)
      let tq = time[iq-1] + (time[iq]-time[iq-1])*(hv - v(q)[iq-1])/(v(q)[iq] - v(q)[iq-1])
      let tdk = tq - ts
      if tdk gt tdw
        let tdw = tdk
      end
    else
      let nerr = nerr + 1
    end
    * kickback: the inputs minus the reference's, from the edge to 1 ns before the next one
    let wk = (time gt ts) * (time lt ts + perc - 1n)
    let dev = kabs * wk
    let pk = vecmax(dev)
    if pk gt kickw
      let kickw = pk
    end
    let tl = vecmax((dev gt 1m) * time) - ts
    if tl gt tkw
      let tkw = tl
    end
    let ek = abs(dfe[ix])
    if ek gt errw
      let errw = ek
    end
  end
  let nk = nk + 1
end
* average supply current over the counted whole periods
let ta = t1c + nskipc*perc
let tb = ta + ncountc*perc
let ivd = -i(vddl)
let qdd = integ(ivd)
let m0 = (time ge ta) * idx + (1 - (time ge ta)) * big
let ja = vecmin(m0)
let m1 = (time ge tb) * idx + (1 - (time ge tb)) * big
let jb = vecmin(m1)
let iddua = (qdd[jb] - qdd[ja])/(time[jb] - time[ja])*1e6
* Q before the first strobe
let mq = (time ge t1c - 5n) * idx + (1 - (time ge t1c - 5n)) * big
let iq0 = vecmin(mq)
let q0v = v(q)[iq0]
let tdns = tdw*1e9
let kickmv = kickw*1e3
let tkns = tkw*1e9
if tkns lt 0
  let tkns = 0
end
let errmv = errw*1e3
if tdw gt 0
  echo "t_dec_ns = $&tdns"
else
  echo "t_dec_ns = nan"
end
echo "errors = $&nerr"
echo "ones = $&nones"
echo "idd_ua = $&iddua"
echo "kick_mv = $&kickmv"
echo "t_kick_ns = $&tkns"
echo "vin_err_mv = $&errmv"
echo "q0_v = $&q0v"
.endc
.end
