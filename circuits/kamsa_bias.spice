* kamsa_bias: wide-swing cascode bias of the KAMSA sense path (hand-written).
* IBIAS takes the 2 uA bench current into a long-channel NMOS diode (VBN, the sink gates). A PMOS diode
* fed from a VBN mirror gives VBP (preamp tail and trim DAC). A narrow NMOS diode stacked on a sink
* replica gives VBNC (the cascode gates), so the sinks' drains sit a little above saturation.
* VBN and VBNC leave through a kit rhigh resistor onto a kit MIM capacitor to VSS, so that the sinks' and
* cascodes' gates stay still under supply ripple. VBP has no rhigh: the PMOS diode's own node carries a
* kit MIM capacitor to VDD (with the tail's and the trim DAC's gates), so that supply ripple moves VBP
* with VDD and the PMOS sources' VSG holds; an RC on VBP made start-up too slow (Design failures: start-up
* took 3.2 us).
* A start-up kick: while VBP still sits near VDD (its many DAC gates, about 3 pF, hold it there), a
* detector PMOS on VBP is off, so an NMOS pulls VBP down hard; once VBP's VSG passes about 80 % of its
* final value, the detector turns the kick off and the VBP diode settles the rest.
* It draws no current after start-up but the detector's 0.1 uA.
* Current: 2 uA (IBIAS) + 2 uA (VBP leg) + 1 uA (VBNC leg) + 0.1 uA (detector) = 5.1 uA.
.subckt kamsa_bias VDD VSS IBIAS VBN VBNC VBP
* VBN diode: the sinks' density (2 uA in 4.4/6, two 2.2 um fingers as the sinks' three); L = 6 um
* (matching, low gm/ID). A wide NMOS in weak inversion stacked on it (gate also on IBIAS) holds its drain
* near the folding nodes' 0.15 V, the sinks' VDS, so that it copies 2 uA to the sinks' 3 uA with no error
* from their channel-length modulation.
XMB1 XD1 IBIAS VSS VSS sg13_lv_nmos w=4.4u l=6u ng=2
XMB1C IBIAS IBIAS XD1 VSS sg13_lv_nmos w=40u l=1u ng=8
* VBP leg: a copy of the diode with the same stacked device, so its VDS is the sinks' too, and the tail
* then tracks the sinks: the cascode branches get sink - pair = 1 uA. 4/2 PMOS diode (two 2 um fingers,
* as the tail's): gm/ID about 11, so the DAC units match well; 2 uA settles VBP's 3.7 pF quickly.
XMB2 XD2 IBIAS VSS VSS sg13_lv_nmos w=4.4u l=6u ng=2
XMB2C VBP IBIAS XD2 VSS sg13_lv_nmos w=40u l=1u ng=8
XMB3 VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=2
* VBNC leg: 1 uA from a VBP copy into a narrow diode over a sink replica. The replica is twice the sinks'
* width for its current, so it sits just inside triode (a few tens of mV); the narrow diode's VGS exceeds
* the cascodes' by about their overdrive difference, which lifts the folding nodes above the sinks' VDSsat.
XMB4 VBNCD VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMB5 VBNCD VBNCD XREP VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMB6 XREP IBIAS VSS VSS sg13_lv_nmos w=4.4u l=6u ng=2
* start-up kick: detector XKD (0.25 uA at VBP's final VSG, 0.1 uA at 80 % of it) against the 0.1 uA
* sink XKL; K low = VBP not yet pulled down; XKK sinks about 20 uA from VBP while K is low
XKD K VBP VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XKL K IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XKIN KB K VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKIP KB K VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XKK VBP KB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XRBN IBIAS VBN VSS rhigh w=0.5u l=17u
XCBN VBN VSS cap_cmim w=26u l=26u
XCBP VBP VDD cap_cmim w=14u l=14u
XRBC VBNCD VBNC VSS rhigh w=0.5u l=17u
XCBC VBNC VSS cap_cmim w=18u l=18u
.ends kamsa_bias
