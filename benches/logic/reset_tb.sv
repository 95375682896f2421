// Reset test of silo_cal: every output known and at its reset value while POR_N is low, and known after.
`timescale 1ns / 1ps
module reset_tb;

  logic       clk = 1'b0;
  logic       por_n;
  logic       comp_out = 1'bx;
  logic [3:0] code;
  logic       comp_en, comp_clk, precharge, cal_done;
  int         unknowns = 0;
  int         wrong = 0;

  silo_cal dut (.*);

  // 32.768 kHz
  always #15259 clk = ~clk;

  function automatic void check_known(string phase);
    logic [7:0] outputs;
    outputs = {code, comp_en, comp_clk, precharge, cal_done};
    if ((^{outputs, dut.clk_gated}) === 1'bx) begin
      unknowns++;
      $display("%s: unknown at %0t ns: code=%b comp_en=%b comp_clk=%b precharge=%b cal_done=%b gated clock=%b",
               phase, $time, code, comp_en, comp_clk, precharge, cal_done, dut.clk_gated);
    end
  endfunction

  initial begin
    // RESET HELD, COMPARATOR UNKNOWN
    // POR_N falls from unknown at time zero, as it does while the supply ramps.
    por_n = 1'b0;
    #1;
    check_known("reset");
    repeat (4) @(negedge clk) begin
      check_known("reset");
      if (code !== 4'b0000 || comp_en !== 1'b0 || comp_clk !== 1'b0 || precharge !== 1'b1 || cal_done !== 1'b0) begin
        wrong++;
        $display("reset: output not at its reset value at %0t ns", $time);
      end
    end

    // RELEASED, COMPARATOR ALTERNATING
    por_n = 1'b1;
    repeat (400) @(negedge clk) begin
      comp_out = $urandom_range(0, 1);
      check_known("run");
    end

    // RESET AGAIN IN THE MIDDLE OF A CYCLE
    #7000 por_n = 1'b0;
    #1 check_known("reset again");
    if (code !== 4'b0000 || precharge !== 1'b1 || cal_done !== 1'b0) begin
      wrong++;
      $display("reset again: output not at its reset value at %0t ns", $time);
    end

    $display("reset_unknowns = %0d", unknowns + wrong);
    $finish;
  end

endmodule
