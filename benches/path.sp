KAMSA path: the whole column with its calibration FSM, from VDD = 0 to reads at 0 to 0.35 V
* VDD ramps from 0 to {vdd} in 1 us; RST_N is released at VDD's 90 % crossing (0.9 us). The FSM
* (rtl/kamsa_cal.sv, under Verilator through d_cosim) calibrates with the inputs shorted to VCAL, then
* every strobe reads +3 or -3 mV, in a fixed pseudo-random order with runs of at most four of one sign, at
* common modes 0.35, 0, 0.35, 0.175 and 0 V; then a recovery section: at 0.35, 0 and 0.175 V, reads of
* +350, -350, +50 and -50 mV, each followed by a +-3 mV read of the other sign and one more +-3 mV read
* (benches/path_stim.spice; the first read after done is at 0.35 V, and every read after a change of
* common mode counts). The waveforms go to path.txt; kamsa/path_post.py judges every read (DR8) and
* prints fails, errors, t_dec_ns, reads, t_cal_us and the reads after a large one apart
* (after_large_reads, after_large_fails). The deck prints idd_ua and code.
*
* Bench sources are outside the column, each with a real source impedance and real edges
* (benches/inc/sources.spice); the FSM's hook-up is benches/inc/fsm.spice.

.include $ROOT/circuits/kamsa_col.spice
.include $ROOT/benches/path_stim.spice
.include $ROOT/benches/inc/sources.spice
.include $ROOT/benches/inc/fsm.spice
* reltol 1e-3 resolves the 36 mV that a 3 mV read puts at the latch; rshunt helps the current-fed nodes
* klu: the KLU solver (ngspice here defaults to Sparse 1.3, about 12 % slower). xtrtol = 1, set in
* .control: ngspice's own trtol for a circuit with XSPICE devices. This deck bench has no second run,
* and at slow (extracted core) it stalled at trtol 7 (passed at 5); the ripple and shift benches run at
* 5 with retries (kamsa/trim.py, RETRIES; docs/failures.md, Benches and their cost)
.option klu method=gear reltol=1e-3 rshunt=1e12

* supply: 0 to {vdd} in 1 us; the column's pins through ammeters
VSUP vdd 0 PWL(0 0 1u {vdd})
VICOL vdd vdd_col 0
VIBIAS ibias_m ibias 0

* RST_N released at VDD's 90 % crossing, through 1 kOhm and two kit inverters on VDD
VRSTS rst_s 0 PWL(0 0 0.9u 0 0.9001u {vdd})
XRRST rst_s rst_r 0 rppd w=0.5u l=1.8u
XIR1 rst_b rst_r vdd 0 sg13g2_inv_1
XIR2 rst_n rst_b vdd 0 sg13g2_inv_1

XCOL vdd_col 0 ibias bl blr vcal strobe cal ts th tm0 tm1 tm2 tm3 tm4 dout doutb kamsa_col

.control
set xtrtol=1
save vdd strobe dout done rst_n bl_s blr_s ts tm4 tm3 tm2 tm1 tm0 sat vicol#branch vibias#branch
* largest step 5 ns: at tt the same figures as with 1 ns (t_dec_ns 0.85006 against 0.85007), 9 % faster
tran 1n 9.85u 0 5n
* supply current of the column (VDD pin and IBIAS), 20 MHz strobe, over nine whole strobe periods at CM
* 0.175 V: from 2 ns after edge 144 (7.212 us, the first read at 0.175 V) to 2 ns after edge 153 (7.662
* us), where the input steps to CM 0 V for edge 154 (benches/path_stim.spice); no common-mode step inside
meas tran i_col avg i(vicol) from=7.212u to=7.662u
meas tran i_bias avg i(vibias) from=7.212u to=7.662u
let idd_ua = (i_col + i_bias) * 1e6
* the trim code that the FSM left: sign-magnitude from the buffered pins
meas tran ts_end find v(ts) at=9.8u
meas tran m4 find v(tm4) at=9.8u
meas tran m3 find v(tm3) at=9.8u
meas tran m2 find v(tm2) at=9.8u
meas tran m1 find v(tm1) at=9.8u
meas tran m0 find v(tm0) at=9.8u
meas tran sat_end find v(sat) at=9.8u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let code = (1 - 2 * (ts_end gt half)) * (16 * (m4 gt half) + 8 * (m3 gt half) + 4 * (m2 gt half) + 2 * (m1 gt half) + (m0 gt half))
let sat_flag = sat_end gt half
print idd_ua code sat_flag
let vin = v(bl_s) - v(blr_s)
set wr_singlescale
set wr_vecnames
wrdata path.txt v(vdd) v(strobe) v(dout) v(done) v(rst_n) vin
.endc
.end
