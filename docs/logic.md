# The calibration logic: its bench, its flow and the column's behavioural model

Records of runs made on 2026-12-27 on this machine (8 cores shared with other work), each with its
command. None of these figures comes from a transistor simulation except the path run named in the last
section.

## Bench around the model of the column (sign-off bench `logic`)

Command: `make logic` (`python -m kamsa.logic`): benches/logic/tb_kamsa_cal_model.sv with
rtl/kamsa_cal.sv in Icarus 13, once for each parameter set of the model in tests/cases/logic_*.txt. The
latch decides dec = (vos + code value + half unit + noise > 0) on each rising strobe, with each bit's
own weight w_k, the half unit w_h against the sign while trim_h = 1, and Gaussian noise of sigma_n from
a fixed seed (all in LSB). The FSM's outputs are compared, 1 ns after every falling edge, with a
reference search written as the sequence of strobes and fed the decisions that the FSM sampled; the final
residual is held to the bound of a correct search (from -w_h to the largest carry step less w_h), widened
by the largest distance from its threshold of any vote group whose majority went wrong. 345 calibrations
a set: known answers, offsets from -40.13 to +39.9 LSB in 0.77 LSB steps, a wrong first sign (DR1), one
wrong vote in each group, offsets near the trip points four times each, an unsettled column, reset at 21
strobes from 1 to 96, the strobe stopped. Any X or Z on an output from the first reset on counts in
unknowns (the reset test).

| parameter set | failures | unknowns | saturated | repeated searches | wrong majorities |
|---|---|---|---|---|---|
| nominal weights, no noise | 0 | 0 | 42 | 13 | 21 (forced) |
| 15/16 carry 0.25 LSB long (w4 = 16.25) | 0 | 0 | 28 | 13 | 21 (forced) |
| 15/16 carry 0.25 LSB short (w4 = 15.75) | 0 | 0 | 54 | 13 | 21 (forced) |
| noise 0.3 LSB | 0 | 0 | 45 | 34 | 128 |
| noise 1 LSB | 0 | 0 | 44 | 40 | 236 |
| long carry, noise 0.3 LSB | 0 | 0 | 29 | 36 | 120 |

About 5 s for the six sets. The planted fault majority_as_or (tests/faults/majority_as_or.patch: the
majority of three written as the OR of the votes) gives failures = 694 (`signoff run` of a configuration
with this bench and the fault alone, --only faults: "caught by spec:logic_bench").

## The routed block (sign-off bench `flow`)

Command: `make flow` (flow/run.sh): ORFS of $FLOW_HOME on ihp-sg13g2 (flow/config.mk, flow/kamsa_cal.sdc:
STROBE 20 MHz, flip-flops on its falling edge, rst_n asynchronous, corners slow 1.08 V 125 C and fast
1.32 V -40 C, 5 % derate), then OpenSTA on the routed netlist and its extracted parasitics at each
Liberty corner alone, and OpenROAD's antenna and placement checks on the final database.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack | 8.989 ns | 9.515 ns | flow_setup: 8.989 ns (min 0) |
| worst hold slack | 0.372 ns | 0.098 ns | flow_hold: 0.098 ns (min 0) |
| violations (router DRC, antenna nets, placement, slew/cap/fanout, check_setup, missing flip-flops, latches) | 0 | 0 | flow_violations: 0 (max 0) |

The setup slack is set by the outputs' budget (the code settled 10 ns after its falling edge). The RTL
has 29 flip-flop bits; the synthesised and the final netlist hold 29 (synthesis keeps the RTL's state
encoding, SYNTH_ARGS = -nofsm). 140 x 140 um die, 100 x 100 um core. Two runs gave the same figures; a
whole run took 119 s on 2 cores (2.6 CPU-minutes). docs/flow_kamsa_cal.png is the routed GDS of that
run (`make flow-png`).

## Behavioural model of the column against the transistor path

rtl/kamsa_col_beh.sv, checked by tests/test_col_beh.py (Icarus) on the path bench's own stimulus
(benches/gen_stim.py, each change taken at the start of its 0.1 ns source edge; with its recovery
section: reads of +-350 and +-50 mV, each followed by a +-3 mV read of the other sign). The transistor
figures are tests/cases/path_record_tt.txt, written by tests/cases/make_path_record.py from one run:
`signoff sim signoff/kamsa.toml path --corner tt` (kamsa_preamp with its equalizer, kamsa_bias and
kamsa_latch extracted, capacitance only; kamsa_trimdac and kamsa_calsw on the schematic; no mismatch
sample; 2026-12-27, commit "Preamplifier: the equalizer's delays as drawn ..."): fails 0, 103 reads (12
of them right after a large read), t_dec_ns 1.012, t_cal_us 3.735, code 0 with TS = 0.

| figure | path run (tt, extracted core) | model |
|---|---|---|
| code, sign | 0, TS = 0 | 0, TS = 0 (offset -0.0625 mV: a quarter LSB on the side that the path's sign votes took) |
| DONE's falling edge after RST_N's release | 75 | 75 |
| t_cal | 3.7353 us | within 1 ns of it (the pins' own delays) |
| reads after DONE | 103, all right | the same 103 levels; the same reads move DOUT and hold it, but for the first read after DONE, which follows the switch-over's read (X in the model) |
| DOUT decision time | 0.720 to 1.012 ns | old value to 0.5 ns, X, new value from 3 ns |

The record before the equalizer (the same bench without its recovery section, 67 reads, t_dec_ns 0.850
to 0.992 ns) gave the same agreement.

Compared at tt only: the path's decision times at slow and fast are not in the record.
