# KAMSA: read sense amplifier for embedded ROM and eFuse arrays

KAMSA is one column's read sense path for the embedded ROM and eFuse array of a microcontroller on IHP
SG13G2, built from sg13_lv devices. It resolves a 3 mV bitline difference at bitline voltages from
0.35 V down to 0 V, on a 1.08 to 1.32 V supply and from -40 to 105 C, and decides on each strobe of a
20 MHz clock. At every power-up it trims its own offset with a 6-bit signed current DAC at the
preamplifier's folding nodes, set by a SAR state machine from majority-of-three votes, while the CPU
switches on the same rail. Every block is transistors (hand-written SPICE) and the FSM is synthesisable
SystemVerilog. The core is drawn: kamsa_preamp, kamsa_bias and kamsa_latch (`make layout`, one gdstk
script on the kit's PCells), each DRC clean, LVS matched and signed off on its own row after extraction;
the sign-off of the whole path simulates their extracted netlists (capacitance only) with the trim DAC
and the calibration switches, which are not drawn yet, on the schematic.

## Block diagram

```
                 CAL                   TS, TH, TM4..TM0   (the FSM's outputs as given: cal = 1 is CAL = 1)
                  |                          |
 BL    ----[series T-switch]---+-- INP --+   +--------------------+
 BLREF ----[series T-switch]---+-- INN --+   | kamsa_trimdac      |  31 PMOS units + a half unit,
 VCAL (0.15 V) --[shunt switches]        |   | steered into FP/FN |  sign-magnitude, +-31 LSB
                 kamsa_calsw             |   +-----FP-----FN------+
                                         v         |      |
                              +---------------------------------------+
 IBIAS 2 uA -> kamsa_bias --> | kamsa_preamp: PMOS pair in weak inv., |--OUTP/OUTN--> kamsa_latch --> DOUT
   VBN, VBNC, VBP             | NMOS sinks and cascodes, triode PMOS  |   (StrongARM,      |
                              | loads under a common-mode loop; FP-FN |    SR latch)       |
                              | and OUTP-OUTN equalized while STROBE  |        ^           |
                              | is high (from 2 ns after each edge)   |        |           |
                              +---------------------------------------+        |           |
                                                  ^                            |           |
                                                  +-------------------- STROBE +           v
 RST_N, STROBE ------------------------------------------------------------> kamsa_cal (SystemVerilog)
```

Files: circuits/ holds one block a file (kamsa_bias, kamsa_preamp, kamsa_trimdac, kamsa_calsw,
kamsa_latch) and kamsa_col.spice, which wires them into the column; rtl/kamsa_cal.sv is the FSM and
rtl/kamsa_cal_cosim.v its d_cosim wrapper; benches/ holds the ngspice decks; kamsa/ the Python that
sizes, runs and measures, with the model of the column's errors and noise (kamsa/model.py, kamsa/mc.py);
rtl/kamsa_col_beh.sv is a behavioural model of the whole column for an SoC's simulations; benches/logic/
holds the FSM's bench around the model; flow/ takes the FSM through the stock OpenROAD flow; signoff/
the sign-off configuration and the pending list.

## Results

From the whole `.ci/run` on a clean clone of commit "strobe_gain.sp: five strobes of lead at +d ..."
(2026-12-27, empty HOME, 8 cores, nothing else running: 72.7 minutes, rc 0). kamsa ended SIGNOFF PASS
(every row of the specification and every own row met, the five planted faults caught); kamsa_preamp,
kamsa_bias and kamsa_latch each SIGNOFF PASS. The whole `.ci/run` of commit "Datasheet and README: the
setup rule names its bitline source ..." (2026-12-27, the same netlists and benches, documents and
comments changed: 48.4 minutes, rc 0) gave the same verdicts and the same sign-off figures line for line
(the 170 lines of values.csv), with the same retries; the bench and CI times below are that run's. The
pending list (signoff/pending) still holds the project's own open items: the sign-off's cost, the drawn
preamplifier's bandwidth, the crossings' last cases, the model's terms, background recalibration, and the
checks of passives. The column's rows are judged on the extracted core: kamsa_preamp (with its
equalizer), kamsa_bias and kamsa_latch as drawn (`make layout`) and extracted by the sign-off
(capacitance only), with the trim DAC and the calibration switches, which are not drawn yet, on the
schematic. (The sign-off's own lines say "on the schematic" for every bench, since two of the five cells
are schematics.) Corners tt: 27 C, 1.2 V; slow: ss, -40 C, 1.08 V, wcs passives; fast: ff, 105 C, 1.32 V,
bcs passives; "samples" are fixed-seed mismatch samples. model_match compares the model (kamsa/model.py,
parameters from block benches on the same netlists at the corner) with the extracted column; drift is the
model's alone. The path and ripple stimuli now hold a recovery section: reads of +-350 and +-50 mV, each
followed by a +-3 mV read of the other sign, at CM 0.35, 0 and 0.175 V (benches/gen_stim.py); the path
judges 103 reads at each corner (12 of them right after a large read) and each ripple run exactly 112
(100 at +-3 mV and the 12 large ones). The last column is the whole CI run before the preamplifier's
equalizer (commit "README: the model, the logic's bench and flow, the datasheet ...", 49.8 minutes),
whose stimuli had no large read: on its circuit the recovery section fails (`signoff sim`, extracted
core: path fails = 13 of 103 reads at tt, slow and fast; ripple at slow 1.11 V, samples 1 and 2, 12 and 9
of 112; docs/failures.md). The kit draws mismatch in netlist order, and the preamplifier's netlist
changed, so the samples' draws differ between the two runs. A first whole run of this work (commit
"Crossings: the preamplifier's with its equalizer ...", 65.7 minutes) gave the same figures but for the
model bench at slow, which stopped on its own settling check (mended: docs/failures.md, Model).

| row | limit | extracted core, with the equalizer (this CI run) | extracted core, before it (the CI run of "README: the model, ...") | status |
|---|---|---|---|---|
| function, function_tt, decide: path failures, wrong decisions (every read judged over its whole hold) | 0 | 0 at tt, slow, fast (103 reads; the 12 after a large read right) | 0 (67 reads, all +-3 mV) | met |
| t_decide: strobe pin to DOUT, 3 mV | 3 ns | 1.48 ns (slow) | 1.45 ns (slow) | met |
| t_cal: calibration after reset release | 5 us | 3.74 us | 3.74 us (slow) | met |
| idd: supply current, 20 MHz strobe, tt (mean over nine strobe periods at CM 0.175 V) | 50 uA | 20.6 uA | 19.2 uA | met |
| offset: after trim, worst of CM 0, 0.175, 0.35 V and of both directions of approach, 5 samples a corner | 1.2 mV | 0.2725 mV (fast, sample 4) | 0.1625 mV (fast, sample 5) | met |
| offset_raw: before trim (code 0, CM 0.15 V, from below; reported) | none | 0.21 to 1.85 mV | 0.05 to 1.47 mV | printed |
| band (own row, R3): trip from below minus from above, widest CM | 20 uV | 17.5 uV (fast, sample 4); fast 7.5 to 12.5 on the others, 2.5 at tt and slow but 7.5 on one sample each | 12.5 uV (fast, samples 1, 3, 5); the other 12 samples 2.5 uV | met |
| offset_planted_slow / _fast (own rows, R2): planted -31 / +20 units | 1.2 mV | 0.070 / 0.145 mV (codes -31 / 19) | 0.0475 / 0.100 mV | met |
| headroom_pair / _tail (own rows, DR4) | 130 mV | pair 152 mV (fast), tail 278 mV (slow) | 152, 278 mV | met |
| the same at the planted codes, slow / fast | 130 mV | pair 369 / 152 mV, tail 278 / 656 mV | 369 / 152, 278 / 656 mV | met |
| ripple: 60 mVpp ripple, calibration and 112 reads (100 at +-3 mV), 30 runs | 0 | 0 (the 12 after a large read right in every run) | 0 (100 reads) | met |
| ripple_planted_slow / _fast (own rows) | 0 | 0 / 0 | 0 / 0 | met |
| psrr: DC supply (60 mV step) to input-referred offset, worst of CM 0, 0.175, 0.35 V | 40 dB | 54.2 dB (slow, sample 3); the 15 samples 54.2 to 68.5 dB | 52.3 dB (slow, sample 3) | met |
| supply_shift (tt, 5 samples), _slow, _fast (own rows) | 0 | 0, 0, 0 | 0, 0, 0 | met |
| cmfb_pm: CM loop's phase margin | 45 deg | 79.1 deg (slow) | 78.4 deg (slow) | met |
| cmfb_pm_ss_hot, cmfb_pm_ff_low_supply (own rows, crossings) | 45 deg | 51.2, 59.2 deg | 50.3, 58.2 deg | met |
| startup: bias and preamplifier settled | 2 us | 1.21 us (slow) | 1.26 us (slow) | met |
| noise (stretch; .noise with STROBE low, the equalizer open) | 0.3 mV rms | 0.171 mV (fast) | 0.170 mV (fast) | met |
| model_match: model against transistors, input-referred offset at codes 0, +-1, +-16, +-31, CM 0.15 V | 0.3 mV | 0.059 mV (tt); 0.039 at slow, 0.026 at fast | 0.019 mV (fast); 0.016 at tt and slow | met |
| drift (stretch, model): calibrated at 27 C, read at 105 C | 1.5 mV | 0.657 mV (slow's process and supply) | 0.728 mV | met |
| dac_carry (own row, DR5): carry DNL of the DAC weights that the model takes, 5 samples a corner | 0.25 LSB | 0.109 LSB (slow, sample 1) | 0.109 LSB | met |
| logic_bench, logic_reset: the FSM around the model of the column, Icarus; unknown outputs | 0 | 0, 0 (six parameter sets, 345 calibrations each) | 0, 0 | met |
| flow_setup, flow_hold: routed kamsa_cal, slow and fast Liberty, 5 % derate | 0 ns | setup 8.989 ns (slow), hold 0.098 ns (fast) | the same | met |
| flow_violations: router DRC, antennas, placement, slew/cap/fanout, check_setup, flip-flops | 0 | 0 | 0 | met |

The preamplifier's equalizer: while STROBE is high, from 2.3 to 2.9 ns after its rising edge (drawn,
extracted) to 2.0 to 2.6 ns after its falling edge, it shorts FP to FN and OUTP to OUTN, so each read is
amplified from a zero difference in the 22 to 23 ns before its strobe. The model's gain at the strobe
(benches/strobe_gain.sp, extracted) is 9.56 / 10.66 / 8.49 at tt / slow / fast against the DC gain of
12.62 / 13.44 / 11.92: the latch's offset and its own decision memory weigh that much more at the input,
which is likely why the band at fast grew from 12.5 to 17.5 uV at worst (not shown by a bench).

Retries in this CI run (each run's log says so): five ripple runs (one of them twice) and two shift runs
stopped with "timestep too small" and passed at steps of at most 1 ns (or on their second retry), and
three fast offset runs (samples 1, 3 and 4, the last twice) passed on a second or third run, whole.

The drawn blocks, each in its own configuration (extracted): kamsa_preamp SIGNOFF PASS (with its
equalizer: 38 devices; gain 11.92 to 13.44 V/V and f-3dB 14.07 / 15.47 / 12.66 MHz with STROBE low, DRC
and LVS clean, its planted layout slip caught by LVS), kamsa_bias SIGNOFF PASS (start-up 0.78 to 0.85
us), kamsa_latch SIGNOFF PASS (DRC and LVS clean; decision time at 36 mV 0.994 / 1.467 / 0.811 ns at tt
/ slow / fast against its 1.5 ns budget). The planted faults of this run: cm_sense_inverted, a slip made
in the preamplifier's schematic and its floorplan alike, fails cmfb_pm on the extracted preamplifier
(-180 deg); trimdac_sign_swapped, the trim DAC's sign steering swapped, fails function_tt (44 of the
path's 106 reads wrong, the code saturated at +31); trimdac_bit4_unit_short, bit 4 of the DAC one unit
short, fails dac_carry (0.90 to 1.01 LSB, every sample); majority_as_or, the FSM's majority of three
written as an OR, fails logic_bench (694 failures); and the layout slip layout_pair_finger fails
kamsa_preamp's LVS.

The model's Monte Carlo (`make mc N=10000`, seed 1) and the datasheet (docs/datasheet.md, `make
datasheet` from this run's results) are described in docs/model.md and the datasheet.

## Commands

    make test                             # the project's own tests (the README's test command); draws the core first
    make sim                              # the whole path at typical (CORNER=tt; VDD and T from the corner)
    make sim CORNER=slow VDD=1.08 T=-40   # at another corner, supply or temperature (within the specification)
    make sim SEED=3                       # on one mismatch sample: the trim then has an offset to cancel
    make offset CORNER=slow SEED=2        # the offset before and after the trim, on one sample
    make layout                           # draws kamsa_preamp, kamsa_bias, kamsa_latch into build/layout/
    make layout-png                       # the layouts' pictures in docs/
    make mc N=10000                       # the model's Monte Carlo at tt, slow and fast (build/mc/CORNER.json)
    make datasheet                        # docs/datasheet.md and its curves, from the sign-off's results and make mc
    make logic                            # the FSM's bench around the model of the column, with its reset test
    make flow                             # kamsa_cal through the stock OpenROAD flow (ihp-sg13g2), timed and checked

Each figure that make sim and make offset print comes with its meaning, its limit and a verdict; a
supply or temperature outside the specification, a garbled L or a seed that is no sample is refused at
once with one line. They install what they need on a fresh machine: a venv (.venv) with numpy, scipy,
pytest, gdstk and matplotlib, and the FSM as a Verilator library for ngspice's d_cosim, built with
ngspice's vlnggen (build/cosim/). PDK_ROOT must name the folder that holds ihp-sg13g2: unset, make and
CI stop with an error.

Outside CI, with records in docs/: `make tables L="0.13 0.5 2"` (gm/ID tables and the StrongARM delay
table, build/tables/), `make size` (each device's W, L and gm/ID from circuits/targets.toml;
tests/test_sizes.py holds the netlists to it), `make trimripple` (the trim's error under supply ripple
at codes 0, 9 and 31), `make dac` (the DAC's steps and carry DNL over 20 seeds), `make latch-offset`
(the latch's own offset over seeds), `make crossings` (each block's shortest bench at the corners
between and beyond sign-off's three: docs/crossings.md) and `make ripple-phases` (the ripple bench at 20
phases of the ripple at slow 1.11 V and fast 1.29 V, with the read margin on each plateau). `make mc`
runs the model's block benches at each corner and then N samples of the model (docs/model.md);
`make datasheet` reads the sign-off's results (build/signoff/) and make mc's, and stops with one line
naming what is missing.

The project needs these tools of the machine: ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus
Verilog, Yosys (with read_slang), OpenROAD and OpenSTA with OpenROAD-flow-scripts ($FLOW_HOME, platform
ihp-sg13g2), KLayout and its Python module ($PYTHON_EXE, for the kit's PCells), the IHP SG13G2 kit under
$PDK_ROOT, python3 with venv, and `signoff`, the project's sign-off command. `signoff run
signoff/kamsa.toml` runs every bench at the typical, slow and fast corners, with mismatch samples where
the rows ask, and holds each figure to the specification; signoff/kamsa_preamp.toml, kamsa_bias.toml
and kamsa_latch.toml sign off each drawn block (DRC, LVS, extraction, one row on the block alone and the
project's own LU.b and wide-spacing check). The last line of each is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending,
which also lists every part of the specification not built yet. `.ci/run` installs, runs `make test`,
then `signoff run` on each configuration in signoff/, and prints the pending list.

## Use

1. Power-up: VDD ramps from 0 with RST_N low. The FSM holds CAL = 1 (inputs shorted to VCAL = 0.15 V),
   code 0 and DONE = 0. IBIAS takes 2 uA.
2. Release RST_N, as early as VDD's 90 % crossing; STROBE runs at 20 MHz (50 % duty). The FSM waits 48
   strobes (2.4 us, longer than the bias's start-up), votes the sign three times, then sets the magnitude
   bits from 16 down to 1, each with one settling strobe and three votes. If the magnitude ends at 0 it
   votes the sign again and reruns the search when it disagrees.
3. CAL and the half unit drop on the edge that sets the final code; DONE rises one strobe later. From
   the strobe after DONE on, every strobe gives DOUT within 3 ns of its rising edge, held until the next
   one: DOUT = 1 when BL is above BLREF. SAT = 1 when the code ended at +-31 (offset beyond the range).
   Calibration takes 72 strobes (3.6 us), 95 (4.75 us) at worst.
4. BL and BLREF must hold their final difference from 48 ns before each strobe, the first read after
   DONE included, with each line driven no more weakly than the benches' 10 kOhm onto 100 fF; a weaker
   source needs a longer setup. This holds after a read of any difference in 0 to 0.35 V (the path and
   ripple benches read +-3 mV right after +-50 and +-350 mV reads of the other sign); a difference that
   changes later is not guaranteed to be read.
5. RST_N low at any time returns to step 1. With STROBE stopped the FSM waits.

The trim is made once, at power-up, at the supply of that moment. The supply may then move anywhere in
1.08 to 1.32 V; the read budget counts the offset that this moves (see doc/design_review.rst).

## Bench and CI times

Times of the sign-off benches' runs in the `.ci/run` of commit "Datasheet and README: the setup rule
names its bitline source ..." (the second run named under Results; one ngspice thread a run, up to 8 runs
at once on 8 cores, nothing else running), from the run folders' file times:

| bench | runs | a run (median, longest) | all runs |
|---|---|---|---|
| offset (calibration at trtol 5, then searches at trtol 1 and psrr's at the stepped supply; one process a sample) | 15 + 2 planted | 9.5 min, 10.5 | 160 min |
| ripple + ripple_planted (trtol 5; 228 strobes) | 30 + 2 | 2.7 min, 5.2 | 94 min |
| model (block benches, then the column at 7 codes held, trtol 1) | 3 | 9.8 min, 10.7 | 30 min |
| shift (tt samples, and the planted rows; trtol 5) | 10 + 4 | 1.6 min, 3.5 | 26 min |
| path (trtol 1; 196 strobes) | 3 | 3.8 min, 3.8 | 11 min |
| startup | 3 | 1.6 min, 2.0 | 5 min |
| flow (ORFS on 2 cores, then OpenSTA and checks) | 1 | 1.6 min | 3 core-min |
| dac_weights | 15 | 0.2 min, 0.3 | 3 min |
| cmfb, noise, headroom, logic | 5, 3, 3, 1 | 0.1 min or less | 1 min |
| faults (cmfb at 3 corners; path at tt; dac_weights 15 runs; logic) | 3 + 1 + 15 + 1 | | 5 min |

The sum is about 336 core-minutes over 101 runs of the rows and the faults' 20 reruns, against the aim of
200: not met (pending: ci_time). The run of commit "strobe_gain.sp: five strobes of lead at +d ...", with
the same netlists, benches, figures and retries, took about 520 core-minutes by the same count (offset
256, ripple and ripple_planted 162, model 37, shift 32, path 16) and 72.7 minutes, and the first whole
run of this work 443 core-minutes in 65.7 minutes: the same work's cost has differed by more than half
between runs on this machine, for a cause not traced. The CI run before the equalizer summed 338
core-minutes (offset 171, ripple and ripple_planted 85, model 34, shift 24, path 7). Since then the path
has 22 % more strobes and the ripple 6 % (their recovery sections), the equalizer costs time points (the
path at tt, extracted, run alone with the same stimulus: 29139 time points against 25321 without it, 15 %
more), and its ten MOS are 3 % of the column's: a path run took 3.8 minutes at the median against 2.3.
The whole `.ci/run`: `make test` 93 s (429 tests), the column's sign-off 43.2 minutes of checks and 3.1
of faults, the three blocks' configurations about 1 minute: 48.4 minutes on 8 cores (the aim is 40
minutes: not met). On 2 cores the sign-off alone would take the sum over two cores, about 2.8 hours (less
the share that 8 runs at once cost each other), beyond CI's 120-minute stop. The path bench on the
schematic (as `make sim` runs it) took 3.0 minutes at slow beside two other runs (`signoff sim ... path
--schematic`); `make mc N=10000` took 148 to 153 s a corner (two jobs, beside five runs of `make
ripple-phases`).

## Documents

docs/review.md is the design-review table (DR1 to DR8 of the plan's review, R1 to R13 of the review of
the first whole path, R14 to R18 of the review of the extracted column, R19, the read after a larger
difference, and R20, the datasheet's setup rule and trim pins, with the test or run that shows each);
docs/layout.md the drawn core; docs/blocks.md and docs/crossings.md the block benches' records;
docs/model.md the model's records (its bench against the transistors, make mc); docs/logic.md the logic's
bench, the routed FSM and the behavioural column model against the path; docs/datasheet.md the datasheet,
generated by make datasheet from docs/datasheet.in.md; doc/design_review.rst holds the cases of the
second review of the plan; docs/failures.md keeps each design failure met, with its cause and fix.
