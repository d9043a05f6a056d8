# KAMSA core layout: kamsa_preamp, kamsa_latch, kamsa_bias

A first cut of the three core blocks, drawn by a script from each block's netlist in circuits/ (the
trim DAC and the calibration switches are not drawn yet, nor is the column). `make layout` writes
build/layout/kamsa_preamp.gds, kamsa_latch.gds and kamsa_bias.gds in about 5 s from an empty build/
(the GDS is built, never committed); `make layout-png` renders docs/layout_preamp.png,
docs/layout_latch.png and docs/layout_bias.png from them.

## How the blocks are drawn

- layout/pcells.py makes each device from the kit's PCells (KLayout's SG13_dev library, nmos, pmos,
  ptap1, ntap1, rhigh, cmim), one cell at a time, into build/layout/dev/ (run with the Python that has the
  klayout module, $PYTHON_EXE). layout/draw.py (gdstk, in the venv) places the devices and wires them;
  layout/preamp.py, latch.py and bias.py are the floorplans: one table of rows a block, each device
  with its nets, in the order of the rows.
- A block is rows of devices with a channel of tracks under, between and over the rows. Each MOS gets a
  poly bar over its fingers (gate), its source strips joined by Metal1 under it, its drain strips by a
  Metal2 bar. The gate leaves towards the channel over the row, the source towards the one under it (a
  row may be drawn upside down, which swaps both), the drain either way.
- Layers, one job each: Metal1 inside a device; Metal2 joins drain fingers and makes short jogs inside a
  device's extent; Metal3 runs vertically from a terminal to its net's track; Metal4 tracks run
  horizontally, one a net in each channel. A net in more than one channel is joined by a Metal3 spine,
  placed where it clears every column, near the middle of the net's columns; a block may name pairs
  of spines that are placed first as mirror images about the rows' middle (the latch's EN and ISB, OM
  and OP, OMB and OPB). Each MIM's top plate leaves
  on TopMetal1 through TopVia1 onto a Metal5 island.
- Matched nets get tracks of equal length (the table's equal groups) with empty track slots beside them,
  so that both see the same neighbours at the same distances and little coupling.
- Every port is labelled on its Metal4 track in the top cell: a pin shape and text on 50/2 and text on
  50/25. P rows sit in one n-well each, tied to VDD by ntap1 cells (the tie's own nBuLay left out: with
  the well's generated buried layer it left slivers under 1 um, NBL.a); N rows have ptap1 substrate
  ties at both ends and between groups.

## Floorplans

kamsa_preamp before the equalizer (73.7 um x 92.0 um; 6412 um2 as signoff's lvs measures it), rows from
the bottom: CM amplifier's sinks, pairs and mirror with the CM reference sink; the sinks M3/M4 as six
single fingers interleaved A B A | B A B between dummies, with the cascodes M5/M6 in the middle; the
input pair as ABBA (M1A M2A | tie | M2B M1B) between dummies, then the tail; the loads M7/M8 between
dummies, the CM reference and the CM amplifier's PMOS; the CM loop's MIM (26 x 26 um, grown from 10 x 10
um for the CM loop's phase margin at the hot crossings: docs/failures.md) on top. The sinks cannot be
exactly common-centroid in one row with three fingers a side (their centroids lie one finger pitch
apart); the pair is. FP and FN meet in one channel (pair drains down, sink drains and cascode sources
up), on tracks of equal length with two empty slots between them and one outside each; OUTP and OUTN
likewise. Dummies have all terminals on one supply.

kamsa_preamp with the equalizer (77.8 um x 91.4 um as drawn; 6881 um2 as signoff's lvs measures it): the
FP-FN switch XEF at the right end of the sink row beside the last finger, both its nets up to channel 2
(FP and FN 2.2 um longer each), and a dummy of its size at the left end; the OUTP-OUTN switch XEO between
the loads M7 and M8 (OUTP and OUTN 0.4 um longer). Both are drawn as their own mirror images (draw.py's
sym), their two nets out alike either side of the gate's column. The inverters stand in two short rows
at the top left (NMOS, then PMOS upside down, their nets in the channel between), beside the MIM. EQB,
driven by XE2 (L = 1.5 um), reaches XEO in 11 um; EQ, driven by the minimum inverter XE3, runs under the
MIM's VDD plate, down the block's right edge and into channel 2 on its lowest track, under VSS, to XEF.
No inverter net couples to INP or INN; EQ and EQB couple to FP/FN and OUTP/OUTN only at their own switch
(EQ 0.270 / 0.257 fF onto FP / FN, EQB 0.056 / 0.054 fF onto OUTP / OUTN). `signoff run
signoff/kamsa_preamp.toml` (2026-12-27, SIGNOFF PASS), blk_preamp extracted with STROBE low: gain 12.62,
13.44 and 11.92 V/V, f3db 14.07, 15.47 and 12.66 MHz at tt, slow and fast (14.1, 15.5 and 12.7 before
the equalizer; on the schematic, `signoff sim ... blk_preamp --schematic`, 18.9, 20.6 and 17.2 with it,
19.5, 21.2 and 17.7 without). Extracted,
the equalizer switches later than on the schematic (that deck with STROBE pulsed, 25 ns high in 50 ns;
an experiment's driver, not a bench): STROBE's rise to EQ's 2.46 / 2.86 / 2.30 ns at tt / slow / fast
(schematic 1.67 / 1.88 / 1.62), its fall to EQ's 2.13 / 2.60 / 2.02 ns (1.20 / 1.35 / 1.25), EQB 0.2 to
0.8 ns ahead of EQ: still after the latch's decision (1.5 ns at slow), and open at most 1.25 ns later.

kamsa_latch (28.2 um x 42.3 um as drawn; 1193 um2 as signoff's lvs measures it), three rows, bottom
first (layout/latch.py's header has the whole list):
- row 0, the core: one device to draw.py, drawn by layout/latch.py device by device from the kit's PCells
  with its own Metal1 to Metal4 wiring and no channel. It holds the strobe buffer, the enable's and the
  switch control's NORs, the StrongARM with its input switches and hold capacitors, the OM/OP inverters,
  the NOR SR latch and the output buffers. It is two mirror images about its axis: the A side (X, OM,
  GP, OMB, NB, Q) left, the B side right; a wire of one side is drawn with its mirror image, so matched
  nets have equal wiring and a net that reaches both sides (EN, ISB, the supplies) couples equally to
  them. XM1A and XM1B are one two-finger PCell with X on the shared middle strip (XM2 likewise for Y);
  XM3/XM4 sit over the pair's drains, XM5/XM6 over them on the same poly gate; in the inverters, NORs and
  SR latch each NMOS sits under its PMOS on one poly gate. Each side holds the NOR that its own inverter
  drives, so OM -> OMB -> NB -> Q stays on one side; OM/OP and NA/NB cross the axis once each on Metal3,
  equally long. The pair is not common-centroid (the mirror of each side is the other side's device).
- rows 1 and 2: the flag's NMOS (upside down, each device over the core terminal it takes: XFN2 over Q,
  XFN1 over OMB, XFN5 on the axis, XFN3 and XFN4 mirrored), then the flag's PMOS, keeper and the delay of
  F, routed by draw.py's channels as before (their nets do not set the latch's speed). CK, F and FD reach
  the core on Metal3 lines up its outer edges.

Seven earlier floorplans of kamsa_latch (48.0 um x 69.3 um, 3123 um2) put every device in rows with
channels of tracks (the StrongARM NMOS with the pair ABBA about the tail, the PMOS with the switches and
hold capacitors, the SR latch rows over it); their figures are in the tables below as "channel-routed".

kamsa_bias (73.7 um x 80.4 um; 5582 um2), rows from the bottom: the three 4.4/6 sinks and the two wide
stacked devices; the VBNC diode and the start-up kick's NMOS; the PMOS (VBP diode, VBNC leg, detector,
inverter); the two rhigh resistors upright; the three MIM capacitors (26, 14 and 18 um squares), which
take most of the area.

## Checks and figures

All from `signoff run signoff/kamsa_<block>.toml` on the GDS of `make layout` (2026-12-26), the netlists
in circuits/ as frozen for this cut; the figures of the block benches come from the extracted netlists
(Magic, capacitance only) at the three locked corners. Each configuration's whole run took about a
minute on this machine (DRC 16 to 27 s, LVS and extraction about 2 s, the block bench three short runs).

| block | drc (kit deck) | lvs | wiring (signoff pex) | block row | verdict |
|---|---|---|---|---|---|
| kamsa_preamp | no violation (again with the 26 um MIM) | 28 devices, 13 ports match (again with the 26 um MIM) | 226 fF (10 um MIM) | preamp_gain 11.93 to 13.44 V/V (limits 10, 20) | PASS |
| kamsa_preamp with the equalizer (2026-12-27) | no violation | 38 devices, 14 ports match | 266 fF | preamp_gain 11.92 to 13.44 V/V | PASS |
| kamsa_latch | no violation | 62 devices, 7 ports match | 105 fF (212 channel-routed) | latch_t_dec 0.994 (tt), 1.467 (slow), 0.811 ns (fast), limit 1.5 ns (channel-routed: 2.04 / 3.00 / 1.67) | PASS |
| kamsa_bias | no violation | 18 devices, 6 ports match | 125 fF | bias_startup 0.85 to 0.91 us (limit 2 us) | PASS |

Each configuration also runs kamsa/rules.py on its GDS: rules.lub_violations = 0 and
rules.wide_spacing_violations = 0 on all three. The kit deck's density rules and antenna rules are not
run (signoff's notes); no LEF is made. The planted fault layout_pair_finger (tests/faults/: one
instance of the input pair drawn with the other side's nets) fails lvs, and lvs passes without it.

Wiring on the nets that matter, from the extracted netlists of those runs (fF, to all other nets):

| block | nets |
|---|---|
| kamsa_preamp | FP 16.7, FN 16.6 (2.0 between them); OUTP 11.6, OUTN 11.1 (1.9 between them); INP 22.1, INN 22.1; CMO 13.4 |
| kamsa_preamp with the equalizer | FP 16.95, FN 16.86 (2.38 between them); OUTP 10.21, OUTN 10.76 (2.28 between them); INP 22.08, INN 21.98; CMO 15.5; EQ 13.5, EQB 4.5, EA 3.2, EB 2.6, STROBE 1.9 |
| kamsa_latch | OM 3.61, OP 3.58; GP 3.36, GN 3.34; EN 5.88 (0.30 / 0.31 of it onto OM / OP, 0.05 / 0.06 onto GP / GN); ISB onto GP / GN 0.19 / 0.17; NA 4.15, NB 4.25; X 1.92, Y 1.92; Q 2.71, QB 2.74 |
| kamsa_latch, channel-routed | OM 14.7, OP 17.0 (3.7 between them); GP 10.4, GN 11.2 (1.6 between them); EN 17.8; NA 12.6, NB 12.4 (3.3 between them); X 4.9, Y 5.4; Q 13.4, QB 18.8 (11.7 of it to OMB, whose spine runs beside it) |
| kamsa_bias | VBN 8.3, VBNC 9.9, VBP 20.5, IBIAS 54.1 |

Against the schematic (`signoff sim signoff/kamsa_<block>.toml BENCH --corner C [--schematic]`):

- kamsa_preamp, benches/blk_preamp.sp: the gain is unchanged (12.62 V/V at tt), the bandwidth falls
  from 19.5 to 14.1 MHz at tt, from 21.2 to 15.5 MHz at slow and from 17.7 to 12.7 MHz at fast: under
  the architecture's budget of 15 MHz at tt and fast. The folding nodes carry most of it: the ABBA pair and
  the interleaved sinks spread FP and FN over about 45 um.
- kamsa_latch channel-routed, with the former NAND SR latch, benches/blk_latch.sp (36 mV, a 3 mV read
  after the gain): 0.89, 1.27 and 0.75 ns on the schematic at tt, slow and fast; 2.04, 3.00 and 1.67 ns
  extracted from the seventh channel-routed floorplan (the first
  cut, with the SR latch and the logic in two shared rows over the StrongARM, gave 2.52, 3.69 and 2.10
  ns). Moving the logic under the precharge row and giving the SR latch rows of its own halved NA and NB
  (20.5 to 12.6 fF) and took OM and OP to 15 to 17 fF, EN to 18 fF; the row is still missed. What is left
  is the channel router's own: each terminal reaches its net's track by a Metal3 column across the
  channel, so the cross-coupled devices' gate and drain columns run side by side for several um, and
  every net of the decision path has a Metal4 track as long as its terminals' spread. Meeting 1.5 ns
  needs the decision path drawn without channels (shared diffusion, Metal1 and Metal2 inside each half).
  Two of the floorplans on the way decided wrongly at 36 mV once extracted, each from unequal coupling
  onto a matched pair: EN's track beside GN alone (1.7 fF against 0.1 fF on GP), and EN's track beside
  OP alone (2.6 against 1.1 fF on OM). Earlier still, two floorplans of the first cut failed the same
  way through EN and ISB onto GP and GN.
- kamsa_latch as drawn now (the core without channels), benches/blk_latch.sp: 0.994, 1.467 and 0.811 ns
  extracted at tt, slow and fast (schematic 0.80, 1.17 and 0.66 ns): met, 33 ps to spare at slow
  (`signoff run signoff/kamsa_latch.toml`, 2026-12-26, SIGNOFF PASS). The floorplans on the way, with
  their extracted wiring (fF: OM / OP / EN / NA / NB / Q / QB) and decision times (ns: tt / slow / fast):
  8, the decision path as one core, the logic on channels: 4.71 / 4.68 / 14.8 / 4.45 / 4.74 / 9.76 / 9.90,
  1.353 / 2.027 / 1.097 (EN and SB still through the logic's channels); 9, the strobe buffer and the
  EN/ISB gates in the core: 1.137 / 1.647 / 0.950 (the router's CK line crossed the core, 0.25 fF on GP
  only); 10, CK/F/FD up the core's edges: 4.69 / 4.65 / 5.95 / 4.37 / 4.69 / 7.29 / 7.32, 1.152 / 1.677 /
  0.961; 11, the SR latch's NMOS and PMOS on one poly gate: 1.126 / 1.641 / 0.938 (11c, NB's crossing off
  NA's line: 1.119 / 1.628 / 0.933); 12, the EN/ISB/strobe gates on one poly gate: 1.115 / 1.621 / 0.930
  on the NAND netlist, overtaken by the NOR SR latch; 13, the SR latch redrawn for the NOR netlist: 3.66 /
  3.57 / 5.88 / 4.05 / 4.07 / 7.29 / 7.26, 1.052 / 1.554 / 0.853 (OMB/OPB on long channel tracks); 14, the
  flag's NMOS over the core's terminals: Q/QB 2.71/2.74, 0.988 / 1.458 / 0.805, OM and OP 0.10 fF apart;
  15, NA/NB crossings equal and 0.44 um from the OM/OP lines: the figures above, OM and OP 0.03 fF apart.
  The per-net breakdowns that steered these came from extractions of scratch copies; every decision time
  here is from `signoff run`.
- kamsa_latch, the seventh channel-routed floorplan with its SR latch made a NOR latch driven by OMB and
  OPB (the fix of the band of decision memory, docs/failures.md), with the SR latch's eight devices rewired and resized
  in place in rows 5 and 6 (48.0 um x 73.3 um as drawn, 3307.5 um2 as signoff's lvs measures it). DRC
  clean, LVS match; latch_t_dec 1.91, 2.86 and 1.53 ns extracted at tt, slow and fast (schematic 0.80,
  1.17 and 0.66 ns): still missed (`signoff run signoff/kamsa_latch.toml`, 2026-12-26).
- kamsa_bias, benches/blk_bias.sp: start-up 0.86, 0.91 and 0.89 us at tt, slow and fast extracted;
  0.85 and 0.91 us on the schematic at tt and slow.
