* kamsa_col: one column's KAMSA sense path, the five leaf cells wired (hand-written).
* Included by the decks; it is not a sign-off cell itself (a listed parent would hide its children's
* layouts). BL/BLREF -> kamsa_calsw -> kamsa_preamp (biased by kamsa_bias, trimmed at its folding nodes by
* kamsa_trimdac) -> kamsa_latch -> DOUT. STROBE drives the latch and the preamplifier's equalizer. CAL,
* TS, TH and TM0..TM4 take the calibration FSM's outputs (rtl/kamsa_cal.sv) in their own polarity (cal = 1
* at the FSM is CAL = 1 here); DOUT = 1 means BL above BLREF at the strobe.
*
* The capacitors C* below are estimated wire loads, not devices: about 0.2 fF/um of Metal2 over the
* lengths that a compact floorplan gives each net between the blocks. The routes inside the drawn blocks
* are in their extracted netlists; these, between the blocks, stay until the column is drawn.
.include kamsa_bias.spice
.include kamsa_preamp.spice
.include kamsa_trimdac.spice
.include kamsa_calsw.spice
.include kamsa_latch.spice

.subckt kamsa_col VDD VSS IBIAS BL BLREF VCAL STROBE CAL TS TH TM0 TM1 TM2 TM3 TM4 DOUT DOUTB
XSW VDD VSS BL BLREF VCAL CAL INP INN kamsa_calsw
XBI VDD VSS IBIAS VBN VBNC VBP kamsa_bias
XPA VDD VSS INP INN OUTP OUTN FP FN VBN VBNC VBP CMG CMG STROBE kamsa_preamp
XDA VDD VSS VBP TS TH TM0 TM1 TM2 TM3 TM4 FP FN kamsa_trimdac
XLA VDD VSS OUTP OUTN STROBE DOUT DOUTB kamsa_latch
* estimated wire loads (no devices): switch to pair 20 um, pair to latch 15 um, DAC to folding nodes 30 um
CWINP INP VSS 4f
CWINN INN VSS 4f
CWOUTP OUTP VSS 3f
CWOUTN OUTN VSS 3f
CWFP FP VSS 6f
CWFN FN VSS 6f
.ends kamsa_col
