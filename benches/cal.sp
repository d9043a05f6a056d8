KAMSA cal: the FSM calibrates the column from VDD = 0, and the deck prints the trim code it set
* Used by the offset and psrr benches (kamsa/trim.py), which then hold that code. VDD ramps from 0 to
* {vdd} in 1 us; RST_N is released at VDD's 90 % crossing; the bitlines sit at 0.15 V (the switches short
* the inputs to VCAL during calibration anyway). The run stops at DONE's rise; the deck prints code (the
* signed trim code), sat_flag and t_done_us.

.include $ROOT/circuits/kamsa_col.spice
* reltol 1e-4: at 1e-3 one fast mismatch sample stopped with "timestep too small" inside the DAC's half
* unit as a code changed (docs/failures.md). A deck that still stops so is run again by kamsa/trim.py
* with chgtol = 1e-16 added to this line (three times slower, so not used on every run)
.option method=gear reltol=1e-4 rshunt=1e12
* the column first: its devices then take the same mismatch draws in every deck of a sample
XCOL vdd 0 ibias bl blr vcal strobe cal ts th tm0 tm1 tm2 tm3 tm4 dout doutb kamsa_col
.include $ROOT/benches/inc/sources.spice
.include $ROOT/benches/inc/fsm.spice

VSUP vdd 0 PWL(0 0 1u {vdd})
VIBIAS ibias_m ibias 0
VBLS bl_s 0 0.15
VBLRS blr_s 0 0.15
VRSTS rst_s 0 PWL(0 0 0.9u 0 0.9001u {vdd})
XRRST rst_s rst_r 0 rppd w=0.5u l=1.8u
XIR1 rst_b rst_r vdd 0 sg13g2_inv_1
XIR2 rst_n rst_b vdd 0 sg13g2_inv_1


.control
save vdd done ts tm4 tm3 tm2 tm1 tm0 sat
stop when v(done) > 0.9
tran 1n 6.2u
let last = length(v(vdd)) - 1
let half = v(vdd)[last] / 2
let t_done_us = time[last] * 1e6
let code = (1 - 2 * (v(ts)[last] gt half)) * (16 * (v(tm4)[last] gt half) + 8 * (v(tm3)[last] gt half) + 4 * (v(tm2)[last] gt half) + 2 * (v(tm1)[last] gt half) + (v(tm0)[last] gt half))
let sat_flag = v(sat)[last] gt half
let done_flag = v(done)[last] gt half
print code sat_flag done_flag t_done_us
.endc
.end
