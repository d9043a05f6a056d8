KAMSA trip: trip points of the column on slow ramps of input difference, at a held trim code
* Used by the offset and psrr benches (kamsa/trim.py), which write the ramp (trip_stim.spice: a staircase
* of input differences, one step a strobe, switched 2 ns after each rising edge) and set the parameters:
* vsup (the DC supply), and the code's pins c_s, c_h, c_m4 .. c_m0 (0 or 1). CAL is 0. Each pin is
* driven from a bench source through 1 kOhm and a kit buffer. The waveforms go to trip.txt, where
* kamsa/offset.py finds each ramp's trip point.

.include $ROOT/circuits/kamsa_col.spice
* a deck that stops with "timestep too small" on some mismatch samples is run again by kamsa/trim.py
* with chgtol = 1e-16 added to this line (docs/failures.md)
.option method=gear reltol=1e-4 rshunt=1e12
* the column first: its devices then take the same mismatch draws in every deck of a sample
XCOL vdd 0 ibias bl blr vcal strobe cal ts th tm0 tm1 tm2 tm3 tm4 dout doutb kamsa_col
.include $ROOT/benches/inc/sources.spice
.include trip_stim.spice

.param vsup=1.2 c_s=0 c_h=0 c_m4=0 c_m3=0 c_m2=0 c_m1=0 c_m0=0
VSUP vdd 0 {vsup}
VIBIAS ibias_m ibias 0
VCALPIN cal_s 0 0
VTS ts_s 0 {c_s * vsup}
VTH th_s 0 {c_h * vsup}
VTM4 tm4_s 0 {c_m4 * vsup}
VTM3 tm3_s 0 {c_m3 * vsup}
VTM2 tm2_s 0 {c_m2 * vsup}
VTM1 tm1_s 0 {c_m1 * vsup}
VTM0 tm0_s 0 {c_m0 * vsup}
XRCA cal_s cal_r 0 rppd w=0.5u l=1.8u
XRTS ts_s ts_r 0 rppd w=0.5u l=1.8u
XRTH th_s th_r 0 rppd w=0.5u l=1.8u
XRT4 tm4_s tm4_r 0 rppd w=0.5u l=1.8u
XRT3 tm3_s tm3_r 0 rppd w=0.5u l=1.8u
XRT2 tm2_s tm2_r 0 rppd w=0.5u l=1.8u
XRT1 tm1_s tm1_r 0 rppd w=0.5u l=1.8u
XRT0 tm0_s tm0_r 0 rppd w=0.5u l=1.8u
XBCA cal cal_r vdd 0 sg13g2_buf_1
XBTS ts ts_r vdd 0 sg13g2_buf_1
XBTH th th_r vdd 0 sg13g2_buf_1
XBT4 tm4 tm4_r vdd 0 sg13g2_buf_1
XBT3 tm3 tm3_r vdd 0 sg13g2_buf_1
XBT2 tm2 tm2_r vdd 0 sg13g2_buf_1
XBT1 tm1 tm1_r vdd 0 sg13g2_buf_1
XBT0 tm0 tm0_r vdd 0 sg13g2_buf_1


.control
save vdd strobe dout bl_s blr_s
tran 1n 1u
let vin = v(bl_s) - v(blr_s)
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(vdd) v(strobe) v(dout) vin
.endc
.end
