# Block benches

Records of the block benches and sweeps that run outside sign-off, each with the command that made it.
All figures come from the schematic netlists in circuits/ (ngspice 45, the kit's sg13_lv models, no
layout, no extraction), at the corners of signoff/kamsa.limits.toml: tt (27 C, 1.2 V), slow (ss,
-40 C, 1.08 V, wcs passives), fast (ff, 105 C, 1.32 V, bcs passives). "Before" means the netlists of
the commit before this record (f2115f5); "after" the netlists as they are now.

## Trim error under supply ripple

Command: `make trimripple` (kamsa/trimripple.py on benches/trimripple.sp; results in
build/trimripple/). The before column came from `make trimripple TRIMDAC=FILE`, FILE being the trim DAC
netlist of f2115f5 (`git show f2115f5:circuits/kamsa_trimdac.spice`), with the latch as it is now.

A fixed bench current of n LSB into FP stands in for the sinks' mismatch and the DAC at code -n cancels
it; a 60 mVpp, 33 MHz square ripple then runs on VDD. The figure is the largest input-referred error at
20 strobe instants, minus the error of code 0 at the same instant (at code 0 the column is symmetric:
its own error is below 0.01 uV). Typical corner.

| code | vote, before | vote, after | read, before | read, after |
|---|---|---|---|---|
| 9 | 171 uV (19.0 uV/LSB) | 8.7 uV (0.97 uV/LSB) | 169 uV (18.8 uV/LSB) | 8.5 uV (0.95 uV/LSB) |
| 31 | 480 uV (15.5 uV/LSB) | 30.7 uV (0.99 uV/LSB) | 479 uV (15.4 uV/LSB) | 30.8 uV (0.99 uV/LSB) |

With the latch of f2115f5 as the outputs' load, the same DAC of f2115f5 gave 727 uV at code 31 in the
vote (one run of the bench, `python -m kamsa.spice benches/trimripple.sp --param n=31`, before the
latch's input isolation; the isolation's 10 fF gate capacitors filter the outputs a little more).
The aim was at most 0.1 mV at code 31: met.

Cause and fix (trim DAC): the enabled units' drain nodes hung on one folding node only. Each carries
its junction to the n-well (VDD) and its gate-drain capacitance (VBP follows VDD), so the ripple coupled
into that node in proportion to the code, and the unequal load turned the folding nodes' common-mode
bounce differential. Two variants of the bench (copies in the run folder, not kept; latch of f2115f5)
excluded the first suspect, VBP: with VBP from an ideal source at a fixed VSG below VDD, code 31 still
gave 759 uV in the vote; with the whole DAC on a ripple-free supply (the load left unequal), 1153 uV.
Every unit now has a dummy drain (the unit's drain device, gate and source on VDD, no current) switched
to the opposite folding node, so FP and FN carry equal capacitance and equal coupling to VDD at every
code: 32 PMOS and 18 NMOS switches more in the DAC.

Also printed by the same run (code 0's operating point, DC): gain 12.6, the pair's gm 58.7 uS a side
(gm/ID 29), one LSB 15.3 nA or 0.26 mV at the input.

## Latch kickback

Command: `python -m kamsa.spice benches/latch.sp --corner CORNER` (36 mV alternating in sign, inputs
from 200 kOhm of kit rhigh onto 20 fF of kit MIM; results in build/sim/). The before column ran the
same bench on the latch netlist of f2115f5.

| corner | kick_mv before / after | t_kick_ns (to 1 mV) before / after | t_dec_ns before / after | idd_ua before / after | vin_err_mv before / after |
|---|---|---|---|---|---|
| tt | 401 / 9.4 | 26.4 / 3.3 | 0.88 / 0.89 | 2.11 / 2.37 | 0.04 / 0.27 |
| slow | 313 / 7.0 | 38.0 / 2.4 | 1.21 / 1.27 | 1.83 / 2.03 | 0.58 / 1.92 |
| fast | 468 / 12.5 | 17.7 / 5.3 | 0.77 / 0.75 | 2.63 / 3.00 | 0.00 / 0.01 |

Budget: settled to 1 mV within 20 ns: met at all three corners (before: missed at tt and slow).

With the NOR SR latch behind the OM/OP inverters (the band of decision memory's fix: docs/failures.md),
the same command at tt / slow / fast: kick_mv 9.40 / 7.01 / 12.5, t_kick_ns 1.75 / 2.06 / 4.42, t_dec_ns
0.80 / 1.17 / 0.66, idd_ua 2.45 / 2.12 / 3.05, vin_err_mv 0.27 / 1.92 / 0.005, errors 0, and Q = 0 after
the supply's ramp (q0_v under 0.1 mV) at all three; `python -m kamsa.crossings --only latch` met every
budget at the nine crossing corners (build/crossings of that run, not kept).
vin_err_mv, the difference at the latch's inputs at a strobe minus the sources' difference, rose: it is
the bench's 200 kOhm and 20 fF settling the 72 mV step of its alternating input through the latch's
larger input capacitance (the 10 fF gate capacitors while the switches are closed); at slow, 318 kOhm.

Cause and fix (latch): the input pair's channel charge at each decision (about 20 fC a side, an
estimate) came from the inputs; the source resistance refilled part of it during the evaluation and the
reset left that part on the inputs (47 mV at tt). PMOS switches now isolate the pair's gates from the
pins from the start of the evaluation until after the reset, and a 10 fF MIM capacitor on each gate
holds it up while isolated.

## The path after these changes

Command: `signoff sim signoff/kamsa.toml path --corner CORNER --samples 0` (schematic, no mismatch), and
`signoff sim signoff/kamsa.toml cmfb --corner fast`.

| figure | tt | slow | fast | before (sign-off run of f2115f5, README) |
|---|---|---|---|---|
| function, decide: failures | 0 | 0 | 0 | 0 |
| t_decide (limit 3 ns) | 0.887 ns | 1.259 ns | 0.758 ns | 1.20 ns at slow |
| t_cal (limit 5 us) | 3.735 us | 3.735 us | 3.735 us | 3.74 us at slow |
| idd (limit 50 uA) | 17.09 uA | 16.44 uA | 18.09 uA | 16.8 uA at tt |
| cmfb_pm (limit 45 deg) | | | 48.6 deg | 52.3 deg at fast |

The CM loop lost 3.7 degrees of phase margin at fast to the latch's larger input capacitance; it still
meets its limit. The bias block's netlist did not change (comments only), so start-up was not rerun.

## Trim DAC steps and carry DNL

Command: `make dac` (kamsa/dacstep.py on benches/dac.sp, 20 mismatch seeds a corner; results in
build/dac/). The tt corner ran first; slow and fast ran again as `make dac BLOCK_CORNERS="slow fast"`
after the bench got its retry: at slow, seed 18's DC sweep did not converge with the DAC's dummy drains
(gmin and source stepping failed), and kamsa/dacstep.py now runs a failed seed once more with more
Newton iterations a point (itl2 = 50 instead of 8), saying so on stderr; seed 18 passed that way.

| corner | worst carry DNL (15 to 16, -16 to -15) | worst step error | unit sigma | mean LSB |
|---|---|---|---|---|
| tt | 0.123 LSB (seed 2) | 0.123 LSB | 1.05 % | 14.86 nA |
| slow | 0.149 LSB (seed 2) | 0.149 LSB | 1.22 % | 13.85 nA |
| fast | 0.103 LSB (seed 2) | 0.105 LSB (seed 13) | 0.90 % | 16.09 nA |

Limits of the design review's DR5: carry DNL at most 0.25 LSB, unit sigma at most 1.5 %: met at all
three corners. The dummy drains carry no current; the figures recorded before them (the review table:
0.12, 0.15 and 0.10 LSB; the DAC's netlist: 1.05, 1.22 and 0.91 %) are the same to their digits.

## Latch offset

Command: `make latch-offset LATCH_SEEDS=1-10 BLOCK_CORNERS=tt` (kamsa/latch_offset.py on benches/latch.sp: no alternating
difference, a 10 ns strobe period, a difference ramped from -16 to +16 mV over 33 strobes in 1 mV
steps; the trip point is the middle of the band where the decisions change, from the 0 before the
first 1 to the 1 after the last 0; 10 mismatch seeds a corner, against the 20 that the target runs by
default, to fit this run's time; results in build/latch_offset/). The largest transient step is 50 ps;
in a trial at 0.67 mV steps, 20 ps moved one seed's trip point (tt, seed 1) by one step.

| corner | seeds | sigma | mean | worst | widest band |
|---|---|---|---|---|---|
| tt | 10 | 5.63 mV | +2.62 mV | +10.52 mV | 1 mV (one step: every seed changed cleanly) |

Slow and fast were not run (time). The latch netlist's comment budgets 3.5 mV of sigma from the input
pair and 5 mV in all; 10 seeds gave 5.6 mV at tt, 0.45 mV at the path's input through the gain of 12.6.

With the NOR SR latch behind the OM/OP inverters, `make latch-offset JOBS=7` (the target's defaults: 20
seeds at tt, slow and fast; 2026-12-26, 11.6 minutes):

| corner | seeds | sigma | mean | worst | widest band |
|---|---|---|---|---|---|
| tt | 20 | 6.40 mV | +1.12 mV | 11.52 mV | 1 mV (one step) |
| slow | 20 | 4.91 mV | +1.77 mV | 9.52 mV | 1 mV (one step) |
| fast | 20 | 7.74 mV | +0.52 mV | 14.52 mV | 1 mV (one step) |

About 0.4 to 0.6 mV sigma at the path's input through the preamplifier's gain of about 12, which the
power-up trim takes out with the rest (the offset rows above). Still above the 3.5 mV that the latch's
comment estimates for its pair: not explained yet.

The same search on the latch netlist of f2115f5 (kamsa/latch_offset.py with its bench pointed at a
copy of benches/latch.sp that includes that netlist; 10 seeds, tt): sigma 6.57 mV, mean +0.52 mV,
worst +10.5 mV, and in 6 of the 10 seeds the decisions alternated over a band of 3 mV (0 1 0 1 around
the trip point): the decision memory that the input isolation removed (every band now one step). The
seeds draw different values in the two netlists (the isolation's devices take draws too), so the two
sigmas compare as samples, not seed by seed. Both are above the 3.5 mV that the latch's comment
estimates for its pair: not explained yet.

## Ripple phases (DR2)

`make ripple-phases` (kamsa/ripple_phases.py, tests/test_ripple_phases.py) runs the ripple bench
(benches/ripple.sp: calibration and 100 reads at +-3 mV under a 60 mVpp 33 MHz ripple) with the ripple's
phase against the strobe set to k/20 of its period, k = 0 to 19, at slow 1.11 V and fast 1.29 V, on the
mismatch sample of seed 1, schematic netlists (2026-12-26, with the circuits of this record). The read
margin on a plateau is the least, over the reads whose strobe finds the supply on that plateau, of the
preamplifier's output difference 0.2 ns before the strobe in the direction of the expected decision,
over the gain measured on that plateau (mean of the +3 mV reads minus mean of the -3 mV reads, over
6 mV): 3 mV for a path with no offset, less the residual offset and the ripple's error. The latch's own
offset is not in it. The runs were judged again with `python -m kamsa.ripple_phases --judge-only` after
a fix of the reads' start (DONE's first rise after RST_N's; DONE glitches while VDD ramps at fast).

That first run was incomplete: the 20 phases at slow and phases 0 to 9 at fast ran; phases 10 to 19 at
fast were stopped unfinished so that the whole CI run had the machine's cores.

| corner | phases run | failures | codes | least margin, high plateau | least margin, low plateau |
|---|---|---|---|---|---|
| slow, 1.11 V | 20 of 20 | 0 | 3, 4 | 2.469 mV (phase 5) | 2.547 mV (phase 0) |
| fast, 1.29 V | 10 of 20 (0 to 9) | 0 | 1, 2 | 2.340 mV (phase 5) | 2.504 mV (phase 5) |

Run again whole with the NOR SR latch (`make ripple-phases JOBS=8`, 2026-12-26, 40 runs in 25 minutes,
schematic, seed 1): every phase at both corners, no failure.

| corner | phases run | failures | codes | least margin, high plateau | least margin, low plateau |
|---|---|---|---|---|---|
| slow, 1.11 V | 20 of 20 | 0 | 3, 4 | 2.469 mV (phase 5) | 2.547 mV (phase 0) |
| fast, 1.29 V | 20 of 20 | 0 | 1 | 2.293 mV (phase 12) | 2.303 mV (phase 1) |

The slow corner's codes and margins are the same as in the first run (the margin is read on the
preamplifier's outputs, before the latch); at fast the calibration now ends at code 1 at every phase.
