// Self-checking bench of the calibration FSM (rtl/kamsa_cal.sv) for Icarus (iverilog -g2012).
//
// A behavioural plant stands for the path with its inputs shorted: on each rising edge of the
// strobe the latch decides
//     dec = (offset + code value + half unit > 0)
// with code value = trim_s ? -trim_m : +trim_m and half unit = trim_h ? (trim_s ? +0.5 : -0.5) : 0
// (LSB, input-referred), 2 ns after the edge. A decision can be forced wrong by the number of the
// strobe (falling edge after reset release) that samples it, and the plant can be made unsettled:
// the first decision after any change of the code is then wrong too.
//
// Each case states its known answer (final code, sat, the strobe on which done rises) and is also
// checked against the rounding rule |code value + offset| <= 0.5 LSB unless the code saturates.
// Timing checks: done exactly on strobe 72 (75 when the re-vote at code 0 agrees, 95 after the
// repeated search); cal falls one strobe before done; trim_h falls with cal (on strobe 71 when
// the re-vote follows); the code does not change after cal falls; sat rises with done; nothing
// moves after done; nothing moves while the strobe is stopped. Reset is asserted between clock
// edges and checked 1 ns later, before any edge. Any unknown on an output after the first reset
// counts in unknowns.
//
// Prints one line per failed check, then "failures = N" and "unknowns = N".

`timescale 1ns / 1ps

module tb_kamsa_cal;

  localparam int NSTROBES = 130;  // strobes run per case; the longest calibration takes 95

  logic       clk, rst_n, dec;
  logic       cal, trim_s, trim_h, done, sat;
  logic [4:0] trim_m;

  kamsa_cal dut (
      .clk   (clk),
      .rst_n (rst_n),
      .dec   (dec),
      .cal   (cal),
      .trim_s(trim_s),
      .trim_h(trim_h),
      .trim_m(trim_m),
      .done  (done),
      .sat   (sat)
  );

  int failures = 0;
  int unknowns = 0;

  // ---------------------------------------------------------------- strobe (20 MHz)
  // clk stays unknown, with no edge, until the power-up reset is asserted and checked: the reset
  // alone must clear every flip-flop.
  bit clk_run = 0;
  initial begin
    wait (clk_run);
    clk = 1'b0;
    forever begin
      #25;
      if (clk_run) clk = ~clk;
    end
  end

  // Falling edges since reset release.
  int strobe = 0;
  always @(negedge rst_n) strobe = 0;
  always @(negedge clk) if (rst_n === 1'b1) strobe = strobe + 1;

  // ---------------------------------------------------------------- plant
  real offset = 0.0;      // path offset, LSB
  bit  flip[0:255];       // decision sampled by strobe n is forced wrong
  bit  unsettled = 0;     // the first decision after a code change is wrong
  logic [6:0] last_code = '0;

  function automatic real code_value();
    real v;
    v = trim_s ? -real'(trim_m) : real'(trim_m);
    if (trim_h) v = v + (trim_s ? 0.5 : -0.5);
    return v;
  endfunction

  bit d;  // the plant's decision
  int n;  // the falling edge that samples it
  always @(posedge clk) begin
    n = strobe + 1;
    d = (offset + code_value()) > 0.0;
    if (rst_n === 1'b1 && n < 256 && flip[n]) d = ~d;
    if (unsettled && {trim_s, trim_h, trim_m} !== last_code) d = ~d;
    last_code = {trim_s, trim_h, trim_m};
    #2 dec = d;
  end

  // ---------------------------------------------------------------- checks
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL t=%0t strobe %0d: %s", $time, strobe, what);
    end
  endtask

  // Any X or Z among the ten outputs (a reduction, since Icarus 13 gives a wrong $isunknown of a
  // concatenation).
  function automatic bit has_x(input logic [9:0] v);
    return (^v) === 1'bx;
  endfunction

  // Counts an unknown output, from the first reset on: on every change of an output, 1 ns after
  // every falling edge, and at every reset check.
  task automatic check_known(input string where);
    if (has_x({cal, trim_s, trim_h, trim_m, done, sat})) begin
      unknowns++;
      $display("UNKNOWN t=%0t %s: cal %b trim_s %b trim_h %b trim_m %b done %b sat %b", $time, where,
               cal, trim_s, trim_h, trim_m, done, sat);
    end
  endtask

  bit armed = 0;
  always @(cal or trim_s or trim_h or trim_m or done or sat)
    if (armed) begin
      #0 check_known("on a change");
    end

  task automatic check_reset_state(input string where);
    check_known(where);
    check(cal === 1'b1 && trim_s === 1'b0 && trim_h === 1'b0 && trim_m === 5'd0 && done === 1'b0 &&
          sat === 1'b0, $sformatf("%s: reset state is cal 1, code 0, trim_h 0, done 0, sat 0; got %b %b %b %b %b %b",
          where, cal, trim_s, trim_h, trim_m, done, sat));
  endtask

  // Events of one run, recorded 1 ns after each falling edge.
  int   cal_fall, th_rise, th_fall, code_change, done_rise, sat_rise, moved_after_done;
  int   cal_rise_again, done_fall;
  logic [9:0] prev;

  task automatic clear_events();
    cal_fall = -1; th_rise = -1; th_fall = -1; code_change = -1; done_rise = -1; sat_rise = -1;
    moved_after_done = -1; cal_rise_again = -1; done_fall = -1;
    prev = {cal, trim_s, trim_h, trim_m, done, sat};
  endtask

  always @(negedge clk) begin
    #1;
    if (armed) check_known("after a falling edge");
    if (rst_n === 1'b1) begin
      if (prev[9] && !cal) cal_fall = strobe;
      if (!prev[9] && cal) cal_rise_again = strobe;
      if (!prev[7] && trim_h && th_rise < 0) th_rise = strobe;
      if (prev[7] && !trim_h) th_fall = strobe;
      if ({prev[8], prev[6:2]} !== {trim_s, trim_m}) code_change = strobe;
      if (!prev[1] && done) done_rise = strobe;
      if (prev[1] && !done) done_fall = strobe;
      if (!prev[0] && sat) sat_rise = strobe;
      if (done_rise >= 0 && done_rise < strobe && prev !== {cal, trim_s, trim_h, trim_m, done, sat}
          && moved_after_done < 0)
        moved_after_done = strobe;
      // Before and during the sign votes: code 0, half unit off, cal on.
      if (strobe <= 50)
        check(cal && !trim_s && !trim_h && trim_m == 0 && !done,
              "code 0, trim_h 0, cal 1 and done 0 through the wait and the sign votes");
      prev = {cal, trim_s, trim_h, trim_m, done, sat};
    end
  end

  // Assert reset between edges, check at once (no clock edge needed), hold it over three strobes.
  task automatic apply_reset(input string name);
    @(posedge clk);
    #7 rst_n = 1'b0;
    #1 check_reset_state({name, ": just after rst_n fell"});
    repeat (3) @(negedge clk);
    #1 check_reset_state({name, ": rst_n low over three strobes"});
  endtask

  // Release reset 12 ns after a rising edge: strobe 1 is the falling edge 13 ns later.
  task automatic release_reset();
    @(posedge clk);
    #12 rst_n = 1'b1;
    clear_events();
  endtask

  task automatic clear_plant();
    for (int i = 0; i < 256; i++) flip[i] = 0;
    unsettled = 0;
  endtask

  // One calibration from reset, with its known answer.
  task automatic run_case(input string name, input real off, input int exp_code, input bit exp_sat,
                          input int exp_done);
    real v;
    int code;
    offset = off;
    apply_reset(name);
    release_reset();
    wait (strobe == NSTROBES);
    #2;
    code = trim_s ? -int'(trim_m) : int'(trim_m);
    v = real'(code) + off;
    check(done === 1'b1, {name, ": done = 1 at the end"});
    check(code == exp_code, $sformatf("%s: code %0d, expected %0d", name, code, exp_code));
    check(sat === exp_sat, $sformatf("%s: sat %b, expected %b", name, sat, exp_sat));
    check(sat === (trim_m == 5'd31), $sformatf("%s: sat %b with magnitude %0d", name, sat, trim_m));
    if (!exp_sat)
      check(v <= 0.5 && v >= -0.5, $sformatf("%s: residual %0.2f LSB outside +-0.5", name, v));
    check(done_rise == exp_done, $sformatf("%s: done rose on strobe %0d, expected %0d", name,
                                           done_rise, exp_done));
    check(cal === 1'b0 && cal_fall == done_rise - 1,
          $sformatf("%s: cal fell on strobe %0d, done on %0d", name, cal_fall, done_rise));
    check(trim_h === 1'b0, {name, ": trim_h = 0 after calibration"});
    check(th_fall == ((exp_done == 75) ? 71 : cal_fall),
          $sformatf("%s: trim_h last fell on strobe %0d, cal on %0d", name, th_fall, cal_fall));
    check(th_rise == 51, $sformatf("%s: trim_h first rose on strobe %0d, expected 51", name, th_rise));
    check(code_change <= cal_fall, $sformatf("%s: code changed on strobe %0d after cal fell on %0d",
                                             name, code_change, cal_fall));
    check(!exp_sat || sat_rise == done_rise, $sformatf("%s: sat rose on strobe %0d, done on %0d",
                                                       name, sat_rise, done_rise));
    check(moved_after_done < 0, $sformatf("%s: an output moved on strobe %0d after done", name,
                                          moved_after_done));
    check(cal_rise_again < 0 && done_fall < 0, {name, ": cal rose again or done fell without reset"});
    clear_plant();
  endtask

  // ---------------------------------------------------------------- cases
  logic [9:0] held;  // outputs when the strobe stopped
  initial begin
    rst_n = 1'b1;
    dec = 1'b0;
    clear_plant();

    // Reset test: rst_n falls with no strobe edge yet; the outputs leave X at once.
    #5 rst_n = 1'b0;
    armed = 1;
    #1 check_reset_state("power-up reset, no strobe");
    clk_run = 1;

    // Known answers: code = -(offset) rounded, the half unit breaking ties towards a smaller code.
    run_case("offset +0.3", 0.3, 0, 0, 75);
    run_case("offset -0.3", -0.3, 0, 0, 75);
    run_case("offset 0", 0.0, 0, 0, 75);
    run_case("offset +0.5", 0.5, 0, 0, 75);
    run_case("offset -0.5", -0.5, 1, 0, 72);
    run_case("offset +1.0", 1.0, -1, 0, 72);
    run_case("offset -1.0", -1.0, 1, 0, 72);
    run_case("offset +7.4", 7.4, -7, 0, 72);
    run_case("offset -7.6", -7.6, 8, 0, 72);
    run_case("offset +15.5", 15.5, -15, 0, 72);
    run_case("offset +15.51", 15.51, -16, 0, 72);
    run_case("offset +15.49", 15.49, -15, 0, 72);
    run_case("offset -15.5", -15.5, 16, 0, 72);
    run_case("offset +30.6", 30.6, -31, 1, 72);
    run_case("offset +35", 35.0, -31, 1, 72);
    run_case("offset -35", -35.0, 31, 1, 72);

    // Wrong first sign (all three votes): magnitude 0, re-vote disagrees, the search runs again.
    for (int i = 49; i <= 51; i++) flip[i] = 1;
    run_case("offset +7.4, first sign votes wrong", 7.4, -7, 0, 95);
    for (int i = 49; i <= 51; i++) flip[i] = 1;
    run_case("offset -7.6, first sign votes wrong", -7.6, 8, 0, 95);
    for (int i = 49; i <= 51; i++) flip[i] = 1;
    run_case("offset -20.3, first sign votes wrong", -20.3, 20, 0, 95);
    // The repeated search may end at 0 again: no third vote.
    for (int i = 49; i <= 51; i++) flip[i] = 1;
    run_case("offset +0.3, first sign votes wrong", 0.3, 0, 0, 95);

    // One wrong vote in every group of three is outvoted.
    flip[50] = 1;
    for (int b = 0; b < 5; b++) flip[54 + 4 * b] = 1;
    run_case("offset +7.4, middle vote of each group wrong", 7.4, -7, 0, 72);
    flip[51] = 1;
    for (int b = 0; b < 5; b++) flip[53 + 4 * b] = 1;
    run_case("offset -12.2, first vote of each bit wrong", -12.2, 12, 0, 72);
    flip[51] = 1;
    for (int b = 0; b < 5; b++) flip[55 + 4 * b] = 1;
    run_case("offset +18.3, last vote of each group wrong", 18.3, -18, 0, 72);

    // Unsettled plant: the decision right after each code change is wrong (the settling strobe
    // is ignored; after the re-vote's code change the majority covers it).
    unsettled = 1;
    run_case("offset -20.3, unsettled plant", -20.3, 20, 0, 72);
    unsettled = 1;
    run_case("offset +0.3, unsettled plant", 0.3, 0, 0, 75);
    unsettled = 1;
    run_case("offset +23.7, unsettled plant", 23.7, -24, 0, 72);

    // Reset in mid-run (during the bit-2 votes), then a whole run.
    offset = 7.4;
    apply_reset("mid-run");
    release_reset();
    wait (strobe == 62);
    #10 rst_n = 1'b0;
    #1 check_reset_state("reset on strobe 62");
    repeat (2) @(negedge clk);
    #1 check_reset_state("reset held");
    release_reset();
    wait (strobe == NSTROBES);
    #2;
    check(done === 1'b1 && done_rise == 72 && trim_s === 1'b1 && trim_m == 5'd7,
          $sformatf("run after mid-run reset: done on %0d, trim_s %b, trim_m %0d", done_rise, trim_s, trim_m));

    // Strobe stopped: low in the wait, high in the bit-1 votes; nothing moves, done stays 0, and
    // done still rises on the 72nd falling edge. Reset with the strobe stopped acts at once.
    offset = -7.6;
    apply_reset("strobe stop");
    release_reset();
    wait (strobe == 30);
    #5 clk_run = 0;
    held = {cal, trim_s, trim_h, trim_m, done, sat};
    begin
      #3000;
      check({cal, trim_s, trim_h, trim_m, done, sat} === held && done === 1'b0 && strobe == 30,
            "strobe stopped low in the wait: outputs held, done 0");
    end
    clk_run = 1;
    wait (strobe == 66);
    @(posedge clk);
    #5 clk_run = 0;
    held = {cal, trim_s, trim_h, trim_m, done, sat};
    begin
      #2000;
      check(clk === 1'b1 && {cal, trim_s, trim_h, trim_m, done, sat} === held && done === 1'b0,
            "strobe stopped high in the search: outputs held, done 0");
    end
    clk_run = 1;
    wait (strobe == NSTROBES);
    #2;
    check(done === 1'b1 && done_rise == 72 && trim_s === 1'b0 && trim_m == 5'd8,
          $sformatf("run with the strobe stopped twice: done on %0d, trim_s %b, trim_m %0d", done_rise,
                    trim_s, trim_m));
    // Reset with the strobe stopped after done.
    @(posedge clk);
    #5 clk_run = 0;
    #100 rst_n = 1'b0;
    #1 check_reset_state("reset with the strobe stopped");
    #500;
    check_reset_state("reset held with the strobe stopped");
    rst_n = 1'b1;
    #3000;
    check(cal === 1'b1 && done === 1'b0 && trim_m == 5'd0 && strobe == 0,
          "released with no strobe: the FSM waits, done 0");
    clk_run = 1;

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  // A run that hangs is a failure, not a pass.
  initial begin
    #20ms;
    $display("FAIL watchdog: the bench did not finish");
    $display("failures = %0d", failures + 1);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
