// Start-up calibration: successive approximation of the VCO shifter code against the comparator.
module silo_cal #(
  parameter int SETTLE_CYCLES    = 96,   // regulators after POR_N
  parameter int WINDOW_CYCLES    = 24,   // loop released per trial bit
  parameter int PRECHARGE_CYCLES = 3     // VCTRL back to VMID between trials
) (
  input  logic       clk,
  input  logic       por_n,
  input  logic       comp_out,
  output logic [3:0] code,
  output logic       comp_en,
  output logic       comp_clk,
  output logic       precharge,
  output logic       cal_done
);

  typedef enum logic [2:0] {
    RESET, SETTLE, RELEASE, STROBE, RECHARGE, DONE
  } state_t;

  localparam int COUNT_MAX  = SETTLE_CYCLES > WINDOW_CYCLES ? SETTLE_CYCLES : WINDOW_CYCLES;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

  state_t                state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [1:0]            bit_index, bit_index_next;
  logic [3:0]            code_next;
  logic [1:0]            reset_sync;
  logic                  rst_n;
  logic                  clock_enable;
  logic                  sleep;
  logic                  clk_run;
  logic                  clk_gated;

  // CLOCK GATE
  // Every register runs on the gated clock, which stops once CAL_DONE is set and runs again when POR_N
  // clears CAL_DONE through the synchroniser. The kit's gate passes the clock while CAL_DONE is low. Its
  // latch switches on every clock edge even with the gate closed (26 fJ a cycle in the tt Liberty, 0.88 nW
  // at 32.768 kHz), so an OR ahead of it holds its CLK high once CAL_DONE is set: the OR is what stops
  // the clock, at about 0.1 fJ a cycle on its input, and the gate's latch keeps the enable it took before
  // that edge. CAL_DONE rises just after a rising edge, with CLK high, and falls only while POR_N is low,
  // so the OR adds no edge: the gated clock rests high after the last search edge, and after a wake
  // every rising edge it passes is the input's. POR_N low also opens the OR directly, so the clock
  // reaches the synchroniser from power-up whatever value CAL_DONE starts with.
  assign clock_enable = !cal_done;
  assign sleep = cal_done && por_n;

  sky130_fd_sc_hd__or2_0 clock_stop (
    .A (clk),
    .B (sleep),
    .X (clk_run)
  );

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk_run),
    .GATE (clock_enable),
    .GCLK (clk_gated)
  );

  // POR_N SYNCHRONISER
  // Asserted at once and released on the second edge, so that every register leaves reset together.
  always_ff @(posedge clk_gated or negedge por_n) begin
    if (!por_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count;
    bit_index_next = bit_index;
    code_next      = code;

    case (state)
      RESET: begin
        state_next = SETTLE;
        count_next = COUNT_BITS'(SETTLE_CYCLES - 1);
      end

      SETTLE, RECHARGE: begin
        if (count == 0) begin
          state_next = RELEASE;
          count_next = COUNT_BITS'(WINDOW_CYCLES - 1);
          code_next  = code | (4'b0001 << bit_index);
        end else begin
          count_next = count - 1'b1;
        end
      end

      RELEASE: begin
        if (count == 0) state_next = STROBE;
        else            count_next = count - 1'b1;
      end

      // The comparator fired on entry to STROBE. A high output means VCTRL ended above VMID,
      // so the VCO was slow for this code and the trial bit stays.
      STROBE: begin
        if (!comp_out) code_next[bit_index] = 1'b0;
        if (bit_index == 0) begin
          state_next = DONE;
        end else begin
          state_next     = RECHARGE;
          count_next     = COUNT_BITS'(PRECHARGE_CYCLES - 1);
          bit_index_next = bit_index - 1'b1;
        end
      end

      DONE: state_next = DONE;

      default: state_next = RESET;
    endcase
  end

  // REGISTERS
  // Outputs are decoded from the next state and registered, so none of them glitches.
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      state     <= RESET;
      count     <= '0;
      bit_index <= 2'd3;
      code      <= 4'b0000;
      comp_en   <= 1'b0;
      comp_clk  <= 1'b0;
      precharge <= 1'b1;
      cal_done  <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      code      <= code_next;
      comp_en   <= state_next != RESET && state_next != DONE;
      comp_clk  <= state_next == STROBE;
      precharge <= state_next == RESET || state_next == SETTLE || state_next == RECHARGE;
      cal_done  <= state_next == DONE;
    end
  end

endmodule
