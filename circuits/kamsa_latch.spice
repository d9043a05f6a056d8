* kamsa_latch: StrongARM latch, NAND SR latch, output and strobe buffers (IHP SG13G2, sg13_lv devices).
*
* Ports: VDD VSS INP INN STROBE Q QB
* STROBE high evaluates, STROBE low resets (precharges) the StrongARM. The SR latch holds the decision
* through the reset, so Q and QB change only at a decision. Q = 1 means INP was above INN at the rising
* edge of STROBE.
*
* Self-timed end of evaluation: once the SR latch holds the new decision and the output shows it,
* the flag F is set, which drops the evaluation enable EN for the rest of the
* strobe's high phase. The StrongARM is then precharged again about 0.3 ns after its decision, instead
* of resting 25 ns with both input devices in full inversion (VDS = 0, about 13 fF/um2 of gate).
* So the preamplifier's outputs see the input pair off (drains at VDD, common source floating) for
* almost all of each cycle. A strobe that never decides is reset by STROBE going low, as in a plain
* StrongARM.
*
* Input isolation: the pair's gates GP/GN are not the pins. A small PMOS switch joins each pin to its
* gate while the StrongARM rests, and opens (ISB high) on the same edge that starts the evaluation; it
* closes again only after the reset (F delayed by two slow inverters, FD). The pair's channel charge at
* the decision (an estimate: about 20 fC a side as its drains and source fall to 0 V) is then drawn
* from GP/GN alone and returned to them at the reset, and the pins see the switches' own charge only.
* Without the switches the pins gave that charge and the source resistance refilled part of it during
* the evaluation; the reset then left the refill on the pins (47 mV at tt, settling with the pins' 6 ns
* time constant). While isolated, a gate's charge is conserved, so it droops as the pair's channel
* forms: a 10 fF MIM capacitor on each gate holds it up (in a balanced evaluation of the whole path at
* tt, 6 fF let the gates droop from 1.03 V to 0.47 V, which slowed the regeneration).
* Measured with benches/latch.sp (36 mV alternating in sign, 200 kOhm and 20 fF an input; schematic),
* kickback and its settling to 1 mV: 9.4 mV, 3.3 ns at tt; 7.0 mV, 2.4 ns at slow; see Block benches
* for fast and for the figures before the isolation (401 mV, 26.4 ns at tt).
*
* Nodes: SB = STROBE inverted, CK = STROBE buffered, EN = evaluation enable (NOR of SB and F),
* GP/GN = the pair's gates behind the isolation switches, ISB = isolation (high: switches open), FD = F
* delayed, CS = common source of the pair, X/Y = pair drains, OM/OP = StrongARM outputs (precharged
* high; OM falls when INP > INN), NA/NB = SR latch (NA = 1 after OM fell), OMB/OPB = OM/OP inverted, FB/F = flag and its
* inverse.
* Sizes are in um; bulk of every NMOS at VSS, of every PMOS at VDD. No wire loads are estimated here:
* this is the schematic of the block (a drawn layout would add them).

.subckt kamsa_latch VDD VSS INP INN STROBE Q QB

* --- strobe buffer: the STROBE pin sees one small inverter (about 1.5 fF) ---------------------------
XS1N SB STROBE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; minimum-length, small: the pin's only load
XS1P SB STROBE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; 2x NMOS width for rise = fall
XS2N CK SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1       ; CK only drives the flag's precharge and foot
XS2P CK SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* --- evaluation enable EN = NOR(SB, F): drives the tail and the four precharge gates (about 8 fF) -----
XE1P EN1 F VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1       ; series pull-up, F settled low before the edge
XE2P EN SB EN1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1       ; SB (the timed input) next to the output: EN rises fast
XE1N EN F VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1        ; F high ends the evaluation
XE2N EN SB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1       ; STROBE low resets

* --- input isolation: ISB = NOR(SB, FD) rises with EN and falls one slow inverter pair after F -------
* PMOS switches (the pins sit at VDD - 0.1 to VDD - 0.25 V, where an NMOS does not conduct), small: a
* few kOhm against the preamplifier's 190 kOhm, and little channel charge at each edge
XIP INP ISB GP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1      ; pin INP to the gate GP while ISB is low
XIN INN ISB GN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1      ; pin INN to the gate GN, as XIP
XCHP GP VSS cap_cmim w=2.5u l=2.5u                       ; about 10 fF: holds GP up while isolated (see the header)
XCHN GN VSS cap_cmim w=2.5u l=2.5u                       ; GN's twin of XCHP
XI1P ISB1 FD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       ; NOR series pull-up: ISB rises (switches open) as SB falls
XI2P ISB SB ISB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1       ; SB next to the output, as in EN's NOR
XI1N ISB FD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      ; NOR pull-down: ISB falls (switches close) once FD rises
XI2N ISB SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      ; STROBE low closes the switches
XD1N FDB F VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1        ; delay of F: L = 0.5 um, the reset (about 0.3 ns) ends first
XD1P FDB F VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD2N FD FDB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XD2P FD FDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* --- StrongARM ------------------------------------------------------------------------------------
* Tail: a long, narrow switch that limits the current to about 25 uA, so that the pair works near
* moderate inversion (gm/ID about 12 /V) rather than at the 0.6 V overdrive that the 1 V input common
* mode would give it: the pair's gain before the cross-coupled pairs turn on divides their offset.
XMT CS EN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* Input pair: W*L = 2.5 um2 a side gives 3.9 mV*um/sqrt(2.5 um2) * sqrt(2) = 3.5 mV sigma, the main part
* of the 5 mV latch budget. Two fingers a side (separate instances, each its own mismatch draw) for a
* common-centroid layout. L = 0.5 um (not minimum) keeps DIBL from turning the X/Y swing into offset.
XM1A X GP CS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1
XM1B X GP CS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1
XM2A Y GN CS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1
XM2B Y GN CS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1
* Cross-coupled NMOS: W*L = 0.4 um2 (8.7 mV sigma as a pair), divided by the pair's gain of about 6
XM3 OM OP X VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
XM4 OP OM Y VSS sg13_lv_nmos w=0.8u l=0.3u ng=1
* Cross-coupled PMOS: W*L = 0.3 um2 (5.7 mV sigma as a pair), turns on last, divided by more
XM5 OM OP VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XM6 OP OM VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
* Precharge: small, 25 ns (or the rest of the high phase) to restore VDD; X and Y too, so that no
* charge from the last decision is left on the pair's drains
XP1 OM EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XP2 OP EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XP3 X EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XP4 Y EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XP5 CS EN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* --- NAND SR latch: OM low sets NA = 1, NB = 0 (Q = 1); OP low sets NB = 1, NA = 0 (Q = 0) ----------
* OM and OP drive the bottom NMOS of each stack (source at VSS): while they are high, the node above is
* at 0 V whatever the latch holds, so their load does not depend on the last decision (OM at the top
* of the stack gave about 9 mV of hysteresis, measured).
* Start-up: while VDD ramps from 0, STROBE is low, OM = OP = high and the SR latch is a plain
* cross-coupled pair that must not rest at its metastable point. Two skews make it start at Q = 0
* (NB high): a MOS capacitor from NB to VDD (XKB, inverted while NB is low, so it lifts NB with the
* supply on a fast ramp) and the NB gate's pull-up from NA twice as wide as the NA gate's from NB (for
* a slow ramp). Without XKB the start flipped with the ramp's speed (Q = 1 at 10 and 100 ns ramps,
* Q = 0 at 1 us, measured). The pull-ups gated by OM and OP stay equal: OM and OP must see the same
* load, or the latch gets a systematic offset.
XAN1 NA NB NA1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; series pull-down, 0.5 um for a fast set
XAN2 NA1 OM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XAP1 NA OM VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XAP2 NA NB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XBN1 NB NA NB1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBN2 NB1 OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBP1 NB OP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XBP2 NB NA VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1       ; 2x: start-up skew toward Q = 0
XKB VDD NB VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1        ; start-up skew: about 2 fF from NB to VDD
XKA VSS NA VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1        ; its twin on NA to VSS (equal NA/NB loads once NA is high)

* --- decision seen: OMB = NOT OM, OPB = NOT OP (equal loads on OM and OP) -----------------------------
XOMN OMB OM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOMP OMB OM VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XOPN OPB OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOPP OPB OP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* --- flag: FB precharged high while STROBE is low; pulled low while STROBE is high once the decision is
* held at the output (OM fell and Q = 1, or OP fell and QB = 1): only then may the StrongARM reset
XFP FB CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XFN1 FB OMB FN1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XFN2 FN1 Q FB1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XFN3 FB OPB FN3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XFN4 FN3 QB FB1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XFN5 FB1 CK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XFIN F FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XFIP F FB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* weak keeper (long L): holds FB against leakage for the 25 ns high phase at 105 C; the precharge and
* the pull-down stack override it
XFKN FB F VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XFKP FB F VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1

* --- output buffers: drive a kit buffer and a short wire (a few fF) ---------------------------------
XQN Q NB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XQP Q NB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XQBN QB NA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XQBP QB NA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends kamsa_latch
