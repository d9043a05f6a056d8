KAMSA cosim smoke: the calibration FSM under d_cosim, bit order and a known code
* The FSM (rtl/kamsa_cal.sv) runs as a Verilator library ($ROOT/build/cosim/kamsa_cal_cosim.so, made
* by `make cosim`) in a d_cosim instance. clk, rst_n and dec come from analog sources through a kit
* poly resistor (about 1 kOhm of source impedance) and two kit inverters (real edges) into
* adc_bridge; the ten outputs leave through dac_bridge and kit buffers powered from {vdd}, each
* buffer loaded by a kit inverter as a stand-in for the gate that it drives.
*
* Timing: clk falls at 50 ns x k and rises 25 ns later (20 MHz); rst_n rises at 537 ns, so strobe n
* (the n-th falling edge after reset release) is at 500 ns + n x 50 ns. dec changes 5 ns after a
* rising edge, as the latch's decision would. The dec pattern gives a known search:
*   strobes 49..51  dec = 1             sign: trim_s = 1, trim_h on, bit 4 set
*   53..55  1 1 1   bit 4 kept          57..59  0 0 0   bit 3 cleared
*   61..63  1 1 1   bit 2 kept          65..67  1 0 1   bit 1 kept (one wrong vote outvoted)
*   69..71  0 0 0   bit 0 cleared       settling strobes 52, 56, 60, 64, 68 and the rest: dec = 0
* so the final code is trim_s = 1, trim_m = 10110 (22), code value -22, sat = 0, with cal falling on
* strobe 71 and done rising on strobe 72. A swapped output order or a reversed vector gives other
* bits. rst_n falls again at 4.3 us (clock still running) to show the asynchronous reset.
*
* Prints: cal_t0, cal_rst (cal during reset, before and after the first clock edge), th_mid,
* cal_mid (strobe 60), cal_strobe, done_strobe (the strobe of each edge), done_lag_ns (done at the
* buffer output after the falling clock edge at the bridge input), trim_s, trim_h, trim_m, tm4..tm0,
* sat, code, cal_end, done_end, and after the second reset cal_rst2, done_rst2, trim_m_rst2.
*
* Run: .venv/bin/python -m kamsa.spice benches/cosim_smoke.sp --corner tt (about 25 s, one thread;
* also run at slow and fast with the same figures). One transient per ngspice process: ngspice's
* Verilator shim keeps the last output values in a static table, so a second tran after `reset`
* in the same process left cal at 0 (tried once). The table is also shared by all instances of
* the library, so a deck holds one instance (read in the shim's source; two were not run).

.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* --- sources: kit resistor, two kit inverters, adc_bridge -------------------------------------------
Vclk clk_s 0 PULSE(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
Vrst rst_s 0 PWL(0 0 537n 0 537.2n {vdd} 4300n {vdd} 4300.2n 0)
Vdec dec_s 0 PWL(0 0
+ 2930n 0 2930.2n {vdd} 3080n {vdd} 3080.2n 0
+ 3130n 0 3130.2n {vdd} 3280n {vdd} 3280.2n 0
+ 3530n 0 3530.2n {vdd} 3680n {vdd} 3680.2n 0
+ 3730n 0 3730.2n {vdd} 3780n {vdd} 3780.2n 0
+ 3830n 0 3830.2n {vdd} 3880n {vdd} 3880.2n 0)

Xrclk clk_s clk_r 0 rppd w=0.5u l=2u
Xrrst rst_s rst_r 0 rppd w=0.5u l=2u
Xrdec dec_s dec_r 0 rppd w=0.5u l=2u
Xiclk1 clk_b clk_r vdd 0 sg13g2_inv_1
Xiclk2 clk_a clk_b vdd 0 sg13g2_inv_1
Xirst1 rst_b rst_r vdd 0 sg13g2_inv_1
Xirst2 rst_a rst_b vdd 0 sg13g2_inv_1
Xidec1 dec_b dec_r vdd 0 sg13g2_inv_1
Xidec2 dec_a dec_b vdd 0 sg13g2_inv_1

Aclk [clk_a] [clk_d] adc_mid
Arst [rst_a] [rst_d] adc_mid
Adec [dec_a] [dec_d] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* --- the FSM: in = {dec, rst_n, clk}, out = {cal, done, sat, trim_s, trim_h, trim_m[4:0]} ---------
* delay: output 200 ps after the falling edge that causes it (set here; d_cosim's default is 1 ns).
Acal [dec_d rst_d clk_d] [cal_d done_d sat_d ts_d th_d tm4_d tm3_d tm2_d tm1_d tm0_d] kamsa_cal_dut
.model kamsa_cal_dut d_cosim simulation="$ROOT/build/cosim/kamsa_cal_cosim.so" delay=200p

* --- outputs: dac_bridge, kit buffer, kit inverter as load -----------------------------------------
Aout [cal_d done_d sat_d ts_d th_d tm4_d tm3_d tm2_d tm1_d tm0_d]
+ [cal_x done_x sat_x ts_x th_x tm4_x tm3_x tm2_x tm1_x tm0_x] dac_rail
.model dac_rail dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

Xbcal  cal_o  cal_x  vdd 0 sg13g2_buf_1
Xbdone done_o done_x vdd 0 sg13g2_buf_1
Xbsat  sat_o  sat_x  vdd 0 sg13g2_buf_1
Xbts   ts_o   ts_x   vdd 0 sg13g2_buf_1
Xbth   th_o   th_x   vdd 0 sg13g2_buf_1
Xbtm4  tm4_o  tm4_x  vdd 0 sg13g2_buf_1
Xbtm3  tm3_o  tm3_x  vdd 0 sg13g2_buf_1
Xbtm2  tm2_o  tm2_x  vdd 0 sg13g2_buf_1
Xbtm1  tm1_o  tm1_x  vdd 0 sg13g2_buf_1
Xbtm0  tm0_o  tm0_x  vdd 0 sg13g2_buf_1
Xlcal  cal_l  cal_o  vdd 0 sg13g2_inv_1
Xldone done_l done_o vdd 0 sg13g2_inv_1
Xlsat  sat_l  sat_o  vdd 0 sg13g2_inv_1
Xlts   ts_l   ts_o   vdd 0 sg13g2_inv_1
Xlth   th_l   th_o   vdd 0 sg13g2_inv_1
Xltm4  tm4_l  tm4_o  vdd 0 sg13g2_inv_1
Xltm3  tm3_l  tm3_o  vdd 0 sg13g2_inv_1
Xltm2  tm2_l  tm2_o  vdd 0 sg13g2_inv_1
Xltm1  tm1_l  tm1_o  vdd 0 sg13g2_inv_1
Xltm0  tm0_l  tm0_o  vdd 0 sg13g2_inv_1

.control
save vdd clk_a rst_a cal_o done_o sat_o ts_o th_o tm4_o tm3_o tm2_o tm1_o tm0_o
tran 0.1n 4.5u 0 0.5n
linearize vdd clk_a rst_a cal_o done_o sat_o ts_o th_o tm4_o tm3_o tm2_o tm1_o tm0_o
let vh = mean(v(vdd)) / 2
* logic level of a buffered output at a time (on the 0.1 ns grid): 1 above vdd/2
define lvl(wave, at) wave[floor(at / 0.1n + 0.5)] gt vh
* times: reset release, clock falls 71, 72 and 73 after it, cal's fall and done's rise at the buffers
meas tran t_rel when v(rst_a)=$&vh rise=1
meas tran t_f71 when v(clk_a)=$&vh fall=71 td=537n
meas tran t_f72 when v(clk_a)=$&vh fall=72 td=537n
meas tran t_f73 when v(clk_a)=$&vh fall=73 td=537n
meas tran t_cal when v(cal_o)=$&vh fall=1
meas tran t_done when v(done_o)=$&vh rise=1
* strobe of an edge: n when it falls between strobe n and strobe n + 1
let cal_strobe = 71 + (t_cal gt t_f72) - (t_cal lt t_f71)
let done_strobe = 72 + (t_done gt t_f73) - (t_done lt t_f72)
let done_lag_ns = (t_done - t_f72) * 1e9
let cal_t0 = lvl(v(cal_o), 10n)
let cal_rst = lvl(v(cal_o), 400n)
let th_mid = lvl(v(th_o), 3320n)
let cal_mid = lvl(v(cal_o), 3320n)
let trim_s = lvl(v(ts_o), 4200n)
let trim_h = lvl(v(th_o), 4200n)
let tm4 = lvl(v(tm4_o), 4200n)
let tm3 = lvl(v(tm3_o), 4200n)
let tm2 = lvl(v(tm2_o), 4200n)
let tm1 = lvl(v(tm1_o), 4200n)
let tm0 = lvl(v(tm0_o), 4200n)
let trim_m = 16 * tm4 + 8 * tm3 + 4 * tm2 + 2 * tm1 + tm0
let sat = lvl(v(sat_o), 4200n)
let code = (1 - 2 * trim_s) * trim_m
let cal_end = lvl(v(cal_o), 4200n)
let done_end = lvl(v(done_o), 4200n)
let cal_rst2 = lvl(v(cal_o), 4450n)
let done_rst2 = lvl(v(done_o), 4450n)
let trim_m_rst2 = 16 * lvl(v(tm4_o), 4450n) + 8 * lvl(v(tm3_o), 4450n) + 4 * lvl(v(tm2_o), 4450n) + 2 * lvl(v(tm1_o), 4450n) + lvl(v(tm0_o), 4450n)
print cal_t0 cal_rst th_mid cal_mid cal_strobe done_strobe done_lag_ns
print trim_s trim_h trim_m tm4 tm3 tm2 tm1 tm0 sat code cal_end done_end
print cal_rst2 done_rst2 trim_m_rst2
.endc
.end
