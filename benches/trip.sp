KAMSA trip: the FSM's calibration, then trip-point searches at a held code, in one run of one sample
* The deck of the offset and lsb benches (kamsa/trim.py), which runs it in one ngspice process (pipe
* mode) for each corner and mismatch sample: the mismatch drawn at the start holds through the whole
* run. The calibration is the first transient: VDD ramps from 0 to {vdd} in 1 us; RST_N is released at
* VDD's 90 % crossing; the bitlines sit at 0.15 V while the FSM calibrates (the switches short the inputs
* to VCAL anyway); kamsa/trim.py stops it at DONE's rise and reads the code. Each search then runs in a
* transient of its own in the same process, from its operating point: VSUP's ramp made flat at {vdd} (or
* 60 mV away, for the supply rejection), the code held (VHOLD), the bitlines at the search's first input.
* Strobe by strobe, it pauses 2 ns after each rising STROBE edge, reads the decision that DOUT held 1 ns
* before that edge, and sets the bitlines for the read at the next edge (trip-point searches,
* kamsa/trim.py): each value holds from 2 ns after an edge to the next edge (48 ns), as in the path's
* reads. The other sources that it alters are DC sources:
*   VBLS, VBLRS   the bitline sources (through the bench's 10 kOhm and 100 fF, benches/inc/sources.spice)
*   VHOLD         1 V: the trim pins CAL, TS, TH and TM4..TM0 follow VH* (0 or the supply) in place of
*                 the FSM's outputs, so that a code is held (the calibrated one, or 0 for the raw
*                 offset), and the FSM's clock stops (it holds its state; its events would cost time
*                 steps on every edge)
*   IPLANT        a planted offset: a DC current out of the folding node FP (sign: a plant that trim
*                 code n undoes is n x the DAC's unit current; see kamsa/trim.py)
* DOUT drives the FSM's input buffer, its load in the product. The waveforms of the searches' transients
* go to trip_1.txt, trip_2.txt, ...

.include $ROOT/circuits/kamsa_col.spice
* reltol 1e-4 (the searches' transient): the searches resolve 2 to 5 uV at the input; at 1e-3 (same
* sample) the band of decision memory read 42 to 53 uV where 1e-4 reads 28 to 33 uV. kamsa/trim.py sends
* `option reltol=1e-3` and `set xtrtol=5` before the calibration's transient and this line's reltol and
* the .control's xtrtol again before the searches' (an option sent while a transient runs does not reach
* it: the reason for two transients). A run that stops with "timestep too small" is run again by
* kamsa/trim.py with steps of at most 1 ns, then with both transients at trtol 1, then also with steps of
* at most 4 ns, then with chgtol = 1e-16 added to this line (docs/failures.md)
* klu: the KLU solver (ngspice here defaults to Sparse 1.3, about 12 % slower). xtrtol = 1, set in
* .control: ngspice's own trtol for a circuit with XSPICE devices (the FSM's bridges). At trtol 5 the
* searches take about half the time points, but the band of decision memory read 22.5 uV where 3 and 1
* read 42.5 uV (docs/failures.md, Benches and their cost)
.option klu method=gear reltol=1e-4 rshunt=1e12
XCOL vdd 0 ibias bl blr vcal strobe cal ts th tm0 tm1 tm2 tm3 tm4 dout doutb kamsa_col
.include $ROOT/benches/inc/sources.spice

VSUP vdd 0 PWL(0 0 1u {vdd})
VIBIAS ibias_m ibias 0
VBLS bl_s 0 DC 0.15
VBLRS blr_s 0 DC 0.15
IPLANT xcol.fp 0 DC 0
VRSTS rst_s 0 PWL(0 0 0.9u 0 0.9001u {vdd})
XRRST rst_s rst_r 0 rppd w=0.5u l=1.8u
XIR1 rst_b rst_r vdd 0 sg13g2_inv_1
XIR2 rst_n rst_b vdd 0 sg13g2_inv_1

* The FSM as in benches/inc/fsm.spice (the bridge gives each output's complement, a kit inverter turns it
* back at the pin), with a hold multiplexer between the bridge and the pins' inverters, and its clock
* stopped while a code is held; the multiplexer gives the complement of the held level VH* too
XBDEC dec_a dout vdd 0 sg13g2_buf_1
BSTF strobe_f 0 V = v(hold) > 0.5 ? 0 : v(strobe)
Aadc [dec_a rst_n strobe_f] [dec_d rst_d clk_d] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Acal [dec_d rst_d clk_d] [cal_d done_d sat_d ts_d th_d tm4_d tm3_d tm2_d tm1_d tm0_d] kamsa_cal_dut
.model kamsa_cal_dut d_cosim simulation="$ROOT/build/cosim/kamsa_cal_cosim.so" delay=200p
Adac [cal_d done_d sat_d ts_d th_d tm4_d tm3_d tm2_d tm1_d tm0_d]
+ [cal_x done_x sat_x ts_x th_x tm4_x tm3_x tm2_x tm1_x tm0_x] dac_rail
.model dac_rail dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
VHOLD hold 0 DC 0
VHCAL cal_h 0 DC 0
VHTS ts_h 0 DC 0
VHTH th_h 0 DC 0
VHTM4 tm4_h 0 DC 0
VHTM3 tm3_h 0 DC 0
VHTM2 tm2_h 0 DC 0
VHTM1 tm1_h 0 DC 0
VHTM0 tm0_h 0 DC 0
BMCAL cal_m 0 V = v(hold) > 0.5 ? v(vdd) - v(cal_h) : v(cal_x)
BMTS ts_m 0 V = v(hold) > 0.5 ? v(vdd) - v(ts_h) : v(ts_x)
BMTH th_m 0 V = v(hold) > 0.5 ? v(vdd) - v(th_h) : v(th_x)
BMTM4 tm4_m 0 V = v(hold) > 0.5 ? v(vdd) - v(tm4_h) : v(tm4_x)
BMTM3 tm3_m 0 V = v(hold) > 0.5 ? v(vdd) - v(tm3_h) : v(tm3_x)
BMTM2 tm2_m 0 V = v(hold) > 0.5 ? v(vdd) - v(tm2_h) : v(tm2_x)
BMTM1 tm1_m 0 V = v(hold) > 0.5 ? v(vdd) - v(tm1_h) : v(tm1_x)
BMTM0 tm0_m 0 V = v(hold) > 0.5 ? v(vdd) - v(tm0_h) : v(tm0_x)
XICAL cal cal_m vdd 0 sg13g2_inv_1
XITS ts ts_m vdd 0 sg13g2_inv_1
XITH th th_m vdd 0 sg13g2_inv_1
XITM4 tm4 tm4_m vdd 0 sg13g2_inv_1
XITM3 tm3 tm3_m vdd 0 sg13g2_inv_1
XITM2 tm2 tm2_m vdd 0 sg13g2_inv_1
XITM1 tm1 tm1_m vdd 0 sg13g2_inv_1
XITM0 tm0 tm0_m vdd 0 sg13g2_inv_1
XIDONE done done_x vdd 0 sg13g2_inv_1
XISAT sat sat_x vdd 0 sg13g2_inv_1

.control
set xtrtol=1
save vdd strobe dout bl_s blr_s done sat cal ts th tm4 tm3 tm2 tm1 tm0
.endc
.end
