# KAMSA review table

The design review of the plan found eight faults (DR1 to DR8, in the design-review notes that the project
started from). This table names, for each, the test or run that shows it, and its status in this first
cut. A second review of the plan found five more cases; they are in doc/design_review.rst. "Sign-off"
means a row of `signoff run signoff/kamsa.toml`. Figures of the DR rows come from the schematic netlists,
run before the core was drawn, unless a row says otherwise.

| ID | finding | test or run | status |
|---|---|---|---|
| DR1 | FSM wait shorter than start-up; a wrong sign vote goes unflagged | FSM: WAIT = 48 strobes and the sign re-vote at magnitude 0 (rtl/kamsa_cal.sv). The path, ripple and shift benches start from VDD = 0 with RST_N at VDD's 90 % crossing. The startup bench runs with STROBE running and a 3 mV input (row `startup`). The FSM's self-checking bench around the model of the column (benches/logic/tb_kamsa_cal_model.sv; the sign-off's bench `logic`, row `logic_bench`) forces a wrong first sign and checks the re-vote and the rerun. | Built. Start-up 0.86 us at tt, 0.91 us at slow and at fast (`signoff sim signoff/kamsa.toml startup`, schematic; limit 2 us, WAIT 2.4 us). The logic bench is a sign-off bench (rows logic_bench and logic_reset; docs/logic.md: 0 failures and 0 unknowns on six parameter sets, 13 to 40 repeated searches each). |
| DR2 | supply ripple error enters twice, in the trim and in the read | ripple bench: calibration and 100 reads under the ripple, with the phase drawn from each sample's seed (row `ripple`). | Built; runs in CI (5 samples, 1.11 and 1.29 V, three corners): no failure in any of the 30 runs of the sign-off run of this work (schematic). `make ripple-phases` runs all 20 phases with the read margin on each plateau (docs/blocks.md): slow 1.11 V, 20 phases, no failure, least margin 2.47 mV; fast 1.29 V, 20 phases, no failure, least margin 2.29 mV (schematic, seed 1, with the NOR SR latch). |
| DR3 | no settling strobe at the switch-over from calibration to reads | FSM: cal drops on the final code's edge and done rises one strobe later. The path and ripple benches count the first read after done, at CM 0.35 V. | Built. The path is met at typical, slow and fast without mismatch (the path rows of the sign-off run, schematic). |
| DR4 | pair headroom of 100 mV is only 3.1 UT at 105 C | headroom bench: the pair's VSD at CM 0 V and the tail's at CM 0.35 V (own rows `headroom_pair`, `headroom_tail`, at least 130 mV). The offset bench reads at CM 0 V at fast. | Built. Pair 152 mV at fast (the design aim is 160), tail 278 mV at slow (`signoff sim ... headroom`, schematic). Crossings not run yet. |
| DR5 | one-sided SAR and DAC carry error break the residual budget at 105 C | The half unit (TH), steered against TS, in kamsa_trimdac. The DAC block bench (benches/dac.sp, kamsa/dacstep.py) prints the step at every code and the 15 to 16 carry's DNL under mismatch. | Built. `make dac` (20 seeds a corner, schematic; docs/blocks.md) on the DAC as the column simulates it, its unit stacks grouped as kit devices of m = 1 and 2 and its steering without NOR gates (124 MOS instead of 231, for the sign-off's cost): worst carry DNL 0.129 LSB at tt, 0.151 at slow, 0.110 at fast (limit 0.25); unit by unit it was 0.123, 0.149 and 0.103, with unit sigma 1.05 %, 1.22 %, 0.90 % (budget 1.5 %). Coarser groupings failed at slow (docs/blocks.md lists each). Outside CI. The model's count of wrong votes is not built. |
| DR6 | CI time budget did not close | The README's time table gives each sign-off bench's runs, their median and longest time, the sum of all runs in core-minutes and the whole `.ci/run`'s time, from the run folders' file times. The aims: the sign-off's runs at most 200 core-minutes in sum, the whole `.ci/run` at most 40 minutes on 8 cores (CI is stopped at 120 minutes, and a machine may have 2 cores); the specification's own aim for CI is 30 minutes. | Not met (pending: ci_time). The whole `.ci/run` named in the README's Results: 333 core-minutes of sign-off runs and 51.8 minutes on 8 cores, against 465 core-minutes and 66 minutes in the run before (docs/failures.md, Benches and their cost, keeps the attempts). |
| DR7 | supply-rejection bench cannot resolve a good sample | The supply rejection is measured in the offset bench's own run of each sample (kamsa/trim.py, psrr_lines; the locked row psrr names offset.psrr_db): at the calibrated code the supply steps by 60 mV inside the range and each common mode's trip point is found again by bisection to 5 uV (the fine ramps of the first cut are gone: every search bisects). A change below the 5 uV resolution prints the bound that it gives, 81.6 dB (as_printed). tests/test_trim.py covers a known change at each common mode in every order, zero (the bound), the supply's check and the settling check. | Built; runs in CI (R15). Decision memory is measured apart, as the band (R3). |
| DR8 | a held output hides missing decisions and gives no decision time | The reads' signs follow a seeded pseudo-random sequence with runs of up to four (R5 replaced the first cut's alternation, the one pattern that decision memory helps). kamsa/reads.py judges every read over its whole hold (R14), checks that each read after a correct read of the other sign toggles DOUT within 3 ns, and times each toggle. Its tests (tests/test_reads.py) cover known edges, a missing toggle, a swapped sign, drops and glitches inside a hold, and garbled or short files. The path bench prints errors and t_dec_ns. | Built. |


## Repairs of the review of the first whole path (R1 to R13)

A review of the sign-off of the whole path on schematic transistors found thirteen faults. Each row
names the test or run that closes it. "Schematic" and "extracted" say which netlists a figure comes
from; kamsa.toml now simulates the drawn kamsa_preamp, kamsa_bias and kamsa_latch extracted
(capacitance only) and the trim DAC and the calibration switches as schematics.

| ID | finding | test or run | status |
|---|---|---|---|
| R1 | the trim current moved with VDD while the sinks' mismatch that it cancels did not: about 0.024 mV of error per LSB under the 60 mVpp ripple | `make trimripple` (benches/trimripple.sp, kamsa/trimripple.py, tests/test_trimripple.py), tt, schematic: code 31 gave 480 uV in the vote and 479 uV in the read before, 30.7 and 30.8 uV after; code 9 171 and 8.5 uV. The cause was not VBP (an ideal VBP still gave 759 uV) but the enabled units' drains loading one folding node only; each unit now has a dummy drain switched to the other node (kamsa_trimdac) | Closed by the run (docs/blocks.md). R2's planted rows run the whole path at codes -31 and +19 under the ripple. |
| R2 | no sample reached the upper DAC bits | own rows with a planted DC current out of FP (IPLANT in benches/trip.sp; kamsa/trim.py, kamsa/shift.py): offset_planted_*, headroom_*_planted_*, ripple_planted_*, supply_shift_slow and _fast, -31 units at slow and +20 at fast | Built; rows of `signoff run signoff/kamsa.toml`. Single runs before the whole CI run (`signoff sim ... --at plant_lsb=...`, extracted preamplifier and bias): offset after trim 0.076 mV at slow (code -31) and 0.121 mV at fast (code 19); pair VSD 369 and 152 mV; ripple at slow 1.11 V 0 failures; shift at fast 1.29 V 0 failures. |
| R3 | decision memory: decisions alternated over 50 to 100 uV near the trip point; the latch's kickback (390 mV) settled in 27.7 ns against 20 ns | latch: PMOS isolation switches open from evaluation until after reset, with 10 fF on each isolated gate (kamsa_latch); benches/latch.sp: kickback 9.4 / 7.0 / 12.5 mV settled to 1 mV in 3.3 / 2.4 / 5.3 ns (tt / slow / fast, schematic). The offset bench prints band_uv, the trip point approached from below minus from above (kamsa/trim.py, tests/test_trim.py); own row band, at most 20 uV at every corner; then (second attempt) the SR latch made a NOR latch behind the OM/OP inverters, so that OM and OP see no load whose state holds the last decision (docs/failures.md) | The kickback is met. The band with the isolation alone was not: 47.5 uV at tt, 72.5 uV at fast (CI run, sample 1), up to 127.5 uV over the samples; the same at reltol 1e-5 (42.5 uV at tt), so the circuit's. Its cause was the NAND SR latch's state-dependent load on OM and OP. With the NOR latch, single runs (`python -m kamsa.trim offset --corner C --seed 1`, schematic): band 12.5 uV at tt and 7.5 uV at fast, against the row's 20 uV. Over the row's 15 samples in the whole `.ci/run` on a clean clone (schematic): 7.5 to 17.5 uV, met (worst tt sample 5). On the extracted core (whole `.ci/run`, commit "Trip deck back to trtol 1 ..."): 2.5 to 17.5 uV on 14 samples, but 42.5 uV at fast sample 1, CM 0 V: unmet, pending (band); a likely cause is the drawn preamplifier's slower outputs (docs/failures.md). |
| R4 | size comments that disagreed with their devices | circuits/kamsa_preamp.spice: XMR1/XMR2 0.5/7 um each; kamsa_bias's header no longer claims an rhigh on VBP; the pair's gm/ID measured 29 at DC in the column (make trimripple: gm 58.7 uS a side, gain 12.6, one LSB 15.3 nA = 0.26 mV); kamsa/trim.py: LSB 0.26 mV (python -m kamsa.trim lsb, no mismatch: 0.194 / 0.260 / 0.343 mV at slow / tt / fast) | Corrected from the measured figures. The review's 0.33 mV at typical matches the fast corner's step, not the typical one; the gm/ID of about 23 was not found (29 measured). |
| R5 | reads alternated +3 and -3 mV, the one pattern that decision memory helps | benches/gen_stim.py: a seeded pseudo-random sign sequence with runs of up to four (tests/test_gen_stim.py); kamsa/reads.py checks the toggle and its time on every read whose sign changes, and the held level on the others (tests/test_reads.py, the branch "held after a correct read of the other sign" included) | Closed by the tests; path, ripple and shift use it. |
| R6 | DOUT unloaded in trip, startup, noise and headroom; noise bench's 1 kOhm bitlines; cmfb without input wire loads | DOUT drives a kit buffer in trip.sp, startup.sp, noise.sp and headroom.sp, and the latch's Q in cmfb.sp; noise, startup and cmfb take the bitline's 10 kOhm onto 100 fF; cmfb has CWINP/CWINN | Closed. noise 0.234 mV at fast, cmfb 52.3 deg at fast, startup 0.91 us at slow (single runs, schematic, before the CM capacitor grew). |
| R7 | calibration and the trip ramps ran as separate processes sharing a sample only through netlist order | kamsa/trim.py runs calibration and every search in one ngspice process a sample (pipe mode: pause at DONE, hold the code with alter; tests/test_trim.py) | Closed. |
| R8 | path_post printed errors = 0 when DONE never rose or reads came up short | kamsa/path_post.py counts every missing read as an error (tests/test_path_post.py) | Closed by the tests. |
| R9 | the start-up measurement took its final values from wherever a cut-short record ended | kamsa/settle.py requires the deck's stop time (--stop); tests/test_settle.py: a node drifting 2.4 mV/us gives 3.0 us from the whole record, and the same record cut at 2.5 us on a row boundary is refused | Closed by the test. |
| R10 | the project's log check was a near copy of the sign-off command's own | kamsa/spice.py: LOG_RULES and check_log in the project's own terms: any error, any ignored line, any undefined parameter, any failed measure, every expected figure present (tests/test_spice_log.py runs a small faulty deck for each) | Closed by the tests. |
| R11 | the psrr bench never checked the supply it simulated | kamsa/trim.py prints vdd_step_v, the mean of v(vdd) over the searches after the supply's step (psrr's, now in the offset bench: R15), and fails beyond 1 mV of the set value (tests/test_trim.py) | Closed by the tests. |
| R12 | missing tests | tests/test_trim.py and tests/test_offset.py: the worst of three common modes in both orders and its sign; idd's sign and scale (tests/test_deck_figures.py); headroom's minimum of two sides in both orders; tests/test_noise.py: the noise bench's own measurement section on a stand-in of known noise (sqrt(2kT/C)/12 = 7.58 uV), and the kit's rppd, rhigh and rsil giving 4kTR in .noise; the read checker's "held after a correct read of the other sign" (tests/test_reads.py) | Closed by the tests. |
| R13 | make sim could not show a trim; no range checks; make tables silent | `make sim SEED=N` (one mismatch sample; at tt, seed 3: code -6, every path row met); `make offset CORNER= SEED=` prints the offset before and after trim with the row's limit and a verdict; each figure with its meaning, limit and verdict; VDD, T outside the specification and a garbled L or seed refused at once with one line (tests/test_sim.py) | Closed; `make tables` prints each step as it starts (kamsa/tables.py) and refuses lengths outside 0.13 to 10 um. |

The layout: kamsa_preamp (ABBA pair with dummies, sinks interleaved, FP/FN equal and apart), kamsa_bias
and kamsa_latch (mirrored halves) are drawn by layout/draw.py, each DRC clean and LVS matched in its
configuration of kind analog (`signoff run signoff/kamsa_preamp.toml`, kamsa_bias.toml,
kamsa_latch.toml); the project's own LU.b and wide-spacing check (kamsa/rules.py, tests/test_rules.py)
finds no violation in any of them. The drawn latch meets its decision-time budget of 1.5 ns since it was
drawn as one core without channels: 0.994 / 1.467 / 0.811 ns at tt / slow / fast at 36 mV, extracted
(kamsa_latch SIGNOFF PASS in the whole `.ci/run` of commit "Trip deck back to trtol 1 ...").

## Repairs of the review of the extracted column (R14 to R18)

A review of the column signed off on its extracted preamplifier, bias block and latch (commit "trim: the
trip deck's own trtol is the one source ...") read the measurement code and found five faults of
measurement and wording, and the sign-off's cost far over its aim. Each row names the test or run that
closes it. Figures marked "CI run" are from the whole `.ci/run` named in the README's Results.

| ID | finding | test or run | status |
|---|---|---|---|
| R14 | kamsa/reads.py judged DOUT at one instant, 20 ns after its edge: a DOUT wrong from 30 to 45 ns after every edge gave no error | kamsa/reads.py judges every read over its whole hold, from 3 ns after its edge (the decision-time limit) to 1 ns before the next edge (the last read: to 49 ns after its edge; a waveform that ends sooner fails); any sample, or the interpolated value at either end of the hold, on the wrong side of VDD/2 is an error. A read both wrong and late counts once in fails (kamsa/path_post.py). tests/test_reads.py: DOUT wrong from 30 to 45 ns after every edge (10 errors of 10 reads); a drop from 320, 321 and 340 ns (one error each, at the right read); a 0.2 ns glitch inside a hold (an error) and before edge + 3 ns on a read that toggled in time (none); the last read's hold, and a waveform cut 1 ns short of it; 13 of the new tests fail on the earlier checker. | Closed by the tests. On transistors: `signoff sim signoff/kamsa.toml path --corner tt` (extracted preamplifier, bias block and latch; the DAC of this work's grouped units): 67 reads, 0 errors, 0 late, t_decide 0.992 ns; least margin over every hold 599 mV past VDD/2 (a one-off script, not in the repository). |
| R15 | psrr was searched at CM 0.15 V only, in a bench of its own | The locked row psrr names offset.psrr_db (the lock copied into signoff/). In the offset bench's own run of each sample (kamsa/trim.py, psrr_lines), after its searches and the raw offset, the calibrated code is held again at a DC supply 60 mV from the corner's, inside 1.08 to 1.32 V (up from 1.2 and 1.08 V, down from 1.32 V), and the trip point at CM 0, 0.175 and 0.35 V is searched again from below (5 uV); psrr_db is the worst of the three, and a change below the 5 uV resolution prints its bound, 81.6 dB (DR7). Settling: each search runs in a transient of its own from its operating point (the DC state at that supply, common mode and code), and CM 0's search is repeated at once from its own bracket; unless the two agree within 2 steps (psrr_settle_uv) and the supply's mean over the searches lies within 1 mV of its set value (R11), no psrr figure is printed, so the row fails, with a line that says why. The psrr bench and its 15 runs are gone. tests/test_trim.py: the worst of three common modes in every order, the offset's sign (minus the trip point), the stepped supply at each corner, the bound, the supply check, a settled and an unsettled repeat. | Built. The first form stepped the supply within the searches' transient and searched after 10 strobes; in the whole CI run of commit "Trim DAC steering without NOR gates ..." its repeat disagreed by 15 and 35 uV on fast samples 2 and 3, and in an experiment on fast sample 3 the first search after the step read 45 uV where later ones read 2.5 to 10 uV. That was mostly the searches' own error (next paragraph of docs/failures.md: a wide bracket's first trials follow steps of input of up to 500 uV that the column does not settle in 48 ns), mended by reading each side's near end a second time after a small step. In the whole CI run named in the README's Results: psrr 52.3 dB at worst (slow, sample 3), 52.3 to 78.1 dB over the 17 runs; every CM 0 repeat within one 5 uV step (psrr_settle_uv 0 in 16 runs, 5 in one); the band 2.5 to 12.5 uV. |
| R16 | vos_cal_mv was the mean of the trip points approached from below and from above | kamsa/trim.py prints at each common mode the offset of the worse direction (Found.worse) and both trip points (trip_cmN_below_uv, trip_cmN_above_uv); vos_cal_mv is the worst over the three common modes and both directions, as the locked row's text now says. tests/test_trim.py: the worse direction in either order and across 0, and the row's figure against the mean on unequal bands. | Built. In the whole CI run named in the README's Results: vos_cal_mv 0.1625 mV at worst (fast, sample 5), the worse direction at each common mode. |
| R17 | words that claimed more than was run | make sim and make offset now call vos_raw_mv what it is (code 0 held, CM 0.15 V, from below only) and give the LSB as 0.26 mV at typical (kamsa/sim.py); path.sp's supply current is the mean over nine whole strobe periods at CM 0.175 V (7.212 to 7.662 us), and its comment says where the window ends (the step to CM 0 V for edge 154). DR6, DR7, DR8 and the note on the drawn latch in this file are corrected from the code and the run logs. R2's figures: 0.076 / 0.121 mV are the single runs on the extracted preamplifier and bias of `signoff sim --at plant_lsb=...` (commit "README: results from the schematic CI run ..."), as R2's row says; the README of commit "README: results and times from the green clean-clone CI run" put them under that run's schematic column, which was wrong; that run's own planted figures are not in the repository. The README's count of runs is taken from the time table of this work's CI run. | Corrected. |
| R18 | no planted fault reached the column's read checker | [[fault]] trimdac_sign_swapped (tests/faults/trimdac_sign_swapped.patch): the trim DAC's sign steering swapped, so the DAC adds to the offset that the FSM's sign vote asked it to oppose and the SAR keeps every bit; the schematic alone carries it (the DAC is not drawn). fails = "spec:function_tt": the path bench at tt, whose reads are judged by kamsa/reads.py. | Built. With the patch applied to a copy: `signoff sim signoff/kamsa.toml path --corner tt`: fails 39 of 70 reads, code -31 (saturated), no crash; without it, fails 0. In the whole CI run named in the README's Results the fault was caught the same way (fails 39, code -31). The earlier one-instant checker gives the same counts on both waveforms: this slip is caught by any read checker, not by the whole-hold judging alone (the latch's nodes reset about 0.3 ns after each decision, so an output taken from one of them would be wrong long before 20 ns). |

## A read after a larger difference (R19)

| ID | finding | test or run | status |
|---|---|---|---|
| R19 | +-3 mV reads right after +-50 or +-350 mV reads of the other sign were wrong: the preamplifier's swing outlasted the strobe | recovery sections in the path and ripple stimuli; the preamplifier's equalizer | met in the whole CI run |

## The datasheet's setup rule and trim pins (R20)

| ID | finding | test or run | status |
|---|---|---|---|
| R20 | the setup rule named no bitline source and claimed settling; the pin table said "through kit inverters" | the rule names its source and the reads the benches show; the pins take the FSM's polarity; make datasheet | documents only |
