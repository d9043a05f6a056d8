// Bench of the column's behavioural model (rtl/kamsa_col_beh.sv) for Icarus, driven by a stimulus file;
// run by tests/test_col_beh.py, which judges what it prints.
//
// Plusargs: +stim=FILE (lines "time_ns bl_V blref_V", in time order: the bitlines' values from that
// time on), +edges=N (rising STROBE edges at T0_NS + k x 50 ns, k = 0 .. N-1), +release=NS (RST_N's
// rise; it is low from time 0), +vcal=V. The offset and the timing are the model's parameters, set at
// compile time by the macros VOS_MV (mV) and, if defined, T_HOLD_NS and T_DEC_NS.
//
// Prints, for each rising edge k at time t (ns):
//   edge k t: dout <before> <at +0.4 ns> <at +2.9 ns> <at +3.001 ns> <at +49 ns> changed <ns after the edge
//   of dout's last change before +49 ns, or -1> cal <cal at the edge>
// and at the end "done_strobe N" (falling edges after RST_N's release up to done's rise, -1 if done never
// rose), "cal_strobe N" (the same for cal's fall), "code C", "sat S", "code_bits S MMMMM" (trim_s and
// trim_m as they are, X included), and "end".

`timescale 1ns / 1ps

`ifndef VOS_MV
`define VOS_MV 0.0
`endif
`ifndef T_HOLD_NS
`define T_HOLD_NS 0.5
`endif
`ifndef T_DEC_NS
`define T_DEC_NS 3.0
`endif

module tb_kamsa_col_beh;

  localparam real T0_NS = 10.0;
  localparam real PERIOD_NS = 50.0;

  real  bl = 0.0, blref = 0.0, vcal = 0.15;
  logic strobe = 1'b0, rst_n = 1'b0;
  logic dout, done, sat, cal, trim_s, trim_h;
  logic [4:0] trim_m;

  kamsa_col_beh #(.VOS_MV(`VOS_MV), .T_HOLD_NS(`T_HOLD_NS), .T_DEC_NS(`T_DEC_NS)) dut (
      .bl(bl), .blref(blref), .vcal(vcal), .strobe(strobe), .rst_n(rst_n), .dout(dout), .done(done),
      .sat(sat), .cal(cal), .trim_s(trim_s), .trim_h(trim_h), .trim_m(trim_m));

  string   stim;
  integer  edges, fd, got;
  real     release_ns, t_ns, v_bl, v_blref;

  initial begin
    if (!$value$plusargs("stim=%s", stim)) $fatal(1, "plusarg +stim=FILE is missing");
    if (!$value$plusargs("edges=%d", edges)) $fatal(1, "plusarg +edges=N is missing");
    if (!$value$plusargs("release=%f", release_ns)) $fatal(1, "plusarg +release=NS is missing");
    if (!$value$plusargs("vcal=%f", vcal)) $fatal(1, "plusarg +vcal=V is missing");
  end

  // The bitlines from the stimulus file.
  initial begin
    #0;
    fd = $fopen(stim, "r");
    if (fd == 0) $fatal(1, "no stimulus file %s", stim);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%f %f %f\n", t_ns, v_bl, v_blref);
      if (got != 3) $fatal(1, "garbled stimulus line in %s", stim);
      if (t_ns < $realtime) $fatal(1, "stimulus time %f ns goes backwards", t_ns);
      #(t_ns - $realtime);
      bl = v_bl;
      blref = v_blref;
    end
    $fclose(fd);
  end

  // RST_N
  initial begin
    #0;
    #(release_ns) rst_n = 1'b1;
  end

  // STROBE: rising at T0 + k x 50 ns, falling 25 ns later.
  initial begin
    #0;
    #(T0_NS);
    repeat (edges) begin
      strobe = 1'b1;
      #(PERIOD_NS / 2) strobe = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Falling edges after release; done's and cal's.
  int falls = 0, done_strobe = -1, cal_strobe = -1;
  always @(negedge strobe) if (rst_n === 1'b1) begin
    falls++;
    #1;
    if (done === 1'b1 && done_strobe < 0) done_strobe = falls;
    if (cal === 1'b0 && cal_strobe < 0) cal_strobe = falls;
  end

  // dout around each rising edge.
  realtime last_change = 0.0;
  always @(dout) last_change = $realtime;
  int k = 0;
  always @(posedge strobe) begin : watch
    realtime edge_t;
    logic prior, a, b, c, d, cal_at;
    edge_t = $realtime;
    prior = dout;
    cal_at = cal;
    #0.4 a = dout;
    #2.5 b = dout;
    #0.101 c = dout;  // just after T_DEC_NS, not in a race with dout's update at it
    #45.999 d = dout;
    $display("edge %0d %0.3f: dout %b %b %b %b %b changed %0.3f cal %b", k, edge_t, prior, a, b, c, d,
             last_change > edge_t ? last_change - edge_t : -1.0, cal_at);
    k++;
  end

  initial begin
    #(T0_NS + edges * PERIOD_NS + 1.0);
    $display("done_strobe %0d", done_strobe);
    $display("cal_strobe %0d", cal_strobe);
    $display("code %0d", trim_s ? -int'(trim_m) : int'(trim_m));
    $display("sat %b", sat);
    $display("code_bits %b %b", trim_s, trim_m);
    $display("end");
    $finish;
  end

endmodule
