* kamsa_latch: StrongARM latch, NOR SR latch behind two inverters, output and strobe buffers (IHP SG13G2,
* sg13_lv devices).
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

* --- decision seen: OMB = NOT OM, OPB = NOT OP, the only loads on OM and OP besides the StrongARM ------
* OM and OP see these two equal inverters and nothing whose state holds the last decision. (The SR latch
* was first a NAND latch driven by OM and OP: the gate-drain capacitance of its PMOS gated by OM or OP
* depends on whether the latch's node already holds that side, so OM and OP were loaded by the last
* decision: a band of decision memory of 47.5 uV at the path's input, tt, seed 1; 12.5 uV with this
* NOR latch behind the inverters, same sample: docs/failures.md.) Sized to drive the SR latch's NOR
* inputs and the flag's stack (about 3 fF) with a few tens of ps.
XOMN OMB OM VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1       ; drives a NOR input and the flag stack
XOMP OMB OM VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1       ; 2x NMOS width for rise = fall
XOPN OPB OP VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1       ; OM's inverter's twin: equal loads on OM and OP
XOPP OPB OP VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1

* --- NOR SR latch: OMB high (OM fell) sets NB = 0, NA = 1 (Q = 1); OPB high sets NA = 0, NB = 1 (Q = 0) --
* NB = NOR(OMB, NA), NA = NOR(OPB, NB); both inputs low while the StrongARM rests, so it holds.
* Start-up: while VDD ramps from 0, STROBE is low, OMB = OPB = 0 and the SR latch is a plain
* cross-coupled pair that must not rest at its metastable point. Two skews make it start at Q = 0
* (NB high): a MOS capacitor from NB to VDD (XKB, inverted while NB is low, so it lifts NB with the
* supply on a fast ramp) and NB's pull-up from NA twice as wide as NA's from NB (for a slow ramp). The
* devices gated by OMB and OPB stay equal: the two inverters must see the same load.
XBN1 NB OMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; 0.5 um for a fast set: Q rises one inverter later
XBN2 NB NA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; holds NB low
XBP1 NB1 OMB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1      ; series pull-up, equal to XAP1 (equal OMB/OPB loads)
XBP2 NB NA NB1 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1        ; 2x XAP2: start-up skew toward Q = 0
XAN1 NA OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; as XBN1, for OPB
XAN2 NA NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; holds NA low
XAP1 NA1 OPB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1      ; series pull-up, equal to XBP1
XAP2 NA NB NA1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1        ; pull-up of NA from NB
XKB VDD NB VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1        ; start-up skew: about 2 fF from NB to VDD
XKA VSS NA VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1        ; its twin on NA to VSS (equal NA/NB loads once NA is high)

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
