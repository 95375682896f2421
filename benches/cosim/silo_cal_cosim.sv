// ngspice d_cosim shell around silo_cal, with one input and one output vector.
`timescale 1ns / 1ps
module silo_cal_cosim (
  input  wire [3:0] digital_in,   // clk, por_n, comp_out, start (d_cosim lists the MSB first)
  output wire [7:0] digital_out   // code[3:0], comp_en, comp_clk, precharge, cal_done
);

  // START only makes an input event at the beginning of the run: a Verilator build evaluates the
  // logic on input events alone, and would otherwise show the reset state at the first clock edge.
  wire unused_start = digital_in[0];

  silo_cal calibration (
    .clk       (digital_in[3]),
    .por_n     (digital_in[2]),
    .comp_out  (digital_in[1]),
    .code      (digital_out[7:4]),
    .comp_en   (digital_out[3]),
    .comp_clk  (digital_out[2]),
    .precharge (digital_out[1]),
    .cal_done  (digital_out[0])
  );

endmodule
