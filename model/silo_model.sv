// Real-number model of SILO: bridge, OTA, VCO, phase-generator duty and comparator around the start-up logic.
`timescale 1ns / 1ps
module silo_model (
  input  logic       por_n,
  output logic       clk,
  output logic [3:0] code,
  output logic       comp_en,
  output logic       comp_clk,
  output logic       comp_out,
  output logic       precharge,
  output logic       cal_done
);

  localparam int MAX_POINTS = 16;
  localparam int HELD_RELEASE = 16;  // output edges under PRECHARGE in a held run, as benches/held.sp

  // RAILS
  real vdd, v_top, v_bot, v_mid;

  // BRIDGE
  real div_ratio;                    // R2/(R1 + R2)
  real r_ref;                        // ohm
  real c_eff_low, c_eff_high;        // effective C_SW at 50 % duty, F
  real f_low, f_high;                // the clock frequencies where they were found, Hz
  real duty_shift;                   // lock shift in percent per percent of OUT duty
  real c_ref;                        // capacitance at REF, F
  real filter_tau;                   // INP input filter, s

  // OTA
  real ota_vos;                      // INP below INN at balance, V
  real ota_gm, ota_go;               // S
  real ota_isrc, ota_isnk;           // A
  real ota_vmin, ota_vmax;           // V
  real c_filt;                       // F

  // VCO
  int  code_points, vctrl_points;
  real code_at [MAX_POINTS];         // codes measured at VMID
  real f_at_code [MAX_POINTS];       // Hz
  real duty_at_code [MAX_POINTS];    // percent
  real vctrl_at [MAX_POINTS];        // VCTRL at code 1000, V
  real ratio_at [MAX_POINTS];        // frequency over its value at VMID
  real duty_at_vctrl [MAX_POINTS];   // percent

  // COMPARATOR
  real comp_offset;                  // V

  // HELD CODE
  int  held_code;                    // -1: the logic chooses

  // STATE
  real vctrl, ref_v, inp_v, inn_v;
  real freq_hz, duty_pct;
  int  held_edges;
  logic [3:0] cal_code;
  logic       cal_precharge;
  logic       loaded = 1'b0;

  // PARAMETERS
  // Read from a file of "name value" lines, with "code_point CODE HZ DUTY" and
  // "vctrl_point V RATIO DUTY" lines for the VCO, so that one compiled model serves every corner.
  // Lines starting with # are comments.
  localparam int SCALARS = 22;

  function automatic string scalar_name(input int index);
    case (index)
      0: return "vdd";
      1: return "v_top";
      2: return "v_bot";
      3: return "v_mid";
      4: return "div_ratio";
      5: return "r_ref";
      6: return "c_eff_low";
      7: return "c_eff_high";
      8: return "f_low";
      9: return "f_high";
      10: return "duty_shift";
      11: return "c_ref";
      12: return "filter_tau";
      13: return "ota_vos";
      14: return "ota_gm";
      15: return "ota_go";
      16: return "ota_isrc";
      17: return "ota_isnk";
      18: return "ota_vmin";
      19: return "ota_vmax";
      20: return "c_filt";
      21: return "comp_offset";
      default: return "";
    endcase
  endfunction

  task automatic set_scalar(input int index, input real value);
    case (index)
      0: vdd = value;
      1: v_top = value;
      2: v_bot = value;
      3: v_mid = value;
      4: div_ratio = value;
      5: r_ref = value;
      6: c_eff_low = value;
      7: c_eff_high = value;
      8: f_low = value;
      9: f_high = value;
      10: duty_shift = value;
      11: c_ref = value;
      12: filter_tau = value;
      13: ota_vos = value;
      14: ota_gm = value;
      15: ota_go = value;
      16: ota_isrc = value;
      17: ota_isnk = value;
      18: ota_vmin = value;
      19: ota_vmax = value;
      20: c_filt = value;
      21: comp_offset = value;
    endcase
  endtask

  task automatic load(input string path);
    int    file, words, count, line_number, index;
    logic  seen [SCALARS];
    string line, name, word;
    real   first, second, third;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    code_points = 0;
    vctrl_points = 0;
    held_code = -1;
    line_number = 0;
    for (int k = 0; k < SCALARS; k++) seen[k] = 1'b0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      words = $sscanf(line, "%s %s %s %s %s", name, word, word, word, word);
      count = $sscanf(line, "%s %f %f %f", name, first, second, third);
      if (words <= 0 || name.substr(0, 0) == "#") continue;
      if (count != words) $fatal(1, "%s:%0d: cannot read '%s'", path, line_number, line);
      if (name == "code_point" || name == "vctrl_point") begin
        if (count != 4) $fatal(1, "%s:%0d: %s needs three numbers", path, line_number, name);
        if (name == "code_point") begin
          if (code_points == MAX_POINTS) $fatal(1, "%s:%0d: too many code points", path, line_number);
          code_at[code_points] = first;
          f_at_code[code_points] = second;
          duty_at_code[code_points] = third;
          code_points++;
        end else begin
          if (vctrl_points == MAX_POINTS) $fatal(1, "%s:%0d: too many VCTRL points", path, line_number);
          vctrl_at[vctrl_points] = first;
          ratio_at[vctrl_points] = second;
          duty_at_vctrl[vctrl_points] = third;
          vctrl_points++;
        end
        continue;
      end
      if (count != 2) $fatal(1, "%s:%0d: %s needs one number", path, line_number, name);
      if (name == "held_code") begin
        held_code = $rtoi(first);
        continue;
      end
      index = 0;
      while (index < SCALARS && scalar_name(index) != name) index++;
      if (index == SCALARS) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
      set_scalar(index, first);
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int k = 0; k < SCALARS; k++)
      if (!seen[k]) $fatal(1, "%s: parameter %s is missing", path, scalar_name(k));
    if (code_points < 2 || vctrl_points < 2)
      $fatal(1, "%s: the VCO needs two code points and two VCTRL points at least", path);
    for (int i = 1; i < code_points; i++)
      if (code_at[i] <= code_at[i - 1]) $fatal(1, "%s: code points are not in rising order", path);
    for (int i = 1; i < vctrl_points; i++)
      if (vctrl_at[i] <= vctrl_at[i - 1]) $fatal(1, "%s: VCTRL points are not in rising order", path);
    if (r_ref <= 0 || c_eff_low <= 0 || c_eff_high <= 0 || f_high <= f_low || c_filt <= 0 || c_ref <= 0
        || filter_tau <= 0 || ota_gm <= 0 || ota_isrc <= 0 || ota_isnk <= 0 || v_top <= v_bot
        || div_ratio <= 0 || div_ratio >= 1 || ota_vmax <= ota_vmin)
      $fatal(1, "%s: a parameter is out of its range", path);
    if (held_code > 15) $fatal(1, "%s: held code %0d is not a 4-bit code", path, held_code);
    restart();
    loaded = 1'b1;
  endtask


  // VCO
  // The shifter has 8 + code units, so frequency and duty are interpolated linearly in the code.
  function automatic int segment_of_code(input real x);
    int i;
    i = 0;
    while (i < code_points - 2 && x > code_at[i + 1]) i++;
    return i;
  endfunction

  function automatic real code_frequency(input real x);
    int  i;
    real share;
    i = segment_of_code(x);
    share = (x - code_at[i]) / (code_at[i + 1] - code_at[i]);
    return f_at_code[i] + share * (f_at_code[i + 1] - f_at_code[i]);
  endfunction

  function automatic real code_duty(input real x);
    int  i;
    real share;
    i = segment_of_code(x);
    share = (x - code_at[i]) / (code_at[i + 1] - code_at[i]);
    return duty_at_code[i] + share * (duty_at_code[i + 1] - duty_at_code[i]);
  endfunction

  // The range saturates at both ends of the VCTRL curve, as the steering pair does.
  function automatic real vctrl_share(input real v);
    int i;
    if (v <= vctrl_at[0]) return 0.0;
    if (v >= vctrl_at[vctrl_points - 1]) return vctrl_points - 1.0;
    i = 0;
    while (v > vctrl_at[i + 1]) i++;
    return i + (v - vctrl_at[i]) / (vctrl_at[i + 1] - vctrl_at[i]);
  endfunction

  function automatic real vctrl_ratio(input real v);
    real position;
    int  i;
    position = vctrl_share(v);
    i = $rtoi(position);
    if (i >= vctrl_points - 1) return ratio_at[vctrl_points - 1];
    return ratio_at[i] + (position - i) * (ratio_at[i + 1] - ratio_at[i]);
  endfunction

  function automatic real vctrl_duty(input real v);
    real position;
    int  i;
    position = vctrl_share(v);
    i = $rtoi(position);
    if (i >= vctrl_points - 1) return duty_at_vctrl[vctrl_points - 1];
    return duty_at_vctrl[i] + (position - i) * (duty_at_vctrl[i + 1] - duty_at_vctrl[i]);
  endfunction

  function automatic real vco_frequency(input logic [3:0] c, input real v);
    return code_frequency(c) * vctrl_ratio(v) / vctrl_ratio(v_mid);
  endfunction

  function automatic real vco_duty(input logic [3:0] c, input real v);
    return code_duty(c) + vctrl_duty(v) - vctrl_duty(v_mid);
  endfunction

  // BRIDGE
  // C_SW's charge per cycle between the regulated rails is that of C_eff, found at 50 % duty at two
  // clock frequencies. The OUT duty moves the lock by duty_shift percent per percent, so C_eff
  // scales inversely.
  function automatic real effective_capacitance(input real f, input real duty);
    real at_half;
    at_half = c_eff_low + (f - f_low) / (f_high - f_low) * (c_eff_high - c_eff_low);
    return at_half / (1.0 + duty_shift / 100.0 * (duty - 50.0));
  endfunction

  function automatic real switched_resistance(input real f, input real duty);
    return 1.0 / (f * effective_capacitance(f, duty));
  endfunction

  function automatic real ref_target(input real f, input real duty);
    real r_sw;
    r_sw = switched_resistance(f, duty);
    return v_bot + (v_top - v_bot) * r_sw / (r_ref + r_sw);
  endfunction

  function automatic real ref_tau(input real f, input real duty);
    real r_sw;
    r_sw = switched_resistance(f, duty);
    return c_ref * r_ref * r_sw / (r_ref + r_sw);
  endfunction

  // OTA
  // The pair balances with INP ota_vos below INN. Its current saturates at the tail's share on
  // either side, and the output conductance gives the finite gain.
  function automatic real ota_current(input real difference, input real out);
    real drive;
    drive = difference + ota_vos;
    if (drive > 0) return ota_isrc * $tanh(ota_gm * drive / ota_isrc) - ota_go * (out - v_mid);
    return ota_isnk * $tanh(ota_gm * drive / ota_isnk) - ota_go * (out - v_mid);
  endfunction

  // ANALOG STEP
  // Exact for the two poles of REF and the input filter, and forward Euler for C_FILT, over half an
  // output cycle, which is short against the loop's time constants.
  task automatic advance(input real dt, input real f, input real duty);
    ref_v = ref_v + (ref_target(f, duty) - ref_v) * (1.0 - $exp(-dt / ref_tau(f, duty)));
    inp_v = inp_v + (ref_v - inp_v) * (1.0 - $exp(-dt / filter_tau));
    if (precharge) begin
      vctrl = v_mid;
    end else begin
      vctrl = vctrl + ota_current(inp_v - inn_v, vctrl) * dt / c_filt;
      if (vctrl > ota_vmax) vctrl = ota_vmax;
      if (vctrl < ota_vmin) vctrl = ota_vmin;
    end
  endtask

  // Analog state at VMID with REF settled, as after a long precharge. A new parameter set starts
  // from here.
  task automatic restart();
    vctrl = v_mid;
    inn_v = v_bot + (v_top - v_bot) * div_ratio;
    freq_hz = vco_frequency(code, vctrl);
    duty_pct = vco_duty(code, vctrl);
    ref_v = ref_target(freq_hz, duty_pct);
    inp_v = ref_v;
    held_edges = 0;
  endtask

  // START-UP LOGIC
  silo_cal logic_core (
    .clk       (clk),
    .por_n     (por_n),
    .comp_out  (comp_out),
    .code      (cal_code),
    .comp_en   (comp_en),
    .comp_clk  (comp_clk),
    .precharge (cal_precharge),
    .cal_done  (cal_done)
  );

  // HELD CODE
  // A held run takes its code from the parameters and releases VCTRL after 16 output edges.
  assign code      = held_code >= 0 ? 4'(held_code) : cal_code;
  assign precharge = held_code >= 0 ? held_edges < HELD_RELEASE : cal_precharge;

  // COMPARATOR
  // Clamped low while disabled, and decided on the strobe's rising edge.
  initial comp_out = 1'b0;
  always @(posedge comp_clk or negedge comp_en) begin
    if (!comp_en) comp_out <= 1'b0;
    else          comp_out <= vctrl - v_mid > comp_offset;
  end

  // OSCILLATOR
  // Each half cycle takes the frequency and duty that hold just after its edge, so that a new code
  // from the logic acts at once.
  initial begin
    real high_s, low_s;
    clk = 1'b0;
    wait (loaded);
    forever begin
      clk = 1'b1;
      if (held_edges < HELD_RELEASE) held_edges++;
      #0.001;
      freq_hz = vco_frequency(code, vctrl);
      duty_pct = vco_duty(code, vctrl);
      high_s = duty_pct / 100.0 / freq_hz;
      low_s = 1.0 / freq_hz - high_s;
      #(high_s * 1e9 - 0.001);
      advance(high_s, freq_hz, duty_pct);
      clk = 1'b0;
      #(low_s * 1e9);
      advance(low_s, freq_hz, duty_pct);
    end
  end

endmodule
