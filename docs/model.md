# The model of errors and noise: records

kamsa/model.py is the column's model of input-referred errors and noise; its module docstring holds
the equations, each parameter's block bench and what the model leaves out. These are the records of its
runs: the model bench against the transistors, `make mc`, and the DAC weights' bench with its planted
fault. Every figure below says whether it comes from the model or the transistors, and on which netlists.

## The model bench with the equalizer, extracted core (the whole CI run)

From the whole `.ci/run` named in the README's Results (commit "strobe_gain.sp: five strobes of lead at
+d ...", 2026-12-27): kamsa_preamp with its equalizer, kamsa_bias and kamsa_latch extracted (capacitance
only), kamsa_trimdac and kamsa_calsw on the schematic; no mismatch sample. vos_model is the model
(parameters from the block benches on the same netlists at the corner), vos_tran the column with the
code held (minus the middle of its trip points from below and from above, 5 uV, CM 0.15 V).

| code | tt model / transistors (mV) | slow model / transistors | fast model / transistors |
|---|---|---|---|
| -31 | -8.0330 / -8.0867 | -5.9822 / -6.0159 | -10.650 / -10.671 |
| -16 | -4.1245 / -4.1658 | -3.0519 / -3.0832 | -5.4836 / -5.4949 |
| -1 | -0.24181 / -0.27056 | -0.13892 / -0.16267 | -0.35627 / -0.36252 |
| 0 | 0.016708 / -0.012042 | 0.055054 / 0.031304 | -0.014943 / -0.018693 |
| +1 | 0.27522 / 0.24647 | 0.24903 / 0.22528 | 0.32638 / 0.32013 |
| +16 | 4.1579 / 4.1142 | 3.1620 / 3.1333 | 5.4537 / 5.4425 |
| +31 | 8.0664 / 8.0076 | 6.0923 / 6.0535 | 10.620 / 10.594 |
| err_mv (row model_match, 0.3 mV) | 0.05875 | 0.03875 | 0.02625 |
| drift_mv (stretch row drift, 1.5 mV; model) | 0.566 | 0.657 | 0.561 |

The parameters (model, from the block benches on the extracted netlists): the gain at the strobe A_s
9.563 / 10.659 / 8.487 at tt / slow / fast against the DC gain 12.62 / 13.44 / 11.92; the intercept at
the strobe y_0 -0.400 / -0.098 / -0.187 mV at the outputs, so d_eq -0.400 / -0.098 / -0.187 mV there
and -0.042 / -0.009 / -0.022 mV at the input; the latch's trip point -0.560 / -0.685 / -0.060 mV at its
inputs, +0.059 / +0.064 / +0.007 mV at the column's input through A_s; one LSB 0.2585 / 0.1940 / 0.3413
mV; noise 0.149 / 0.128 / 0.171 mV rms. strobe_gain.sp: about 2000 time points a run, 36 / 46 / 32 s of
one core over its two or three temperatures.

At tt the model lies 29 uV above the transistors at codes 0 and +-1 and 41 to 59 uV above them at +-16
and +-31 (at slow 24 to 39 uV, at fast 4 to 26 uV): a part that grows with the code's magnitude, not
with its sign, which the model's terms do not hold; it was 9 to 16 uV at every code before the
equalizer. Not traced.

## The model bench with the equalizer: gain at the strobe (schematic, tt)

Command: `signoff sim signoff/kamsa.toml model --corner tt --schematic -j 1` (2026-12-27, commit 99541ee,
"Model: the latch's terms through the gain at the strobe A_s ..."), with the bench's entry in kamsa.toml.
Every cell on its schematic (`--schematic`: the drawn preamplifier does not hold the equalizer yet and
is being redrawn). No mismatch sample. The model now takes the latch's trip point and
sigma to the input through A_s, the gain at the strobe from benches/strobe_gain.sp, with the
equalizer's d_eq (kamsa/model.py, (1) and (1a)); vos_model is the model, vos_tran the transistors (the
whole column with the code held, minus the middle of its trip points from below and from above, 5 uV,
CM 0.15 V).

| code | model (mV) | transistors (mV) | model - transistors (uV) | band (uV) |
|---|---|---|---|---|
| -31 | -8.0665 | -8.0478 | -18.7 | 12.5 |
| -16 | -4.1581 | -4.1394 | -18.7 | 12.5 |
| -1 | -0.27538 | -0.25913 | -16.3 | 17.5 |
| 0 | -0.016862 | -0.00061185 | -16.3 | 17.5 |
| +1 | 0.24166 | 0.25791 | -16.3 | 17.5 |
| +16 | 4.1244 | 4.1431 | -18.7 | 12.5 |
| +31 | 8.0328 | 8.0466 | -13.8 | 12.5 |

err_mv (row model_match, at most 0.3 mV): 0.01875 mV. drift_mv (stretch row drift, model): 0.5885 mV.

The new parameters (model, from the block benches on the schematics): gain at the strobe A_s 11.237
(DC gain A 12.618: A_s / A = 0.891); intercept at the strobe y_0 0.0003 mV and d_eq 0.0003 mV at the
outputs (0.027 uV at the input); vos_sys -1.2e-8 mV; the latch's trip point 0.1898 mV at its inputs
(latch.sp, 0.125 mV steps), -0.0169 mV at the column's input through A_s (-0.0150 mV it would be through
A); the latch's kit sigma 0.310 mV at the column's input (0.276 mV through A); sigma_raw 0.761 mV. At 27
and 105 C: A_s 11.237 and 11.538 (A 12.618 and 14.62), d_eq 0.0003 and 0.0006 mV. The other parameters:
gm 59.09 uS, one LSB 0.2585 mV at the input, k_bias 1.025, noise 0.183 mV rms.

On the schematic the latch's term is small (0.19 mV at its inputs), so taking it through A_s in place of A
moves the prediction by 1.8 uV, and d_eq is nil (the two switches are symmetric in the schematic; the
drawn preamplifier's asymmetry is what d_eq is for). The model lies 14 to 19 uV below the transistors
at every code, about the whole of the latch's term (-16.9 uV): the latch bench's trip point is not the
one that the column's strobes meet (as before the equalizer, when it moved with the latch bench's ramp
step). The bands of decision memory read 12.5 to 17.5 uV (the earlier run below, extracted core and
no equalizer, read 2.5 uV at tt).

Cost: strobe_gain.sp ran at 27 and 105 C, 1382 and 1327 time points, 19.0 s of one core in all (the
model bench's 742 s: block benches 102 s, column 637 s). At slow, whose own temperature is a third,
it runs three times (not run here).

## The model bench: model against transistors

_Predates the equalizer (commit 739cdd6): the preamplifier had none, and the model took the latch's terms through the DC gain A._

Command: `signoff sim signoff/kamsa.toml model --corner CORNER` (2026-12-27, the commit "Model bench: each
code's search within +-20 uV ..."), with the bench's entry in kamsa.toml. Sign-off's netlists: kamsa_preamp,
kamsa_bias and kamsa_latch extracted (capacitance only), kamsa_trimdac and kamsa_calsw on the schematic.
No mismatch sample. vos_model is the model (parameters from the block benches at the corner); vos_tran is
the whole column with the code held, minus the middle of its trip points from below and from above (the
offset bench's searches, 5 uV), at CM 0.15 V. The bands of decision memory (trip point from below minus
from above) read 2.5 uV at every code at tt, 2.5 to 7.5 uV at slow and 2.5 to 12.5 uV at fast.

| code | tt model / transistors (mV) | slow model / transistors | fast model / transistors |
|---|---|---|---|
| -31 | -8.0053 / -8.0165 | -5.9863 / -6.0000 | -10.630 / -10.611 |
| -16 | -4.0968 / -4.1081 | -3.0560 / -3.0698 | -5.4636 / -5.4498 |
| -1 | -0.21412 / -0.22287 | -0.14303 / -0.15178 | -0.33626 / -0.32001 |
| 0 | 0.044393 / 0.035643 | 0.050952 / 0.042202 | 0.0050693 / 0.021319 |
| +1 | 0.30291 / 0.29416 | 0.24493 / 0.23618 | 0.3464 / 0.36265 |
| +16 | 4.1856 / 4.1769 | 3.1579 / 3.1467 | 5.4737 / 5.4900 |
| +31 | 8.0941 / 8.0778 | 6.0882 / 6.0719 | 10.640 / 10.656 |
| err_mv (row model_match, 0.3 mV) | 0.01625 | 0.01625 | 0.01875 |
| drift_mv (stretch row drift, 1.5 mV; model) | 0.686 | 0.728 | 0.617 |
| time, one core (blocks + column) | 637 s (76 + 559) | 737 s (149 + 585) | 570 s (74 + 493) |

The model's parameters at those runs (model, from the block benches on the same netlists): gain 12.62 /
13.44 / 11.93 at tt / slow / fast; gm 59.1 / 72.5 / 49.1 uS; one LSB 0.2585 / 0.1940 / 0.3413 mV at the
input; k_bias 1.025 / 1.012 / 1.039 (the DAC bench's unit current to the column's); noise 0.149 / 0.127 /
0.170 mV rms; the latch's trip point at its inputs -0.560 / -0.685 / -0.060 mV. Drift: the LSB is 0.2585
mV at 27 C and 0.3095 mV at 105 C (tt's process and supply), the gain 12.62 and 14.62.

Where the model misses, it misses by about the same amount at every code (9 to 16 uV): most of it is the
latch's trip point. latch.sp's ramp read it at -0.370 mV in 0.25 mV steps and at -0.560 mV in 0.125 mV
steps at tt (at the latch's inputs: 15 uV at the column's input), so the latch bench's reading depends on
its ramp and the column's own strobes see another one. The first run at tt, with searches of +-80 uV and
the latch read in 0.25 mV steps, gave err_mv = 0.00625 mV (the same transistors' trip points to 1 uV) and
took 944 s: 43 strobes a code against 27 to 41 now (+-20 uV; a run of +-10 uV took 27 to 33 and the
same 10.6 minutes at tt).

Time: 9.5 to 12.3 minutes of one core a corner, against the aim of 8. The block benches take 74 to 149 s
(at slow three temperatures: -40, 27 and 105 C); each code's search 27 to 41 strobes at about 2.6 s a
strobe (trtol 1, reltol 1e-4: the offset bench's numerics), and the supply's search 16 to 22. On a model
path (tests/test_trim.py's Comparator) the searches need 24 reads a code at the least, whatever the
bracket: half of them are context reads. Not tried: the searches at trtol 5 and reltol 1e-3, which would
take about half the time points and are not the offset bench's measurement.

Outside sign-off, `python -m kamsa.model bench --corner tt` (every block on its schematic, the same
commit): err_mv 0.01625 mV, drift_mv 0.609 mV, 432 s of one core.

## make mc N=10000

With the equalizer: `make mc N=10000 JOBS=2` in the clean clone of the whole CI run named in the
README's Results (2026-12-27; seed 1; the model's block benches on the schematics in circuits/, the
gain at the strobe from benches/strobe_gain.sp; the latch's offset sigma from its block bench over seeds
1 to 10; beside `make ripple-phases JOBS=5`). Model figures, 10000 samples a corner.

| corner | gain at the strobe (DC gain) | raw sigma / worst | residual sigma / worst | within 1.2 mV | wrong votes | saturated | read error rate, +-3 mV | latch sigma at its inputs | time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 11.24 (12.62) | 0.859 / 3.43 mV | 0.137 / 0.517 mV | 1.0 | 18120 of 191286 | 0 | 2.0e-46 | 5.87 mV | 148 s |
| slow | 12.26 (13.44) | 0.777 / 3.21 mV | 0.113 / 0.425 mV | 1.0 | 19599 of 189960 | 0 | 1.7e-65 | 4.97 mV | 153 s |
| fast | 10.25 (11.92) | 0.923 / 3.53 mV | 0.167 / 0.631 mV | 1.0 | 16891 of 193266 | 0 | 6.6e-34 | 6.37 mV | 149 s |

The codes spread over -12..13 (tt), -14..16 (slow), -10..10 (fast). The raw spread is wider than before
the equalizer (the table below) because the latch's offset reaches the input through the gain at the
strobe; the residuals lie within 0.63 mV. The offset bench's raw offsets on the extracted core, 5
samples a corner, read 0.21 to 1.85 mV (README): inside the model's spread. The schematic's gain at the
strobe is higher than the extracted core's (9.56 / 10.66 / 8.49 at tt / slow / fast in the model bench
above), so on the drawn core the latch's share is larger than these figures give.

### Before the equalizer

_Predates the equalizer (commit 739cdd6): the preamplifier had none, and the model took the latch's terms through the DC gain A._

Command: `make mc N=10000 MC_CORNERS=tt JOBS=1`, then `make mc N=10000 MC_CORNERS="slow fast" JOBS=1`
(2026-12-27; seed 1; the model's block benches on the schematics in circuits/; the latch's offset sigma
from its block bench over seeds 1 to 10). Model figures, 10000 samples a corner.

| corner | raw sigma / worst | residual sigma / worst | within 1.2 mV | wrong votes | saturated | read error rate, +-3 mV | latch sigma at its inputs | time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.826 / 3.38 mV | 0.138 / 0.573 mV | 1.0 | 18281 of 191784 | 0 | 2.3e-44 | 5.87 mV | 246 s |
| slow | 0.759 / 3.18 mV | 0.114 / 0.453 mV | 1.0 | 19713 of 190377 | 0 | 1.1e-63 | 4.97 mV | 254 s |
| fast | 0.868 / 3.45 mV | 0.166 / 0.646 mV | 1.0 | 17069 of 193686 | 0 | 3.0e-33 | 6.38 mV | 256 s |

The codes spread over -12..12 (tt), -14..16 (slow), -9..10 (fast). About one vote in ten is wrong (noise
0.18 mV rms against steps that end within half an LSB), and 5 % of the samples repeat their search after
a re-vote at code 0. The offset bench's raw offsets on the extracted core, 5 samples a corner, read 0.17 to
0.85 mV (README): inside the model's spread.

## The DAC weights' bench and its fault

_Predates the equalizer (commit 739cdd6); benches/dac.sp is the DAC alone, which the equalizer does not touch._

`python -m kamsa.model dac` prints the weights that the model takes from benches/dac.sp and DR5's carry
DNL of them. With a [[bench]] dac_weights and a row dac_carry (at most 0.25 LSB, 5 samples) added to
copies of kamsa.toml: `signoff sim signoff/kamsa.toml dac_weights --corner tt --samples 5` read 0.0075 to
0.096 LSB on a copy of this work, and 0.914 to 1.002 LSB (all five samples over the bar) on a copy with
tests/faults/trimdac_bit4_unit_short.patch applied (bit 4 one unit short). Slow and fast not run.
