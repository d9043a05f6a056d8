// KAMSA calibration FSM under ngspice's d_cosim (Verilator library built by ngspice's vlnggen).
//
// vlnggen names its library after the first source whose name ends in ".v", so this wrapper is a
// plain Verilog file, given first; the FSM itself is rtl/kamsa_cal.sv. vlnggen also reorders a
// module's ports, so the wrapper has one input vector and one output vector. d_cosim maps a
// bracketed node list to a vector highest bit first, so a deck writes
//
//   acal [dec rst_n clk] [cal done sat trim_s trim_h tm4 tm3 tm2 tm1 tm0] kamsa_cal_dut
//
//   in[2] = dec     in[1] = rst_n     in[0] = clk
//   out[9] = cal    out[8] = done     out[7] = sat    out[6] = trim_s    out[5] = trim_h
//   out[4:0] = trim_m[4:0]
//
// benches/cosim_smoke.sp checks this order on a known code (trim_s = 1, trim_m = 10110). d_cosim
// puts its own delay on every output change (parameter delay, default 1 ns): decks set it, the
// smoke deck to 200 ps.

`timescale 1ns / 1ps

module kamsa_cal_cosim (
    input  wire [2:0] in,
    output wire [9:0] out
);

  kamsa_cal u_cal (
      .clk   (in[0]),
      .rst_n (in[1]),
      .dec   (in[2]),
      .cal   (out[9]),
      .done  (out[8]),
      .sat   (out[7]),
      .trim_s(out[6]),
      .trim_h(out[5]),
      .trim_m(out[4:0])
  );

endmodule
