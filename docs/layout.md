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
  placed where it clears every column, near the middle of the net's columns. Each MIM's top plate leaves
  on TopMetal1 through TopVia1 onto a Metal5 island.
- Matched nets get tracks of equal length (the table's equal groups) with empty track slots beside them,
  so that both see the same neighbours at the same distances and little coupling.
- Every port is labelled on its Metal4 track in the top cell: a pin shape and text on 50/2 and text on
  50/25. P rows sit in one n-well each, tied to VDD by ntap1 cells (the tie's own nBuLay left out: with
  the well's generated buried layer it left slivers under 1 um, NBL.a); N rows have ptap1 substrate
  ties at both ends and between groups.

## Floorplans

kamsa_preamp (73.7 um x 76.0 um; 5264 um2 as signoff's lvs measures it), rows from the bottom:
CM amplifier's sinks, pairs and mirror with the CM reference sink; the sinks M3/M4 as six single
fingers interleaved A B A | B A B between dummies, with the cascodes M5/M6 in the middle; the input pair
as ABBA (M1A M2A | tie | M2B M1B) between dummies, then the tail; the loads M7/M8 between dummies, the CM
reference and the CM amplifier's PMOS; the CM loop's MIM on top. The sinks cannot be exactly
common-centroid in one row with three fingers a side (their centroids lie one finger pitch apart); the
pair is. FP and FN meet in one channel (pair drains down, sink drains and cascode sources up), on tracks
of equal length with two empty slots between them and one outside each; OUTP and OUTN likewise. Dummies
have all terminals on one supply.

kamsa_latch (66.6 um x 61.1 um; 3854 um2), rows from the bottom: precharge of X, CS and Y; the StrongARM
NMOS (XOMN XM3 | XM1A XM2A | tail | XM2B XM1B | XM4 XOPN, the right half the left mirrored, the pair ABBA
about the tail); the StrongARM PMOS with the hold capacitors and input switches (XCHP XIP XOMP XP1 XM5 |
XM6 XP2 XOPP XIN XCHN, mirrored), upside down so that its gates share a channel with the NMOS row's;
then the strobe buffer, enable, switch control, SR latch, output buffers and flag in a PMOS row and an
upside-down NMOS row that share their gates' channel, the SR latch in the middle over the StrongARM. GP,
OM, OP and GN run in one channel in that order, with empty slots beside each.

kamsa_bias (73.7 um x 80.4 um; 5582 um2), rows from the bottom: the three 4.4/6 sinks and the two wide
stacked devices; the VBNC diode and the start-up kick's NMOS; the PMOS (VBP diode, VBNC leg, detector,
inverter); the two rhigh resistors upright; the three MIM capacitors (26, 14 and 18 um squares), which
take most of the area.

## Checks and figures

All from `signoff run signoff/kamsa_<block>.toml` on the GDS of `make layout` (2026-12-26), the netlists
in circuits/ as frozen for this cut; the figures of the block benches come from the extracted netlists
(Magic, capacitance only) at the three locked corners. Each configuration's whole run took under a
minute on this machine (DRC about 16 s, LVS and extraction about 2 s, the block bench three short runs).

| block | drc (kit deck) | lvs | wiring (signoff pex) | block row | verdict |
|---|---|---|---|---|---|
| kamsa_preamp | no violation | 28 devices, 13 ports match | 226 fF | preamp_gain 11.93 to 13.44 V/V (limits 10, 20) | PASS |
| kamsa_latch | no violation | 62 devices, 7 ports match | 237 fF | latch_t_dec 2.10 (fast) to 3.69 ns (slow), limit 1.5 ns: missed | FAIL |
| kamsa_bias | no violation | 18 devices, 6 ports match | 125 fF | bias_startup 0.85 to 0.91 us (limit 2 us) | PASS |

Each configuration also runs kamsa/rules.py on its GDS: rules.lub_violations = 0 and
rules.wide_spacing_violations = 0 on all three. The kit deck's density rules and antenna rules are not
run (signoff's notes); no LEF is made. The planted fault layout_pair_finger (tests/faults/: one
instance of the input pair drawn with the other side's nets) fails lvs, and lvs passes without it.

Wiring on the nets that matter, from the extracted netlists of those runs (fF, to all other nets):

| block | nets |
|---|---|
| kamsa_preamp | FP 16.7, FN 16.6 (2.0 between them); OUTP 11.6, OUTN 11.1 (1.9 between them); INP 22.1, INN 22.1; CMO 13.4 |
| kamsa_latch | OM 26.2, OP 24.8 (6.4 between them); GP 8.7, GN 9.4; EN 24.8; NA 20.5, NB 20.5; X 5.6, Y 5.1 |
| kamsa_bias | VBN 8.3, VBNC 9.9, VBP 20.5, IBIAS 54.1 |

Against the schematic (`signoff sim signoff/kamsa_<block>.toml BENCH --corner C [--schematic]`):

- kamsa_preamp, benches/blk_preamp.sp: the gain is unchanged (12.62 V/V at tt), the bandwidth falls
  from 19.5 to 14.1 MHz at tt, from 21.2 to 15.5 MHz at slow and from 17.7 to 12.7 MHz at fast: under
  the architecture's budget of 15 MHz at tt and fast. The folding nodes carry most of it: the ABBA pair and
  the interleaved sinks spread FP and FN over about 45 um.
- kamsa_latch, benches/blk_latch.sp (36 mV, a 3 mV read after the gain): 0.89, 1.27 and 0.75 ns on the
  schematic at tt, slow and fast; 2.52, 3.69 and 2.10 ns extracted. OM and OP carry 25 fF each where the schematic has a
  few fF, EN 25 fF, NA and NB 20 fF: the channel wiring spreads the decision path over the whole block.
  Two earlier floorplans of the latch decided wrongly at 36 mV once extracted: unequal coupling of the
  hold nodes GP and GN to EN and ISB (2.1 and 2.5 fF on one side, 0.4 fF on the other) kicked them apart
  by more than the input; a third, with the logic rows' drains all in one channel, did so again at tt.
  The latch needs a compact layout of its own (shared diffusion, devices of the decision path side by
  side, local Metal1 and Metal2) before the column simulates it extracted.
- kamsa_bias, benches/blk_bias.sp: start-up 0.86, 0.91 and 0.89 us at tt, slow and fast extracted;
  0.85 and 0.91 us on the schematic at tt and slow.
