// Power-up of the real-number model: the search through the logic, then the locked frequency.
`timescale 1ns / 1ps
module silo_model_run;

  localparam int POR_EDGES  = 5;     // output edges before POR_N rises
  localparam int LIMIT      = 2000;  // output edges allowed for the search
  localparam int LOCK_EDGES = 1500;  // output edges after CAL_DONE before the measurement
  localparam int LAST       = 20;    // cycles in the locked frequency

  logic       por_n = 1'b0;
  logic       clk, comp_en, comp_clk, comp_out, precharge, cal_done;
  logic [3:0] code;
  string      path;
  int         edges = 0;
  int         done_edges;
  real        last_edge, period_sum, high_sum;

  silo_model dut (.*);

  always @(posedge clk) edges++;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    dut.load(path);

    // SEARCH
    repeat (POR_EDGES) @(posedge clk);
    por_n = 1'b1;
    if (dut.held_code < 0) begin
      while (!cal_done && edges < LIMIT) @(posedge clk);
      if (!cal_done) $fatal(1, "CAL_DONE did not rise within %0d output edges", LIMIT);
    end
    done_edges = edges;

    // LOCK
    repeat (LOCK_EDGES) @(posedge clk);
    last_edge = $realtime;
    period_sum = 0.0;
    repeat (LAST) begin
      @(posedge clk);
      period_sum += $realtime - last_edge;
      last_edge = $realtime;
    end

    $display("code = %0d", code);
    $display("cal_cycles = %0d", done_edges);
    $display("freq_khz = %.5f", LAST / period_sum * 1e6);
    $display("vctrl_v = %.5f", dut.vctrl);
    $display("duty_pct = %.4f", dut.duty_pct);
    $display("inp_inn_mv = %.4f", (dut.inp_v - dut.inn_v) * 1e3);
    $finish;
  end

endmodule
