// Self-checking bench of silo_cal around the real-number model: the search at each corner, POR_N hazards and a stuck comparator.
`timescale 1ns / 1ps
module search_tb;

  localparam int SYNC_EDGES = 2;     // POR_N synchroniser
  localparam int LOCK_EDGES = 1500;  // after CAL_DONE, before the lock is judged
  localparam int LAST       = 20;    // cycles of the lock figures
  localparam int LIMIT      = 4000;  // edges allowed for one search
  localparam real SETTLED_PCT = 0.05;  // two last 20-cycle means

  logic       por_n = 1'b0;
  logic       clk, comp_en, comp_clk, comp_out, precharge, cal_done;
  logic [3:0] code;
  int         failures = 0;
  int         checks = 0;
  int         edges = 0;
  int         strobes = 0;
  int         unknowns = 0;
  int         done_expected;
  string      folder;

  silo_model dut (.*);

  always @(posedge clk) edges++;

  // SCOREBOARD
  // At each strobe the trial code must be the kept bits with the next lower bit set, and the logic
  // must keep that bit exactly when the comparator reads high.
  logic [3:0] trial_bit, kept;
  int         order_errors;

  always @(posedge comp_clk) begin
    logic [3:0] trial;
    trial = code;
    if (trial !== (kept | trial_bit)) order_errors++;
    #1;
    if (comp_out === 1'b1) kept = kept | trial_bit;
    strobes++;
    trial_bit = trial_bit >> 1;
  end

  task automatic clear_scoreboard();
    trial_bit = 4'b1000;
    kept = 4'b0000;
    order_errors = 0;
    strobes = 0;
  endtask

  // SLEEP
  // Once CAL_DONE is set, any move of the gated clock, an output or a register of the logic counts.
  bit asleep = 1'b0;
  int sleep_changes = 0;
  int gated_edges = 0;

  always @(posedge dut.logic_core.clk_gated) gated_edges++;

  always @(dut.logic_core.clk_gated, dut.logic_core.reset_sync, dut.logic_core.state, dut.logic_core.count,
           dut.logic_core.bit_index, dut.logic_core.code, comp_en, comp_clk, precharge, cal_done)
    if (asleep) sleep_changes++;

  // No output may be unknown once POR_N has been low.
  always @(negedge clk)
    if ((^{code, comp_en, comp_clk, precharge, cal_done}) === 1'bx) unknowns++;

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic use_corner(input string corner);
    dut.load({folder, "/model_", corner, ".txt"});
  endtask

  task automatic check_reset_values(input string where);
    check(code === 4'b0000 && comp_en === 1'b0 && comp_clk === 1'b0 && precharge === 1'b1 && cal_done === 1'b0,
          $sformatf("%s: outputs not at their reset values (code %b, comp_en %b, comp_clk %b, precharge %b, cal_done %b)",
                    where, code, comp_en, comp_clk, precharge, cal_done));
  endtask

  // Follow the search from the POR_N release to CAL_DONE, counting edges and strobes. POR_N must
  // have been released just before, away from a clock edge.
  task automatic search(input string name, output int done_edges);
    int start;
    check(por_n === 1'b1, {name, ": POR_N not released"});
    start = edges;
    clear_scoreboard();
    // Outputs are read 1 ns after each edge, once the logic's registers have moved.
    while (!cal_done && edges - start < LIMIT) begin
      @(posedge clk);
      #1;
      check(!(cal_done && comp_en), {name, ": comparator enabled after CAL_DONE"});
    end
    done_edges = edges - start;
    check(cal_done === 1'b1, $sformatf("%s: CAL_DONE did not rise within %0d edges", name, LIMIT));
    check(strobes == 4, $sformatf("%s: %0d strobes, expected 4", name, strobes));
    check(order_errors == 0, $sformatf("%s: %0d trial codes out of order", name, order_errors));
    check(code === kept, $sformatf("%s: code %b, but the comparator kept %b", name, code, kept));
  endtask

  // Lock after the search: the code holds, the comparator stays off and the frequency settles
  // with VCTRL inside the OTA's range. The logic sleeps from the first input edge after CAL_DONE,
  // by which time the gated clock rests high.
  task automatic hold_lock(input string name, input logic [3:0] chosen, output real lock_hz);
    real first_half, second_half, last_edge;
    int  changes, gated, input_edges;
    @(posedge clk);
    #1;
    changes = sleep_changes;
    gated = gated_edges;
    input_edges = edges;
    asleep = 1'b1;
    repeat (LOCK_EDGES - 1) begin
      @(posedge clk);
      #1;
      if (code !== chosen || comp_en !== 1'b0 || precharge !== 1'b0 || cal_done !== 1'b1) begin
        check(1'b0, $sformatf("%s: outputs moved after CAL_DONE (code %b)", name, code));
        break;
      end
    end
    first_half = 0.0;
    second_half = 0.0;
    last_edge = $realtime;
    for (int k = 0; k < 2 * LAST; k++) begin
      @(posedge clk);
      if (k < LAST) first_half += $realtime - last_edge;
      else          second_half += $realtime - last_edge;
      last_edge = $realtime;
    end
    lock_hz = LAST / second_half * 1e9;
    asleep = 1'b0;
    check(sleep_changes == changes && gated_edges == gated,
          $sformatf("%s: %0d gated clock edges and %0d moves of the logic over %0d input edges after CAL_DONE",
                    name, gated_edges - gated, sleep_changes - changes, edges - input_edges));
    check(dut.vctrl > dut.ota_vmin + 0.01 && dut.vctrl < dut.ota_vmax - 0.01,
          $sformatf("%s: VCTRL at %.3f V, at the end of its range", name, dut.vctrl));
    check($abs(first_half / second_half - 1.0) * 100.0 < SETTLED_PCT,
          $sformatf("%s: frequency still moving, %.3f %%", name, (first_half / second_half - 1.0) * 100.0));
  endtask

  // One whole search at a corner's parameters.
  task automatic corner_case(input string corner, input int want, output real lock_hz);
    int done_edges;
    por_n = 1'b0;
    use_corner(corner);
    repeat (8) @(negedge clk);
    check_reset_values({corner, " reset"});
    por_n = 1'b1;
    search(corner, done_edges);
    check(code == want, $sformatf("%s: code %0d, expected %0d", corner, code, want));
    check(done_edges == done_expected, $sformatf("%s: CAL_DONE after %0d edges, expected %0d", corner, done_edges, done_expected));
    hold_lock(corner, code, lock_hz);
    $display("%s: code %0d, CAL_DONE after %0d edges, locked at %.2f Hz", corner, code, done_edges, lock_hz);
  endtask

  initial begin
    real lock_tt, lock_ss, lock_ff, lock_hz, target, scale, low, high;
    int  done_edges, gated, input_edges;

    if (!$value$plusargs("params=%s", folder)) folder = "benches/logic";

    // SEARCH LENGTH
    // Edges from the POR_N release to CAL_DONE: the synchroniser, one RESET cycle, the settle count,
    // four trial windows with their strobes, and three precharges between them.
    done_expected = SYNC_EDGES + 1 + dut.logic_core.SETTLE_CYCLES + 4 * (dut.logic_core.WINDOW_CYCLES + 1)
                    + 3 * dut.logic_core.PRECHARGE_CYCLES;

    // POR_N RELEASED EARLY
    // 1 ns after the model's first output edge, so that the synchroniser sees every edge.
    use_corner("tt");
    #1 por_n = 1'b1;
    search("early release", done_edges);
    check(code == 8 && done_edges == done_expected,
          $sformatf("early release: code %0d after %0d edges, expected 8 after %0d", code, done_edges, done_expected));

    // CORNERS
    // The power-up benches choose code 1000 at tt, ss and ff, and so must the model.
    corner_case("tt", 8, lock_tt);
    corner_case("ss", 8, lock_ss);
    corner_case("ff", 8, lock_ff);

    // WAKE
    // POR_N falls while the logic sleeps at ff, its gated clock resting high, inside a high clock phase.
    // The gated clock must pass every input edge from the next one, and the new search must take exactly
    // as long as the first.
    check(cal_done === 1'b1 && dut.logic_core.clk_gated === 1'b1, "wake: the logic is not asleep");
    @(posedge clk);
    #7000 por_n = 1'b0;
    gated = gated_edges;
    input_edges = edges;
    repeat (4) @(negedge clk);
    check(gated_edges - gated == 3 && edges - input_edges == 3,
          $sformatf("wake: %0d gated clock edges for %0d input edges under POR_N", gated_edges - gated,
                    edges - input_edges));
    check_reset_values("wake");
    por_n = 1'b1;
    search("wake", done_edges);
    check(code == 8 && done_edges == done_expected,
          $sformatf("wake: code %0d after %0d edges, expected 8 after %0d", code, done_edges, done_expected));
    hold_lock("wake", code, lock_hz);
    $display("wake: code %0d, CAL_DONE after %0d edges, locked at %.2f Hz", code, done_edges, lock_hz);

    // EVERY CODE
    // The bridge is moved so that the lock falls midway between two codes at VMID, and the search
    // must keep the slower one. Below code 0 and above code 15 it must stop at the end. REF still
    // carries code 0000's frequency when the first trial starts, which keeps bit 3 for a lock up
    // to about 4 % below code 1000, so code 0111 is placed 0.5 % above its own frequency.
    for (int want = 0; want < 16; want++) begin
      por_n = 1'b0;
      use_corner("tt");
      low = dut.vco_frequency(4'(want), dut.v_mid);
      high = want == 15 ? 1.02 * low : dut.vco_frequency(4'(want + 1), dut.v_mid);
      target = want == 0 ? 0.97 * low : want == 7 ? 1.005 * low : 0.5 * (low + high);
      scale = lock_tt / target;
      dut.c_eff_low = dut.c_eff_low * scale;
      dut.c_eff_high = dut.c_eff_high * scale;
      dut.restart();
      repeat (4) @(negedge clk);
      por_n = 1'b1;
      search($sformatf("code %0d", want), done_edges);
      check(code == want, $sformatf("lock at %.0f Hz: code %0d, expected %0d", target, code, want));
    end

    // POR_N RELEASED LATE
    // Outputs hold their reset values for 3000 edges.
    por_n = 1'b0;
    use_corner("tt");
    for (int k = 0; k < 3000; k++) begin
      @(negedge clk);
      if (code !== 4'b0000 || precharge !== 1'b1 || comp_en !== 1'b0 || cal_done !== 1'b0) begin
        check_reset_values("late release, held");
        break;
      end
    end
    por_n = 1'b1;
    search("late release", done_edges);
    check(code == 8 && done_edges == done_expected,
          $sformatf("late release: code %0d after %0d edges, expected 8 after %0d", code, done_edges, done_expected));

    // POR_N GLITCH
    // High for 40 edges, low for 200 ns between two edges, then high: the search starts again.
    por_n = 1'b0;
    use_corner("tt");
    repeat (4) @(negedge clk);
    por_n = 1'b1;
    repeat (40) @(posedge clk);
    #5000 por_n = 1'b0;
    #1 check_reset_values("glitch");
    #199 por_n = 1'b1;
    search("glitch", done_edges);
    check(code == 8 && done_edges == done_expected,
          $sformatf("glitch: code %0d after %0d edges, expected 8 after %0d", code, done_edges, done_expected));

    // RESET IN THE MIDDLE OF A SEARCH
    // POR_N falls inside the second trial window, with bit 2 under test.
    por_n = 1'b0;
    use_corner("tt");
    repeat (4) @(negedge clk);
    por_n = 1'b1;
    for (int k = 0; k < LIMIT && code !== 4'b1100; k++) @(posedge clk);
    check(code === 4'b1100, "reset in the search: the second trial never started");
    repeat (10) @(posedge clk);
    #3000 por_n = 1'b0;
    #1 check_reset_values("reset in the search");
    repeat (20) @(negedge clk);
    check_reset_values("reset in the search, held");
    por_n = 1'b1;
    search("after the reset in the search", done_edges);
    check(code == 8 && done_edges == done_expected,
          $sformatf("reset in the search: code %0d after %0d edges, expected 8 after %0d", code, done_edges, done_expected));

    // COMPARATOR STUCK HIGH AND LOW
    // Every trial bit stays when the comparator always reads high, and none when it reads low.
    por_n = 1'b0;
    use_corner("tt");
    force dut.comp_out = 1'b1;
    repeat (4) @(negedge clk);
    por_n = 1'b1;
    search("comparator stuck high", done_edges);
    check(code == 4'b1111, $sformatf("comparator stuck high: code %b, expected 1111", code));
    check(done_edges == done_expected && comp_en === 1'b0,
          $sformatf("comparator stuck high: CAL_DONE after %0d edges, comp_en %b", done_edges, comp_en));
    por_n = 1'b0;
    force dut.comp_out = 1'b0;
    repeat (4) @(negedge clk);
    por_n = 1'b1;
    search("comparator stuck low", done_edges);
    check(code == 4'b0000, $sformatf("comparator stuck low: code %b, expected 0000", code));
    check(done_edges == done_expected && comp_en === 1'b0,
          $sformatf("comparator stuck low: CAL_DONE after %0d edges, comp_en %b", done_edges, comp_en));
    release dut.comp_out;

    check(unknowns == 0, $sformatf("%0d output edges with an unknown output", unknowns));
    $display("sleep_changes = %0d", sleep_changes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
