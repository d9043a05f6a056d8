KAMSA tdec: decision time of the column against input difference and supply, at a held code
* The column at a DC supply {vdd} from its operating point, the switches passing the bitlines (CAL = 0)
* and the trim code held at 0 (every trim pin low from a kit tie cell through a kit buffer), as in the
* headroom bench. The bitlines sit at the common mode cm, BL - BLREF = +vid and -vid in turn: the input
* changes sign 2 ns after every rising edge of the strobe source (10 ns + k x 50 ns), so every strobe
* must toggle DOUT, and each read's decision time is STROBE pin to DOUT (kamsa/reads.py). The bitlines
* come through the bench's 10 kOhm and 100 fF, STROBE through 1 kOhm and two kit inverters
* (benches/inc/sources.spice); DOUT drives a kit buffer, its load in the product. kamsa/tdec.py sets vid,
* cm and the supply, runs the deck at tt with no mismatch (the column's offset is then its systematic
* one, at code 0) and judges the reads of edges 2 to 9 from tdec.txt; the first two follow the operating
* point. Not a sign-off bench: the datasheet's curve (make tdec).

.include $ROOT/circuits/kamsa_col.spice
* the numerics of the path deck (reltol 1e-3 resolves a 3 mV read's 36 mV at the latch); steps of at
* most 1 ns: at tt, 1.2 V, 3 mV (schematic) the worst decision time read 0.7838 ns with 1 ns and with
* 0.2 ns steps, 0.802 ns with 20 ps (9, 13 and 75 s of CPU)
.option klu method=gear reltol=1e-3 rshunt=1e12
XCOL vdd 0 ibias bl blr vcal strobe zero zero zero zero zero zero zero zero dout doutb kamsa_col
.include $ROOT/benches/inc/sources.spice
VSUP vdd 0 {vdd}
VIBIAS ibias_m ibias 0
* defaults; kamsa/tdec.py gives each run its own (later .param lines take precedence)
.param vid=3m cm=0.175
* the input difference as the run took it, printed as a check on the parameter
.csparam vidc={vid}
* BL above BLREF for the read at edge 0 (10 ns), then the sign flips 2 ns after each edge
VBLS bl_s 0 PULSE({cm + vid/2} {cm - vid/2} 12n 0.1n 0.1n 49.9n 100n)
VBLRS blr_s 0 PULSE({cm - vid/2} {cm + vid/2} 12n 0.1n 0.1n 49.9n 100n)
XTLO lo vdd 0 sg13g2_tielo
XBLO zero lo vdd 0 sg13g2_buf_1
XBDL dout_l dout vdd 0 sg13g2_buf_1

.control
save vdd strobe dout bl_s blr_s
tran 10p 0.52u 0 1n
let vin = v(bl_s) - v(blr_s)
let vid_mv = vidc * 1e3
print vid_mv
set wr_singlescale
set wr_vecnames
wrdata tdec.txt v(vdd) v(strobe) v(dout) vin
.endc
.end
