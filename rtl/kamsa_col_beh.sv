// KAMSA column: a behavioural model of one column's read sense path, for an SoC's simulations.
//
// Simulation only, not for synthesis: the analog path (calibration switches, preamplifier, trim DAC,
// StrongARM latch) is modelled with real-valued inputs and delays; the calibration FSM is the product's
// own RTL (rtl/kamsa_cal.sv), so calibration takes the same strobes as on silicon. Runs in Icarus
// (iverilog -g2012); compile it with rtl/kamsa_cal.sv.
//
// Pins, as in the README's "Use" section:
//   bl, blref   the bitlines, V (real). The read compares bl - blref; both must lie within the input
//               common-mode range, 0 to 0.35 V, or the decision is X.
//   vcal        VCAL, V (real): while cal = 1 both inputs of the preamplifier are shorted to it, so a
//               decision is the sign of the column's own offset. It must lie within 0 to 0.35 V (the
//               column's bench gives 0.15 V), or the calibration's decisions are X.
//   IBIAS       not a pin of this model: it assumes the 2 uA bias current flows and the supply is up.
//               On silicon the FSM's 48-strobe wait after RST_N's release covers the bias's start-up.
//   strobe      STROBE, 20 MHz: the latch decides on each rising edge; the FSM acts on falling edges.
//   rst_n       RST_N, asynchronous, active low: back to the calibration's start (cal = 1, code 0,
//               done = 0).
//   dout        DOUT = 1 when bl - blref + the residual offset > 0, decided on each rising edge of
//               strobe: the old value is held until T_HOLD_NS after the edge; a new value that differs
//               shows as X from then until T_DEC_NS after the edge (3 ns, the decision time that the
//               column guarantees) and is held until the next decision. A value that does not change
//               stays steady through the edge, as the column's output latch holds it.
//   done, sat   from the FSM: done rises one strobe after the final code; sat = 1 when the code ended at
//               +-31 LSB (the offset may lie beyond the trim range).
//   cal, trim_s, trim_h, trim_m   the FSM's calibration switch and trim code, for debugging.
//
// Input setup (the README's step 4): bl - blref must hold its final value from T_SETUP_NS (48 ns)
// before each strobe, the first read after done included. The read before may be of any difference
// within the lines' 0 to 0.35 V: the column's preamplifier is equalized between reads, and its path
// bench decides +-3 mV reads right after reads of +-50 and +-350 mV of the other sign (its recovery
// section), so the model decides every read from its own difference alone. The model takes the time of
// the last change of the difference (an event on either input that moves it); a decision whose input
// changed less than T_SETUP_NS before its rising edge is X. The switch-over from VCAL to the bitlines
// counts as such a change: cal falls on the falling edge that sets the final code, so the read on the
// next rising edge (25 ns later) is X, and done rises one strobe later. An input that moves both lines
// alike (a common mode step) and leaves the difference as it was is not flagged. X on dout never
// reaches the FSM's code: after cal falls the FSM no longer reads dout, and during calibration the
// inputs are shorted.
//
// The offset: VOS_MV is the column's raw input-referred offset (a mismatch sample's); the trim cancels
// it in steps of LSB_MV (0.2 mV at -40 C, 0.25 at 27 C, 0.32 at 105 C) by the same sign-magnitude code
// and half unit as the column's DAC: code value = trim_s ? -trim_m : +trim_m, the half unit +-0.5 LSB
// against trim_s while trim_h = 1. The model has no noise, no supply or temperature dependence and no
// DAC step error, and its decision has no metastable region: for function and timing, not for margins.

`timescale 1ns / 1ps

module kamsa_col_beh #(
    parameter real VOS_MV     = 0.0,   // raw input-referred offset, mV
    parameter real LSB_MV     = 0.25,  // trim step, mV
    parameter real T_SETUP_NS = 48.0,  // bl - blref final this long before a strobe
    parameter real T_HOLD_NS  = 0.5,   // dout keeps its old value this long after the rising edge
    parameter real T_DEC_NS   = 3.0    // dout holds its new value from this long after the edge
) (
    input  real        bl,
    input  real        blref,
    input  real        vcal,
    input  logic       strobe,
    input  logic       rst_n,
    output logic       dout,
    output logic       done,
    output logic       sat,
    output logic       cal,
    output logic       trim_s,
    output logic       trim_h,
    output logic [4:0] trim_m
);

  localparam real CM_MAX = 0.35;  // the input common-mode range is 0 to 0.35 V

  initial dout = 1'bx;  // no decision yet

  // The FSM reads DOUT (through a buffer on silicon) on each falling edge.
  kamsa_cal u_cal (
      .clk   (strobe),
      .rst_n (rst_n),
      .dec   (dout),
      .cal   (cal),
      .trim_s(trim_s),
      .trim_h(trim_h),
      .trim_m(trim_m),
      .done  (done),
      .sat   (sat)
  );

  // Time of the last change of the difference at the preamplifier's inputs: bl - blref while cal = 0,
  // and the switch-over whenever cal changes.
  real     seen_diff = 0.0;
  realtime changed = -1.0e9;
  always @(bl or blref) begin
    if (bl - blref != seen_diff) begin
      seen_diff = bl - blref;
      changed = $realtime;
    end
  end
  always @(cal) changed = $realtime;

  function automatic bit in_range(input real v);
    return v >= 0.0 && v <= CM_MAX;
  endfunction

  // The residual offset that the code leaves, mV: offset + code value + half unit.
  function automatic real residual_mv();
    real code = trim_s ? -real'(trim_m) : real'(trim_m);
    if (trim_h) code = code + (trim_s ? 0.5 : -0.5);
    return VOS_MV + code * LSB_MV;
  endfunction

  // One decision on each rising edge.
  logic decision;
  always @(posedge strobe) begin
    if (cal === 1'b1)
      decision = in_range(vcal) ? (residual_mv() > 0.0) : 1'bx;
    else if (cal === 1'b0 && in_range(bl) && in_range(blref) && $realtime - changed >= T_SETUP_NS)
      decision = ((bl - blref) * 1.0e3 + residual_mv()) > 0.0;
    else
      decision = 1'bx;
    if (decision !== dout) dout <= #(T_HOLD_NS) 1'bx;
    dout <= #(T_DEC_NS) decision;
  end

endmodule
