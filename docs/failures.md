# Design failures

Each failure met while building the first cut, its cause and its fix. Figures are from the schematic
(ngspice, sg13_lv models) unless a line says otherwise.

## Circuits

**Preamplifier gain 4.3 instead of 10 to 20.** The triode loads' reference (the replica that sets the
loads' gate through the CM loop) dropped too little voltage, so the loads sat at a small VSD and a low
resistance. Fix: a longer reference device (XMR1 and XMR2, 0.5u/7u in series with the gate on VSS)
over a 0.5 uA sink, so that VDD - VREF is 0.15 to 0.25 V and tracks the loads' mobility.

**Gain and bandwidth fell apart at fast.** The loads were near saturation there, and the CM loop's sense
pair was too small to hold them. Fix: fixed triode loads of 0.6u/4u and a larger CM sense stage.

**No place to break the CM loop for its stability bench.** The loop was closed inside the cell. Fix: the
preamplifier brings the loop's two ends out as CMO and CMG; circuits/kamsa_col.spice ties them, and
benches/cmfb.sp breaks the loop there.

**A device of L = 16 um.** The kit's MOS models stop at L = 10 um. Fix: two devices in series (XMR1,
XMR2; the DAC unit is three 10 um devices in series for the same reason).

**Start-up took 3.2 us (limit 2 us).** The VBP leg's 1 uA had to charge the DAC's 3.7 pF of gate
capacitance, through an RC filter. Fix: a 2 uA VBP leg, a start-up kick (XKD, XKL, XKIN, XKIP, XKK) that
pulls VBP down until a detector sees it near its final value, and no RC on VBP (the MIM to VDD stays).
Now 0.86 us at tt (benches/startup.sp).

**Preamplifier gain jumped from 13 to 35 between two sizings.** The NMOS mirrors' channel-length
modulation and narrow-width effect made the copies differ from the diode. Fix: equal finger widths in
the diode and its copies, wide weak-inversion devices stacked on the diodes (XMB1C, XMB2C, XMRSC) so
that their VDS matches the sinks', a cascoded reference sink, and XMR 2 x 7 um.

**The bias locked at zero current.** A cascoded diode has a second stable point with no current. Fix:
the plain diode XMB1 with a self-stacked device above it, and the start-up kick.

**VBNC's start-up kick put spikes on the outputs.** The settle figures were read at arbitrary times and
caught the spikes. Fix: kamsa/settle.py samples every quantity at the STROBE edges, as the latch sees it.

**StrongARM start-up state depended on the ramp's speed.** The SR latch is a plain cross-coupled pair
while VDD ramps; Q = 1 at 10 and 100 ns ramps, Q = 0 at 1 us. Fix: a MOS capacitor from NB to VDD (XKB)
and a wider pull-up on NB (XBP2); XKA on NA keeps the loads equal.

**About 9 mV of latch hysteresis.** With OM at the top of the SR latch's NMOS stack, OM's load depended
on the last decision. Fix: OM and OP drive the bottom devices of the stacks.

**A band of decision memory of 40 to 130 uV at the path's input (R3).** The trip point approached from
below and from above differed by 47.5 uV at tt (offset bench, seed 1), 62.5 to 97.5 uV at slow and fast,
with the latch's inputs isolated (the first attempt, which fixed the kickback). The same band at reltol
1e-5 (42.5 uV) ruled out the numerics. Cause: OM and OP still drove the NAND SR latch, whose PMOS gated
by OM (or OP) has its drain on NA (or NB), the node that holds the last decision: its gate-drain
capacitance, and so OM's load, differed with the state, about 0.5 mV at the latch's inputs. Fix (second
attempt): the SR latch is a NOR latch driven by OMB and OPB, the two equal inverters that the flag
already used, so OM and OP see nothing whose state holds the last decision. Same sample, tt: band 12.5
uV (from 47.5), offset after trim 0.019 mV (from 0.094), raw offset 0.25 mV (from 0.37); the latch alone
decides faster (0.80 / 1.17 / 0.66 ns at tt / slow / fast against 0.89 / 1.27 / 0.75, schematic),
starts at Q = 0 and meets its crossings (`python -m kamsa.crossings --only latch`), and the path at slow
and fast decides every read (t_decide 1.15 ns at slow).

**The latch rested with its pair fully on for 25 ns.** Its gate charge then kicked back into the
preamplifier at the reset. Fix: a self-timed end of evaluation (flag F drops EN once Q shows the
decision), so the StrongARM precharges about 0.3 ns after it decides.

**DAC steering switches leaked into the folding nodes at fast.** An off switch with its source at 0 V
leaks its whole VGS = 0 current. Fix: disabled units go to a DUMP node held at 0.11 V or more by an NMOS
diode with a keeper of about 4 units, so every off switch sits at VGS <= -0.11 V (0.025 nA at fast).

**Calibration switch leakage counted wrong.** The closed series switches' gate current (2.9 nA at fast)
was first taken as off-switch leakage. Fix: the two are measured and reported apart; the off paths are
T-switches and stacks of two minimum devices (0.37 nA into the input at fast).

**A +-3 mV read right after a read of 50 mV or more of the other sign was decided wrong.** No bench
had such a read: every read of the path, ripple and shift stimuli was +-3 mV, so the largest step of
difference that the column saw was 6 mV. With a recovery section in the path and ripple stimuli (reads
of +-350 and +-50 mV, each followed by a +-3 mV read of the other sign and one more, at CM 0.35, 0 and
0.175 V; benches/gen_stim.py), the path on the extracted core (`signoff sim signoff/kamsa.toml path
--corner tt,slow,fast`, the commit "Path and ripple stimuli: a recovery section ...") gave fails = 13 of
103 reads at each corner: all 12 reads right after a large one, and the second read after +350 mV at CM
0.35 V; the ripple bench at slow, 1.11 V, samples 1 and 2, 12 and 9 of 112. Cause, from an experiment's
driver on the same extracted netlists (not a bench: tt, code 0 held, no mismatch, CM 0.175 V, STROBE from
the bench's kit inverters): in a read above about 40 mV one side of the pair carries more than the 3 uA
that its folding node's sink takes, so that node rises (FP from 0.155 to 0.51 V in a +100 mV read), its
cascode turns off and the outputs swing to 1.19 and 0.09 V. After the input steps to -3 mV, FP takes
about 25 ns to come down and OUTN rises through its triode load alone: 1 ns before the next strobe OUTP -
OUTN still read +321 mV (stiff bitlines) against -37.5 mV for a settled -3 mV read. Behind the bench's
10 kOhm onto 100 fF the inputs do not settle either: the pair device whose drain had risen to near its
source gives charge back to its gate as its folding node comes down, and 1 ns before the strobe after a
+350 mV read INP - INN read -0.63 mV for a -3 mV read. Fix: an equalizer in kamsa_preamp; while STROBE is
high, from about 2 ns after each rising edge (after the latch has decided on its isolated gates) to
about 2 ns after the falling edge, an NMOS switch shorts FP to FN and a PMOS switch OUTP to OUTN. The
same driver with a first form of it (1 um switches beside the extracted preamplifier): every read right at
tt, slow and fast and CM 0, 0.175 and 0.35 V, after reads of 30, 50 and 350 mV of the other sign; OUTP -
OUTN 1 ns before the strobe at least 22.9 mV the right way on every +-3 mV read (fast, CM 0 V), and INP -
INN within 0.13 mV of the source's difference (slow, CM 0.35 V, after 350 mV). The cost: the preamplifier now builds each read up
for about 23 ns, so a 3 mV read gives about 28 mV at the strobe at tt against 37.5 mV settled (the
model's gain at the strobe, benches/strobe_gain.sp: 11.24 against 12.62 at 1 kHz on the schematic).
That first form closed its switches 0.04 to 0.14 ns after the latch's isolation signal crossed VDD/2,
as its own inverters (L = 0.5 um) were fast; the two slow inverters (L = 1.5 um) close them after the
latch's decision at every corner (1.7 to 2.0 ns after the strobe source's edge on the schematic, against
decisions 0.5 to 1.0 ns after it). With it drawn and extracted, in the whole CI run named in the README's
Results: the path has no failure at tt, slow and fast (the 12 reads after a large one right at each), no
ripple run fails (30 runs of 112 reads), and every other row holds; the band of decision memory at fast
grew to 17.5 uV at worst (limit 20, was 12.5), and the path at tt draws 20.6 uA (was 19.2).

## Benches and measurements

**The whole-path run took 6 minutes.** Fix: `.option method=gear reltol=1e-3 rshunt=1e12` in the path,
ripple and shift decks (2.5 to 4 minutes).

**The trip-point decks stopped with "timestep too small" at reltol 1e-3.** Fix: reltol 1e-4 in
benches/trip.sp, which needs the accuracy anyway.

**Runs stopped with "timestep too small" on some mismatch samples.** In a sign-off run, the calibration
deck (gear, reltol 1e-3) stopped at 4.16 us on fast sample 3, as the FSM changed the code, on a node
between the series devices of the DAC's half unit; a trip deck (gear, reltol 1e-4) stopped the same way
on tt sample 2 and on the CAL pin's node on slow sample 5; the shift deck stopped during the supply ramp
on tt sample 4. Each bench then had no figure for that sample. Rerun alone, the calibration deck went
through at reltol 1e-4, and the trip deck with trap integration or with chgtol = 1e-16 (the same trip
point); maxord = 2 and itl4 = 50 did not help. First fix: chgtol = 1e-16 in the calibration, trip and
shift decks, and reltol 1e-4 in the calibration deck. Cost: those benches ran about three times longer,
and the whole sign-off run took 99 minutes.

**Sign-off took 99 minutes with chgtol = 1e-16 on every run.** Trap integration was tried in its place
(offset runs in 5 instead of 17 minutes), but a psrr fine-ramp deck on tt sample 2 then stopped with
"timestep too small" on a node of the DAC's half unit, and trap with xmu = 0.4 on the CAL switches'
node. On that deck, the fine ramp's trip point was 119 uV at chgtol 1e-16 (317 s), 121 uV at 1e-15 (224
s), 117 uV with trap at 1e-16, and 133 uV at the default 1e-14 (137 s). Fix: the default chgtol
everywhere, 1e-15 on the psrr bench's fine ramps (their 2 uV resolution needs it), and a deck that stops
with "timestep too small" is run once more with chgtol = 1e-16 (kamsa/trim.py, tests/test_trim.py); the
shift bench became a command bench (kamsa/shift.py) so that it gets the same retry.

**The supply-rejection bench's fine ramp found no trip point.** Near its trip point the path alternates
1, 0, 1, 0 over a band of about 50 uV at tt and over 100 uV at fast and 1.32 V (decision memory), and
the fine ramp, five 2 uV steps beyond the coarse ramp's bracket, ended inside the band. Fix: the trip
point is the centre of such a band (the middle of the thresholds that misclassify fewest), and the fine
ramp spans the whole band that the coarse ramp saw, one coarse step beyond each end (kamsa/offset.py,
kamsa/trim.py, tests/test_offset.py).

**A fine ramp ended inside the band of alternating decisions.** In the first sign-off run with chgtol
1e-15 on the fine ramps, psrr's slow sample 3 had no figure: at 1.14 V its coarse ramp stepped cleanly
from 0 at -250 uV to 1 at -200 uV, so the fine ramp ran from -300 to -150 uV, but on the fine ramp the
decisions alternated from -212 uV to its end, and the extractor found no trip point. Fix: a fine ramp
that does not end in five steady decisions at each end is run again two coarse steps wider on each
unsteady side, up to three times (kamsa/trim.py, tests/test_trim.py with this sample's decisions).

**The shift bench's reads were judged as "RST_N never rose".** kamsa/path_post.py counted edges from
VDD's crossing of 80 % of its final value; trimmed at 1.11 V and moved to 1.29 V, that crossing comes
after RST_N's release. Fix: 80 % of the lowest supply of the run's second half (tests/test_path_post.py
covers both directions of the move).

**The start-up bench had no figure under sign-off.** It computed an unused vector from a subcircuit's
port name (v(xcol.xbi.ibias)), which ngspice does not keep. Fix: the line is gone.

**The noise bench's operating point failed at slow.** Fix: rshunt = 1e12, as in the CM loop bench.

**A deck ran with no FSM library and printed figures.** An include with $ROOT was not expanded and the
missing shared library only gave a warning. Fix: kamsa/spice.py inlines the project's includes, and
"Cannot open shared library" is an error pattern.

**The calibration deck and the ramp decks simulated different samples.** ngspice draws each device's
mismatch in netlist order. Fix: the column XCOL is every deck's first instance, and kamsa/trim.py
refuses a deck where it is not.

**PWL times were rounded.** The ramp's steps landed off the strobe grid. Fix: times written with eight
significant digits in nanoseconds.

**The CM loop bench printed a passing 232 degrees on a loop with positive feedback.** The phase was
unwrapped without looking at the sign of the DC loop gain. Fix: a loop gain below 1 or of the wrong sign
at DC gives pm_deg = -180 (tests/test_cmfb.py); the planted fault cm_sense_inverted now fails cmfb_pm.

**The CM loop bench's operating point failed at slow.** Fix: rshunt in the deck.

**Groupings of the trim DAC's units failed DR5's carry DNL.** To cut the column's MOS count, the DAC's
unit stacks were drawn as kit devices with m. The kit's mismatch model draws a device's width error once
an instance, whatever its m, so a group of m units carries one unit's width error at m times its size
and the carry DNL spreads wider than unit by unit: one group a bit (m = 1 to 16) read 0.281 LSB at tt
(limit 0.25). With bits 0 to 2 one group each (m = 1, 2, 4) and bits 3 and 4 as 2 x m4 and 8 x m2,
`make dac` read 0.256 LSB at slow; with 4 x m2 and 8 x m2, 0.251. Both worst on seed 13, whose draws for bits
0 to 2, the same instances in both forms, were low. The coarser 2 x m4 and 4 x m4 read 0.231 at slow:
below the limit by less than the worst seed moved between forms. Fix: bit 2 in two groups of m = 2 as
well (every bit but bit 0 in groups of m = 2, 48 MOS in the unit stacks against 93 unit by unit): 0.156,
0.173 and 0.138 LSB at tt, slow and fast (docs/blocks.md, Trim DAC steps and carry DNL).

## Logic and co-simulation

**vlnggen named the library after the wrong source.** It takes the first ".v" file's name. Fix: the
wrapper rtl/kamsa_cal_cosim.v goes first (mk/cosim.mk).

**The FSM's state before its first reset was left to Verilator's defaults.** Verilator is two-state,
so an unknown becomes whatever its options say. Fix: --x-assign 0 --x-initial 0 (mk/cosim.mk) and an
explicit reset state in rtl/kamsa_cal.sv.

**The reset test's unknown check missed unknowns.** Icarus 13 gives a wrong $isunknown of a
concatenation. Fix: the FSM's bench (then tests/tb_kamsa_cal.sv, now benches/logic/tb_kamsa_cal_model.sv) reduces the ten outputs with XOR and compares the result with
1'bx (===), on every output change and at every reset check from the first reset on.

**The DAC bench's operating point fell back to slow gmin stepping.** Fix: itl2 = 8 in benches/dac.sp,
which converges sooner with the same figures.

**CM loop's phase margin 8 to 33 deg at the hot crossings.** `make crossings` (schematic) gave 8.2 deg at
ss 1.08 V 105 C, 18.8 deg at ff 1.08 V 105 C and 32.7 deg at fs 105 C, against 45 deg; the extracted
preamplifier gave 6.4 deg at ss 105 C. Cause: the loop's gain rises to 38 dB there (30 dB at the sign-off
corners), so its crossover moves up towards the outputs' pole, with the dominant pole on CMO (XCG, 10 x
10 um) unchanged. Fix: XCG 26 x 26 um (about 1 pF); 20, 24 and 28 um gave 44, 53 and 60 deg at ss 105 C
(schematic, benches/cmfb.sp). Extracted: 51.6 deg at ss 105 C and 59.3 deg at ff 1.08 V 105 C; start-up
1.21 us at slow (was 0.91 us). The two crossings are own rows of kamsa.toml now.

**Trim error grew with the code under supply ripple: 0.48 mV at code 31 (tt, `make trimripple`).** The
enabled units' drain nodes loaded one folding node only, so their coupling to VDD and the folding nodes'
common-mode bounce became a differential error that grew with the code. VBP was not the cause: with an
ideal VBP the error at code 31 was still 759 uV (with the former latch as the load). Fix: each unit has a
dummy drain switched to the opposite folding node, so that the load is equal at every code; now 31 uV
at code 31 (docs/blocks.md).

**Latch kickback of 401 mV that settled to 1 mV in 26.4 ns (tt; budget 20 ns).** The input pair's channel
charge came from the input pins, and the reset left part of the refilled charge on them. Fix: PMOS
isolation switches that open from the start of evaluation until after the reset, with 10 fF of MIM on
each isolated gate: 9.4 mV settled in 3.3 ns (benches/latch.sp).

**Isolated gates drooped and the path stopped with "timestep too small" at reltol 1e-3.** With 6 fF and
0.15 um switches the gates drooped to 0.47 V in a balanced evaluation. Fix: 10 fF and 0.3 um switches;
the path runs at the three corners.

**The DAC's sweep did not converge at slow, seed 18.** Fix: `make dac` reruns a failed seed once with
itl2 = 50, and says so.

## Layout

Figures in this section come from the extracted layouts (`signoff extract` and `signoff run` on
signoff/kamsa_preamp.toml, kamsa_latch.toml and kamsa_bias.toml, capacitance only) unless a line says
otherwise.

**First preamplifier extraction: f-3dB 8.2 MHz against 28 MHz on the schematic.** The metal spines sat at
the block's edge, and the FP and FN tracks ran 70 um side by side with 12 fF between them. Fix: spines
near their nets, empty slots between FP and FN, the cascodes in the middle of the sink row. Now 14.1 MHz
at tt, 15.5 at slow, 12.7 at fast (benches/blk_preamp.sp), still below the architecture's 15 MHz budget
at tt and fast (pending).

**First LVS shorted FP to FN.** The 0.75 um Metal3 end pads of neighbouring tracks overlapped. Fix: 0.29 um
pads, and the script's column check covers both ends of a track.

**DRC NBL.a.** The kit's ntap1 PCell's nBuLay beside the well's generated buried layer left slivers under
1 um. Fix: the tie is drawn without its nBuLay.

**DRC TM1.a at small MIMs.** The PCell's top plate is 1.26 um wide. Fix: the TopMetal1 strip covers the
whole plate.

**Drawn latch decided wrongly at 36 mV (Q never toggled), in three floorplans.** Its hold nodes GP and GN
(about 10 fF each) coupled unequally to the nets beside them: EN's track beside GN alone (1.7 fF against
0.1 fF on GP), then OMB/OPB spines off the middle (1.5 against 0.5 fF), then EN beside OP alone (2.6
against 1.1 fF on OM). Fix: the switches and hold capacitors in the StrongARM PMOS row, GP and GN in one
channel on equal tracks with shields, the spines that cross that channel (EN/ISB, OM/OP, OMB/OPB) placed
as mirrored pairs, and EN and ISB, which rise together, on both sides of OM/OP. Every floorplan since
decides right at 36 mV at the three corners.

**Drawn latch too slow: 2.04 / 3.00 / 1.67 ns (tt / slow / fast) against its 1.5 ns budget.** Seven
recorded floorplans (docs/layout.md) brought it down from 2.52 / 3.69 / 2.10 ns; the schematic gives
0.89 / 1.27 / 0.75 ns. Cause: the script routes every terminal through a channel of tracks, so each node
of the decision path (OM/OP 15 to 17 fF, EN 18 fF, NA/NB 12.5 fF) carries a track as long as its devices
are spread. In the column at slow (a trial configuration naming the three layouts, `signoff sim ... path
--corner slow`), it gave t_decide 3.02 ns (limit 3) and 16 late reads. Not fixed: the StrongARM and its
SR latch need a layout without channels (shared diffusion, Metal1 and Metal2 inside each half). Until
then signoff/kamsa.toml simulates the latch's schematic, and the drawn latch's rows are pending.
Fixed in the next eight floorplans (8 to 15, docs/layout.md): the decision path drawn as one core with
its own wiring and no channel; 0.994 / 1.467 / 0.811 ns at the last. Met on the way, each a failure of
its own:
- The router's CK line crossed the core and put 0.25 fF on GP only (floorplan 9). Fix: CK, F and FD run
  on Metal3 up the core's outer edges; no line crosses the core.
- Two gate bars joined by Metal1 cost about 0.9 fF a node, one shared poly gate about 0.55 fF
  (floorplans 10 to 11). Fix: each NMOS over its PMOS on one poly gate in the inverters, NORs and SR
  latch.
- With the NOR SR latch, OMB and OPB became part of the decision path and the channel's equal-length
  tracks stretched them to 5.8 and 7.0 fF (floorplan 13). Fix: the flag's NMOS sit over the core's
  terminals, each device over its net's exit (Q and QB 2.7 fF).
The slow corner keeps 33 ps of margin. The input pair is no longer common-centroid (XM1 left, XM2 right,
each a two-finger device): a process gradient across the pair now adds offset that the old ABBA placement
cancelled; it is not measured, and the power-up trim takes it out with the rest of the column's offset.

**The equalizer's PMOS at the end of the loads' row stopped make layout** (draw: "no free Metal3 column
for OUTP", at XEO). With four devices more, that row became the widest; every row was centred on it
again, the loads moved 5.5 um left against the input pair, and XEO's OUTP column fell on the VDD column
of the pair's left dummy. Fix: the inverters in two rows of their own, lined up with the block's left end
(layout/draw.py: align), the loads' row as it was but for XEO.

**Those two rows under the MIM made the preamplifier 8062 um2 as drawn (6779 before).** Two rows of 15
um of devices and their channels took 11.7 um of height across the whole block. Fix: the MIM stands
beside them on channel 4 (draw.py: beside): 7105 um2 drawn, 6881 um2 as lvs measures it.

**EQB carried 9.9 fF, a 51 um track driven by XE2 (L = 1.5 um, the chain's slow stage)**, with the
inverters at the block's right end beside EQ's spine. Fix: the inverters at the left, by XEO: EQB 5.9
fF, and 4.5 fF once EQ's track no longer ran beside it in their channel; the long run is EQ's (13.5 fF),
driven by the minimum inverter XE3.

**First extraction with the equalizer: EQ 0.71 / 0.68 fF onto FP / FN, EQB 0.089 / 0.067 fF onto OUTP /
OUTN.** The switches were drawn as any MOS: source out under the device, drain over a Metal2 bar at its
foot, the gate's contact over the source strip, the three columns 0.45 um apart. Fix: each switch drawn
as its own mirror image (draw.py: sym), both nets out on Metal1 under it, the gate's contact and column
over the finger's middle, XEF's columns 0.9 um either side: 0.270 / 0.257 and 0.056 / 0.054 fF. What is
left on EQ: its track in channel 2 starts at the gate's column, so FP's column crosses it and FN's does
not.

**OUTN 12.1 fF against OUTP 10.4 fF with the equalizer.** VBN's spine, placed after OUTN's, took the next
free place, 0.45 um beside it (1.69 fF onto OUTN, 1.02 onto OUTP). Fix: VBN's spine at a place of the
table's own between OUTP's and OUTN's (layout/preamp.py: spine_at): OUTP 10.4, OUTN 10.9 fF (10.2 and
10.8 in the final floorplan).

## Benches and their cost

**The equalizer and the recovery sections made the path's runs longer; the sign-off's sum stayed near 338
core-minutes.** In the whole CI run of commit "Datasheet and README: the setup rule names its bitline
source ..." the sign-off's runs summed about 336 core-minutes (338 in the last run before the equalizer):
a path run took 3.8 minutes at the median (2.3 before), for its 36 strobes more (22 %) and the
equalizer's switching (the path at tt, extracted, alone with the same stimulus: 29139 time points against
25321 without it), and a ripple run 2.7 (2.5 before) for its 12 more (6 %); the ten MOS are 3 % of the
column's. Two earlier whole runs of the same work, commits "Crossings: the preamplifier's with its
equalizer ..." and "strobe_gain.sp: five strobes of lead at +d ...", summed about 443 and 520
core-minutes; the second gave the same 170 sign-off figures and the same retries as the run of 336, so
the difference lies in the machine's speed between runs, for a cause not traced. Not mended (pending:
ci_time).

**The offset and psrr benches stopped giving figures after the strict log check.** A `stop when` pause
prints "simulation interrupted", which the project's log check (kamsa/spice.py) counts as an error. Fix:
kamsa/trim.py checks the log with the pause lines taken out (trim.without_pauses), and only those.

**One process a sample did not make the offset bench cheaper.** The FSM's XSPICE bridges in a circuit
cost about half again its time points on every strobe, even with the FSM idle (small decks, 30 strobes
in hold: 255 points a strobe with the bridges, 170 without). Calibration and the searches in one process
brought the bridges into every search strobe, which cancelled what the shorter searches (bisection from
both sides, about 40 reads a trip point at 5 uV, against about 60 strobes for the former 50 uV ramp)
saved: offset 439 s before and 442 s after at tt (same sample, schematic); psrr 651 s to 366 s. Not
fixed: the next step is calibration with the FSM and the searches without it, as two circuits in one
process with a check that their mismatch agrees.

**reltol 1e-3 moved the band of decision memory.** In the trip searches (same sample) the band read 42 to
53 uV at 1e-3 where 1e-4 reads 28 to 33 uV, in 205 s instead of 442 s. Kept: 1e-4. An `option reltol`
sent to a paused transient does not reach it (its time points stayed at 1e-3's count).

**The ripple bench at reltol 2e-3 changed the calibrated code from 4 to 2** (tt, 1.11 V, same sample) for
no gain in time (250 s against 244 s). Kept: 1e-3.

**The offset bench timed out in the whole CI run: slow, sample 1.** Its calibration stopped with
"timestep too small" at 2.01 us, and the second run of the whole deck at chgtol 1e-16 (kamsa/trim.py)
was still in its searches when the bench's 30 minutes ran out, on a machine running 8 benches at once.
Fix for now: the offset and psrr benches (the same deck) may take 60 minutes. Not fixed: the cause of
the stall at 2.01 us in that sample's calibration, and the cost of running the whole deck again.

**The second run at chgtol 1e-16 cost four times the time points.** The slow corner's sample 1 deck of
that CI run, run alone to 2.2 us (ngspice in batch, the same netlist and seed): the default numerics stall
at 2.01 us after 5653 time points in 121 s; itl4 = 100 stalls at the same place; steps of at most 4 ns
pass with 6720 points in 117 s; chgtol 1e-15 passes with 12829 points in 188 s, chgtol 1e-16 with 21519
points in 268 s. The stall comes at a breakpoint (a STROBE edge, timestep 6.25e-21 s), and which step
pattern reaches it decides. Fix: a stalled run is run again whole with steps of at most 4 ns, and only if
that stalls too at chgtol 1e-16 (kamsa/trim.py, RETRIES; tests/test_trim.py). `python -m kamsa.trim
offset --corner slow --seed 1`: the first run stalls at 2.01 us, the second passes (figures in the
README's time table's notes).

**The trip deck's reltol, measured three ways** (offset bench, tt, seed 1, schematic, three runs at once
on a loaded machine): reltol 1e-3 gave band 57.5 / 67.5 / 67.5 uV at CM 0 / 0.175 / 0.35 V and offset
0.109 mV in 471 s; 1e-4 gave 47.5 / 42.5 / 47.5 uV and 0.094 mV in 832 s; 1e-5 gave 37.5 / 42.5 / 42.5 uV
and 0.096 mV in 1624 s. The band converges near 40 uV as the tolerance tightens: it is the circuit's,
not the numerics' (about 5 uV of it is numerics at 1e-4). Kept: 1e-4 for the offset bench. The psrr bench
(the same deck) at 1e-3 against 1e-4, tt seed 1: 63.85 against 64.32 dB (a change of offset of 38.5
against 36.5 uV, one 2 uV step apart) in 381 s against 689 s. Changed: psrr at 1e-3 (kamsa/trim.py,
RELTOL); at slow seed 1 it gave 61.85 dB in 388 s with no stall.

**The ripple bench's steps were capped at 1 ns** by `tran 1n T` (ngspice's largest step defaults to the
smaller of the print step and a fiftieth of the run). With a 5 ns cap, as the path bench has: the same
100 reads, code 2 and t_dec_ns 1.12709 against 1.12739 (tt, 1.11 V, seed 1) in 467 s against 528 s.
Changed in benches/ripple.sp and benches/shift.sp; then changed back (next note).

**A ripple run stalled at its last STROBE edge with 5 ns steps.** In the whole `.ci/run` of that change
(clean clone, 86 minutes), the ripple run at slow, 1.29 V, sample 3 stopped with "timestep too small"
at 10.81 us (trouble with node xcol.vbn); the ripple bench was a deck bench, with no second run, so the
row had no figure and sign-off failed. The same deck alone: stalls at 10.81 us with 5 ns steps (327 s),
passes with 1 ns (346 s, code 4) and with 4 ns (346 s, code 4). Fix: the ripple and shift decks take 1 ns steps again, as in every
earlier CI run, and the ripple bench runs as a command (kamsa/shift.py through kamsa.trim's Setup), whose
stalled deck runs again with steps of at most 4 ns and then at chgtol 1e-16 (Setup.run,
tests/test_trim.py).

**The extracted core is not twice as slow a time point.** The stopped whole run with the drawn preamplifier
and bias block took about twice as long a run as the schematic's runs had; but its runs shared the
machine with seven others, and each stalled trip run then ran again at chgtol 1e-16 (four times the
time points). Run side by side on the same loaded machine, the offset bench at tt, seed 1 (schematic with
the NOR SR latch, and the three drawn blocks extracted with the trim DAC and switches on the schematic;
an experiment's driver, not a bench): 57986 time points in 19.8 minutes on the schematic, 63843 in 22.0
minutes extracted after a first run that stalled at 2.71 us and a second at 4 ns steps that passed, so
about 10 % more time points at the same 20.6 ms a point. Its figures on the extracted core: offset after
trim 0.039 mV, band 2.5 uV, raw offset 0.79 mV (another draw of mismatch than the schematic's: the
extracted netlists hold other instances). The path at slow and fast with the drawn latch extracted in the
column (`signoff sim` on a trial configuration naming its layout): no wrong or late read, t_decide 1.44
ns at slow (1.15 ns on the schematic), t_cal 3.74 us, idd 20.7 uA at fast.

**Gating DOUT away from the FSM's input bridge during the searches saved nothing.** With DOUT's bridge
input held at 0 while a code is held, the offset bench (tt, seed 1) gave the same figures in 810 s
against 832 s. Not kept.

**The extracted core costs about half again a path run.** The path at slow, run alone with `signoff sim`
on kamsa.toml naming the three layouts: 19807 time points in 256 s (12.9 ms a point); the same bench on
the schematic, beside a few other runs: 18012 points in 175 s (9.7 ms). The extracted netlists hold more
devices (every drawn dummy is a transistor) and many coupling capacitors, so a point costs about a third
more. Not fixed: the extracted netlists are the sign-off's own.

**The FSM's XSPICE devices made ngspice lower trtol from 7 to 1.** Every deck with the FSM logs "Reducing
trtol to 1 for xspice 'A' devices": ngspice does so for any circuit with XSPICE devices, unless `set
xtrtol` says otherwise. The half again of time points a strobe measured with the bridges (the note on
one process a sample, above) fits this; the small decks of that note were not run again. The same decks also ran on ngspice's default solver here, Sparse 1.3
("Using SPARSE 1.3 as Direct Linear Solver"). Single runs, schematic, four or six at once:

| run | numerics | time | figures |
|---|---|---|---|
| offset, tt, seed 1 (`python -m kamsa.trim offset`) | trtol 1, Sparse | 579 s, 57985 points | code -1, band 12.5 uV, offset after trim 0.11375 mV, raw 0.35 mV |
| | trtol 1, KLU | 562 s | the same |
| | trtol 7, Sparse | 333 s, 29797 points | code -1, band 12.5 uV, 0.11375 mV, raw 0.37 mV (one 20 uV step), CM 0 V 0.10875 against 0.10375 mV (one 5 uV step) |
| | trtol 7, KLU | 319 s | as trtol 7, Sparse |
| ripple, tt, 1.11 V, seed 1 (`python -m kamsa.shift --deck ripple.sp`) | trtol 1, Sparse | 329 s, 38478 points | code 2, 100 reads, no failure, t_dec 0.996 ns |
| | trtol 7, KLU | 220 s, 26116 points | code 2, 100 reads, no failure, t_dec 0.986 ns |
| path, slow, extracted core (the deck of `signoff sim`, ngspice alone) | trtol 7, KLU | stalled at 4.04 us ("timestep too small", node ibias_m) | |
| | trtol 7, Sparse | stalled at 3.64 us | |
| | trtol 7, KLU, 4 ns steps | stalled at 3.64 us | |
| | trtol 7, KLU, chgtol 1e-15 | 20196 points | t_dec 1.455 ns, t_cal 3.735 us |
| | trtol 5, KLU | 11739 points | t_dec 1.418 ns, t_cal 3.735 us, no failure |
| | trtol 3, KLU | 13838 points | t_dec 1.441 ns |
| | trtol 1, KLU | 19807 points | t_dec 1.449 ns (the same with Sparse) |

Fix: every deck with the FSM runs with KLU (`.option klu`); the ripple and shift decks set trtol 5 (`set
xtrtol=5`), and a run of theirs that stalls is run again at trtol 1 first (ngspice's own for such
circuits, the numerics of every earlier CI run), then also with 4 ns steps, then at chgtol 1e-16
(kamsa/trim.py, RETRIES; tests/test_trim.py). The path bench, a deck bench with no second run, stays at
trtol 1 (`set xtrtol=1`) and takes KLU only. The trip deck (offset, psrr) went back to trtol 1 after the
whole CI run of this change (next note), and psrr had started there already: both of its fast samples
tried at trtol 5 stalled after the supply's step.

**trtol 5 read the band of decision memory 20 uV too narrow, and the extracted core misses the band at
fast.** In the whole `.ci/run` of the change above (clean clone, commit "Column sign-off on the extracted
preamplifier, bias block and latch ...", 69 minutes, 501 core-minutes), the column was judged on the
extracted core for the first time, and the row band failed: 22.5 uV at fast, sample 1, at CM 0 V (2.5
and 7.5 uV at CM 0.175 and 0.35 V; 11 of the 15 samples read 2.5 uV). Three of its 17 offset runs and
one of 30 ripple runs stalled at trtol 5 and passed at trtol 1. That sample's run folder run again with
the sign-off's own header and netlist (kamsa.trim under the same SIGNOFF_* settings) at trtol 5, 3 and 1:
band 22.5, 42.5 and 42.5 uV at CM 0 V, offset after trim 0.166, 0.161 and 0.161 mV, code 2 each. So
trtol 5 is not accurate enough for the band, and the extracted core's band at that sample is about 42.5
uV against the 20 uV row (the schematic's widest was 17.5 uV, tt sample 5). Fix of the numerics: the trip
deck runs at trtol 1 (benches/trip.sp, `set xtrtol=1`). The whole `.ci/run` after it (clean
clone, commit "Trip deck back to trtol 1 ...", 66 minutes, 465 core-minutes): band 42.5 uV at fast sample
1, CM 0 V, and 2.5 to 17.5 uV on the other 14 samples; every other row met. Not fixed: the band on the
extracted core (signoff/pending, band); its cause is not shown yet. A likely cause, from reading the extracted netlists
of that run (no simulation): the drawn preamplifier's outputs carry 11.6 fF (OUTP) and 11.1 fF (OUTN),
and its f-3dB with the latch as load is 12.7 MHz at fast where the schematic gives 17.7 MHz
(signoff/pending, preamp_bandwidth): a settling time constant of about 12.5 ns against 9 ns, so that the
latch's kickback keeps about exp(-50/12.5) = 1.8 % of itself at the next strobe against 0.4 %, which is
the size of a band of tens of uV at a gain of 12. The couplings are not symmetric either: OUTP to VREF
2.70 fF and to INN 0.69 fF, OUTN to VREF 0.86 fF and to VDD 2.44 fF. Next: the band against the
preamplifier's bandwidth (its current, or its output nets' capacitance in the floorplan), and the
outputs' routing made symmetric. A first probe, on that sample's netlist with some extracted capacitors
taken out (capacitors draw no mismatch, so the sample stays the same; `python -m kamsa.trim offset` under
the same SIGNOFF_* settings, trtol 1; a probe, not a design): without the 27 capacitors on the
preamplifier's OUTP and OUTN, band 7.5 uV at each common mode; without all 134 of the preamplifier's, 7.5
uV; without all 242 of the latch's, 12.5 uV. But each of the three calibrated to code 3 where the whole
extracted core takes code 2 (offset after trim 0.189, 0.189 and 0.184 mV against 0.161 mV), so the probe
does not separate the capacitors' effect from the code's: not conclusive.

**The sign-off took 465 core-minutes against its aim of 200 (ci_time), attempts of the review of the
extracted column.** Each run named here is one ngspice process, CPU time from `/usr/bin/time`
(schematic, `python -m kamsa.trim offset --corner tt --seed 1`, the grouped DAC not yet in unless said),
or the file times of `signoff sim` run folders (extracted core):

- The psrr bench's 15 runs went into the offset bench's own runs (R15): three searches from below and a
  repeat after the supply's step, about 60 strobes a run against a whole calibration and two searches a
  psrr run. First form (searches of +-0.16 mV, the calibration still at the searches' numerics): 1056 s
  against 794 s for the offset bench before it, 258 strobes of searches against 146.
- The calibration runs as a transient of its own up to DONE at trtol 5 and reltol 1e-3 (the ripple
  deck's numerics), and the searches as a second transient of the same process from its operating point
  with the code held, at trtol 1 and reltol 1e-4 (benches/trip.sp): the calibration took about 70 s of
  CPU against about 260 s. A `stop when time > ...` sent while the calibration's transient was paused
  was refused as a breakpoint in the past (`op` first moves the circuit's time back to 0). With it and
  the next common modes searched from the last one's trip point (+-80 uV, 5 halvings), the from-above
  side in +-40 uV and psrr's searches in +-80 uV: 678 s, 230 strobes of searches.
- The context reads of a side start 4 steps (20 uV) beyond its bracket: tt sample 1 had read about a
  third of its reads again because the context reads, at the bracket's end, fell inside its 12.5 uV band
  of decision memory as the bracket closed (tests/test_trim.py, a model path with that memory: 36 reads
  against 44). 587 s, 198 strobes of searches, the same figures (code -1, band 12.5 uV, psrr 64.08 dB):
  26 % less than the offset bench before psrr joined it.
- The trim DAC's unit stacks as groups of kit devices with m (docs/blocks.md): 160 MOS in the DAC
  against 231; the DAC bench 37 % faster, the trim-ripple deck 17 %. Then its steering without the 12
  NOR gates (an enable switch a unit, then one switch to each folding node gated by TS or TSB): 124 MOS;
  the path at tt on the extracted core (`signoff sim ... path --corner tt -j 1`) about 15 % less CPU
  (quietest pair of three: 157.7 s against 178.8 s), the same figures.
- The ripple and shift decks' steps at most 5 ns (tran's own cap was its 1 ns step): ripple, tt, 1.11
  V, seed 1, 274 s against 302 s, the same code and reads (a stalled run is run again by RETRIES).
- The FSM's outputs reach the pins through kit inverters fed the bridge's complement, 2 MOS a pin where
  the kit buffer has 4 (benches/inc/fsm.spice, benches/trip.sp): 20 MOS fewer in every deck with the
  FSM. With the grouped DAC, the path at slow on the extracted core (`signoff sim ... path --corner slow`,
  one run beside four others) took 162 s against a median of 4.3 minutes in the earlier CI run.
- Not taken: trtol above 1 in the searches (trtol 5 read the band 20 uV narrow, and one sample is too
  few to trust 3); reading a decision at the pause after its own strobe (half the strobes a trial, but a
  read within microvolts of its trip point may still be resolving 2 ns after the edge); fewer samples,
  corners, common modes or a coarser resolution (no row, corner, sample or resolution is dropped).
- Whole runs: the `.ci/run` of commit "Stalled runs retried first at their own trtol ..." summed 276
  core-minutes (offset 144 over 17 runs); that of commit "pending: the band row goes ...", with each
  search in a transient of its own and each side's near end read twice (the band's repair, next notes),
  333 core-minutes (offset 195: 11.4 minutes a run against 8.5) and 51.8 minutes, with other work on the
  machine for its first three quarters. The aim stays unmet (pending: ci_time).

**psrr's searches after a step of the supply read an offset that was still moving.** In the whole
`.ci/run` of commit "Trim DAC steering without NOR gates ...", psrr stepped the supply by 60 mV inside the
searches' transient and searched after a lead of 10 strobes; its repeat of CM 0 at the end disagreed
with the first search by 15 uV on fast sample 2 and by 35 uV on fast sample 3, and the bench then failed
those runs (no offset, band or psrr figure). The offset's settling, measured on fast sample 3's run
folder (its header and netlists, the offset bench's searches from below at CM 0 repeated after the step;
an experiment's driver, not a bench): 162.5 uV before the step; 45 uV in the search that ended 1.55 us
after it; 2.5 to 10 uV in every search from 2.5 to 10 us after it (the spread of 7.5 uV repeats with the
bracket's grid). So the offset takes about 2 us to settle after a 60 mV step; which node is that slow
was not traced. Fix: psrr's searches run in a third transient of the same process from its operating
point at the stepped supply, the code held (kamsa/trim.py, Searcher.restart): the DC state, which is what
the rejection row asks for, with no lead to guess. The repeat of CM 0 stays, now a check that nothing
moves, and an unsettled repeat or a supply off its value prints no psrr figure (the row fails for want of
it) instead of failing the run's other figures.


**Five of 30 ripple runs stalled at trtol 5 with steps of at most 5 ns.** In the same whole `.ci/run`
(commit "Trim DAC steering without NOR gates ..."), 5 of the 30 ripple runs, 1 of the 14 shift runs and 1
of the 17 offset runs (in its calibration at trtol 5) stopped with "timestep too small" and passed when
run again at trtol 1; the ripple runs stalled at 0.63, 0.88, 1.36, 4.11 and 10.31 us. The five reruns
took 23.3 of the ripple bench's 90.0 core-minutes. Three of those decks (fast 1.11 V sample 1, slow 1.29
V sample 5, tt 1.11 V sample 4) run again with ngspice alone at trtol 5 with steps of at most 1 ns all
passed, in 165 to 179 s of CPU each. Fix: the first retry keeps the run's own trtol with steps of at most
1 ns; trtol 1 comes second (kamsa/trim.py, RETRIES; tests/test_trim.py).

**A search's first trials read a step of input that had not settled: the band of fast samples 3 and 4 at
CM 0 V.** In the whole `.ci/run` of commit "Stalled runs retried first ...", fast sample 4 read a band of
42.5 uV and fast sample 3 37.5 uV, both at CM 0 V and both from below at 162.5 uV. On fast sample 3's run
folder (an experiment's driver, not a bench; the searches' transient from its operating point at CM 0 V):
the first search read 162.5 uV from below and 125 uV from above, and every later search from below, with
a bracket of +-80 uV, 122.5 to 132.5 uV (the spread of 7.5 uV repeats with the bracket's grid); the
column's nodes held at -1 mV, then +1 mV, then -1 mV for 40 strobes each were within 10 uV of their
final values (0.8 uV at the input) 0.5 us after the transient's start and 4 strobes after each change,
so no node drifts for microseconds. The first search's trial at 160 uV had followed a context read at
-340 uV (the context read is placed one strobe ahead, by the bracket of before), a step of 500 uV, and
decided 0 with the trip point near 128 uV: at least 32 uV, 6 % of the step, was still unsettled at the
strobe 48 ns later (the extracted preamplifier's f-3dB is 12.7 MHz at fast, preamp_bandwidth), and the
bisection never read that end again. So the band read at CM 0 V was the search's large first steps, not decision memory. Fix: when a
side's bracket has closed, its near end is read a second time after a context read at most 40 uV away
(kamsa/trim.py, Searcher.side; tests/test_trim.py, a model path with 8 % of each step unsettled). The
same folder then read 127.5 uV from below and 130 uV from above (a band of 2.5 uV), and 125 and 122.5 uV
in the next searches. Cost: two strobes a side, four when the context read lay farther. Not fixed: the
column's settling of a large step in 48 ns at fast. At 6 % it would take about 0.36 mV from a read of 3
mV that follows a read of the other sign (a 6 mV step); that was not measured directly, and the path,
ripple and shift benches read every such read right.

## Model

**fold.sp's gain read 25.2, twice the column's 12.6.** Its two operating points put +0.5 mV and then
-0.5 mV between the bitlines, a difference of 1 mV, and the deck divided by 0.5 mV. Fix: divided by 1 mV;
tests/test_model.py runs the deck's own measurement lines on a stand-in of known gain (10), transresistance
(100 kOhm at FP, minus that at FN) and replica slopes, so that a factor of 2 or a swapped sign fails.

**fold.sp's second operating point lost the first's node voltages.** Each `op` in a .control block makes
a plot of its own, so `let` vectors of the first (v(xcol.vbn) and the rest, which set the replicas'
terminals) were not found after the second ("vector vbn is not available"). Fix: the values are kept as
variables (`set name = "$&vector"`) and used as `$name`.

**The DAC block bench's LSB is not the column's.** benches/dac.sp takes VBP from a stand-in of the bias
leg (a 2u/2u PMOS diode at 1 uA); in the column kamsa_bias sets VBP 2.4 mV lower (tt, schematic: 0.7136
V), and a unit there carries 15.28 nA against 14.87 nA at the bench's VBP, 2.7 % more (fold.sp's replica of
a unit at both). Taken as it is, the bench's LSB would put the model 0.2 mV off the column at code 31.
Fix: the model scales the DAC bench's currents by k_bias, the ratio of fold.sp's unit replica at the
column's VBP to the same replica at the DAC bench's VBP (kamsa/model.py, equation 3).

**The model bench took 15.7 minutes of one core at tt (aim 8).** Its first run searched each code's trip
point from +-80 uV around the model's prediction, from above +-40 uV, after a lead of 4 strobes: 43
strobes a code at about 2.6 s each (the offset bench's numerics, trtol 1 and reltol 1e-4). Fix: +-20 uV
around the prediction (the model lay within 6 to 19 uV of every code at tt, slow and fast, extracted
core), +-10 uV from above, a lead of 2 (kamsa.trim's Searcher.locate takes both): 27 to 41 strobes a code,
9.5 to 12.3 minutes a corner. Not met: the aim of 8 minutes; half of each search's strobes are its
context reads (docs/model.md).

**The latch bench's trip point moved with its ramp's step.** benches/latch.sp (no mismatch, extracted
latch, tt) read -0.370 mV with a ramp of 0.25 mV a strobe and -0.560 mV with 0.125 mV a strobe, more than
a step apart; the model takes it through the gain, so err_mv moved from 6 to 16 uV between the two. Not
mended: it is 15 uV at the column's input against the row's 0.3 mV; the model now reads it in 0.125 mV
steps (kamsa/model.py, LATCH_RAMPS).

**The model took the latch's trip point through the DC gain after the equalizer came in.** With the
equalizer the latch sees, at each strobe, what the preamplifier built up in the 23 ns since the switches
opened, not its DC output; the model still divided the latch's trip point and its sigma by A (12.6 at tt).
Fix: benches/strobe_gain.sp measures the gain at the strobe A_s and the intercept y_0 with the strobe
running, and the model's latch terms divide by A_s, with the equalizer's own d_eq (kamsa/model.py, (1)
and (1a)).

**strobe_gain.sp's first cut read A_s 1.5 % high.** With steps of at most 5 ns (the column searches'
largest) the outputs' slow rise after the equalizer opens was integrated coarsely: 11.41 at tt
(schematic) against 11.27 at 2 ns, 11.238 at 1 ns (the same with reltol 1e-5) and 11.230 at 0.5 ns. Fix:
steps of at most 1 ns (about 1400 time points, 9 s of one core at tt).

**The model bench stopped at slow in the first whole CI run with the equalizer.** `.ci/run` on a clean
clone of commit "Crossings: the preamplifier's with its equalizer ..." (2026-12-27, 65.7 minutes): every
row met but model_match and the stretch row drift at slow, which had no figure, since strobe_gain.sp at
ss, 27 C (the drift's run at the slow corner's process) read +10.6082 and +10.5914 mV at +d, 16.8 uV
apart against its settling check's 11 uV. The column was still settling from its operating point, where
the equalizer had not run: the same deck with 3 and 4 strobes of lead read 10.5824 and 10.5798 mV, while
-d held within 0.3 uV from its third strobe on. Fix: five strobes of lead at +d (two at -d, as before):
10.5798 / 10.5796 mV at ss 27 C, 10.5612 / 10.5601 mV at ss -40 C, about 1900 time points, 19 s of one
core (the CI run's header and netlists, the model's own Kit).

## Logic, flow and datasheet

**OpenSTA 3.1.0 crashed on `sta::max_fanout_violation_count`** (exit 139) in the flow's checks. Fix:
flow/sta.tcl reads `report_check_types -max_slew -max_capacitance -max_fanout -violators` instead.

**The first flow run stopped looking for the synthesised netlist under the wrong name.** The stock flow
writes it as 1_2_yosys.v. Fix: flow/run.sh checks that name.

**Synthesis recoded the FSM's state one-hot** (33 flip-flops against the RTL's 29), so the flow's check
that every flip-flop of the RTL reaches the netlist could not hold. Fix: SYNTH_ARGS = -nofsm keeps the
RTL's encoding (flow/config.mk).

**check_setup warned that rst_n had no input delay.** Fix: flow/kamsa_cal.sdc gives it an input delay of
0 and a false path, with a comment on why an asynchronous release costs at most one strobe of the wait.

**Icarus refused the behavioural model's bench:** `before` is a SystemVerilog keyword. Renamed. The
bench sampled DOUT exactly 3 ns after the edge, racing the model's own update at 3 ns: it samples at
3.001 ns.

**`make ripple-phases` could not finish.** It ran the ripple deck with no retry: all 20 fast phases
stopped with "timestep too small" on the supply's ramp at 0.43 us, and slow phases 10, 14 and 17 at 2.2 to
3.3 us. Fix: a stalled run runs again with kamsa.trim's RETRIES, as the ripple bench's runs do; 23 runs
passed at 1 ns steps, 5 of them at trtol 1. The last retry (chgtol 1e-16) cannot be applied to this deck,
which has two `.option` lines, and fails with a message saying so. Then 40 of 40 runs, no failure, least
margin 2.33 mV at slow and 2.394 mV at fast (schematic, seed 1; 47.5 minutes on 2 cores).

**The datasheet's generator took the wrong worst for a row with two limits** (the greatest preamplifier
gain, 13.44, where the report has 11.93). Its own check against the sign-off's report caught it. Fix: the
worst is the value with the least margin.
