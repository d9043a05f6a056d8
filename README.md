# KAMSA: read sense amplifier for embedded ROM and eFuse arrays

KAMSA is one column's read sense path for the embedded ROM and eFuse array of a microcontroller on IHP
SG13G2, built from sg13_lv devices. It resolves a 3 mV bitline difference at bitline voltages from
0.35 V down to 0 V, on a 1.08 to 1.32 V supply and from -40 to 105 C, and decides on each strobe of a
20 MHz clock. At every power-up it trims its own offset with a 6-bit signed current DAC at the
preamplifier's folding nodes, set by a SAR state machine from majority-of-three votes, while the CPU
switches on the same rail. Every block is transistors (hand-written SPICE) and the FSM is synthesisable
SystemVerilog. The core is drawn: kamsa_preamp, kamsa_bias and kamsa_latch (`make layout`, one gdstk
script on the kit's PCells), each DRC clean and LVS matched; the sign-off of the whole path simulates the
drawn preamplifier and bias block extracted, and the latch's schematic (its drawn version is still too
slow: see signoff/pending). The trim DAC and the calibration switches are not drawn yet.

## Block diagram

```
                 CAL                   TS, TH, TM4..TM0   (from the FSM, through kit buffers)
                  |                          |
 BL    ----[series T-switch]---+-- INP --+   +--------------------+
 BLREF ----[series T-switch]---+-- INN --+   | kamsa_trimdac      |  31 PMOS units + a half unit,
 VCAL (0.15 V) --[shunt switches]        |   | steered into FP/FN |  sign-magnitude, +-31 LSB
                 kamsa_calsw             |   +-----FP-----FN------+
                                         v         |      |
                              +---------------------------------------+
 IBIAS 2 uA -> kamsa_bias --> | kamsa_preamp: PMOS pair in weak inv., |--OUTP/OUTN--> kamsa_latch --> DOUT
   VBN, VBNC, VBP             | NMOS sinks and cascodes, triode PMOS  |   (StrongARM,      |
                              | loads under a common-mode loop        |    SR latch)       |
                              +---------------------------------------+        ^          |
                                                                     STROBE ---+          v
 RST_N, STROBE ------------------------------------------------------------> kamsa_cal (SystemVerilog)
```

Files: circuits/ holds one block a file (kamsa_bias, kamsa_preamp, kamsa_trimdac, kamsa_calsw,
kamsa_latch) and kamsa_col.spice, which wires them into the column; rtl/kamsa_cal.sv is the FSM and
rtl/kamsa_cal_cosim.v its d_cosim wrapper; benches/ holds the ngspice decks; kamsa/ the Python that
sizes, runs and measures; signoff/ the sign-off configuration and the pending list.

## Results

All figures below come from the schematic netlists (ngspice 45, the kit's sg13_lv models, estimated wire
loads; nothing is drawn or extracted yet), in one run: `.ci/run` on a clean clone of this work, which ran
`signoff run signoff/kamsa.toml` (2026-12-25). Corners: tt (27 C, 1.2 V), slow (ss, -40 C, 1.08 V, wcs
passives), fast (ff, 105 C, 1.32 V, bcs passives). "Samples" are fixed-seed mismatch samples. No figure
here comes from a model: the model is not built yet.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt: path failures at typical (calibration, then +-3 mV reads at CM 0 to 0.35 V) | 0 | 0 | tt | met |
| function: path failures | 0 | 0 | tt, slow, fast | met |
| decide: wrong decisions at +-3 mV | 0 | 0 | tt, slow, fast | met |
| t_decide: decision time, strobe pin to DOUT, 3 mV | 3 ns | 1.20 ns | slow | met |
| t_cal: calibration time after reset release | 5 us | 3.74 us | slow | met |
| idd: supply current, 20 MHz strobe | 50 uA | 16.8 uA | tt | met |
| offset: after calibration, worst of CM 0, 0.175, 0.35 V | 1.2 mV | 0.175 mV | fast, samples 1 and 2 of 5 | met |
| offset_raw: before trim (reported) | none | 0.075 to 1.925 mV | 15 samples | printed |
| ripple: 60 mVpp 33 MHz ripple, calibration and 100 reads | 0 | 0 | 30 runs (3 corners, 1.11 and 1.29 V, 5 samples) | met |
| psrr: DC supply to input-referred offset | 40 dB | 53.4 dB | slow, sample 2 (15 samples: 53.4 to 75.6 dB) | met |
| cmfb_pm: phase margin of the CM loop | 45 deg | 52.3 deg | fast | met |
| startup: bias and preamplifier settled after VDD rises | 2 us | 0.91 us | slow | met |
| noise (stretch): input-referred, estimate from .noise | 0.3 mV rms | 0.229 mV rms | fast | met |
| supply_shift (own row): trimmed at 1.11 V, reading at 1.29 V, and back | 0 | 0 | tt, 5 samples | met |
| headroom_pair (own row, DR4): pair VSD at CM 0 V | 130 mV | 152 mV | fast | met |
| headroom_tail (own row, DR4): tail VSD at CM 0.35 V | 130 mV | 278 mV | slow | met |
| model_match, drift (stretch) | 0.3 mV, 1.5 mV | not measured | | the model is not built yet |
| logic_bench, logic_reset | 0, 0 | not measured as sign-off rows | | pending; the FSM's bench and reset test run in `make test` |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | not measured | | the flow is not built yet |

The planted fault cm_sense_inverted (the CM loop's sense inverted, tests/faults/) fails cmfb_pm at every
corner (-180 deg) and the row passes without it. The verdict of that run is SIGNOFF OPEN: every failing
item is on signoff/pending, which also lists every part not built yet. Nothing here is signed off.

## Commands

    make test                             # the project's own tests (the README's test command); draws the core first
    make sim                              # the whole path at typical (CORNER=tt; VDD and T from the corner)
    make sim CORNER=slow VDD=1.08 T=-40   # at another corner, supply or temperature (within the specification)
    make sim SEED=3                       # on one mismatch sample: the trim then has an offset to cancel
    make offset CORNER=slow SEED=2        # the offset before and after the trim, on one sample
    make layout                           # draws kamsa_preamp, kamsa_bias, kamsa_latch into build/layout/
    make layout-png                       # the layouts' pictures in docs/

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
and `make datasheet` are not built yet: they stop with a message and exit 2.

The project needs these tools of the machine: ngspice 45 (with d_cosim and vlnggen), Verilator, Icarus
Verilog, KLayout's Python module ($PYTHON_EXE, for the kit's PCells), the IHP SG13G2 kit under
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
   DONE included: the preamplifier's input settles in that time, and a difference that changes later is
   not guaranteed to be read.
5. RST_N low at any time returns to step 1. With STROBE stopped the FSM waits.

The trim is made once, at power-up, at the supply of that moment. The supply may then move anywhere in
1.08 to 1.32 V; the read budget counts the offset that this moves (see doc/design_review.rst).

## Bench and CI times

From the `.ci/run` above, on 8 cores (2026-12-25): `make test` took 63 s, the whole run 3189 s (53
minutes, against an aim of 30 minutes; pending as ci_time). Time of each run of the sign-off benches
(one ngspice thread at a time; sign-off runs up to 8 at once), from the run folders' file times:

| bench | runs | median | longest | all runs together |
|---|---|---|---|---|
| path | 3 | 2.5 min | 2.5 min | 7 min |
| offset | 15 | 6.0 min | 6.4 min | 91 min |
| ripple | 30 | 3.7 min | 3.9 min | 110 min |
| psrr | 15 | 9.5 min | 13.4 min | 147 min |
| shift | 10 | 2.5 min | 7.2 min | 29 min |
| startup | 3 | 1.3 min | 1.9 min | 4 min |
| cmfb, noise, headroom | 3 each | under 0.1 min | 0.1 min | 1 min |

The offset, psrr and shift benches run at ngspice's default chgtol, the psrr bench's fine ramps at 1e-15;
a deck that stops with "timestep too small" is run once more at 1e-16 (in this run one shift deck, tt,
1.29 V, sample 1: hence its 7.2 minutes). Two psrr samples (slow 2 and 3) ran a fine ramp a second time,
wider, because the first ended in alternating decisions. An earlier run with chgtol = 1e-16 on every
deck took 99 minutes (docs/failures.md). `make sim` takes about 3 minutes a corner.

## Documents

docs/review.md is the design-review table (DR1 to DR8 of the plan's review and R1 to R13 of the review of
the first whole path, with the test or run that shows each); docs/layout.md the drawn core; docs/blocks.md
and docs/crossings.md the block benches' records;
doc/design_review.rst holds the cases of the second review of the plan; docs/failures.md keeps each design
failure met, with its cause and fix.
