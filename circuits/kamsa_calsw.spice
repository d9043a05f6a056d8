* kamsa_calsw: calibration switches of KAMSA, between the bitlines and the preamplifier's inputs.
*
* CAL = 1: the series switches are open, INP and INN are shorted to VCAL (0.15 V) by the shunt
* switches (the trim search sees a zero input). CAL = 0: the series switches pass BL to INP and BLREF
* to INN (0 to 0.35 V), the shunt switches are open. CALB comes from the block's own inverter.
*
* All switches are NMOS pass devices. The signals sit at 0 to 0.35 V with the gate at VDD when on;
* a PMOS half of a transmission gate would see VSG <= 0.35 V, below its threshold, and add only
* capacitance and leakage (1 GOhm at ss, 250 kOhm at ff for 1u/0.13u at 0.35 V), so it is left out.
*
* Leakage: an off NMOS with a terminal at 0 V and its gate at 0 V conducts its full VGS = 0 current,
* and nothing here can take the gate below 0 V. In this kit a minimum-length NMOS leaks least
* (halo implants raise its threshold; a longer channel does not help): at ff, 105 C, VDS = 0.15 V,
* VGS = 0, 0.3u/0.13u leaks 0.39 nA, 0.3u/1u 6.0 nA, 0.3u/10u 1.8 nA, 1u/0.13u 1.1 nA. So:
*  - the series path is a T-switch: BL -[S1]- M -[S2]- INP, with M tied to VCAL through T1-T2 while
*    CAL = 1. S1's leakage (from the bitline) then goes into VCAL, and S2 sees a VDS of a few uV:
*    almost no current crosses S2 into INP (0.025 nA at fast). S1 and S2 can then be wide for a low
*    on-resistance. Cost: two devices in series, twice the resistance of one device of the same
*    width (or four times the gate area for the same resistance).
*  - the paths that stay off while the bitline is read (shunt INP-VCAL and tie M-VCAL) are stacks
*    of two minimum devices (0.3u/0.13u): the middle node floats up by about 25 mV and takes the
*    upper device below VGS = 0, half the leakage of one device: 0.37 nA into the input net at fast
*    with the input at 0 V (0.50 nA worst of 10 mismatch seeds).
*  Not an off-switch leakage, but a current into the input net all the same: the closed series
*  switches' gate current (thin oxide, gate at VDD): 2.9 nA at fast (ff, 1.32 V), 1.2 nA at ff and
*  1.08 V, 0.26 nA at tt, 0.02 nA at slow. It scales with S1 and S2's gate area, i.e. with
*  1 / on-resistance, and is matched between the two sides.
*
* On-resistance BL to INP (S1 + S2 = 2 x 4u/0.13u), worst of 0, 0.175 and 0.35 V: 0.78 kOhm at tt,
* 2.1 kOhm at slow, 0.55 kOhm at fast; shunt INP to VCAL 6.6, 10.8 and 5.8 kOhm. Against the
* bitline's 10 kOhm and 100 fF with 0.3 pF of input, the settling of a 0.35 V step to 0.1 mV takes
* 38 ns instead of 35 ns at tt (57 instead of 52 ns at slow) (benches/calsw.sp).
*
* Break before make on the falling CAL edge (the switch-over to reads): the shunt and tie switches
* take CAL directly and turn off first; the series switches turn on one inverter delay later. On the
* rising edge (start of calibration, after reset) the series switches turn off one inverter delay
* after the shunt turns on: a brief overlap that only touches the bitline as calibration starts.

.subckt kamsa_calsw VDD VSS BL BLREF VCAL CAL INP INN

* --- own inverter for CAL: drives the four series gates (4 x 4u/0.13u, about 40 fF, estimate) ---
XIN CALB CAL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XIP CALB CAL VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* --- BL -> INP: T-switch, on while CAL = 0 ---
XS1P BL CALB MP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS2P MP CALB INP VSS sg13_lv_nmos w=4u l=0.13u ng=2
* tie of the T's middle node to VCAL while CAL = 1 (two minimum devices: off while reading)
XT1P MP CAL TP VSS sg13_lv_nmos w=0.3u l=0.13u
XT2P TP CAL VCAL VSS sg13_lv_nmos w=0.3u l=0.13u
* shunt INP -> VCAL while CAL = 1 (two minimum devices: off while reading)
XH1P INP CAL HP VSS sg13_lv_nmos w=0.3u l=0.13u
XH2P HP CAL VCAL VSS sg13_lv_nmos w=0.3u l=0.13u

* --- BLREF -> INN: the same ---
XS1N BLREF CALB MN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS2N MN CALB INN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XT1N MN CAL TN VSS sg13_lv_nmos w=0.3u l=0.13u
XT2N TN CAL VCAL VSS sg13_lv_nmos w=0.3u l=0.13u
XH1N INN CAL HN VSS sg13_lv_nmos w=0.3u l=0.13u
XH2N HN CAL VCAL VSS sg13_lv_nmos w=0.3u l=0.13u

.ends kamsa_calsw
