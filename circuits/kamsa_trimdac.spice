* kamsa_trimdac: 6-bit signed trim DAC of KAMSA (sign-magnitude, PMOS current sources into the
* preamplifier's folding nodes FP/FN).
*
* Code: TM4..TM0 is the magnitude (bit k = 2^k unit sources, 31 units), TS the sign: TS = 0 steers the
* enabled units into FP, TS = 1 into FN. A half unit, on only while TH = 1, is steered against TS (into
* FN when TS = 0, into FP when TS = 1), so that the one-sided SAR rounds to +-0.5 LSB. Disabled units
* (and the half unit while TH = 0) go to the internal node DUMP.
*
* Unit: three PMOS 0.35u/10u in series, gates at VBP, source at VDD: W/L = 1/86 of the bias leg's
* 2u/2u diode, i.e. about 15 nA (1 LSB) per 1 uA of bias: 14.9 nA at tt, 13.9 at ss/1.08 V/-40 C,
* 16.2 at ff/1.32 V/105 C (benches/dac.sp, no mismatch). WL = 10.5 um2 a unit. VBP sits at
* gm/ID = 11.7 /V at tt, so from the kit's PMOS mismatch sigma(I)/I = sqrt((11.7 x 2.2 mV)^2/10.5
* + 0.33%^2/10.5 + (4 nm / 0.35 um)^2/3) = 1.0 % (budget 1.5 %); the width term (4 nm absolute a
* device) is why W is not taken narrower and the unit is three devices, not one. Measured over 20
* mismatch seeds (kamsa/dacstep.py): 1.05 % at tt, 1.22 % at slow, 0.91 % at fast.
* Load on VBP: 2.56 pF (.ac at tt, slow and fast), mostly gate to channel, i.e. to VDD.
*
* Steering switches are NMOS (FP/FN sit at 0.12 to 0.25 V, where a PMOS does not conduct), minimum
* length: in this kit a minimum-length NMOS leaks least at VGS = 0 (halo implants): at ff, 105 C,
* VDS = 0.15 V, 0.3u/0.13u leaks 0.39 nA, 0.3u/1u 6.0 nA, 0.3u/10u 1.8 nA.
*
* DUMP is held by an NMOS diode that always carries a keeper of about 4 units besides the disabled
* ones (4 to 35.5 units), so that DUMP never collapses to 0 V: over all codes it spans 0.11 to 0.25 V
* at fast, 0.22 to 0.33 V at tt, 0.32 to 0.41 V at slow (benches/dac.sp). Every off switch then has
* its source at 0.11 V or more (VGS <= -0.11 V) or a VDS near 0: at fast the current into the
* folding node that no enabled unit feeds is 0.025 nA (0.05 nA worst of 20 seeds), against 16 nA
* for 1 LSB.
*
* Balance of the folding nodes: each unit's drain node carries its junction to the n-well (VDD) and its
* gate-drain capacitance (VBP follows VDD), about 0.3 fF a unit (an estimate), and the enabled units'
* drain nodes hang on one folding node only. Under supply ripple that gave an input-referred error that
* grew with the code: the units' own coupling, and the common-mode bounce of FP/FN (the pair's and the
* tail's junctions to VDD) turned differential by the unequal load. So every unit has a dummy drain: one
* device of the unit's drain size with gate and source on VDD (no current), switched to the other
* folding node whenever the unit is switched to one, and to DUMP with it. FP and FN then carry equal
* capacitance and equal coupling to VDD at every code. Measured with make trimripple (tt, 60 mVpp 33 MHz
* ripple, schematic): input-referred error at code 31 in the vote 31 uV with the dummies, 480 uV without
* (code 9: 8.7 and 171 uV); see Block benches, trim error under supply ripple.
*
* Digital inputs are CMOS levels (kit buffers outside); the complements are made here by the block's
* own inverters, and the steering gates by NOR2 gates (all hand-written from sg13_lv devices).
*
* Supply current: 0.53 uA at tt, 0.49 uA at slow, 0.64 uA at fast (.op at code 0).

.subckt kamsa_trimdac VDD VSS VBP TS TH TM0 TM1 TM2 TM3 TM4 FP FN

* --- complements (own inverters) ---
XITS TS TSB VDD VSS kamsa_trimdac_inv
XITH TH THB VDD VSS kamsa_trimdac_inv
XIT0 TM0 TM0B VDD VSS kamsa_trimdac_inv
XIT1 TM1 TM1B VDD VSS kamsa_trimdac_inv
XIT2 TM2 TM2B VDD VSS kamsa_trimdac_inv
XIT3 TM3 TM3B VDD VSS kamsa_trimdac_inv
XIT4 TM4 TM4B VDD VSS kamsa_trimdac_inv

* --- steering decode: GPk = TMk & !TS, GNk = TMk & TS; dump gate = !TMk ---
XGP0 TM0B TS GP0 VDD VSS kamsa_trimdac_nor2
XGN0 TM0B TSB GN0 VDD VSS kamsa_trimdac_nor2
XGP1 TM1B TS GP1 VDD VSS kamsa_trimdac_nor2
XGN1 TM1B TSB GN1 VDD VSS kamsa_trimdac_nor2
XGP2 TM2B TS GP2 VDD VSS kamsa_trimdac_nor2
XGN2 TM2B TSB GN2 VDD VSS kamsa_trimdac_nor2
XGP3 TM3B TS GP3 VDD VSS kamsa_trimdac_nor2
XGN3 TM3B TSB GN3 VDD VSS kamsa_trimdac_nor2
XGP4 TM4B TS GP4 VDD VSS kamsa_trimdac_nor2
XGN4 TM4B TSB GN4 VDD VSS kamsa_trimdac_nor2
* half unit against TS: GPH = TH & TS, GNH = TH & !TS; dump gate = !TH
XGPH THB TSB GPH VDD VSS kamsa_trimdac_nor2
XGNH THB TS GNH VDD VSS kamsa_trimdac_nor2

* --- unit current sources, one instance a unit (own mismatch draw each) ---
* bit 0: 1 unit
XU0_0 VDD VBP B0 kamsa_trimdac_unit
* bit 1: 2 units
XU1_0 VDD VBP B1 kamsa_trimdac_unit
XU1_1 VDD VBP B1 kamsa_trimdac_unit
* bit 2: 4 units
XU2_0 VDD VBP B2 kamsa_trimdac_unit
XU2_1 VDD VBP B2 kamsa_trimdac_unit
XU2_2 VDD VBP B2 kamsa_trimdac_unit
XU2_3 VDD VBP B2 kamsa_trimdac_unit
* bit 3: 8 units
XU3_0 VDD VBP B3 kamsa_trimdac_unit
XU3_1 VDD VBP B3 kamsa_trimdac_unit
XU3_2 VDD VBP B3 kamsa_trimdac_unit
XU3_3 VDD VBP B3 kamsa_trimdac_unit
XU3_4 VDD VBP B3 kamsa_trimdac_unit
XU3_5 VDD VBP B3 kamsa_trimdac_unit
XU3_6 VDD VBP B3 kamsa_trimdac_unit
XU3_7 VDD VBP B3 kamsa_trimdac_unit
* bit 4: 16 units
XU4_0 VDD VBP B4 kamsa_trimdac_unit
XU4_1 VDD VBP B4 kamsa_trimdac_unit
XU4_2 VDD VBP B4 kamsa_trimdac_unit
XU4_3 VDD VBP B4 kamsa_trimdac_unit
XU4_4 VDD VBP B4 kamsa_trimdac_unit
XU4_5 VDD VBP B4 kamsa_trimdac_unit
XU4_6 VDD VBP B4 kamsa_trimdac_unit
XU4_7 VDD VBP B4 kamsa_trimdac_unit
XU4_8 VDD VBP B4 kamsa_trimdac_unit
XU4_9 VDD VBP B4 kamsa_trimdac_unit
XU4_10 VDD VBP B4 kamsa_trimdac_unit
XU4_11 VDD VBP B4 kamsa_trimdac_unit
XU4_12 VDD VBP B4 kamsa_trimdac_unit
XU4_13 VDD VBP B4 kamsa_trimdac_unit
XU4_14 VDD VBP B4 kamsa_trimdac_unit
XU4_15 VDD VBP B4 kamsa_trimdac_unit
* half unit: six of the unit's devices in series (W/L halved, same device, so it tracks the unit)
XUH VDD VBP BH kamsa_trimdac_half
* keeper: about 4 units always into DUMP (DUMP never below about 0.1 V at ff, 105 C); one device,
* since its current needs no matching (0.45u/10u = W/L 1/22: about 60 nA at tt)
XUK VDD VBP DUMP VDD sg13_lv_pmos w=0.45u l=10u

* --- steering switches: NMOS 0.3u/0.13u (at most 16 units, about 0.3 uA: drop < 1 mV; least leakage) ---
XSP0 B0 GP0 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN0 B0 GN0 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD0 B0 TM0B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSP1 B1 GP1 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN1 B1 GN1 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD1 B1 TM1B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSP2 B2 GP2 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN2 B2 GN2 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD2 B2 TM2B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSP3 B3 GP3 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN3 B3 GN3 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD3 B3 TM3B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSP4 B4 GP4 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSN4 B4 GN4 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSD4 B4 TM4B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XSPH BH GPH FP VSS sg13_lv_nmos w=0.3u l=0.13u
XSNH BH GNH FN VSS sg13_lv_nmos w=0.3u l=0.13u
XSDH BH THB DUMP VSS sg13_lv_nmos w=0.3u l=0.13u

* --- dummy drains: one a unit (and one for the half unit), each the unit's drain device with gate and
*     source on VDD; switched to the folding node opposite to its unit's, so that FP and FN carry equal
*     loads at every code ---
* bit 0: 1 dummies
XDU0_0 DB0 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
* bit 1: 2 dummies
XDU1_0 DB1 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU1_1 DB1 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
* bit 2: 4 dummies
XDU2_0 DB2 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU2_1 DB2 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU2_2 DB2 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU2_3 DB2 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
* bit 3: 8 dummies
XDU3_0 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU3_1 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU3_2 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU3_3 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU3_4 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU3_5 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU3_6 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU3_7 DB3 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
* bit 4: 16 dummies
XDU4_0 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_1 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_2 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_3 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_4 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_5 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_6 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_7 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_8 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_9 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_10 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_11 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_12 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_13 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_14 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
XDU4_15 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
* half unit: its drain device is the unit's, so one dummy
XDUH DBH VDD VDD VDD sg13_lv_pmos w=0.35u l=10u
* dummy switches, the steering switches' size: into FP while the unit feeds FN, and the reverse
XTP0 DB0 GN0 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN0 DB0 GP0 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD0 DB0 TM0B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTP1 DB1 GN1 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN1 DB1 GP1 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD1 DB1 TM1B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTP2 DB2 GN2 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN2 DB2 GP2 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD2 DB2 TM2B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTP3 DB3 GN3 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN3 DB3 GP3 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD3 DB3 TM3B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTP4 DB4 GN4 FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTN4 DB4 GP4 FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTD4 DB4 TM4B DUMP VSS sg13_lv_nmos w=0.3u l=0.13u
XTPH DBH GNH FP VSS sg13_lv_nmos w=0.3u l=0.13u
XTNH DBH GPH FN VSS sg13_lv_nmos w=0.3u l=0.13u
XTDH DBH THB DUMP VSS sg13_lv_nmos w=0.3u l=0.13u

* --- dump: NMOS diode 0.5u/2u in weak inversion: 4 to 35.5 units give DUMP = 0.11 to 0.25 V at
*     fast, 0.22 to 0.33 V at tt, 0.32 to 0.41 V at slow ---
XND DUMP DUMP VSS VSS sg13_lv_nmos w=0.5u l=2u
.ends kamsa_trimdac

* One unit current source: three PMOS 0.35u/10u in series (W/L = 1/86), gates at VBP.
.subckt kamsa_trimdac_unit VDD VBP D
XP1 VDD VBP N1 VDD sg13_lv_pmos w=0.35u l=10u
XP2 N1 VBP N2 VDD sg13_lv_pmos w=0.35u l=10u
XP3 N2 VBP D VDD sg13_lv_pmos w=0.35u l=10u
.ends kamsa_trimdac_unit

* Half unit: six of the unit's devices in series (W/L = 1/171).
.subckt kamsa_trimdac_half VDD VBP D
XP1 VDD VBP N1 VDD sg13_lv_pmos w=0.35u l=10u
XP2 N1 VBP N2 VDD sg13_lv_pmos w=0.35u l=10u
XP3 N2 VBP N3 VDD sg13_lv_pmos w=0.35u l=10u
XP4 N3 VBP N4 VDD sg13_lv_pmos w=0.35u l=10u
XP5 N4 VBP N5 VDD sg13_lv_pmos w=0.35u l=10u
XP6 N5 VBP D VDD sg13_lv_pmos w=0.35u l=10u
.ends kamsa_trimdac_half

* Inverter for the complements: small, the loads are a few switch and NOR gates.
.subckt kamsa_trimdac_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends kamsa_trimdac_inv

* NOR2: Y = !(A | B); drives one switch gate. Series PMOS twice as wide as in the inverter.
.subckt kamsa_trimdac_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA VDD A M VDD sg13_lv_pmos w=1.2u l=0.13u
XPB M B Y VDD sg13_lv_pmos w=1.2u l=0.13u
.ends kamsa_trimdac_nor2
