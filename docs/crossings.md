# Crossings

Each block's shortest bench, run once at the corners between and beyond sign-off's three (tt; slow =
ss, 1.08 V, -40 C, wcs passives; fast = ff, 1.32 V, 105 C, bcs passives), outside CI. Command:
`make crossings` (kamsa/crossings.py, one ngspice run at a time; results in build/crossings/, the table
in build/crossings/crossings.csv). Schematic netlists (no layout), no mismatch, 2026-12-26.

Corners: ss_hot = ss, 1.08 V, 105 C; ff_cold = ff, 1.32 V, -40 C; ff_lowv_hot = ff, 1.08 V, 105 C;
sf_cold, sf_hot, fs_cold, fs_hot = sf or fs, 1.2 V, -40 or 105 C; tt_wcs, tt_bcs = tt, 1.2 V, 27 C
with worst- or best-case resistors and capacitors. All others have typical passives.

Benches and budgets: latch (benches/latch.sp): no wrong decision, t_dec_ns at most 3 ns, kickback
settled to 1 mV (t_kick_ns) within 20 ns. Trim DAC (benches/dac.sp, no mismatch): the 15 to 16
carry's DNL at most 0.25 LSB, leakage into the unfed folding node at most 0.1 LSB. Calibration
switches (benches/calsw.sp): the input within 0.1 mV of a bitline step within 48 ns, the time that
the bitlines hold their difference before a strobe. Preamplifier: benches/headroom.sp, the pair's VSD
at CM 0 V and the tail's at CM 0.35 V at least 130 mV (DR4); benches/cmfb.sp, the CM loop's phase
margin at least 45 degrees (the cmfb_pm row's limit). Bias: benches/startup.sp with kamsa/settle.py,
settled within 2 us of VDD's 90 % crossing.

| corner | latch t_dec (ns) | latch t_kick (ns) | latch errors | DAC carry DNL (LSB) | DAC leak (nA) | calsw t_settle (ns) | pair VSD (mV) | tail VSD (mV) | CM loop PM (deg) | bias start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1.48 | 6.24 | 0 | 4.0e-05 | 0.251 | 33.8 | 218 | 368 | 8.15 **missed** | 1.11 |
| ff_cold | 0.57 | 1.03 | 0 | 0.00216 | 0.0579 | 44.0 | 321 | 568 | 59.1 | 0.71 |
| ff_lowv_hot | 0.997 | 4.52 | 0 | 3.9e-05 | 0.844 | 35.2 | 133 | 450 | 18.8 **missed** | 1.11 |
| sf_cold | 0.824 | 1.74 | 0 | 3.5e-05 | 0.00895 | 44.7 | 329 | 443 | 61.6 | 0.76 |
| sf_hot | 1.02 | 5.33 | 0 | 3.3e-05 | 0.597 | 33.5 | 162 | 532 | 45.7 | 1.06 |
| fs_cold | 0.793 | 1.58 | 0 | 2.4e-05 | 0.0119 | 43.6 | 374 | 402 | 56.4 | 0.71 |
| fs_hot | 0.999 | 4.64 | 0 | 5.4e-05 | 0.329 | 32.3 | 207 | 491 | 32.7 **missed** | 1.06 |
| tt_wcs | 0.887 | 1.63 | 0 | 3.2e-05 | 0.018 | 48.4 **missed** | 281 | 458 | 50.7 | 0.96 |
| tt_bcs | 0.890 | 5.01 | 0 | 3.2e-05 | 0.018 | 28.7 | 281 | 458 | 46.9 | 0.81 |

(The DAC's carry DNL here has no mismatch: it shows the design's own step error only; `make dac` gives
it under mismatch at tt, slow and fast.)

## Missed, and what is known

- **The CM loop's phase margin at hot corners: 8.2 degrees at ss_hot, 18.8 at ff_lowv_hot, 32.7 at
  fs_hot (limit 45).** Not mended in this run. Hot and on 1.08 V the loop's unity-gain frequency rises
  (9.9 MHz at ss_hot against 5.7 MHz at fast) while its second pole at the outputs does not follow. It is
  the preamplifier's loop, not the latch's: with the latch of f2115f5 (before its input isolation) as
  the load, ss_hot gave 10.96 degrees (`python -m kamsa.spice` on a copy of benches/cmfb.sp that
  includes that latch, --corner ss --vdd 1.08 --temp 105); the isolation's 10 fF gate capacitors took
  2.8 degrees more. A fix belongs in the preamplifier (its dominant-pole capacitor XCG, or the CM
  amplifier's current), checked at these corners and at fast.
- **The calibration switches' settling at tt_wcs: 48.4 ns (budget 48 ns).** The bitline alone (the
  bench's reference, 10 kOhm onto 100 fF, both worst-case) takes 44.8 ns; the switches add 3.5 ns. The
  budget is the bitlines' hold time before a strobe, so at this corner the bitline's own settling uses
  nearly all of it; the 0.1 mV band on a 350 mV step is the bench's, and a read's difference is 3 mV
  (its settling: 20.1 ns).

Met everywhere: the latch (decision time, kickback settling, no wrong decision), the trim DAC's step
and leakage, the headroom rows (the pair's VSD is closest at ff_lowv_hot: 133 mV), and the bias start-up
(1.11 us at worst).

## After the CM loop's capacitor grew to 26 x 26 um

The table above was made with the CM loop's capacitor (XCG) at 10 x 10 um. With 26 x 26 um (the
netlist now), `python -m kamsa.crossings --only preamp --jobs 2` (schematic, 2026-12-26) gives the CM
loop's phase margin 55.0 deg at ss_hot, 85.1 at ff_cold, 65.9 at ff_lowv_hot, 85.8 at sf_cold, 80.2 at
sf_hot, 84.0 at fs_cold, 74.4 at fs_hot, 82.2 at tt_wcs and 80.5 at tt_bcs, and the same headroom
figures: every preamplifier figure met (missed = 0). `python -m kamsa.crossings --only bias` stopped with
an error: the start-up bench at ff_lowv_hot ends with "timestep too small" at 1.32 us, at the node of
the bench's own reference current source (pref); the bias block's other crossings were not recorded in
that run. Not mended yet (signoff/pending).

## With the preamplifier's equalizer

The same command on the netlist with the equalizer (`python -m kamsa.crossings --only preamp --jobs 2`,
schematic, 2026-12-27; both benches hold STROBE low, so the switches are open and add only their
capacitance): the CM loop's phase margin 54.8 deg at ss_hot, 85.0 at ff_cold, 65.7 at ff_lowv_hot, 85.8
at sf_cold, 80.1 at sf_hot, 84.0 at fs_cold, 74.2 at fs_hot, 82.2 at tt_wcs and 80.4 at tt_bcs; the
pair's VSD at CM 0 V least at ff_lowv_hot, 132.7 mV, the tail's at CM 0.35 V least at ss_hot, 368.3 mV:
every preamplifier figure met (missed = 0). The other blocks' crossings were not run again.
