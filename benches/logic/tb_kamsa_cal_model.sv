// Self-checking bench of the calibration FSM (rtl/kamsa_cal.sv) around a model of the column, for
// Icarus (iverilog -g2012); run by kamsa/logic.py once for each parameter set of the model.
//
// The column model: the path's inputs are shorted during calibration, so on each rising edge of the
// strobe the latch decides, 2 ns after the edge,
//     dec = (vos + code value + half unit + noise > 0)
// in LSB, input-referred, with the symbols of the Python model of errors and noise:
//     code value = trim_s ? -sum_k trim_m[k] * w_k : +sum_k trim_m[k] * w_k   (each bit its own weight)
//     half unit  = trim_h ? (trim_s ? +w_h : -w_h) : 0                        (steered against the sign)
//     noise      = sigma_n * a Gaussian draw, $dist_normal from the fixed seed `seed`
// The parameters come as plusargs: +set=NAME +w0=.. +w1=.. +w2=.. +w3=.. +w4=.. +w_h=.. +sigma_n=..
// +seed=N; a missing one stops the bench with $fatal (vvp exits 1). With +trace, each calibration
// prints a line "calibration [SET] NAME: offset V, code C, sat S, done on strobe N". A decision can also be forced
// wrong by the number of the strobe (falling edge after reset release) that samples it, and the
// model can be made unsettled: the first decision after any change of the code is then wrong too.
//
// What is checked, whatever the parameters:
// - A reference search, written as the sequence of strobes that the architecture's calibration
//   sequence describes, is fed the decisions that the FSM samples (dec at each falling edge). All ten
//   outputs must equal the reference's 1 ns after every falling edge and at every reset check; the
//   first difference of a calibration is one failure.
// - The residual that a correct search leaves: r = vos + final code value. From the comparisons of
//   one search (a sign vote and five bits, each a threshold on vos), the lowest bit kept gives
//   r >= -w_h and the lowest bit cleared r <= step_k - w_h, where step_k = w_k - sum_{j<k} w_j is
//   the code's step at bit k's carry (for trim_s = 0 the same, mirrored); step = max over k. Each
//   vote group whose majority went against the sign of its noise-free value t (a wrong majority)
//   was taken at a distance |t| from its threshold; the true offset is then within the largest such
//   |t| of an offset for which every decision was right, so the bound widens by that much (the
//   groups of the search that gave the final code, from its sign vote on). A saturated code keeps
//   only its one side (r >= -w_h, or r <= w_h for trim_s = 0).
// - Timing: done exactly one strobe after cal falls; trim_h first on strobe 51 and off when cal
//   falls (on strobe 71 when the re-vote follows); the code does not change after cal falls; sat
//   rises with done and equals (trim_m == 31); nothing moves after done; nothing moves while the
//   strobe is stopped; reset acts at once, between edges, with no clock edge.
// - With nominal weights (1 2 4 8 16, half unit 0.5) and no noise, also the known answers: the
//   final code, sat and the strobe on which done rises (72; 75 when the re-vote at code 0 agrees;
//   95 after the repeated search).
// - The reset test: any X or Z on an output, from the first reset on (on every change of an output,
//   1 ns after every falling edge and at every reset check), counts in unknowns.
//
// Cases: the known answers; offsets swept across and beyond the trim range (the code saturates and
// sat rises); a wrong first sign (DR1: the re-vote and the repeated search); one wrong vote in each
// group; offsets near the trip points, each several times with new noise; an unsettled model; reset
// at strobes through the whole calibration, the repeated search included; the strobe stopped low,
// high and after done.
//
// Prints one line per failed check ("FAIL ..."), a coverage line, then "failures = N" and
// "unknowns = N".

`timescale 1ns / 1ps

module tb_kamsa_cal_model;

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

  // ---------------------------------------------------------------- parameters of the column model
  string  set_name;
  real    w[5];        // bit weights, LSB
  real    w_h;         // half unit, LSB
  real    sigma_n;     // noise sigma, LSB
  integer seed;        // $dist_normal's seed (inout: it runs on)
  bit     trace;       // a line for each calibration
  bit     nominal;     // weights 1 2 4 8 16, half unit 0.5, no noise: the known answers apply
  real    step_max;    // the largest step of the code at a carry, LSB

  task automatic get_real(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "plusarg +%s=VALUE is missing", name);
  endtask

  initial begin : parameters
    real below;
    if (!$value$plusargs("set=%s", set_name)) $fatal(1, "plusarg +set=NAME is missing");
    for (int k = 0; k < 5; k++) get_real($sformatf("w%0d", k), w[k]);
    get_real("w_h", w_h);
    get_real("sigma_n", sigma_n);
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "plusarg +seed=N is missing");
    trace = $test$plusargs("trace");
    if (sigma_n < 0.0 || w_h <= 0.0) $fatal(1, "sigma_n must be >= 0 and w_h > 0");
    nominal = (w_h == 0.5) && (sigma_n == 0.0);
    step_max = 0.0;
    below = 0.0;
    for (int k = 0; k < 5; k++) begin
      if (w[k] <= 0.0) $fatal(1, "weight w%0d must be > 0", k);
      if (w[k] != real'(1 << k)) nominal = 0;
      if (w[k] - below > step_max) step_max = w[k] - below;
      below = below + w[k];
    end
  end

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

  // ---------------------------------------------------------------- the column model
  real vos = 0.0;         // offset, LSB
  bit  flip[256];         // the decision sampled by strobe n is forced wrong
  bit  unsettled = 0;     // the first decision after a code change is wrong
  logic [6:0] last_code = '0;
  real dec_t = 0.0;       // noise-free value behind the decision now on dec, LSB
  int  wrong_decisions = 0;  // decisions in calibration against the sign of their noise-free value
  real noise_sq = 0.0;    // sum of the squared noise draws, LSB^2
  int  draws = 0;

  function automatic real code_value(input logic s, input logic h, input logic [4:0] m);
    real v = 0.0;
    for (int k = 0; k < 5; k++) if (m[k]) v = v + w[k];
    if (s) v = -v;
    if (h) v = v + (s ? w_h : -w_h);
    return v;
  endfunction

  bit  d;     // the model's decision
  int  n;     // the falling edge that samples it
  real t;     // its noise-free value
  real noise;
  always @(posedge clk) begin
    n = strobe + 1;
    t = vos + code_value(trim_s, trim_h, trim_m);
    noise = sigma_n * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
    noise_sq = noise_sq + noise * noise;
    draws++;
    d = (t + noise) > 0.0;
    if (rst_n === 1'b1 && n < 256 && flip[n]) d = ~d;
    if (unsettled && {trim_s, trim_h, trim_m} !== last_code) d = ~d;
    last_code = {trim_s, trim_h, trim_m};
    if (rst_n === 1'b1 && cal === 1'b1 && d != (t > 0.0)) wrong_decisions++;
    #2;
    dec = d;
    dec_t = t;
  end

  // ---------------------------------------------------------------- checks
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL t=%0t strobe %0d [%s]: %s", $time, strobe, set_name, what);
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
      $display("UNKNOWN t=%0t [%s] %s: cal %b trim_s %b trim_h %b trim_m %b done %b sat %b", $time,
               set_name, where, cal, trim_s, trim_h, trim_m, done, sat);
    end
  endtask

  bit armed = 0;
  always @(cal or trim_s or trim_h or trim_m or done or sat)
    if (armed) begin
      #0 check_known("on a change");
    end

  // ---------------------------------------------------------------- reference search
  // The calibration as a sequence of strobes, fed the decisions that the FSM samples. Its outputs:
  logic       r_cal, r_s, r_h, r_done, r_sat;
  logic [4:0] r_m;
  real        margin;          // largest |t| of a wrong majority in the search that gives the code
  int         wrong_majorities = 0, reruns = 0;

  task automatic ref_reset();
    r_cal = 1'b1; r_s = 1'b0; r_h = 1'b0; r_m = 5'd0; r_done = 1'b0; r_sat = 1'b0;
    margin = 0.0;
  endtask

  // Three votes, one on each of the next three falling edges; the majority is the side that two or
  // three of them took. A majority against the sign of the votes' noise-free value widens the
  // residual's bound by that value's size.
  task automatic ref_vote(output bit majority);
    int ones = 0;
    real value;
    repeat (3) begin
      @(negedge clk);
      ones = ones + (dec === 1'b1 ? 1 : 0);
      value = dec_t;
    end
    majority = (ones >= 2);
    if (majority != (value > 0.0)) begin
      wrong_majorities++;
      if ((value < 0.0 ? -value : value) > margin) margin = (value < 0.0 ? -value : value);
    end
  endtask

  // Bits 4 down to 0, bit 4 set on the edge before: a settling strobe, three votes; the bit is
  // cleared when the majority is not the sign, and the next bit is set on the same edge.
  task automatic ref_bits();
    bit majority;
    for (int k = 4; k >= 0; k--) begin
      @(negedge clk);
      ref_vote(majority);
      if (majority != r_s) r_m[k] = 1'b0;
      if (k > 0) r_m[k-1] = 1'b1;
    end
  endtask

  task automatic ref_calibrate();
    bit majority;
    repeat (48) @(negedge clk);                       // strobes 1..48: the wait
    ref_vote(majority);                               // 49..51: the sign at code 0, half unit off
    r_s = majority; r_h = 1'b1; r_m = 5'b10000;
    ref_bits();                                       // 52..71
    if (r_m == 5'd0) begin
      r_h = 1'b0;                                     // half unit off for the re-vote
      ref_vote(majority);                             // 72..74: the sign again at code 0
      if (majority != r_s) begin                      // the first sign was wrong: search again
        reruns++;
        margin = 0.0;                                 // a new search; its sign vote is this one
        if (majority != (dec_t > 0.0)) margin = (dec_t < 0.0 ? -dec_t : dec_t);
        r_s = majority; r_h = 1'b1; r_m = 5'b10000;
        ref_bits();                                   // 75..94
      end
    end
    r_h = 1'b0; r_cal = 1'b0;                         // the final code, on the last vote's edge
    @(negedge clk);
    r_done = 1'b1; r_sat = (r_m == 5'd31);            // one strobe later
  endtask

  initial begin : reference
    ref_reset();
    forever begin
      wait (rst_n === 1'b1);
      fork
        begin
          ref_calibrate();
          @(negedge rst_n);
        end
        @(negedge rst_n);
      join_any
      disable fork;
      ref_reset();
    end
  end

  // The FSM against the reference: one failure for the first difference of a calibration.
  bit differed = 0;
  task automatic compare(input string where);
    if ({cal, trim_s, trim_h, trim_m, done, sat} !== {r_cal, r_s, r_h, r_m, r_done, r_sat} && !differed) begin
      differed = 1;
      check(0, $sformatf("%s: FSM cal %b s %b h %b m %0d done %b sat %b, reference %b %b %b %0d %b %b",
                         where, cal, trim_s, trim_h, trim_m, done, sat, r_cal, r_s, r_h, r_m, r_done, r_sat));
    end
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    check(cal === 1'b1 && trim_s === 1'b0 && trim_h === 1'b0 && trim_m === 5'd0 && done === 1'b0 &&
          sat === 1'b0, $sformatf("%s: reset state is cal 1, code 0, trim_h 0, done 0, sat 0; got %b %b %b %b %b %b",
          where, cal, trim_s, trim_h, trim_m, done, sat));
    compare(where);
  endtask

  // Events of one run, recorded 1 ns after each falling edge.
  int   cal_fall, th_rise, th_fall, code_change, done_rise, sat_rise, moved_after_done;
  int   cal_rise_again, done_fall;
  logic [9:0] prev;

  task automatic clear_events();
    cal_fall = -1; th_rise = -1; th_fall = -1; code_change = -1; done_rise = -1; sat_rise = -1;
    moved_after_done = -1; cal_rise_again = -1; done_fall = -1;
    prev = {cal, trim_s, trim_h, trim_m, done, sat};
    differed = 0;
  endtask

  always @(negedge clk) begin
    #1;
    if (armed) begin
      check_known("after a falling edge");
      compare($sformatf("strobe %0d", strobe));
    end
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

  task automatic clear_model();
    for (int i = 0; i < 256; i++) flip[i] = 0;
    unsettled = 0;
  endtask

  int calibrations = 0, saturated = 0;

  // The checks of a finished calibration whose outcome the reference and the bounds decide.
  task automatic check_outcome(input string name);
    real r;
    int  code;
    calibrations++;
    if (sat === 1'b1) saturated++;
    code = trim_s ? -int'(trim_m) : int'(trim_m);
    r = vos + code_value(trim_s, 1'b0, trim_m);
    if (trace)
      $display("calibration [%s] %s: offset %0.3f, code %0d, sat %b, done on strobe %0d", set_name, name,
               vos, code, sat, done_rise);
    check(done === 1'b1, {name, ": done = 1 at the end"});
    check(done_rise == 72 || done_rise == 75 || done_rise == 95,
          $sformatf("%s: done rose on strobe %0d, not 72, 75 or 95", name, done_rise));
    check(sat === (trim_m == 5'd31), $sformatf("%s: sat %b with magnitude %0d", name, sat, trim_m));
    if (trim_m != 5'd31)
      check(trim_s ? (r >= -w_h - margin - 1e-9 && r <= step_max - w_h + margin + 1e-9)
                   : (r >= -(step_max - w_h) - margin - 1e-9 && r <= w_h + margin + 1e-9),
            $sformatf("%s: code %0d leaves %0.3f LSB, outside the bound (step %0.3f, half unit %0.3f, widened by %0.3f)",
                      name, code, r, step_max, w_h, margin));
    else
      check(trim_s ? (r >= -w_h - margin - 1e-9) : (r <= w_h + margin + 1e-9),
            $sformatf("%s: saturated code %0d leaves %0.3f LSB, on the wrong side", name, code, r));
    check(cal === 1'b0 && cal_fall == done_rise - 1,
          $sformatf("%s: cal fell on strobe %0d, done on %0d", name, cal_fall, done_rise));
    check(trim_h === 1'b0, {name, ": trim_h = 0 after calibration"});
    check(th_fall == ((done_rise == 75) ? 71 : cal_fall),
          $sformatf("%s: trim_h last fell on strobe %0d, cal on %0d", name, th_fall, cal_fall));
    check(th_rise == 51, $sformatf("%s: trim_h first rose on strobe %0d, expected 51", name, th_rise));
    check(code_change <= cal_fall, $sformatf("%s: code changed on strobe %0d after cal fell on %0d",
                                             name, code_change, cal_fall));
    check(sat_rise < 0 || sat_rise == done_rise, $sformatf("%s: sat rose on strobe %0d, done on %0d",
                                                         name, sat_rise, done_rise));
    check(moved_after_done < 0, $sformatf("%s: an output moved on strobe %0d after done", name,
                                          moved_after_done));
    check(cal_rise_again < 0 && done_fall < 0, {name, ": cal rose again or done fell without reset"});
  endtask

  // One calibration from reset.
  task automatic run_case(input string name, input real off);
    vos = off;
    apply_reset(name);
    release_reset();
    wait (strobe == NSTROBES);
    #2;
    check_outcome(name);
    clear_model();
  endtask

  // One calibration with its known answer, checked where the parameters are the nominal ones.
  task automatic known_case(input string name, input real off, input int exp_code, input bit exp_sat,
                            input int exp_done);
    int code;
    run_case(name, off);
    if (nominal) begin
      code = trim_s ? -int'(trim_m) : int'(trim_m);
      check(code == exp_code, $sformatf("%s: code %0d, expected %0d", name, code, exp_code));
      check(sat === exp_sat, $sformatf("%s: sat %b, expected %b", name, sat, exp_sat));
      check(done_rise == exp_done, $sformatf("%s: done rose on strobe %0d, expected %0d", name,
                                             done_rise, exp_done));
    end
  endtask

  task automatic wrong_first_sign();
    for (int i = 49; i <= 51; i++) flip[i] = 1;
  endtask

  // ---------------------------------------------------------------- cases
  logic [9:0] held;  // outputs when the strobe stopped
  real trips[6] = '{0.5, 1.5, 7.5, 15.5, 16.5, 30.5};  // nominal trip points of the code, LSB
  int  at[21] = '{1, 24, 48, 49, 50, 51, 52, 55, 62, 70, 71, 72, 73, 74, 75, 76, 83, 93, 94, 95, 96};
  initial begin
    rst_n = 1'b1;
    dec = 1'b0;
    clear_model();
    #1;  // the parameters are read at time 0

    // Reset test: rst_n falls with no strobe edge yet; the outputs leave X at once.
    #4 rst_n = 1'b0;
    armed = 1;
    #1 check_reset_state("power-up reset, no strobe");
    clk_run = 1;

    // Known answers: code = -(offset) rounded, the half unit breaking ties towards a smaller code.
    known_case("offset +0.3", 0.3, 0, 0, 75);
    known_case("offset -0.3", -0.3, 0, 0, 75);
    known_case("offset 0", 0.0, 0, 0, 75);
    known_case("offset +0.5", 0.5, 0, 0, 75);
    known_case("offset -0.5", -0.5, 1, 0, 72);
    known_case("offset +1.0", 1.0, -1, 0, 72);
    known_case("offset -1.0", -1.0, 1, 0, 72);
    known_case("offset +7.4", 7.4, -7, 0, 72);
    known_case("offset -7.6", -7.6, 8, 0, 72);
    known_case("offset +15.5", 15.5, -15, 0, 72);
    known_case("offset +15.51", 15.51, -16, 0, 72);
    known_case("offset +15.49", 15.49, -15, 0, 72);
    known_case("offset -15.5", -15.5, 16, 0, 72);
    known_case("offset +15.3", 15.3, -15, 0, 72);
    known_case("offset +15.6", 15.6, -16, 0, 72);
    known_case("offset -15.6", -15.6, 16, 0, 72);
    known_case("offset +30.6", 30.6, -31, 1, 72);
    known_case("offset +35", 35.0, -31, 1, 72);
    known_case("offset -35", -35.0, 31, 1, 72);

    // Offsets across and beyond the trim range (+-31 LSB): the code saturates and sat rises.
    for (real off = -40.13; off < 40.0; off = off + 0.77)
      run_case($sformatf("sweep, offset %0.2f", off), off);

    // Wrong first sign (all three votes): magnitude 0, re-vote disagrees, the search runs again.
    wrong_first_sign();
    known_case("offset +7.4, first sign votes wrong", 7.4, -7, 0, 95);
    wrong_first_sign();
    known_case("offset -7.6, first sign votes wrong", -7.6, 8, 0, 95);
    wrong_first_sign();
    known_case("offset -20.3, first sign votes wrong", -20.3, 20, 0, 95);
    wrong_first_sign();
    known_case("offset +33.2, first sign votes wrong", 33.2, -31, 1, 95);
    // The repeated search may end at 0 again: no third vote.
    wrong_first_sign();
    known_case("offset +0.3, first sign votes wrong", 0.3, 0, 0, 95);

    // One wrong vote in every group of three is outvoted.
    flip[50] = 1;
    for (int b = 0; b < 5; b++) flip[54 + 4 * b] = 1;
    known_case("offset +7.4, middle vote of each group wrong", 7.4, -7, 0, 72);
    flip[51] = 1;
    for (int b = 0; b < 5; b++) flip[53 + 4 * b] = 1;
    known_case("offset -12.2, first vote of each bit wrong", -12.2, 12, 0, 72);
    flip[51] = 1;
    for (int b = 0; b < 5; b++) flip[55 + 4 * b] = 1;
    known_case("offset +18.3, last vote of each group wrong", 18.3, -18, 0, 72);

    // Near the trip points, each offset four times (the noise is drawn anew each time), both signs.
    for (int i = 0; i < 6; i++)
      for (int side = -1; side <= 1; side += 2)
        for (real dv = -0.12; dv < 0.13; dv = dv + 0.12)
          repeat (4) run_case($sformatf("near a trip point, offset %0.2f", side * (trips[i] + dv)),
                              side * (trips[i] + dv));
    // Near zero, where the sign vote itself is in doubt (a wrong first sign, from the noise).
    for (real off = -0.25; off < 0.26; off = off + 0.05)
      repeat (4) run_case($sformatf("near zero, offset %0.2f", off), off);

    // Unsettled model: the decision right after each code change is wrong (the settling strobe
    // is ignored; after the re-vote's code change the majority covers it).
    unsettled = 1;
    known_case("offset -20.3, unsettled model", -20.3, 20, 0, 72);
    unsettled = 1;
    known_case("offset +0.3, unsettled model", 0.3, 0, 0, 75);
    unsettled = 1;
    known_case("offset +23.7, unsettled model", 23.7, -24, 0, 72);

    // Reset during calibration, at strobes through the wait, the sign votes, the first search, the
    // re-vote, the repeated search, the final code and done; then a whole calibration.
    for (int j = 0; j < 21; j++) begin
      vos = 7.4;
      apply_reset($sformatf("reset on strobe %0d", at[j]));
      wrong_first_sign();
      release_reset();
      wait (strobe == at[j]);
      #10 rst_n = 1'b0;
      #1 check_reset_state($sformatf("reset on strobe %0d", at[j]));
      clear_model();
      repeat (2) @(negedge clk);
      #1 check_reset_state($sformatf("reset on strobe %0d, held", at[j]));
      release_reset();
      wait (strobe == NSTROBES);
      #2;
      check_outcome($sformatf("run after a reset on strobe %0d", at[j]));
      if (nominal)
        check(done_rise == 72 && trim_s === 1'b1 && trim_m == 5'd7,
              $sformatf("run after a reset on strobe %0d: done on %0d, trim_s %b, trim_m %0d", at[j],
                        done_rise, trim_s, trim_m));
    end

    // Strobe stopped: low in the wait, high in the bit-1 votes; nothing moves, done stays 0, and
    // the calibration then ends as the reference's. Reset with the strobe stopped acts at once.
    vos = -7.6;
    apply_reset("strobe stop");
    release_reset();
    wait (strobe == 30);
    #5 clk_run = 0;
    held = {cal, trim_s, trim_h, trim_m, done, sat};
    #3000;
    check({cal, trim_s, trim_h, trim_m, done, sat} === held && done === 1'b0 && strobe == 30,
          "strobe stopped low in the wait: outputs held, done 0");
    clk_run = 1;
    wait (strobe == 66);
    @(posedge clk);
    #5 clk_run = 0;
    held = {cal, trim_s, trim_h, trim_m, done, sat};
    #2000;
    check(clk === 1'b1 && {cal, trim_s, trim_h, trim_m, done, sat} === held && done === 1'b0,
          "strobe stopped high in the search: outputs held, done 0");
    clk_run = 1;
    wait (strobe == NSTROBES);
    #2;
    check_outcome("run with the strobe stopped twice");
    if (nominal)
      check(done_rise == 72 && trim_s === 1'b0 && trim_m == 5'd8,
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
    compare("released with no strobe");
    clk_run = 1;

    $display("coverage [%s]: %0d calibrations, %0d saturated, %0d repeated searches, %0d wrong decisions, %0d wrong majorities, noise %0.4f LSB rms over %0d draws",
             set_name, calibrations, saturated, reruns, wrong_decisions, wrong_majorities,
             $sqrt(noise_sq / (draws > 0 ? draws : 1)), draws);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  // A run that hangs is a failure, not a pass.
  initial begin
    #100ms;
    $display("FAIL watchdog: the bench did not finish");
    $display("failures = %0d", failures + 1);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
