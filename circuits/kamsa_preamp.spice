* kamsa_preamp: folded-cascode preamplifier of the KAMSA sense path (hand-written).
* A PMOS pair deep in weak inversion, its n-well on VDD, takes an input common mode down to 0 V; NMOS sinks
* at low overdrive fold its currents into NMOS cascodes; triode PMOS loads, whose gate a common-mode
* loop sets, hold the outputs about 0.15 V under VDD for the StrongARM latch. FP and FN are the folding
* nodes, where the trim DAC injects its current. INP above INN gives OUTP above OUTN.
* CMO (the CM amplifier's output) and CMG (the loads' gates) are one net, joined by the level above: the
* pair of pins is the CM loop's break point, where the cmfb bench measures its loop gain.
* Equalizer: while STROBE is high, from about 2 ns after its rising edge (after the latch has decided on
* its isolated gates) to about 2 ns after its falling edge, a switch shorts FP to FN and another OUTP to
* OUTN; the preamplifier then amplifies the next read from a zero difference for the last 22 to 23 ns
* before the next strobe. It is there for reads larger than about 40 mV: one side's pair current then
* exceeds its folding node's sink by up to 1 uA, the node rises by up to 0.35 V and cuts its cascode off,
* the outputs swing nearly rail to rail, and the pair device whose drain rose gives charge back to its
* gate as the node comes down; unlimited, that swing outlasts a strobe period, and the next +-3 mV read
* of the other sign is decided wrong. With STROBE low the switches are open and the block is the
* continuous-time amplifier above (the .ac, .noise and DC benches hold STROBE low).
* Currents: tail 4 uA; cascode branches 2 x 1 uA; CM reference 0.5 uA; CM amplifier 2 uA: 8.5 uA. The
* equalizer's inverters draw current only while they switch: about 1.3 uA of the column's supply current
* at 20 MHz (path bench, tt, extracted: 20.55 uA with them, 19.23 uA without).
.subckt kamsa_preamp VDD VSS INP INN OUTP OUTN FP FN VBN VBNC VBP CMO CMG STROBE
* tail: 4 uA, twice the bias block's 4/2 VBP diode (2 um fingers as it); gm/ID about 11 keeps VSD(sat)
* near 0.15 V at slow
XMT S VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=4
* input pair: 2 uA a side at gm/ID 28 (IC about 0.15); W/L 60 with L = 1.3 um gives WL = 101 um2 a side
* (0.3 mV of offset for the pair); n-well on VDD raises |VT| so that the pair keeps VSD >= 130 mV at CM 0 V.
* Two instances a side for a common-centroid layout (ABBA). Measured in the column at tt (make
* trimripple, DC, schematic): gm 58.7 uS a side, gm/ID 29, gain 12.6, so one trim LSB (15.3 nA) is
* 0.26 mV at the input. The trip-point searches through the latch (python -m kamsa.trim lsb, not rerun
* with this netlist) recorded 0.33 mV; the difference is not explained yet.
XM1A FN INP S VDD sg13_lv_pmos w=39u l=1.3u ng=4
XM1B FN INP S VDD sg13_lv_pmos w=39u l=1.3u ng=4
XM2A FP INN S VDD sg13_lv_pmos w=39u l=1.3u ng=4
XM2B FP INN S VDD sg13_lv_pmos w=39u l=1.3u ng=4
* sinks: 3 uA at gm/ID 13 (moderate inversion, low gm against the pair's); L = 6 um, WL = 40 um2, so
* their mismatch stays near 0.6 mV input-referred; three 2.2 um fingers, as the bias diode's two
XM3 FP VBN VSS VSS sg13_lv_nmos w=6.6u l=6u ng=3
XM4 FN VBN VSS VSS sg13_lv_nmos w=6.6u l=6u ng=3
* cascodes: 1 uA in weak inversion (low VGS, so the folding nodes sit low); small drain for the output pole
XM5 OUTP VBNC FP VSS sg13_lv_nmos w=2u l=0.5u ng=1
XM6 OUTN VBNC FN VSS sg13_lv_nmos w=2u l=0.5u ng=1
* loads: triode PMOS on CMG, 1 uA at VSD = 0.15 V with overdrive about 0.45 V: about 190 kOhm, gain about 11
XM7 OUTP CMG VDD VDD sg13_lv_pmos w=0.6u l=4u ng=1
XM8 OUTN CMG VDD VDD sg13_lv_pmos w=0.6u l=4u ng=1
* CM reference: a triode PMOS (gate on VSS) over a 0.5 uA sink sets VREF about 0.2 V under VDD; it tracks
* the loads' mobility, so the loads' VSD and the gain hold over temperature. 0.5/14 um, drawn as two
* 0.5/7 um devices in series (the kit's devices stop at L = 10 um).
XMR1 RM VSS VDD VDD sg13_lv_pmos w=0.5u l=7u ng=1
XMR2 VREF VSS RM VDD sg13_lv_pmos w=0.5u l=7u ng=1
XMRS XR VBN VSS VSS sg13_lv_nmos w=1.1u l=6u ng=1
* its drain held near 0.15 V, as the sinks' and the bias diode's: 0.5 uA whatever VREF's level
XMRSC VREF VBN XR VSS sg13_lv_nmos w=10u l=1u ng=2
* CM amplifier: two NMOS pairs in weak inversion compare OUTP and OUTN with VREF (0.5 uA tails, sink
* density); PMOS diodes X and Y; X copied onto CMO, Y copied through an NMOS mirror: CM up -> CMO up ->
* loads weaker -> CM down
XMTA TA VBN VSS VSS sg13_lv_nmos w=1.1u l=6u ng=1
XMTB TB VBN VSS VSS sg13_lv_nmos w=1.1u l=6u ng=1
XMA1 X OUTP TA VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMA2 Y VREF TA VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMB1 X OUTN TB VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMB2 Y VREF TB VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMX X X VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMY Y Y VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMOX CMO X VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMOY Z Y VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XMZ Z Z VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMOZ CMO Z VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* dominant pole of the CM loop on CMO, to VDD so that the loads' VSG holds under supply ripple. 26 x 26 um
* (about 1 pF): at 10 x 10 um the loop's phase margin fell to 10 deg at ss, 1.08 V, 105 C and 17 deg at ff,
* 1.08 V, 105 C (its gain rises to 38 dB there); 20, 24 and 28 um gave 44, 53 and 60 deg at ss 105 C and
* 52, 61 and 67 deg at ff 1.08 V (benches/cmfb.sp, schematic). 26 um keeps the start-up at 1.21 us (slow).
XCG CMO VDD cap_cmim w=26u l=26u
* equalizer's timing: STROBE -> EA (a minimum inverter, the STROBE pin's only load here, about 1.5 fF)
* -> EB -> EQB (two slow inverters, L = 1.5 um: about 1.5 ns together) -> EQ (a minimum inverter). EQ
* (high: FP-FN shorted) and EQB (low: OUTP-OUTN shorted) follow STROBE late on both edges: EQ rises 1.6
* to 1.9 ns after STROBE on the schematic and 2.3 to 2.9 ns drawn (extracted; tt, slow, fast), and falls
* 1.2 to 1.4 ns and 2.0 to 2.6 ns after it, so the switches close after the latch's decision (1.5 ns at
* slow, extracted, strobe pin to DOUT; its pair's gates are isolated from OUTP/OUTN from the strobe's
* edge until after its reset) and leave the preamplifier about 22 to 23 ns before the next strobe
XE0N EA STROBE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XE0P EA STROBE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XE1N EB EA VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1
XE1P EB EA VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1
XE2N EQB EB VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1
XE2P EQB EB VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1
XE3N EQ EQB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XE3P EQ EQB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* FP-FN: an NMOS (the nodes sit at 0.15 V, 0.9 V of VGS when on: a few kOhm against the folding nodes'
* 37 kOhm); minimum length and 0.5 um wide for little channel charge at its opening (about 0.5 fC, split
* between the two nodes alike)
XEF FP EQ FN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* OUTP-OUTN: a PMOS (the outputs sit near 1 V, where an NMOS with its gate at VDD barely conducts);
* a few kOhm against the outputs' 190 kOhm
XEO OUTP EQB OUTN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends kamsa_preamp
