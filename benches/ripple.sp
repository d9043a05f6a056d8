KAMSA ripple: calibration and 100 reads under a 60 mVpp, 33 MHz supply ripple with 0.5 ns edges
* As the path bench, on a supply that ramps from 0 to {vdd} in 1 us and from reset release (0.9 us)
* carries a square wave of +-30 mV at 33 MHz with 0.5 ns edges (a pulse source in series with the ramp).
* The ripple's phase against the strobe is drawn from the mismatch sample's seed (uniform over one ripple
* period). RST_N is released at VDD's 90 % crossing; the FSM calibrates under the ripple; then the 100
* reads after done, +3 and -3 mV in a fixed pseudo-random order (runs of at most four) at common modes that step between 0, 0.175 and 0.35 V,
* with a recovery section among them (edges 114 to 149: reads of +-350 and +-50 mV, each followed by a
* +-3 mV read of the other sign, at 0.35, 0 and 0.175 V; benches/ripple_stim.spice), must all be right
* within 3 ns: kamsa/path_post.py --count 112 (the 100 reads at +-3 mV and the section's 12 large ones)
* prints fails, errors, t_dec_ns and t_cal_us. The deck prints code and the ripple's phase.

.include $ROOT/circuits/kamsa_col.spice
.include $ROOT/benches/ripple_stim.spice
.include $ROOT/benches/inc/sources.spice
.include $ROOT/benches/inc/fsm.spice
* klu: the KLU solver (ngspice here defaults to Sparse 1.3, about 12 % slower). xtrtol = 5, set in
* .control: with any XSPICE device (the FSM's bridges) ngspice lowers trtol from its default 7 to 1, at
* about half again the time points; a run that stalls is run again (kamsa/trim.py, RETRIES).
* The ripple bench at tt, 1.11 V, seed 1 read the same code and reads at 7 as at 1 (t_dec 0.986 against
* 0.996 ns); these decks count wrong reads at +-3 mV, far above trtol's error, where the band of the trip
* deck is not (it stays at 1: docs/failures.md, Benches and their cost)
.option klu method=gear reltol=1e-3 rshunt=1e12

* ripple phase: a share of the 30.3 ns period, drawn from the sample's seed
.param ripple_phase = {aunif(0.5, 0.5)}
* the phase as a voltage, so that the measurements can print it (no load on it but its own resistor)
VPH phase 0 {ripple_phase * 360}
XRPH phase 0 0 rppd w=0.5u l=10u
VSUP vdd_ramp 0 PWL(0 0 1u {vdd})
VRIP vdd vdd_ramp PULSE(-30m 30m {0.9u + ripple_phase * 30.3n} 0.5n 0.5n 14.65n 30.3n)
VIBIAS ibias_m ibias 0

VRSTS rst_s 0 PWL(0 0 0.9u 0 0.9001u {vdd})
XRRST rst_s rst_r 0 rppd w=0.5u l=1.8u
XIR1 rst_b rst_r vdd 0 sg13g2_inv_1
XIR2 rst_n rst_b vdd 0 sg13g2_inv_1

XCOL vdd 0 ibias bl blr vcal strobe cal ts th tm0 tm1 tm2 tm3 tm4 dout doutb kamsa_col

.control
set xtrtol=5
save vdd strobe dout done rst_n bl_s blr_s ts tm4 tm3 tm2 tm1 tm0 phase
* Steps of at most 5 ns (tran's own cap would be its 1 ns step): at tt, 1.11 V, seed 1 (schematic) the
* same code and reads as with 1 ns (t_dec 0.9855 against 0.9857 ns) in 9 % less CPU time (274 against 302
* s). A run at slow, 1.29 V, sample 3 once stalled at 10.81 us with 5 ns ("timestep too small" at a STROBE
* edge) and passed with 1 ns and with 4 ns; in a whole CI run 5 of 30 runs stalled at 5 ns, and three of
* them, run again with 1 ns steps, passed. kamsa/shift.py runs a stalled deck again (kamsa/trim.py,
* RETRIES: steps of at most 1 ns, then trtol 1, then also 4 ns steps, then chgtol 1e-16; docs/failures.md)
tran 1n 11.37u 0 5n
meas tran ts_end find v(ts) at=11.35u
meas tran m4 find v(tm4) at=11.35u
meas tran m3 find v(tm3) at=11.35u
meas tran m2 find v(tm2) at=11.35u
meas tran m1 find v(tm1) at=11.35u
meas tran m0 find v(tm0) at=11.35u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let code = (1 - 2 * (ts_end gt half)) * (16 * (m4 gt half) + 8 * (m3 gt half) + 4 * (m2 gt half) + 2 * (m1 gt half) + (m0 gt half))
meas tran phase_deg find v(phase) at=1u
print code phase_deg
let vin = v(bl_s) - v(blr_s)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vdd) v(strobe) v(dout) v(done) v(rst_n) vin
.endc
.end
