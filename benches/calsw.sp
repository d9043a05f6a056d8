KAMSA calibration switch block bench: off leakage, on-resistance, input settling, charge injection
* Two copies of kamsa_calsw:
*  XT (transient): BL and BLREF from bench sources through 10 kOhm of kit rhigh, 100 fF of kit MIM
*     bitline capacitance at the pins; INP and INN loaded by the preamplifier's input devices
*     (stand-in: sg13_lv_pmos 144u/0.75u, gate at INP or INN, source 0.45 V, drain 0.15 V, bulk VDD);
*     VCAL from a 0.15 V source through 2 kOhm of kit rppd, 1 pF of kit MIM; CAL from a kit buffer.
*     A reference bitline with no switch (the same source, resistor, bitline and load) gives the
*     settling that the bitline alone would have.
*  XL (operating points): every pin held by a bench source, whose currents are the measurement.
*
* Figures:
*   leak_na      largest off leakage into the input net: CAL = 1, BL and BLREF at 0 and 0.35 V, INP and
*                INN held at VCAL: the current into INP/INN; CAL = 0, INP = BL and INN = BLREF at 0 and
*                0.35 V: the current into the whole input net (INP plus BL), i.e. from VCAL
*   leak_cal1_na, leak_cal0_na   the two modes
*   ron_kohm     BL to INP with CAL = 0, worst of BL at 0, 0.175 and 0.35 V (1 mV across)
*   ron_shunt_kohm  INP to VCAL with CAL = 1 (1 mV across)
*   inet_cal0_na the whole current that the block drives into the input net with CAL = 0 (off paths
*                plus the gate current of the closed series switches, ig_on_na); not part of leak_na
*   t_settle_ns  INP within 0.1 mV of its final value after a BL step, worst of 0 -> 0.35 V and
*                0.35 -> 0.353 V (t_settle_350mv_ns, t_settle_3mv_ns); *_ref_ns the same without switch
*   dq_mv        INP - INN, 25 ns after CAL falls (BL = BLREF = VCAL = 0.15 V); dq_peak_mv its peak;
*                dq_se_mv the largest single-ended excursion of INP in those 25 ns (charge injection)
* Run time: about 3 s.

.include $ROOT/circuits/kamsa_calsw.spice

VDD vdd 0 {vdd}

* ---------------- transient copy ----------------
* VCAL source with real impedance and decoupling
VVCAL vcal_src 0 0.15
XRVCAL vcal_src vcal 0 rppd w=0.5u l=3.5u
XCVCAL vcal 0 cap_cmim w=26u l=26u
* CAL: bench pulse through a kit buffer; falls at 40 ns
VCALIN cal_in 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
XBCAL cal cal_in vdd 0 sg13g2_buf_1
* bitline sources: 0.15 V (= VCAL) until 100 ns, 0 V until 200 ns, 0.35 V until 400 ns, then BL +3 mV
VBLS bl_src 0 PWL(0 0.15 100n 0.15 100.1n 0 200n 0 200.1n 0.35 400n 0.35 400.1n 0.353)
VBLRS blref_src 0 PWL(0 0.15 100n 0.15 100.1n 0 200n 0 200.1n 0.35)
* 10 kOhm of rhigh (estimate of the bitline's source) and 100 fF of bitline
XRBL bl_src bl 0 rhigh w=0.5u l=3.3u
XRBLR blref_src blref 0 rhigh w=0.5u l=3.3u
XCBL bl 0 cap_cmim w=8.1u l=8.1u
XCBLR blref 0 cap_cmim w=8.1u l=8.1u
XT vdd 0 bl blref vcal cal inp inn kamsa_calsw
* preamplifier input devices (load)
VPS ps 0 0.45
VPD pd 0 0.15
XLP pd inp ps vdd sg13_lv_pmos w=144u l=0.75u ng=16
XLN pd inn ps vdd sg13_lv_pmos w=144u l=0.75u ng=16
* reference: the same bitline straight into the same load
XRREF bl_src blx 0 rhigh w=0.5u l=3.3u
XCREF blx 0 cap_cmim w=8.1u l=8.1u
XLR pd blx ps vdd sg13_lv_pmos w=144u l=0.75u ng=16

* ---------------- operating-point copy ----------------
VLCAL lcal_in 0 {vdd}
XBLCAL lcal lcal_in vdd 0 sg13g2_buf_1
VLVCAL lvcal 0 0.15
VLBL lbl 0 0
VLBLR lblr 0 0
VLINP linp 0 0.15
VLINN linn 0 0.15
XL vdd 0 lbl lblr lvcal lcal linp linn kamsa_calsw

.option method=gear reltol=1e-5

.control
save vlinp#branch vlinn#branch vlbl#branch vlblr#branch v(vdd)
save @n.xl.xh1p.nsg13_lv_nmos[ids] @n.xl.xt1p.nsg13_lv_nmos[ids] @n.xl.xh1n.nsg13_lv_nmos[ids] @n.xl.xt1n.nsg13_lv_nmos[ids]
save @n.xl.xs1p.nsg13_lv_nmos[igs] @n.xl.xs1p.nsg13_lv_nmos[igd] @n.xl.xs2p.nsg13_lv_nmos[igs] @n.xl.xs2p.nsg13_lv_nmos[igd]
* --- leakage, CAL = 1: INP and INN held at VCAL, BL and BLREF at 0 and 0.35 V ---
* (each op makes a new plot: figures are carried in variables)
set lk1 = ( )
op
let vh = 0.5 * v(vdd)
set vhalf = "$&vh"
foreach vb 0 0.35
  alter vlbl dc = $vb
  alter vlblr dc = $vb
  op
  let l1 = abs(vlinp#branch)
  let l2 = abs(vlinn#branch)
  echo "leak with CAL high, bitlines at $vb V: into INP $&l1 A, into INN $&l2 A"
  set lk1 = ( $lk1 $&l1 $&l2 )
  let i1 = vlinp#branch
  set inp1 = "$&i1"
end
* --- shunt on-resistance, CAL = 1: INP 1 mV above VCAL ---
alter vlinp dc = 0.151
op
let rsh = 1m / abs(vlinp#branch - $inp1)
echo "shunt on-resistance: $&rsh Ohm"
set rshv = "$&rsh"
alter vlinp dc = 0.15
* --- leakage, CAL = 0: INP = BL and INN = BLREF at 0 and 0.35 V ---
* The bench sources measure all that the block drives into the input net (INP plus BL); that
* includes the gate current of the closed series switches, which is no off-switch leakage: the
* off paths' share is read from the devices that touch the net (shunt XH1, tie XT1).
alter vlcal dc = 0
set lk0 = ( )
set net0 = ( )
set igs0 = ( )
foreach vb 0 0.35
  alter vlbl dc = $vb
  alter vlblr dc = $vb
  alter vlinp dc = $vb
  alter vlinn dc = $vb
  op
  let n1 = abs(vlinp#branch + vlbl#branch)
  let n2 = abs(vlinn#branch + vlblr#branch)
  let o1 = abs(@n.xl.xh1p.nsg13_lv_nmos[ids]) + abs(@n.xl.xt1p.nsg13_lv_nmos[ids])
  let o2 = abs(@n.xl.xh1n.nsg13_lv_nmos[ids]) + abs(@n.xl.xt1n.nsg13_lv_nmos[ids])
  let g1 = @n.xl.xs1p.nsg13_lv_nmos[igs] + @n.xl.xs1p.nsg13_lv_nmos[igd] + @n.xl.xs2p.nsg13_lv_nmos[igs] + @n.xl.xs2p.nsg13_lv_nmos[igd]
  echo "leak with CAL low, inputs at $vb V: off paths $&o1 A and $&o2 A, gate current of the closed switches $&g1 A, whole net $&n1 A and $&n2 A"
  set lk0 = ( $lk0 $&o1 $&o2 )
  set net0 = ( $net0 $&n1 $&n2 )
  set igs0 = ( $igs0 $&g1 )
end
* --- on-resistance, CAL = 0: 1 mV from BL to INP ---
set rons = ( )
foreach vb 0 0.175 0.35
  alter vlbl dc = $vb
  alter vlinp dc = $vb
  op
  let ia = vlinp#branch
  set ias = "$&ia"
  alter vlbl dc = $vb + 1m
  op
  let r = 1m / abs(vlinp#branch - $ias)
  echo "on-resistance with the inputs at $vb V: $&r Ohm"
  set rons = ( $rons $&r )
end
* --- transient ---
save v(inp) v(inn) v(blx) v(cal)
tran 0.02n 550n 0 0.2n
compose lkv1 values $lk1
compose lkv0 values $lk0
compose netv values $net0
compose igv values $igs0
compose ronv values $rons
let leak_cal1_na = vecmax(lkv1) * 1e9
let leak_cal0_na = vecmax(lkv0) * 1e9
let inet_cal0_na = vecmax(netv) * 1e9
let ig_on_na = vecmax(igv) * 1e9
if leak_cal1_na > leak_cal0_na
  let leak_na = leak_cal1_na
else
  let leak_na = leak_cal0_na
end
let ron_kohm = vecmax(ronv) / 1000
let ron_shunt_kohm = $rshv / 1000
* CAL fell at the buffer's output: time of the edge
meas tran tcal when v(cal)=$vhalf fall=1
let tq = tcal + 25n
let vdiff = v(inp) - v(inn)
meas tran vd25 find vdiff at=$&tq
meas tran vinp0 find v(inp) at=39n
let dq_mv = vd25 * 1000
meas tran dqmax max vdiff from=$&tcal to=$&tq
meas tran dqmin min vdiff from=$&tcal to=$&tq
meas tran semax max v(inp) from=$&tcal to=$&tq
meas tran semin min v(inp) from=$&tcal to=$&tq
if abs(dqmax) > abs(dqmin)
  let dq_peak_mv = 1000 * abs(dqmax)
else
  let dq_peak_mv = 1000 * abs(dqmin)
end
if (semax - vinp0) > (vinp0 - semin)
  let dq_se_mv = 1000 * (semax - vinp0)
else
  let dq_se_mv = 1000 * (vinp0 - semin)
end
* settling to 0.1 mV: last time that |v - final| crosses 0.1 mV after the step
meas tran vf1 find v(inp) at=399n
meas tran vf2 find v(inp) at=549n
meas tran vr1 find v(blx) at=399n
meas tran vr2 find v(blx) at=549n
* the window must end settled: the final values sit at the source's level (gate currents x 10 kOhm
* are tens of uV); otherwise the settling time below would be measured against a wrong target
if abs(vf1 - 0.35) > 0.5m
  echo "ERROR: INP not settled at 399 ns"
end
if abs(vf2 - 0.353) > 0.5m
  echo "ERROR: INP not settled at 549 ns"
end
let e1 = abs(v(inp) - vf1)
let e2 = abs(v(inp) - vf2)
let r1 = abs(v(blx) - vr1)
let r2 = abs(v(blx) - vr2)
meas tran ts1 when e1=1e-4 cross=last from=200n to=399n
meas tran ts2 when e2=1e-4 cross=last from=400n to=549n
meas tran tr1 when r1=1e-4 cross=last from=200n to=399n
meas tran tr2 when r2=1e-4 cross=last from=400n to=549n
let t_settle_350mv_ns = (ts1 - 200.05n) * 1e9
let t_settle_3mv_ns = (ts2 - 400.05n) * 1e9
let t_settle_350mv_ref_ns = (tr1 - 200.05n) * 1e9
let t_settle_3mv_ref_ns = (tr2 - 400.05n) * 1e9
if t_settle_350mv_ns > t_settle_3mv_ns
  let t_settle_ns = t_settle_350mv_ns
else
  let t_settle_ns = t_settle_3mv_ns
end
print leak_na leak_cal1_na leak_cal0_na inet_cal0_na ig_on_na ron_kohm ron_shunt_kohm
print t_settle_ns t_settle_350mv_ns t_settle_3mv_ns t_settle_350mv_ref_ns t_settle_3mv_ref_ns
print dq_mv dq_peak_mv dq_se_mv
.endc
.end
