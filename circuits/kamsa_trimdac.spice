* kamsa_trimdac: 6-bit signed trim DAC of KAMSA (sign-magnitude, PMOS current sources into the
* preamplifier's folding nodes FP/FN).
*
* Code: TM4..TM0 is the magnitude (bit k = 2^k unit sources, 31 units), TS the sign: TS = 0 steers the
* enabled units into FP, TS = 1 into FN. A half unit, on only while TH = 1, is steered against TS (into
* FN when TS = 0, into FP when TS = 1), so that the one-sided SAR rounds to +-0.5 LSB. Disabled units
* (and the half unit while TH = 0) go to the internal node DUMP.
*
* Unit: three PMOS 0.35u/10u in series, gates at VBP, source at VDD: W/L = 1/86, 1/171 of the bias
* block's VBP diode (XMB3: 4u/2u in two 2 um fingers, 2 uA), i.e. 1/86 of one 2u/2u finger at 1 uA:
* 14.9 nA (1 LSB) at tt, 13.9 at ss/1.08 V/-40 C, 16.1 at ff/1.32 V/105 C (benches/dac.sp, whose VBP
* stand-in is one such finger at 1 uA; no mismatch). WL = 10.5 um2 a unit. VBP sits at
* gm/ID = 11.7 /V at tt, so from the kit's PMOS mismatch sigma(I)/I = sqrt((11.7 x 2.2 mV)^2/10.5
* + 0.33%^2/10.5 + (4 nm / 0.35 um)^2/3) = 1.0 % (budget 1.5 %); the width term (4 nm absolute a
* device) is why W is not taken narrower and the unit is three devices, not one. Measured over 20
* mismatch seeds with every unit an instance of its own (kamsa/dacstep.py): 1.05 % at tt, 1.22 % at
* slow, 0.90 % at fast.
* Load on VBP: 2.57 pF at tt (.ac, current into VBP at 10 kHz, phase 89 deg; VSG 0.484 V as in
* benches/dac.sp, code 0, VDD, FP and FN held; 2.57 pF at slow, 2.59 at fast, each at the bench's
* VSG there), mostly gate to channel, i.e. to VDD. The 10 um channels make it distributed: 2.19 pF
* at 1 MHz.
*
* Units as the netlist draws them: each bit's unit stacks are groups, a group being the three series
* positions of a stack, each one kit device of m units with the group's inner nodes tied: bit 0 one
* group of m = 1, bit 1 one of m = 2, bits 2, 3 and 4 two, four and eight of m = 2 (16 groups, 48 MOS
* instead of 93). Nominally this is the same circuit (the stacks' inner nodes sit at equal voltages:
* every code's current within 5e-4 LSB of one instance a unit, benches/dac.sp at tt, slow and fast),
* and a layout can draw each unit's devices apart with the group's inner nodes wired together (LVS
* merges parallel devices). The reason is run time: in the column's simulations a time point costs
* what its MOS cost (the grouping took the DAC from 231 MOS to 160). The price is a pessimistic
* spread: the kit's mismatch model (sg13g2_moslv_mod_mismatch.lib) scales delvto and factuo as
* 1/sqrt(m W L) but draws the width and length errors once an instance, so a group of m units carries
* one unit's width error at m times its size (bit k's variance 2^k (a2 + m w2) in units^2, against
* 2^k (a2 + w2) unit by unit), where a layout gives every unit edges of its own. Of the groupings
* tried, this is the coarsest that met DR5's 0.25 LSB carry DNL with margin at tt, slow and fast (make
* dac, 20 seeds a corner, schematic, with the earlier NOR decode ahead of the units in the netlist):
* 0.156, 0.173 and 0.138 LSB, against 0.123, 0.149 and 0.103 unit by unit. Three coarser ones read
* 0.231 to 0.256 LSB at slow, two of them over the limit; one group a bit (m = 1 to 16) read 0.281 at
* tt (docs/blocks.md, Trim DAC steps and carry DNL). The half unit stays six devices: series positions
* cannot share an instance.
* The kit draws mismatch in netlist order, so the unit devices now come first in the subcircuit and
* their draws no longer depend on the switches and the logic. Moving them there (with the steering
* below) gave them new draws: make dac then read 0.129, 0.151 and 0.110 LSB at tt, slow and fast
* (rms over the seeds 0.060, 0.069, 0.051 LSB). The NOR-decode netlist with its units moved first
* (the same draws) read the same to 3e-4 LSB: the figures moved with the draws, not with the steering.
*
* Steering, bit k: an enable switch (gate TMk) takes the unit drain Bk to a node Ck; Ck goes to FP
* through a switch gated by TSB and to FN through one gated by TS; a dump switch (gate TMkB) takes Bk
* to DUMP. One of TS and TSB is always high, so Ck always reaches FP or FN through a conducting switch
* and never floats, and a disabled unit's Bk sits at DUMP. The half unit: enable gated by TH, its node
* CH to FP through a switch gated by TS and to FN through one gated by TSB (against TS), dump gated by
* THB. The only logic is the inverters for TSB, THB and TM0B..TM4B: no gate decodes TMk with TS (the
* earlier decode, 12 NOR2 gates each driving a unit's and a dummy's steering switch, was 48 MOS). The
* DAC holds 124 MOS as ngspice expands it (160 with the NOR decode), the column 240 (276).
*
* Switches are NMOS (FP/FN sit at 0.12 to 0.25 V, where a PMOS does not conduct), all 0.3u/0.13u: at
* most 16 units (0.26 uA at fast) pass an enable and a steering switch in series, which drop 1.7 mV
* at tt, 2.6 mV at slow, 1.5 mV at fast (bit 4, code 31, benches/dac.sp), nothing against the units'
* output resistance (the LSB reads the same to 1e-4 nA as with one switch); minimum length because in
* this kit a minimum-length NMOS leaks least at VGS = 0 (halo implants): at ff, 105 C, VDS = 0.15 V,
* 0.3u/0.13u leaks 0.39 nA, 0.3u/1u 6.0 nA, 0.3u/10u 1.8 nA; 0.3u/0.13u at VGS = -0.11 V 0.024 nA.
*
* DUMP is held by an NMOS diode that always carries a keeper of about 4 units besides the disabled
* ones (4 to 35.5 units), so that DUMP never collapses to 0 V: over all codes it spans 0.11 to 0.25 V
* at fast, 0.22 to 0.33 V at tt, 0.32 to 0.41 V at slow (benches/dac.sp, no mismatch; 0.10 to 0.26 V
* at fast over 20 seeds). Every off switch then has its lower channel terminal at 0.11 V or more
* (VGS <= -0.11 V) or a VDS near 0. Leakage into the folding node that no enabled unit feeds, at fast
* (benches/dac.sp's leak_na, FP and FN held at 0.17 V, no mismatch): at most 1.17 nA (at code 31;
* 1.20 nA worst of 20 seeds), against 16 nA for 1 LSB. Of that, 0.98 nA is the enabled units' dummy
* drains (below), which sit on that node, and 0.19 nA remains with the dummies' enables held off:
* mostly the gate current of the six steering switches that conduct into each folding node at every
* code (0.023 nA each at 1.32 V, 105 C), which flows into FP and FN alike and so cancels in the
* difference. With the NOR decode it read 1.02 nA (1.06 nA worst of 20 seeds; 0.058 nA with the
* dummy switches held off): there only the enabled units' dummy switches conducted into that node.
*
* Balance of the folding nodes: each unit's drain node carries its junction to the n-well (VDD) and its
* gate-drain capacitance (VBP follows VDD), about 0.3 fF a unit (an estimate), and the enabled units'
* drain nodes hang on one folding node only. Under supply ripple that gave an input-referred error that
* grew with the code: the units' own coupling, and the common-mode bounce of FP/FN (the pair's and the
* tail's junctions to VDD) turned differential by the unequal load. So every unit has a dummy drain: the
* unit's drain device with gate and source on VDD (no current; one kit device of m = 2^k a bit, which is
* exact since it carries no current), with a mirror of its unit's steering: an enable (gate TMk) to a
* node CDk, which goes to FP through a switch gated by TS and to FN through one gated by TSB, always
* the other folding node from Ck's, and a dump switch with the unit's. Each unit and its dummy thus
* hang the same nodes on FP and on FN at every code (Bk with Ck and DBk with CDk while enabled, Ck and
* CDk alone while disabled), so FP and FN carry equal capacitance and equal coupling to VDD. Measured
* with make trimripple (tt, 60 mVpp 33 MHz ripple, schematic): input-referred error at code 31 in the
* vote 30.3 uV, code 9 8.7 uV (30.7 and 8.8 uV with the NOR decode, same bench and day); without the
* dummies 480 and 171 uV; see Block benches, trim error under supply ripple.
*
* Digital inputs are CMOS levels in the FSM's own polarity; the complements are made here by the block's
* own inverters (hand-written from sg13_lv devices); the switches take TS, TH and TMk as they come.
*
* Supply current (.op at code 0): 0.53 uA at tt, 0.49 uA at slow, 0.58 uA at fast (0.64 uA at fast
* with the NOR decode, whose leakage is gone); 0.58 to 0.61 uA at fast over the codes with TH = 1.

.subckt kamsa_trimdac VDD VSS VBP TS TH TM0 TM1 TM2 TM3 TM4 FP FN

* The unit devices come first: the kit draws mismatch in netlist order, so the units' draws do not
* move when the switches or the complements change (see the header).
* --- unit current sources: bit k's 2^k unit stacks as groups (see the header); a group is three kit
*     devices of m units in series, the VDD end first, its inner nodes U<bit>_<group>_1 and _2 ---
* bit 0: 1 unit, one group of m = 1
XU0_0_1 VDD VBP U0_0_1 VDD sg13_lv_pmos w=0.35u l=10u m=1
XU0_0_2 U0_0_1 VBP U0_0_2 VDD sg13_lv_pmos w=0.35u l=10u m=1
XU0_0_3 U0_0_2 VBP B0 VDD sg13_lv_pmos w=0.35u l=10u m=1
* bit 1: 2 units, one group of m = 2
XU1_0_1 VDD VBP U1_0_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU1_0_2 U1_0_1 VBP U1_0_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU1_0_3 U1_0_2 VBP B1 VDD sg13_lv_pmos w=0.35u l=10u m=2
* bit 2: 4 units, two groups of m = 2
XU2_0_1 VDD VBP U2_0_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU2_0_2 U2_0_1 VBP U2_0_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU2_0_3 U2_0_2 VBP B2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU2_1_1 VDD VBP U2_1_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU2_1_2 U2_1_1 VBP U2_1_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU2_1_3 U2_1_2 VBP B2 VDD sg13_lv_pmos w=0.35u l=10u m=2
* bit 3: 8 units, four groups of m = 2
XU3_0_1 VDD VBP U3_0_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_0_2 U3_0_1 VBP U3_0_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_0_3 U3_0_2 VBP B3 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_1_1 VDD VBP U3_1_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_1_2 U3_1_1 VBP U3_1_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_1_3 U3_1_2 VBP B3 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_2_1 VDD VBP U3_2_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_2_2 U3_2_1 VBP U3_2_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_2_3 U3_2_2 VBP B3 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_3_1 VDD VBP U3_3_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_3_2 U3_3_1 VBP U3_3_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU3_3_3 U3_3_2 VBP B3 VDD sg13_lv_pmos w=0.35u l=10u m=2
* bit 4: 16 units, eight groups of m = 2
XU4_0_1 VDD VBP U4_0_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_0_2 U4_0_1 VBP U4_0_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_0_3 U4_0_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_1_1 VDD VBP U4_1_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_1_2 U4_1_1 VBP U4_1_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_1_3 U4_1_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_2_1 VDD VBP U4_2_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_2_2 U4_2_1 VBP U4_2_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_2_3 U4_2_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_3_1 VDD VBP U4_3_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_3_2 U4_3_1 VBP U4_3_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_3_3 U4_3_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_4_1 VDD VBP U4_4_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_4_2 U4_4_1 VBP U4_4_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_4_3 U4_4_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_5_1 VDD VBP U4_5_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_5_2 U4_5_1 VBP U4_5_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_5_3 U4_5_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_6_1 VDD VBP U4_6_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_6_2 U4_6_1 VBP U4_6_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_6_3 U4_6_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_7_1 VDD VBP U4_7_1 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_7_2 U4_7_1 VBP U4_7_2 VDD sg13_lv_pmos w=0.35u l=10u m=2
XU4_7_3 U4_7_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=2
* half unit: six of the unit's devices in series (W/L halved, same device, so it tracks the unit)
XUH VDD VBP BH kamsa_trimdac_half
* keeper: about 4 units always into DUMP (DUMP never below about 0.1 V at ff, 105 C); one device,
* since its current needs no matching (0.45u/10u = W/L 1/22: about 60 nA at tt)
XUK VDD VBP DUMP VDD sg13_lv_pmos w=0.45u l=10u

* --- dummy drains: one a unit (and one for the half unit), each the unit's drain device with gate and
*     source on VDD; switched to the folding node opposite to its unit's, so that FP and FN carry equal
*     loads at every code. A bit's 2^k dummies are one device of m = 2^k (no current: exact) ---
XDU0 DB0 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u m=1
XDU1 DB1 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u m=2
XDU2 DB2 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u m=4
XDU3 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u m=8
XDU4 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u m=16
* half unit: its drain device is the unit's, so one dummy
XDUH DBH VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
* --- complements (own inverters): the only logic; TSB steers, TMkB and THB gate the dump switches ---
XITS TS TSB VDD VSS kamsa_trimdac_inv
XITH TH THB VDD VSS kamsa_trimdac_inv
XIT0 TM0 TM0B VDD VSS kamsa_trimdac_inv
XIT1 TM1 TM1B VDD VSS kamsa_trimdac_inv
XIT2 TM2 TM2B VDD VSS kamsa_trimdac_inv
XIT3 TM3 TM3B VDD VSS kamsa_trimdac_inv
XIT4 TM4 TM4B VDD VSS kamsa_trimdac_inv

* --- steering, bit k: enable Bk -> Ck (gate TMk), Ck -> FP (gate TSB) or FN (gate TS), dump Bk -> DUMP
*     (gate TMkB). All NMOS 0.3u/0.13u: at most 16 units, about 0.26 uA, through two switches in series:
*     0.8 mV at tt, 1.3 mV at slow a switch, nothing against the units' output resistance; minimum
*     length leaks least in this kit. Ck always reaches FP or FN through one conducting switch (TS or
*     TSB is high), so it never floats; a disabled unit's Bk sits at DUMP ---
XSE0 B0 TM0 C0 VSS sg13_lv_nmos w=0.3u l=0.13u
XSP0 C0 TSB FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN0 C0 TS FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD0 B0 TM0B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSE1 B1 TM1 C1 VSS sg13_lv_nmos w=0.3u l=0.13u
XSP1 C1 TSB FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN1 C1 TS FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD1 B1 TM1B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSE2 B2 TM2 C2 VSS sg13_lv_nmos w=0.3u l=0.13u
XSP2 C2 TSB FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN2 C2 TS FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD2 B2 TM2B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSE3 B3 TM3 C3 VSS sg13_lv_nmos w=0.3u l=0.13u
XSP3 C3 TSB FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN3 C3 TS FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD3 B3 TM3B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSE4 B4 TM4 C4 VSS sg13_lv_nmos w=0.3u l=0.13u
XSP4 C4 TSB FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN4 C4 TS FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD4 B4 TM4B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
* half unit, steered against TS: CH -> FP while TS = 1, -> FN while TS = 0
XSEH BH TH CH VSS sg13_lv_nmos w=0.3u l=0.13u
XSPH CH TS FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSNH CH TSB FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSDH BH THB DUMP VSS sg13_lv_nmos w=0.3u l=0.13u

* --- dummy-drain steering, the mirror of each unit's: enable DBk -> CDk (gate TMk), CDk -> FP (gate TS)
*     or FN (gate TSB), always the other folding node from Ck's, and DBk -> DUMP (gate TMkB). The
*     steering switches' size, so that FP and FN see equal switches and nodes at every code ---
XTE0 DB0 TM0 CD0 VSS sg13_lv_nmos w=0.3u l=0.13u
XTP0 CD0 TS FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN0 CD0 TSB FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD0 DB0 TM0B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTE1 DB1 TM1 CD1 VSS sg13_lv_nmos w=0.3u l=0.13u
XTP1 CD1 TS FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN1 CD1 TSB FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD1 DB1 TM1B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTE2 DB2 TM2 CD2 VSS sg13_lv_nmos w=0.3u l=0.13u
XTP2 CD2 TS FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN2 CD2 TSB FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD2 DB2 TM2B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTE3 DB3 TM3 CD3 VSS sg13_lv_nmos w=0.3u l=0.13u
XTP3 CD3 TS FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN3 CD3 TSB FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD3 DB3 TM3B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTE4 DB4 TM4 CD4 VSS sg13_lv_nmos w=0.3u l=0.13u
XTP4 CD4 TS FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN4 CD4 TSB FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD4 DB4 TM4B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTEH DBH TH CDH VSS sg13_lv_nmos w=0.3u l=0.13u
XTPH CDH TSB FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTNH CDH TS FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTDH DBH THB DUMP VSS sg13_lv_nmos w=0.3u l=0.13u

* --- dump: NMOS diode 0.5u/2u in weak inversion: 4 to 35.5 units give DUMP = 0.11 to 0.25 V at
*     fast, 0.22 to 0.33 V at tt, 0.32 to 0.41 V at slow ---
XND DUMP DUMP VSS VSS sg13_lv_nmos w=0.5u l=2u
.ends kamsa_trimdac

* Half unit: six of the unit's devices in series (W/L = 1/171).
.subckt kamsa_trimdac_half VDD VBP D
XP1 VDD VBP N1 VDD sg13_lv_pmos w=0.35u l=10u
XP2 N1 VBP N2 VDD sg13_lv_pmos w=0.35u l=10u
XP3 N2 VBP N3 VDD sg13_lv_pmos w=0.35u l=10u
XP4 N3 VBP N4 VDD sg13_lv_pmos w=0.35u l=10u
XP5 N4 VBP N5 VDD sg13_lv_pmos w=0.35u l=10u
XP6 N5 VBP D VDD sg13_lv_pmos w=0.35u l=10u
.ends kamsa_trimdac_half

* Inverter for the complements: small, the largest load is TSB's 12 switch gates (a few fF).
.subckt kamsa_trimdac_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends kamsa_trimdac_inv
