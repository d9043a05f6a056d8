// The calibration FSM (rtl/kamsa_cal.sv) on a plant of integer decisions, case by case from a file, for
// the comparison with the model's search (kamsa/model.py, calibrate; tests/test_mc.py). Icarus:
//   iverilog -g2012 -o tb tests/tb_cal_plant.sv rtl/kamsa_cal.sv && vvp -n tb +cases=FILE
//
// Each line of FILE: offset w0 w1 w2 w3 w4 half nflip f1 .. fnflip (integers, in thousandths of an LSB
// for the first seven). On each rising edge of the strobe the plant decides
//     dec = (offset + code value + half > 0) XOR (the coming falling edge's number is one of f1..fn)
// with code value = trim_s ? -sum : +sum, sum = the weights of the bits set in trim_m, and half = +half
// while trim_h and trim_s, -half while trim_h and not trim_s, else 0; the FSM samples dec on the falling
// edge, whose number (from 1 after reset release) is the strobe's. After 120 strobes it prints one line
// a case: "case N code C sat S done D", D the strobe on which done rose (0 if it never did).

`timescale 1ns / 1ps

module tb_cal_plant;

  logic       clk, rst_n, dec;
  logic       cal, trim_s, trim_h, done, sat;
  logic [4:0] trim_m;

  kamsa_cal dut (
      .clk(clk), .rst_n(rst_n), .dec(dec), .cal(cal), .trim_s(trim_s), .trim_h(trim_h),
      .trim_m(trim_m), .done(done), .sat(sat)
  );

  string  path;
  integer fd, got, number, k, i, nflip, strobe_no, done_at, sum, value, code;
  integer offset, half;
  integer w[0:4];
  logic   flip[0:127];

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    dec = 1'b0;
    if (!$value$plusargs("cases=%s", path)) begin
      $display("error: no +cases=FILE");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    number = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%d %d %d %d %d %d %d %d", offset, w[0], w[1], w[2], w[3], w[4], half, nflip);
      if (got != 8) break;
      for (i = 0; i < 128; i++) flip[i] = 1'b0;
      for (i = 0; i < nflip; i++) begin
        got = $fscanf(fd, "%d", strobe_no);
        if (got != 1 || strobe_no < 1 || strobe_no > 127) begin
          $display("error: case %0d: a garbled strobe number", number);
          $finish;
        end
        flip[strobe_no] = 1'b1;
      end
      // reset between clock edges, released before the first strobe
      clk = 1'b0;
      rst_n = 1'b0;
      #10 rst_n = 1'b1;
      done_at = 0;
      for (k = 1; k <= 120; k++) begin
        #15 clk = 1'b1;
        sum = 0;
        for (i = 0; i < 5; i++) if (trim_m[i]) sum += w[i];
        value = offset + (trim_s ? -sum : sum) + (trim_h ? (trim_s ? half : -half) : 0);
        dec = (value > 0) ^ flip[k];
        #25 clk = 1'b0;
        #1 if (done && done_at == 0) done_at = k;
        #9;
      end
      code = trim_m;
      if (trim_s) code = -code;
      $display("case %0d code %0d sat %0d done %0d", number, code, sat, done_at);
      number++;
    end
    $fclose(fd);
    $display("cases = %0d", number);
    $finish;
  end

endmodule
