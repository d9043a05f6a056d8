# KAMSA read sense amplifier: datasheet

KAMSA is one column's read sense path for an embedded ROM or eFuse array on IHP SG13G2 (sg13_lv
devices): a folded-cascode preamplifier with a weak-inversion PMOS input pair, a 6-bit signed trim DAC
at its folding nodes, a StrongARM latch, and a SAR calibration state machine (rtl/kamsa_cal.sv) that
trims the offset by majority-of-three votes at every power-up. It reads a 3 mV bitline difference at
bitline voltages from 0 to 0.35 V, on a 1.08 to 1.32 V supply, from -40 to 105 C.

This template (docs/datasheet.in.md) is the hand-written text; `make datasheet` (kamsa/datasheet.py)
fills in each generated section from recorded results and writes docs/datasheet.md and its curves
docs/ds_*.png. It simulates nothing itself. The results come from the sign-off (`signoff run
signoff/kamsa.toml`, whose column benches simulate kamsa_preamp, kamsa_bias and kamsa_latch as extracted
from their layouts, capacitance only, with the trim DAC and the calibration switches on the schematic;
and the three drawn blocks' own configurations), from `make mc` (the Python model's Monte Carlo), from
`make tdec` (a short sweep of the decision time, outside sign-off) and from `make ripple-phases` (the
ripple bench at 20 phases, outside sign-off). Each figure names its run and whether it comes from the
model, the schematic or the extracted layout. Nothing here is signed off unless the table at the end
says so.

## Sources

{{SOURCES}}

## Pins

| pin | direction | level | timing and load |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V, ripple included (60 mVpp at 33 MHz with 0.5 ns edges is in the specification) | ramps from 0 with RST_N low |
| VSS | ground | 0 V | |
| IBIAS | bias input | 2 uA into the pin, from a current source on VDD (the benches: a PMOS mirror, its output resistance the source's) | on from power-up |
| BL | analog input | 0 to 0.35 V | the bitline; the benches drive it through 10 kOhm onto 100 fF |
| BLREF | analog input | 0 to 0.35 V | the reference bitline, as BL; the read is BL - BLREF, at least 3 mV either way |
| VCAL | reference input | 0.15 V | the calibration level; the benches drive it through 1 kOhm onto 1 pF |
| STROBE | clock input | CMOS, 0 to VDD | 20 MHz, 50 % duty; each rising edge starts a decision (the latch evaluates while STROBE is high and resets while it is low); the FSM samples on the falling edge; the preamplifier's outputs and folding nodes are shorted while STROBE is high, from 2 to 3 ns after each edge (drawn, extracted), so each read is amplified in the 22 to 23 ns before its strobe |
| RST_N | input | CMOS, 0 to VDD, active low, asynchronous | may rise as early as VDD's 90 % crossing; low at any time restarts the calibration |
| DOUT | output | CMOS, 0 to VDD | 1 when BL is above BLREF at the strobe; valid within 3 ns of STROBE's rising edge (the limit of the row t_decide) and held until the next one; the benches load it with a kit buffer |
| DOUTB | output | CMOS | the complement of DOUT |
| DONE | output | CMOS | rises one strobe after the final code is set, and stays high until reset |
| SAT | output | CMOS | rises with DONE when the code ended at +-31 (the offset may exceed the trim range) |
| CAL, TS, TH, TM4..TM0 | internal | CMOS, 0 to VDD | the FSM's outputs cal, trim_s, trim_h and trim_m[4:0] (rtl/kamsa_cal.sv), each in its own polarity: cal = 1 at the FSM is CAL = 1 at the pin, inputs shorted to VCAL; TS, TM: the sign-magnitude trim code; TH: the half unit during the search |

## Use

1. Power-up: VDD ramps from 0 with RST_N low. The FSM holds CAL = 1 (both inputs shorted to VCAL), code
   0 and DONE = 0. IBIAS takes its 2 uA.
2. Release RST_N, as early as VDD's 90 % crossing, with STROBE running at 20 MHz. The FSM waits 48
   strobes (2.4 us, longer than the 2 us start-up limit), votes the sign three times, then sets the
   magnitude bits from 16 down to 1, each with one settling strobe and three votes. If the magnitude
   ends at 0 it votes the sign again and runs the search once more when the vote disagrees.
3. CAL drops on the edge that sets the final code, and DONE rises one strobe later. Calibration takes 72
   strobes (3.6 us), 95 (4.75 us) at worst, against the 5 us limit (row t_cal).
4. From the strobe after DONE on, every strobe gives DOUT within 3 ns of its rising edge, held until
   the next one.
5. **Setup rule: BL and BLREF must hold their final difference from 48 ns before each strobe, the first
   read after DONE included, with each line driven no more weakly than the benches' 10 kOhm onto
   100 fF; a weaker source needs a longer setup.** The rule holds after a read of any difference in 0 to
   0.35 V: the path and ripple benches read +-3 mV right after reads of +-50 mV (at common modes 0.35, 0
   and 0.175 V) and +-350 mV (lines at 0 and 0.35 V) of the other sign, and the rows function and ripple
   count each of those reads as a failure if it is wrong. A difference that changes later is not
   guaranteed to be read. In the benches the input changes 2 ns after each rising STROBE edge and holds
   for the 48 ns to the next one.
6. RST_N low at any time returns to step 1. With STROBE stopped the FSM waits, and DONE stays 0.

The trim is made once, at power-up, at the supply of that moment. The supply may then move anywhere in
1.08 to 1.32 V with no new trim (the sign-off's supply_shift rows). There is no background
recalibration yet.

## Offset before and after trim

{{OFFSET}}

## Offset against trim code

{{TRIM_CODE}}

## Decision time

{{TDEC}}

## Calibration under supply ripple

{{CALIBRATION}}

## Read margin over the ripple's phases

{{PHASES}}

## Supply current, supply rejection and noise

{{SUPPLY}}

## Area and layout

{{AREA}}

## Sign-off rows

{{TABLE}}
