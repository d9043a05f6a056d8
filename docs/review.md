# KAMSA review table

The design review of the plan found eight faults (DR1 to DR8, in the design-review notes that the project
started from). This table names, for each, the test or run that shows it, and its status in this first
cut. A second review of the plan found five more cases; they are in doc/design_review.rst. "Sign-off"
means a row of `signoff run signoff/kamsa.toml`; figures come from the schematic netlists (no layout yet).

| ID | finding | test or run | status |
|---|---|---|---|
| DR1 | FSM wait shorter than start-up; a wrong sign vote goes unflagged | FSM: WAIT = 48 strobes and the sign re-vote at magnitude 0 (rtl/kamsa_cal.sv). The path, ripple and shift benches start from VDD = 0 with RST_N at VDD's 90 % crossing. The startup bench runs with STROBE running and a 3 mV input (row `startup`). The FSM's self-checking bench (tests/tb_kamsa_cal.sv, in `make test`) forces a wrong first sign and checks the re-vote and the rerun. | Built. Start-up 0.86 us at tt, 0.91 us at slow and at fast (`signoff sim signoff/kamsa.toml startup`, schematic; limit 2 us, WAIT 2.4 us). The logic bench runs in pytest; as a sign-off row it is pending. |
| DR2 | supply ripple error enters twice, in the trim and in the read | ripple bench: calibration and 100 reads under the ripple, with the phase drawn from each sample's seed (row `ripple`). | Built; runs in CI (5 samples, 1.11 and 1.29 V, three corners): no failure in any of the 30 runs of the sign-off run of this work (schematic). Not built: the make target that runs all 20 phases, and a margin figure on each plateau (pending). |
| DR3 | no settling strobe at the switch-over from calibration to reads | FSM: cal drops on the final code's edge and done rises one strobe later. The path and ripple benches count the first read after done, at CM 0.35 V. | Built. The path is met at typical, slow and fast without mismatch (the path rows of the sign-off run, schematic). |
| DR4 | pair headroom of 100 mV is only 3.1 UT at 105 C | headroom bench: the pair's VSD at CM 0 V and the tail's at CM 0.35 V (own rows `headroom_pair`, `headroom_tail`, at least 130 mV). The offset bench reads at CM 0 V at fast. | Built. Pair 152 mV at fast (the design aim is 160), tail 278 mV at slow (`signoff sim ... headroom`, schematic). Crossings not run yet. |
| DR5 | one-sided SAR and DAC carry error break the residual budget at 105 C | The half unit (TH), steered against TS, in kamsa_trimdac. The DAC block bench (benches/dac.sp, kamsa/dacstep.py) prints the step at every code and the 15 to 16 carry's DNL under mismatch. | Built. Carry DNL, worst of 20 seeds: 0.12 LSB at tt, 0.15 at slow, 0.10 at fast (limit 0.25); unit sigma 1.05 % at tt (budget 1.5 %). Run by hand, outside CI. The model's count of wrong votes is not built. |
| DR6 | CI time budget did not close | The README records the time of each bench and of the whole CI run. | Recorded; see the README. The aim of 30 minutes is not met yet (pending). |
| DR7 | supply-rejection bench cannot resolve a good sample | psrr bench: each trip point is refined to 2 uV by a fine ramp across the coarse ramp's bracketing step; below that it prints the bound (as_printed). tests/test_trim.py covers a known change, both orders, and zero. | Built; runs in CI. The path shows decision memory: near the trip point its decisions alternate over a band of about 50 uV at tt and over 100 uV at fast and 1.32 V; the trip point is the band's centre (kamsa/offset.py, tests/test_offset.py), and the fine ramp spans the band, run again wider while it does not end in steady decisions (kamsa/trim.py, tests/test_trim.py). |
| DR8 | a held output hides missing decisions and gives no decision time | Reads alternate +3 and -3 mV on every strobe. kamsa/reads.py checks that each read toggles DOUT to the expected level within 3 ns. Its tests (tests/test_reads.py) cover known edges, a missing toggle, a swapped sign and garbled files. The path bench prints errors and t_dec_ns. | Built. |
