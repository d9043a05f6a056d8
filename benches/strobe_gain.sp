KAMSA strobe_gain: the preamplifier's gain at the strobe with the equalizer running, and its intercept
* The block bench of the model (kamsa/model.py) for what the latch sees at each strobe. The column
* (kamsa_col: switches passing the bitlines, bias, preamplifier, trim DAC at code 0, latch) as in
* benches/fold.sp, but with the bench's strobe source (benches/inc/sources.spice: 20 MHz, 1 kOhm and two
* kit inverters) on its STROBE pin, which drives the latch and the preamplifier's equalizer: the
* equalizer shorts the outputs from about 2 ns after each rising edge to about 2 ns after the falling
* edge, so at a strobe the outputs hold what the preamplifier built up in the 23 ns since the switches
* opened. The bitlines come from the bench's sources through 10 kOhm onto 100 fF: first BL - BLREF = +d
* (from the operating point on), then -d, switched 2 ns after a rising edge of the strobe source (as the
* path's reads: each value holds from there to the next edge, 48 ns). At +d the first nfirst strobes are
* not counted (the column settles from its operating point, where the equalizer has not yet run, to its
* strobed state), at -d the first nlead; then ncount strobes are: OUTP - OUTN at the column's pins 0.2
* ns before the 50 % rising crossing of the STROBE pin (interpolated), and BL - BLREF at the bitline
* nodes at the same instant. DOUT drives a kit buffer (the FSM's input buffer).
*
* Figures, k = 1 .. 2 ncount in time order (the first ncount at +d, the rest at -d):
*   sg_vin<k>_mv    BL - BLREF at the read instant
*   sg_vout<k>_mv   OUTP - OUTN at the read instant
*   sg_edge<k>_ns   the STROBE pin's rising crossing, the read 0.2 ns before it
*   sg_points       the transient's time points (the bench's cost)
* kamsa/model.py (strobe_figures) takes the gain at the strobe A_s and the intercept from them, and checks
* that each level settled and that +d lies above -d.
*
* Parameters: d (the difference, V: 1 mV), nfirst (strobes not counted at +d: 5), nlead (strobes not
* counted at -d: 2), ncount (strobes counted at each level: 2), tmax (the largest time step: 1 ns).
* Settling strobes: at tt (schematic) the second strobe of all read 1 uV above the settled +11.412 mV,
* and the first strobe after the change to -d 21 uV beyond the settled -11.412 mV, the second 2.5 uV
* inside it; from the third on each level held within 0.2 uV over 10 strobes. But at ss, 27 C (the slow
* corner's process at 27 C, for the drift; extracted core) the strobes 3 to 6 of all read 10.6082,
* 10.5914, 10.5824 and 10.5798 mV at +d, still settling from the operating point, while -d held within
* 0.3 uV from its third strobe on. So 5 settling strobes at +d, 2 at -d, 2 counted at each.
* Steps: the outputs' slow rise over the 23 ns between the equalizer's opening and the strobe is what the
* figure measures, so the steps are kept short: at tt the gain at the strobe read 11.41 with steps of at
* most 5 ns (the column searches' largest), 11.37 at 5 ns and trtol 1, 11.27 at 2 ns, 11.238 at 1 ns
* (11.238 with reltol 1e-5 too) and 11.230 at 0.5 ns.
* Run time (one thread): 1921 to 2010 time points for the 5 + 2 + 2 + 2 strobes in the whole CI run's
* model bench (extracted core), 32 to 46 s of one core a corner over its two or three temperatures.

.include $ROOT/circuits/kamsa_col.spice
.option klu method=gear reltol=1e-4 rshunt=1e12
XCOL vdd 0 ibias bl blr vcal strobe zero zero zero zero zero zero zero zero dout doutb kamsa_col
.include $ROOT/benches/inc/sources.spice
VSUP vdd 0 {vdd}
VIBIAS ibias_m ibias 0
.param d=1m nfirst=5 nlead=2 ncount=2 tmax=1n
* the level changes 2 ns after the rising edge of the source's strobe number nfirst + ncount (at 10 ns +
* k x 50 ns), taking 0.5 ns
.param tsw={10n + (nfirst + ncount - 1) * 50n + 2n}
.param tstop={10n + (nfirst + nlead + 2 * ncount - 1) * 50n + 2n}
VBLS bl_s 0 PWL(0 {0.15 + d/2} {tsw} {0.15 + d/2} {tsw + 0.5n} {0.15 - d/2})
VBLRS blr_s 0 PWL(0 {0.15 - d/2} {tsw} {0.15 - d/2} {tsw + 0.5n} {0.15 + d/2})
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1
XBDL dout_l dout vdd 0 sg13g2_buf_1
.csparam vddc={vdd}
.csparam nfirstc={nfirst}
.csparam nleadc={nlead}
.csparam ncountc={ncount}
.csparam tstopc={tstop}
.csparam tmaxc={tmax}

.control
save v(strobe) v(xcol.outp) v(xcol.outn) v(bl_s) v(blr_s)
tran 10p $&tstopc 0 $&tmaxc
let hv = vddc / 2
let vout = v(xcol.outp) - v(xcol.outn)
let vin = v(bl_s) - v(blr_s)
let npts = length(time)
let idx = vector(npts)
let big = npts + 1
let sup = v(strobe) gt hv
let nk = 1
let kc = 0
let ntot = nfirstc + nleadc + 2 * ncountc
while nk le ntot
  * the STROBE pin's rising 50 % crossing in strobe nk's window (the source rises at 10 ns + (nk - 1) x
  * 50 ns), interpolated
  let tw0 = 10n + (nk - 1) * 50n - 2n
  let tw1 = tw0 + 20n
  let win = (time gt tw0) * (time lt tw1)
  let cand = win * sup * idx + (1 - win * sup) * big
  let ix = vecmin(cand)
  if ix ge npts
    echo "Error: strobe_gain: no rising STROBE edge in strobe window $&nk"
    let nk = nk + 1
    continue
  end
  let ts = time[ix-1] + (time[ix] - time[ix-1]) * (hv - v(strobe)[ix-1]) / (v(strobe)[ix] - v(strobe)[ix-1])
  * counted: strobes nfirst + 1 .. nfirst + ncount at +d, and the last ncount at -d
  let counted = ((nk gt nfirstc) * (nk le nfirstc + ncountc)) + (nk gt nfirstc + ncountc + nleadc)
  if counted gt 0
    let kc = kc + 1
    set kcs = "$&kc"
    * the read 0.2 ns before the edge, interpolated between the time points around it
    let tr = ts - 0.2n
    let after = (time ge tr) * idx + (1 - (time ge tr)) * big
    let ja = vecmin(after)
    let fr = (tr - time[ja-1]) / (time[ja] - time[ja-1])
    let yo = (vout[ja-1] + fr * (vout[ja] - vout[ja-1])) * 1e3
    let yi = (vin[ja-1] + fr * (vin[ja] - vin[ja-1])) * 1e3
    let te = ts * 1e9
    echo "sg_vin{$kcs}_mv = $&yi"
    echo "sg_vout{$kcs}_mv = $&yo"
    echo "sg_edge{$kcs}_ns = $&te"
  end
  let nk = nk + 1
end
echo "sg_points = $&npts"
.endc
.end
