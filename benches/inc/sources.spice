* Bench sources of the KAMSA decks (outside the column), each with a real source impedance:
* - IBIAS: 2 uA from a bench PMOS mirror (its output resistance is the source's); the reference current
*   follows VDD up to 0.9 V, as a real reference on the same supply would, then holds 2 uA.
* - BL and BLREF: from the nodes bl_s and blr_s that the deck drives, through 10 kOhm (kit rppd) onto
*   100 fF of bitline (kit MIM).
* - VCAL: 0.15 V through 1 kOhm (kit rppd) onto 1 pF (kit MIM).
* - STROBE: 20 MHz, rising at 10 ns + k x 50 ns at the source, through 1 kOhm and two kit inverters on
*   VDD.
BIREF pref 0 I = {2u} * min(1, max(0, v(vdd) / 0.9))
XMPR pref pref vdd vdd sg13_lv_pmos w=2u l=2u
XMPO ibias_m pref vdd vdd sg13_lv_pmos w=2u l=2u
XRBL bl_s bl 0 rppd w=0.5u l=17.7u
XCBL bl 0 cap_cmim w=8.2u l=8.2u
XRBLR blr_s blr 0 rppd w=0.5u l=17.7u
XCBLR blr 0 cap_cmim w=8.2u l=8.2u
VCALS vcal_s 0 0.15
XRCAL vcal_s vcal 0 rppd w=0.5u l=1.8u
XCCAL vcal 0 cap_cmim w=26u l=26u
VSTRS strobe_s 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)
XRSTR strobe_s strobe_r 0 rppd w=0.5u l=1.8u
XIS1 strobe_b strobe_r vdd 0 sg13g2_inv_1
XIS2 strobe strobe_b vdd 0 sg13g2_inv_2
