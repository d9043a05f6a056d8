* The calibration FSM (rtl/kamsa_cal.sv) of the KAMSA decks, under Verilator through d_cosim
* (library $ROOT/build/cosim/kamsa_cal_cosim.so, made by `make cosim`). Vectors: in = {dec, rst_n, clk},
* out = {cal, done, sat, trim_s, trim_h, trim_m[4:0]}. DOUT reaches it through a kit buffer and an
* adc_bridge (threshold vdd/2); its outputs reach the column's pins through dac_bridge (100 ps edges)
* and kit inverters on VDD: the bridge gives each output's complement (out_low = vdd, out_high = 0) and
* the kit's sg13g2_inv_1 turns it back, so each pin sees a kit cell's output stage (inv_1's devices are
* those of buf_1's output stage) with 2 MOS where a buffer has 4 (the sign-off's cost: a time point
* costs what its MOS cost). d_cosim's delay is set to 200 ps (its default is 1 ns).
* Nodes: dout, rst_n, strobe in; cal, ts, th, tm4..tm0, done, sat out.
XBDEC dec_a dout vdd 0 sg13g2_buf_1
Aadc [dec_a rst_n strobe] [dec_d rst_d clk_d] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Acal [dec_d rst_d clk_d] [cal_d done_d sat_d ts_d th_d tm4_d tm3_d tm2_d tm1_d tm0_d] kamsa_cal_dut
.model kamsa_cal_dut d_cosim simulation="$ROOT/build/cosim/kamsa_cal_cosim.so" delay=200p
Adac [cal_d done_d sat_d ts_d th_d tm4_d tm3_d tm2_d tm1_d tm0_d]
+ [cal_x done_x sat_x ts_x th_x tm4_x tm3_x tm2_x tm1_x tm0_x] dac_rail
.model dac_rail dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
XICAL cal cal_x vdd 0 sg13g2_inv_1
XITS ts ts_x vdd 0 sg13g2_inv_1
XITH th th_x vdd 0 sg13g2_inv_1
XITM4 tm4 tm4_x vdd 0 sg13g2_inv_1
XITM3 tm3 tm3_x vdd 0 sg13g2_inv_1
XITM2 tm2 tm2_x vdd 0 sg13g2_inv_1
XITM1 tm1 tm1_x vdd 0 sg13g2_inv_1
XITM0 tm0 tm0_x vdd 0 sg13g2_inv_1
XIDONE done done_x vdd 0 sg13g2_inv_1
XISAT sat sat_x vdd 0 sg13g2_inv_1
