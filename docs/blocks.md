# Block benches

Records of the block benches and sweeps that run outside sign-off, each with the command that made it.
All figures come from the schematic netlists in circuits/ (ngspice 45, the kit's sg13_lv models, no
layout, no extraction), at the corners of signoff/kamsa.limits.toml: tt (27 C, 1.2 V), slow (ss,
-40 C, 1.08 V, wcs passives), fast (ff, 105 C, 1.32 V, bcs passives). "Before" means the netlists of
the commit before this record (f2115f5); "after" the netlists as they are now. The records here
were made before the preamplifier got its equalizer (2026-12-27) and were not run again with it, but for
the ripple phases (their last paragraph); the trim-ripple bench holds STROBE low, so its preamplifier's
equalizer would stay open, and the DAC and latch benches hold no preamplifier.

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

The DAC's steering changed on 2026-12-26 (no NOR decode: an enable switch for each unit and each dummy
drain, their nodes steered by TS and TSB; circuits/kamsa_trimdac.spice, its header). `make trimripple
JOBS=1`, tt, schematic, on that netlist, and `make trimripple JOBS=1 TRIMDAC=FILE` with FILE the DAC
netlist of 7d2224f (the NOR decode), in the same tree on the same day:

| code | vote, NOR decode | vote, now | read, NOR decode | read, now |
|---|---|---|---|---|
| 9 | 8.81 uV (0.98 uV/LSB) | 8.71 uV (0.97 uV/LSB) | 8.48 uV (0.94 uV/LSB) | 8.40 uV (0.93 uV/LSB) |
| 31 | 30.72 uV (0.99 uV/LSB) | 30.30 uV (0.98 uV/LSB) | 30.82 uV (0.99 uV/LSB) | 30.37 uV (0.98 uV/LSB) |

Gain 12.6, one LSB 260 uV at the input in both. CPU of the whole make (six runs, one at a time, user
time): 183 s with the NOR decode, 135 s now, on a machine shared with other work (a rough figure).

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

Command: `make dac` (kamsa/dacstep.py on benches/dac.sp, mismatch seeds 1 to 20 a corner; results in
build/dac/), schematic. The bench retries a seed whose DC sweep fails with more Newton iterations a
point (itl2 = 50 instead of 8) and says so on stderr: in the earlier record, seed 18 at slow needed it
(gmin and source stepping failed); no seed of any run of 2026-12-26 below did.

The DAC's unit stacks are drawn as groups of kit devices with m (circuits/kamsa_trimdac.spice, its
header): bit 0 one group of m = 1, bit 1 one of m = 2, bits 2, 3 and 4 two, four and eight of m = 2.
The steering changed on 2026-12-26: no NOR decode; each unit and each dummy drain has an enable switch
(gate TMk, TH for the half unit) to a node that TS and TSB steer to FP or FN (the header), so that the
DAC holds 124 MOS (160 with the NOR decode, 231 unit by unit) and the column 240 (276). The unit
devices now come first in the netlist, which gave them new mismatch draws. `make dac JOBS=3` on that
netlist, 2026-12-26, schematic (5.9 minutes; kamsa.dacstep runs at most two seeds at a time):

| corner | worst carry DNL (15 to 16, -16 to -15) | worst step error | rms carry DNL | spread of bits 0 to 4 | unit sigma (fit) | mean LSB |
|---|---|---|---|---|---|---|
| tt | 0.129 LSB (seed 12) | 0.144 LSB (seed 11) | 0.060 LSB | 0.81, 0.74, 0.53, 0.36, 0.19 % | 0.81 % | 14.87 nA |
| slow | 0.151 LSB (seed 12) | 0.169 LSB (seed 11) | 0.069 LSB | 0.93, 0.85, 0.61, 0.42, 0.22 % | 0.93 % | 13.86 nA |
| fast | 0.110 LSB (seed 10) | 0.121 LSB (seed 11) | 0.051 LSB | 0.71, 0.65, 0.47, 0.31, 0.16 % | 0.71 % | 16.09 nA |

The figures moved with the draws, not with the steering: the NOR-decode netlist with its unit devices
moved first, in the new netlist's order (so the same draws; kamsa.dacstep's main with DECK and NETLIST
pointed at copies of the bench and of that netlist, seeds 1 to 20, schematic, 2026-12-26), read a worst
carry DNL of 0.129, 0.151 and 0.110 LSB, a worst step error of 0.144, 0.169 and 0.122 LSB and a unit
sigma of 0.81, 0.93 and 0.71 %, each within 4e-4 LSB or 0.01 % of the new netlist's.

The steering's own figures, without mismatch (`python -m kamsa.spice benches/dac.sp --corner C`, and
the same bench including the netlist of 7d2224f; schematic, 2026-12-26). leak_na is the largest current
into the folding node that no enabled unit feeds; its worst of 20 seeds and DUMP's range over them come
from the logs of the `make dac` runs above and below; the supply current from a copy of the bench with
the DAC on a supply source of its own, .op at code 0:

| figure | tt, NOR decode / now | slow | fast |
|---|---|---|---|
| lsb_na | 14.906 / 14.906 | 13.897 / 13.897 | 16.127 / 16.127 |
| max_step_err_lsb | 4e-5 / 4e-5 | 4e-5 / 6e-5 | 1.3e-4 / 5e-5 |
| half_lsb | 0.4999 / 0.4999 | 0.4996 / 0.4996 | 0.4995 / 0.4995 |
| leak_na | 0.018 / 0.028 nA | 0.0004 / 0.0004 nA | 1.02 / 1.17 nA |
| leak_na, worst of 20 seeds | 0.019 / 0.030 nA | 0.0005 / 0.0005 nA | 1.06 / 1.20 nA |
| vdump_min_v to vdump_max_v | 0.222 to 0.330 V, both | 0.322 to 0.408 V, both | 0.113 to 0.248 V, both |
| DUMP over 20 seeds | 0.217 to 0.337 / 0.213 to 0.339 V | 0.316 to 0.415 / 0.312 to 0.417 V | 0.108 to 0.255 / 0.104 to 0.257 V |
| supply current, code 0 | 0.526 / 0.525 uA | 0.490 / 0.490 uA | 0.644 / 0.578 uA |

At fast the leakage rose by 0.11 nA at code 0 to 0.15 nA at code 31 (7.3 % of an LSB in all, against
6.3 %; the crossing budget is 10 %): the six steering switches that now conduct into each folding node
at every code carry gate current from their gates at VDD (0.023 nA each at 1.32 V, 105 C, a single
0.3u/0.13u device at VGS = 1.15 V), the same into FP and into FN, so it cancels in the difference; with
the dummies' enables held off 0.19 nA remains (0.058 nA with the NOR decode's dummy switches held off).
`python -m kamsa.crossings --only trimdac --jobs 3` on the new netlist (schematic, no mismatch) met
every budget at the nine crossing corners; leak_na was highest at ff_lowv_hot, 0.89 nA against its
1.61 nA. The NOR gates' own leakage left the supply current at fast. The load on VBP is the same to
1e-5 pF (2.57, 2.57 and 2.59 pF at 10 kHz; .ac at each corner's VSG from the bench).

With the NOR decode ahead of the units in the netlist (commit 7d2224f; `make dac JOBS=3`, 2026-12-26,
5.9 minutes):

| corner | worst carry DNL (15 to 16, -16 to -15) | worst step error | rms carry DNL | spread of bits 0 to 4 | unit sigma (fit) | mean LSB |
|---|---|---|---|---|---|---|
| tt | 0.156 LSB (seed 10) | 0.156 LSB (seed 10) | 0.078 LSB | 0.77, 1.30, 0.70, 0.32, 0.24 % | 0.74 % | 14.86 nA |
| slow | 0.173 LSB (seed 10) | 0.173 LSB (seed 10) | 0.089 LSB | 0.91, 1.52, 0.80, 0.37, 0.28 % | 0.86 % | 13.85 nA |
| fast | 0.138 LSB (seed 10) | 0.138 LSB (seed 10) | 0.068 LSB | 0.67, 1.11, 0.61, 0.28, 0.21 % | 0.64 % | 16.09 nA |

The earlier row, every unit an instance of its own (the netlist before the grouping; `make dac`, same
seeds):

| corner | worst carry DNL | worst step error | rms carry DNL | spread of bits 0 to 4 | unit sigma | mean LSB |
|---|---|---|---|---|---|---|
| tt | 0.123 LSB (seed 2) | 0.123 LSB | 0.054 LSB | 0.80, 0.78, 0.50, 0.37, 0.17 % | 1.05 % | 14.86 nA |
| slow | 0.149 LSB (seed 2) | 0.149 LSB | 0.064 LSB | 0.94, 0.89, 0.58, 0.43, 0.20 % | 1.22 % | 13.85 nA |
| fast | 0.103 LSB (seed 2) | 0.105 LSB (seed 13) | 0.047 LSB | 0.66, 0.67, 0.43, 0.32, 0.15 % | 0.90 % | 16.09 nA |

Its rms carry DNL and bit spreads are from a rerun on 2026-12-26 of the same circuit written out flat
(each unit's three devices as kit devices of m = 1; kamsa.dacstep's main with DECK and NETLIST pointed
at copies of the bench and of that netlist, 20 seeds at each corner): it drew the same mismatch as the
subcircuit form and reproduced its worst carry DNL, worst step error, unit sigma and mean LSB to the
digit. The rms carry DNL is the root mean square of the 20 seeds' signed carry DNL (the larger of the
two carries of each seed): a steadier figure than the worst seed.

Limits of the design review's DR5: carry DNL at most 0.25 LSB, unit sigma at most 1.5 %. The grouped
DAC meets the carry limit at all three corners. Its unit sigma is the model's sigma of one unit drawn
alone, fitted from the five bits' spreads (kamsa/dacstep.py, module docstring): in groups, a bit's
spread is no longer sigma^2 (1/2^k - 1/31) of a unit's, because the kit's mismatch model draws a
device's width error once an instance, whatever its m, and the pooled formula would overstate the unit
(it read 1.38, 1.59 and 1.19 % here). The fit has a spread of about 17 % of sigma over 20 samples
(a Monte Carlo of the model for this grouping), and here rests mostly on bit 0, the one unit drawn
alone, whose spread over these seeds is low (0.77 % at tt; 0.80 % in the unit-by-unit run, the same
draws): it reads 0.74, 0.86 and 0.64 %, against 1.05, 1.22 and 0.90 % pooled over 31 units drawn
apart. The unit-by-unit figures stand as the unit's sigma
for the 1.5 % budget. Bit 1 is one instance of m = 2, the same in every grouping tried: its 1.3 to
1.5 % over these 20 draws is above the model's expectation of about 0.85 %. (These are the draws with
the NOR decode ahead of the units. With the units first in the netlist, the draws of the table above,
bit 1 reads 0.74, 0.85 and 0.65 % and the fit 0.81, 0.93 and 0.71 %.)

Groupings tried (`make dac JOBS=3`, seeds 1 to 20, schematic, 2026-12-26 unless said otherwise; worst
carry DNL in LSB, rms over the 20 seeds in brackets; MOS counts the unit stacks' devices, 93 unit by
unit):

| form: groups of bits 0 to 4 | unit MOS | tt | slow | fast | DR5 carry |
|---|---|---|---|---|---|
| unit by unit (the earlier row) | 93 | 0.123 (0.054) | 0.149 (0.064) | 0.103 (0.047) | met |
| one group a bit, m = 1, 2, 4, 8, 16 (earlier) | 15 | 0.281 | not run | not run | not met |
| m = 1, 2, 4; bit 3 2 x m4; bit 4 4 x m4 (tt run once earlier: 0.198) | 27 | 0.198 (0.099) | 0.231 (0.113) | 0.167 (0.087) | met, 0.019 below at slow |
| m = 1, 2, 4; bit 3 2 x m4; bit 4 8 x m2 | 39 | 0.223 (0.090) | 0.256 (0.102) | 0.194 (0.079) | not met at slow |
| m = 1, 2, 4; bit 3 4 x m2; bit 4 8 x m2 | 45 | 0.221 (0.090) | 0.251 (0.102) | 0.194 (0.079) | not met at slow |
| m = 1, 2; bit 2 2 x m2; bit 3 4 x m2; bit 4 8 x m2 (taken), with the NOR decode ahead of the units | 48 | 0.156 (0.078) | 0.173 (0.089) | 0.138 (0.068) | met |
| the same form, units first in the netlist, steering without the NOR decode (now) | 48 | 0.129 (0.060) | 0.151 (0.069) | 0.110 (0.051) | met |

In the 27, 39 and 45 MOS rows the worst seed was 13 at every corner. ngspice draws mismatch in netlist
order, so forms that share their first instances share those draws: bits 0 to 2 were the same three
instances in the 27, 39 and 45 MOS forms, and in seed 13 they read 0.7 to 1.6 % low against a high bit
4. The two finer forms, with less spread than the 27 MOS form by the model and by their rms carry DNL,
read higher on that seed: the worst of 20 seeds moved by more than the forms differ. So the 27 MOS
form's pass at slow, 0.019 LSB below the limit, was not counted as margin. Splitting bit 2 gave its
second group new draws; seed 13 fell to 0.147 LSB at tt, and the 48 MOS form passes with 0.077 LSB to
spare at slow. Its last row is the same form with new draws (the steering's change moved the units to
the top of the netlist): 0.099 LSB to spare at slow.

Cost (same machine, 8 cores, load 2.0 to 2.5 from other work, one ngspice thread a run, three runs
each, alternating before and after; CPU seconds from /usr/bin/time, user): benches/dac.sp at tt, seed 1
(copies of the bench including the two netlists): 21.06, 21.15 and 21.64 s unit by unit, 12.75, 13.27
and 14.08 s grouped (-37 %); benches/trimripple.sp at tt, n = 31, vote (copies of the bench with every
included block frozen as of this record): 34.96, 38.85 and 39.85 s against 25.93, 32.72 and 35.98 s
(-17 % in the means; 393 against 322 MOS in that deck). The DAC holds 231 MOS as ngspice expands it
(`listing expand` of a deck that holds the DAC alone) unit by unit, 160 grouped (163 and 92 PMOS; the
sum of m stays 231); the column (kamsa_col, counted the same way) 347 and 276. Both trim-ripple runs
print the same figures (code 31, vote: 30.72 uV), and `make trimripple JOBS=3` agrees to the digit
with `make trimripple JOBS=3 TRIMDAC=` the unit-by-unit netlist at codes 9 and 31, vote and read
(8.81, 30.72, 8.48 and 30.82 uV). No sign-off was run on the grouped DAC.

Cost of the steering without the NOR decode (2026-12-26): 36 MOS fewer, 124 in the DAC instead of
160, 240 in the column instead of 276 (`listing expand`, as above). The path bench at tt,
`signoff sim signoff/kamsa.toml path --corner tt -j 1` in a worktree of 7d2224f, without and with the
change (the preamplifier, bias block and latch extracted; the DAC and the calibration switches
schematic; not a sign-off): fails 0 and 0, t_decide 0.992 and 0.992 ns, t_cal 3.735 us both, idd
19.235 and 19.234 uA; that deck holds 372 and 336 MOS (the column 317 and 281, its drawn blocks as
extracted). CPU (ngspice alone on each run's deck, one thread, /usr/bin/time user, three runs each,
alternating; machine shared with other work, load 1 to 2): 170.2, 199.5 and 178.8 s before, 163.4,
144.8 and 157.7 s after (-15 % in the means; the quietest pair, load 1.0: 178.8 against 157.7 s). The
whole `signoff sim` command (extraction included) took 193.6 and 165.7 s of user time. The planted
fault trimdac_sign_swapped, rewritten for the new steering (every steering switch takes TS for TSB and
the reverse, units, dummy drains and half unit alike), applied to the worktree with `patch -p1` and
the same command run: function_tt, function and decide missed with 39 wrong reads of 70, the trim
saturated at code -31, t_decide not measured, t_cal 3.585 us, no simulation error; the NOR-decode
fault on the netlist of 7d2224f gave the same figures.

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

Run again with the preamplifier's equalizer and the ripple bench's recovery section (`make ripple-phases
JOBS=5` in the clean clone of the whole CI run named in the README's Results, 2026-12-27, beside `make
mc`; schematic, seed 1; each run judged on its 112 reads after DONE, the 12 large ones left out of the
margins): every phase at both corners, no failure. Every fast run's first run stalled with "timestep too
small" at 0.576 us, on the supply's ramp, and four slow runs' at 2.3 to 3.0 us; each passed on its
retries (kamsa.trim's RETRIES).

| corner | phases run | failures | codes | least margin, high plateau | least margin, low plateau |
|---|---|---|---|---|---|
| slow, 1.11 V | 20 of 20 | 0 | 0, 1, 2 | 2.106 mV (phase 6) | 2.181 mV (phase 6) |
| fast, 1.29 V | 20 of 20 | 0 | 1 | 1.959 mV (phase 3) | 2.063 mV (phase 5) |

The least margins are those of the +-3 mV reads right after a large read: at fast phase 3 the least
margin over those reads is 1.98 mV and over the others 2.23 mV, and at slow phase 6 2.14 against 2.41 mV
(one gain over both plateaus here; a one-off reading of those runs' waveforms, not in the repository).
