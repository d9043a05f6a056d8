// KAMSA calibration FSM: sets the sense path's sign-magnitude trim code at every reset release.
//
// The inputs of the path are shorted during calibration (cal = 1), so the latch decision dec is the
// sign of the path's offset (dec = 1: offset positive). A SAR search over -31..+31 LSB decides each
// step by a majority of three decisions:
//
//   strobes (falling edges of clk after rst_n rises)
//   1..48    WAIT: no vote sees a settling bias
//   49..51   sign: three votes at code 0, half unit off; the majority sets trim_s (1: offset positive),
//            and on the third vote trim_h turns on and bit 4 of the magnitude is set
//   52..71   bits 4..0, four strobes each: one settling strobe whose decision is ignored, then three
//            votes; the bit is cleared if the majority differs from trim_s, and the next bit is set
//   71       final code: cal = 0 and trim_h = 0 on this edge
//   72       done = 1 and sat = 1 if the magnitude is 31 (sat rises with done, not with the code)
//
// If the magnitude ends at 0 on the first search, cal stays 1, trim_h goes off on that edge and one
// more sign vote takes three strobes at code 0 (strobes 72..74). If its majority disagrees with
// trim_s, trim_s flips, trim_h turns on, bit 4 is set and the five steps run once more: final code
// on strobe 94, done on strobe 95 (the worst case). If it agrees, the code stays 0: cal falls on
// strobe 74 and done rises on strobe 75.
//
// Code value (input-referred, LSB) = trim_s ? -trim_m : +trim_m; trim_h adds a half unit steered
// against trim_s (+0.5 LSB when trim_s = 1, -0.5 LSB when trim_s = 0), so the one-sided search
// rounds: the final residual is within +-0.5 LSB unless the magnitude saturates at 31.
//
// dec is sampled on the falling edge of clk (25 ns after the latch decided on the rising edge), and
// every output comes from a flip-flop (cal through an inverter) that changes on that same falling
// edge. rst_n is asynchronous and active low and resets every flip-flop. With clk stopped nothing
// moves and done stays 0. Every output is held after done until the next reset.
//
// Register encoding: every flip-flop resets to 0 and cal is the complement of one of them, so the
// reset state is also the state that a two-state simulator starts from before it sees any edge.
// Under d_cosim, Verilator starts every variable at 0 and sees no falling edge of a rst_n that is
// low from time 0: a flip-flop that reset to 1 read 0 there until the first clock edge.
//
// Checked by benches/logic/tb_kamsa_cal_model.sv (Icarus, around a model of the column: python -m
// kamsa.logic); run under ngspice's d_cosim through rtl/kamsa_cal_cosim.v (benches/cosim_smoke.sp).

`timescale 1ns / 1ps

module kamsa_cal (
    input  logic       clk,     // STROBE, 20 MHz; active edge: falling
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       dec,     // latch decision: 1 = BL above BLREF
    output logic       cal,     // 1: inputs shorted to VCAL (calibrating)
    output logic       trim_s,  // trim sign: 1 = the DAC opposes a positive offset
    output logic       trim_h,  // half unit on (magnitude search only), steered against trim_s
    output logic [4:0] trim_m,  // trim magnitude, LSB
    output logic       done,    // calibration complete, one strobe after the final code
    output logic       sat      // final magnitude is 31 (offset may exceed the range); rises with done
);

  localparam logic [5:0] WAIT = 6'd48;  // strobes from reset release to the first vote

  // States; S_WAIT is all zeros, the reset value.
  localparam logic [2:0] S_WAIT   = 3'd0,  // counting the WAIT strobes
                         S_SIGN   = 3'd1,  // three sign votes at code 0, half unit off
                         S_SETTLE = 3'd2,  // one strobe after a bit was set; its decision is ignored
                         S_VOTE   = 3'd3,  // three votes on the bit under test
                         S_REVOTE = 3'd4,  // magnitude ended at 0: three sign votes at code 0
                         S_LAST   = 3'd5,  // final code set; done rises on the next strobe
                         S_HOLD   = 3'd6;  // calibrated: everything held until reset

  logic [2:0] state;
  logic [5:0] wait_cnt;   // strobes counted in S_WAIT
  logic [1:0] vote_cnt;   // votes already taken in the current group of three (0, 1, 2)
  logic [1:0] votes;      // the first two votes of the group
  logic [4:0] mask;       // one-hot: the magnitude bit under test
  logic       rerun;      // the search has been repeated once
  logic       cal_n;      // cal = ~cal_n (every flip-flop resets to 0)

  assign cal = ~cal_n;

  // Majority of the two stored votes and the present decision (used on the third vote only).
  logic maj;
  assign maj = (votes[1] & votes[0]) | ((votes[1] | votes[0]) & dec);

  // Magnitude after the bit under test is kept or cleared (used on the third vote of S_VOTE).
  logic [4:0] kept;
  assign kept = (maj == trim_s) ? trim_m : (trim_m & ~mask);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_WAIT;
      wait_cnt <= '0;
      vote_cnt <= '0;
      votes    <= '0;
      mask     <= '0;
      rerun    <= 1'b0;
      cal_n    <= 1'b0;
      trim_s   <= 1'b0;
      trim_h   <= 1'b0;
      trim_m   <= '0;
      done     <= 1'b0;
      sat      <= 1'b0;
    end else begin
      case (state)
        S_WAIT: begin
          if (wait_cnt == WAIT - 6'd1) begin
            wait_cnt <= '0;
            state    <= S_SIGN;
          end else begin
            wait_cnt <= wait_cnt + 6'd1;
          end
        end

        S_SIGN, S_VOTE, S_REVOTE: begin
          if (vote_cnt != 2'd2) begin
            votes    <= {votes[0], dec};
            vote_cnt <= vote_cnt + 2'd1;
          end else begin
            votes    <= '0;
            vote_cnt <= '0;
            if (state == S_SIGN) begin
              // Sign decided: half unit on, MSB set.
              trim_s <= maj;
              trim_h <= 1'b1;
              trim_m <= 5'b10000;
              mask   <= 5'b10000;
              state  <= S_SETTLE;
            end else if (state == S_VOTE) begin
              if (!mask[0]) begin
                // Next bit set, one strobe to settle.
                trim_m <= kept | (mask >> 1);
                mask   <= mask >> 1;
                state  <= S_SETTLE;
              end else if (kept == 5'd0 && !rerun) begin
                // Magnitude 0 on the first search: vote the sign again at code 0, half unit off.
                trim_m <= kept;
                trim_h <= 1'b0;
                mask   <= '0;
                state  <= S_REVOTE;
              end else begin
                // Final code.
                trim_m <= kept;
                trim_h <= 1'b0;
                cal_n  <= 1'b1;
                mask   <= '0;
                state  <= S_LAST;
              end
            end else begin  // S_REVOTE
              if (maj != trim_s) begin
                // The first sign was wrong: flip it and search once more.
                trim_s <= maj;
                trim_h <= 1'b1;
                trim_m <= 5'b10000;
                mask   <= 5'b10000;
                rerun  <= 1'b1;
                state  <= S_SETTLE;
              end else begin
                // The sign holds: the final code is 0.
                cal_n <= 1'b1;
                state <= S_LAST;
              end
            end
          end
        end

        S_SETTLE: state <= S_VOTE;

        S_LAST: begin
          done  <= 1'b1;
          sat   <= &trim_m;
          state <= S_HOLD;
        end

        S_HOLD: ;

        default: begin
          // Unused encoding: start the calibration again from the reset state.
          state    <= S_WAIT;
          wait_cnt <= '0;
          vote_cnt <= '0;
          votes    <= '0;
          mask     <= '0;
          rerun    <= 1'b0;
          cal_n    <= 1'b0;
          trim_s   <= 1'b0;
          trim_h   <= 1'b0;
          trim_m   <= '0;
          done     <= 1'b0;
          sat      <= 1'b0;
        end
      endcase
    end
  end

endmodule
