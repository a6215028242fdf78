// Small-signal model of the WHEAT front end: gain, match and current in each mode and for every trim code.
module wheat #(
  parameter string PARAMETERS = "wheat_parameters.txt"
) (
  input  logic       en,
  input  logic       lg,
  input  logic [3:0] bias_code,
  input  logic [3:0] match_code,
  input  real        frequency_hz,
  output real        pad_gain_db,
  output real        emf_gain_db,
  output real        s11_re,
  output real        s11_im,
  output real        i_lna_a,
  output real        i_power_down_a    // from vdd_lna, vdd and iref together with en low
);

  localparam real PI = 3.14159265358979;

  // TESTER PORT
  localparam real R_TESTER = 50.0;
  localparam real C_TESTER = 10e-12;

  // PARAMETERS, ONE SET A CORNER
  // Pad and gate coil, taken at the typical bias code
  real r_gate_coil, l_gate_coil;
  real g_pad_lna, c_pad_lna;
  real g_trigger, c_trigger;
  real g_pad, c_pad;
  real g_bit [0:3];
  real c_bit [0:3];

  // Bias DAC and LNA mirror, in high and low gain
  real i_dac_zero, mirror_gain, mirror_offset, mirror_gain_low, mirror_offset_low;
  real i_dac_step [0:3];

  // Input device and cascode at each bias code, high gain [0] and low gain [1]
  real gm [0:1][0:15];
  real c_gs [0:1][0:15];
  real r_g [0:1][0:15];
  real c_gate [0:1][0:15];
  real r_source [0:1][0:15];
  real l_source [0:1][0:15];
  real alpha [0:1][0:15];
  real tau [0:1][0:15];

  // Tank and output divider at each bias code, both gains
  real g_tank [0:15];
  real c_tank [0:15];
  real l_tank [0:15];
  real load_c_ratio [0:15];
  real load_g_ratio [0:15];

  // Power-down: unbiased gate node, trigger at 0 V, bank without its hold supply
  real g_gate_off, c_gate_off, g_trigger_off, c_trigger_off;
  real g_pad_off, c_pad_off;
  real g_bit_off [0:3];
  real c_bit_off [0:3];
  real feed_off, i_lna_off, i_power_down;

  // COMPLEX ARITHMETIC
  task automatic c_mul(input real a_re, input real a_im, input real b_re, input real b_im,
                       output real z_re, output real z_im);
    z_re = a_re * b_re - a_im * b_im;
    z_im = a_re * b_im + a_im * b_re;
  endtask

  task automatic c_div(input real a_re, input real a_im, input real b_re, input real b_im,
                       output real z_re, output real z_im);
    real d;
    d = b_re * b_re + b_im * b_im;
    z_re = (a_re * b_re + a_im * b_im) / d;
    z_im = (a_im * b_re - a_re * b_im) / d;
  endtask

  function automatic real decibels(input real re, input real im);
    return 10.0 * $log10(re * re + im * im);
  endfunction

  // PARAMETER FILE
  // One "name index value" a line. Every entry must be given exactly once.
  localparam int NAMES = 48;
  bit given [0:NAMES-1][0:15];

  // Entries that each name must have: 1 for a scalar, 4 for a bit, 16 for a bias code
  function automatic int entries(input int id);
    if (id == 8 || id == 9 || id == 11 || id == 22 || id == 23) return 4;
    if (id >= 27) return 16;
    return 1;
  endfunction

  function automatic string name_of(input int id);
    case (id)
      0: return "r_gate_coil";
      1: return "l_gate_coil";
      2: return "g_pad_lna";
      3: return "c_pad_lna";
      4: return "g_trigger";
      5: return "c_trigger";
      6: return "g_pad";
      7: return "c_pad";
      8: return "g_bit";
      9: return "c_bit";
      10: return "i_dac_zero";
      11: return "i_dac_step";
      12: return "mirror_gain";
      13: return "mirror_offset";
      14: return "mirror_gain_low";
      15: return "mirror_offset_low";
      16: return "g_gate_off";
      17: return "c_gate_off";
      18: return "g_trigger_off";
      19: return "c_trigger_off";
      20: return "g_pad_off";
      21: return "c_pad_off";
      22: return "g_bit_off";
      23: return "c_bit_off";
      24: return "feed_off";
      25: return "i_lna_off";
      26: return "i_power_down";
      27: return "gm";
      28: return "c_gs";
      29: return "r_g";
      30: return "c_gate";
      31: return "r_source";
      32: return "l_source";
      33: return "alpha";
      34: return "tau";
      35: return "g_tank";
      36: return "c_tank";
      37: return "l_tank";
      38: return "load_c_ratio";
      39: return "load_g_ratio";
      40: return "gm_low";
      41: return "c_gs_low";
      42: return "r_g_low";
      43: return "c_gate_low";
      44: return "r_source_low";
      45: return "l_source_low";
      46: return "alpha_low";
      default: return "tau_low";
    endcase
  endfunction

  task automatic store(input string name, input int index, input real value);
    int id;
    id = -1;
    for (int k = 0; k < NAMES; k++)
      if (name == name_of(k)) id = k;
    if (id < 0) $fatal(1, "unknown parameter %s", name);
    if (index < 0 || index >= entries(id)) $fatal(1, "%s: index %0d out of range", name, index);
    if (given[id][index]) $fatal(1, "%s[%0d] given twice", name, index);
    given[id][index] = 1'b1;
    case (id)
      0: r_gate_coil = value;
      1: l_gate_coil = value;
      2: g_pad_lna = value;
      3: c_pad_lna = value;
      4: g_trigger = value;
      5: c_trigger = value;
      6: g_pad = value;
      7: c_pad = value;
      8: g_bit[index] = value;
      9: c_bit[index] = value;
      10: i_dac_zero = value;
      11: i_dac_step[index] = value;
      12: mirror_gain = value;
      13: mirror_offset = value;
      14: mirror_gain_low = value;
      15: mirror_offset_low = value;
      16: g_gate_off = value;
      17: c_gate_off = value;
      18: g_trigger_off = value;
      19: c_trigger_off = value;
      20: g_pad_off = value;
      21: c_pad_off = value;
      22: g_bit_off[index] = value;
      23: c_bit_off[index] = value;
      24: feed_off = value;
      25: i_lna_off = value;
      26: i_power_down = value;
      27: gm[0][index] = value;
      28: c_gs[0][index] = value;
      29: r_g[0][index] = value;
      30: c_gate[0][index] = value;
      31: r_source[0][index] = value;
      32: l_source[0][index] = value;
      33: alpha[0][index] = value;
      34: tau[0][index] = value;
      35: g_tank[index] = value;
      36: c_tank[index] = value;
      37: l_tank[index] = value;
      38: load_c_ratio[index] = value;
      39: load_g_ratio[index] = value;
      40: gm[1][index] = value;
      41: c_gs[1][index] = value;
      42: r_g[1][index] = value;
      43: c_gate[1][index] = value;
      44: r_source[1][index] = value;
      45: l_source[1][index] = value;
      46: alpha[1][index] = value;
      default: tau[1][index] = value;
    endcase
  endtask

  initial begin : load
    int file, index, count;
    string name;
    real value;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "cannot open %s", PARAMETERS);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %f\n", name, index, value);
      if (count == 3) store(name, index, value);
      else if (count > 0 || !$feof(file)) $fatal(1, "%s: unreadable line after %s", PARAMETERS, name);
    end
    $fclose(file);
    for (int id = 0; id < NAMES; id++)
      for (int k = 0; k < entries(id); k++)
        if (!given[id][k]) $fatal(1, "%s: %s[%0d] missing", PARAMETERS, name_of(id), k);
  end

  // EQUATIONS
  always @* begin : evaluate
    real w, re, im, t_re, t_im;
    real w_re, w_im, zs_re, zs_im, zm_re, zm_im;
    real yg_re, yg_im, zarm_re, zarm_im, vg_re, vg_im, vgs_re, vgs_im;
    real a_re, a_im, yl_re, yl_im, vd_re, vd_im, ko_re, ko_im, vo_re, vo_im;
    real ypad_re, ypad_im, zpad_re, zpad_im, zant_re, zant_im, vpad_re, vpad_im, e_re, e_im;
    real i_dac;
    logic [3:0] b;
    logic m;
    b = bias_code;
    m = lg;
    w = 2.0 * PI * frequency_hz;

    // Power-down leaves the device terms unused, and zeros keep the block free of latches
    w_re = 0.0; w_im = 0.0; zs_re = 0.0; zs_im = 0.0; zm_re = 0.0; zm_im = 0.0; vgs_re = 0.0; vgs_im = 0.0;
    a_re = 0.0; a_im = 0.0; yl_re = 0.0; yl_im = 0.0; vd_re = 0.0; vd_im = 0.0; ko_re = 0.0; ko_im = 0.0;

    if (en) begin
      // M1 with its source coil: Zm1 = Rg + W + Zs (1 + gm W), where W = 1 / (j w Cgs) carries vgs
      w_re = 0.0;
      w_im = -1.0 / (w * c_gs[m][b]);
      zs_re = r_source[m][b];
      zs_im = w * l_source[m][b];
      c_mul(zs_re, zs_im, 1.0 + gm[m][b] * w_re, gm[m][b] * w_im, t_re, t_im);
      zm_re = r_g[m][b] + w_re + t_re;
      zm_im = w_im + t_im;

      // Gate node: gate wiring and the trigger beside M1
      c_div(1.0, 0.0, zm_re, zm_im, yg_re, yg_im);
      yg_re = yg_re + g_trigger;
      yg_im = yg_im + w * (c_gate[m][b] + c_trigger);
    end else begin
      // Unbiased LNA: no gm, its gate node and the grounded trigger as one shunt
      yg_re = g_gate_off + g_trigger_off;
      yg_im = w * (c_gate_off + c_trigger_off);
    end

    // Receive arm from the pad: gate coil in series with the gate node
    c_div(1.0, 0.0, yg_re, yg_im, re, im);
    zarm_re = r_gate_coil + re;
    zarm_im = w * l_gate_coil + im;
    c_mul(yg_re, yg_im, zarm_re, zarm_im, t_re, t_im);
    c_div(1.0, 0.0, t_re, t_im, vg_re, vg_im);

    if (en) begin
      c_mul(vg_re, vg_im, w_re, w_im, t_re, t_im);
      c_div(t_re, t_im, zm_re, zm_im, vgs_re, vgs_im);

      // Cascode, alpha / (1 + j w tau), into the tank G + j w C + 1 / (j w L)
      c_div(alpha[m][b], 0.0, 1.0, w * tau[m][b], a_re, a_im);
      yl_re = g_tank[b];
      yl_im = w * c_tank[b] - 1.0 / (w * l_tank[b]);
      c_mul(a_re, a_im, vgs_re, vgs_im, t_re, t_im);
      c_div(-gm[m][b] * t_re, -gm[m][b] * t_im, yl_re, yl_im, vd_re, vd_im);

      // Coupling capacitor into the mixer gate: 1 / (1 + Cload/Cc - j Gload / (w Cc))
      c_div(1.0, 0.0, 1.0 + load_c_ratio[b], -load_g_ratio[b] / w, ko_re, ko_im);
      c_mul(ko_re, ko_im, vd_re, vd_im, vo_re, vo_im);
    end else
      // Feedthrough of the unbiased stack, j w K from the gate
      c_mul(vg_re, vg_im, 0.0, w * feed_off, vo_re, vo_im);
    pad_gain_db = decibels(vo_re, vo_im);

    // Pad: bank, clamp, PA in receive, the LNA's pad side and the receive arm
    if (en) begin
      ypad_re = g_pad + g_pad_lna;
      ypad_im = w * (c_pad + c_pad_lna);
    end else begin
      ypad_re = g_pad_off + g_pad_lna;
      ypad_im = w * (c_pad_off + c_pad_lna);
    end
    for (int k = 0; k < 4; k++)
      if (match_code[k]) begin
        ypad_re = ypad_re + (en ? g_bit[k] : g_bit_off[k]);
        ypad_im = ypad_im + w * (en ? c_bit[k] : c_bit_off[k]);
      end
    c_div(1.0, 0.0, zarm_re, zarm_im, re, im);
    ypad_re = ypad_re + re;
    ypad_im = ypad_im + im;

    // Tester: 1 V of EMF behind R_TESTER and C_TESTER
    c_div(1.0, 0.0, ypad_re, ypad_im, zpad_re, zpad_im);
    zant_re = zpad_re;
    zant_im = zpad_im - 1.0 / (w * C_TESTER);
    c_div(zant_re - R_TESTER, zant_im, zant_re + R_TESTER, zant_im, s11_re, s11_im);
    c_div(zpad_re, zpad_im, zant_re + R_TESTER, zant_im, vpad_re, vpad_im);
    c_mul(vo_re, vo_im, vpad_re, vpad_im, e_re, e_im);
    emf_gain_db = decibels(e_re, e_im);

    // LNA current: DAC steps through the replica mirror, whose line moves with the cascode
    i_dac = i_dac_zero;
    for (int k = 0; k < 4; k++)
      if (bias_code[k]) i_dac = i_dac + i_dac_step[k];
    if (!en) i_lna_a = i_lna_off;
    else if (lg) i_lna_a = mirror_gain_low * i_dac + mirror_offset_low;
    else i_lna_a = mirror_gain * i_dac + mirror_offset;
    i_power_down_a = i_power_down;
  end

endmodule
