KAMSA shift: trimmed at one end of the supply range, reading +-3 mV at the other
* The column calibrates at VDD = {vdd} (1.11 or 1.29 V, 30 mV inside the range), and after calibration
* the supply moves slowly (0.5 us, from 5.75 us) to the other end, 2.4 V - {vdd}, with no new trim, as
* when the rail drifts after power-up. Then +3 and -3 mV reads (a fixed pseudo-random order, runs of at most four) at common modes 0.35, 0, 0.35,
* 0.175 and 0 V (benches/shift_stim.spice), must all be right within 3 ns: the trimmed offset must stay
* small enough when the supply moves by 180 mV. kamsa/path_post.py --start 6.3e-6 judges the reads from
* 6.3 us on; the deck prints code. It runs under kamsa/shift.py, which runs it again with each of
* kamsa/trim.py's RETRIES in turn (steps of at most 1 ns, trtol 1, 4 ns steps, chgtol = 1e-16) if it stops
* with "timestep too small" (one tt mismatch sample did so on the supply ramp at the default chgtol;
* docs/failures.md).

.include $ROOT/circuits/kamsa_col.spice
* the column first: its devices take their mismatch draws before any other device's
XCOL vdd 0 ibias bl blr vcal strobe cal ts th tm0 tm1 tm2 tm3 tm4 dout doutb kamsa_col
.include $ROOT/benches/shift_stim.spice
.include $ROOT/benches/inc/sources.spice
.include $ROOT/benches/inc/fsm.spice
* klu and xtrtol = 5 (in .control), with retries at trtol 1: as benches/ripple.sp, whose comment says why
.option klu method=gear reltol=1e-3 rshunt=1e12

VSUP vdd 0 PWL(0 0 1u {vdd} 5.75u {vdd} 6.25u {2.4 - vdd})
VIBIAS ibias_m ibias 0

VRSTS rst_s 0 PWL(0 0 0.9u 0 0.9001u {vdd})
XRRST rst_s rst_r 0 rppd w=0.5u l=1.8u
XIR1 rst_b rst_r vdd 0 sg13g2_inv_1
XIR2 rst_n rst_b vdd 0 sg13g2_inv_1

.control
set xtrtol=5
save vdd strobe dout done rst_n bl_s blr_s ts tm4 tm3 tm2 tm1 tm0
* steps of at most 5 ns, with the ripple bench's retries after a stall (benches/ripple.sp says why)
tran 1n 8.52u 0 5n
meas tran ts_end find v(ts) at=8.5u
meas tran m4 find v(tm4) at=8.5u
meas tran m3 find v(tm3) at=8.5u
meas tran m2 find v(tm2) at=8.5u
meas tran m1 find v(tm1) at=8.5u
meas tran m0 find v(tm0) at=8.5u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let code = (1 - 2 * (ts_end gt half)) * (16 * (m4 gt half) + 8 * (m3 gt half) + 4 * (m2 gt half) + 2 * (m1 gt half) + (m0 gt half))
print code
let vin = v(bl_s) - v(blr_s)
set wr_singlescale
set wr_vecnames
wrdata shift.txt v(vdd) v(strobe) v(dout) v(done) v(rst_n) vin
.endc
.end
