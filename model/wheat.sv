// Small-signal model of the WHEAT front end: gain, match and LNA current for every trim code.
module wheat #(
  parameter string PARAMETERS = "wheat_parameters.txt"
) (
  input  logic [3:0] bias_code,
  input  logic [3:0] match_code,
  input  real        frequency_hz,
  output real        pad_gain_db,
  output real        emf_gain_db,
  output real        s11_re,
  output real        s11_im,
  output real        i_lna_a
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

  // Bias DAC and LNA mirror
  real i_dac_zero, mirror_gain, mirror_offset;
  real i_dac_step [0:3];

  // Input device, cascode and tank at each bias code
  real gm [0:15];
  real c_gs [0:15];
  real r_g [0:15];
  real c_gate [0:15];
  real r_source [0:15];
  real l_source [0:15];
  real alpha [0:15];
  real tau [0:15];
  real g_tank [0:15];
  real c_tank [0:15];
  real l_tank [0:15];
  real load_c_ratio [0:15];
  real load_g_ratio [0:15];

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
  localparam int NAMES = 27;
  bit given [0:NAMES-1][0:15];

  // Entries that each name must have: 1 for a scalar, 4 for a bit, 16 for a bias code
  function automatic int entries(input int id);
    if (id == 8 || id == 9 || id == 11) return 4;
    if (id >= 14 && id <= 26) return 16;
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
      14: return "gm";
      15: return "c_gs";
      16: return "r_g";
      17: return "c_gate";
      18: return "r_source";
      19: return "l_source";
      20: return "alpha";
      21: return "tau";
      22: return "g_tank";
      23: return "c_tank";
      24: return "l_tank";
      25: return "load_c_ratio";
      default: return "load_g_ratio";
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
      0:  r_gate_coil = value;
      1:  l_gate_coil = value;
      2:  g_pad_lna = value;
      3:  c_pad_lna = value;
      4:  g_trigger = value;
      5:  c_trigger = value;
      6:  g_pad = value;
      7:  c_pad = value;
      8:  g_bit[index] = value;
      9:  c_bit[index] = value;
      10: i_dac_zero = value;
      11: i_dac_step[index] = value;
      12: mirror_gain = value;
      13: mirror_offset = value;
      14: gm[index] = value;
      15: c_gs[index] = value;
      16: r_g[index] = value;
      17: c_gate[index] = value;
      18: r_source[index] = value;
      19: l_source[index] = value;
      20: alpha[index] = value;
      21: tau[index] = value;
      22: g_tank[index] = value;
      23: c_tank[index] = value;
      24: l_tank[index] = value;
      25: load_c_ratio[index] = value;
      default: load_g_ratio[index] = value;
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
    b = bias_code;
    w = 2.0 * PI * frequency_hz;

    // M1 with its source coil: Zm1 = Rg + W + Zs (1 + gm W), where W = 1 / (j w Cgs) carries vgs
    w_re = 0.0;
    w_im = -1.0 / (w * c_gs[b]);
    zs_re = r_source[b];
    zs_im = w * l_source[b];
    c_mul(zs_re, zs_im, 1.0 + gm[b] * w_re, gm[b] * w_im, t_re, t_im);
    zm_re = r_g[b] + w_re + t_re;
    zm_im = w_im + t_im;

    // Gate node: gate wiring and the trigger beside M1
    c_div(1.0, 0.0, zm_re, zm_im, yg_re, yg_im);
    yg_re = yg_re + g_trigger;
    yg_im = yg_im + w * (c_gate[b] + c_trigger);

    // Receive arm from the pad: gate coil in series with the gate node
    c_div(1.0, 0.0, yg_re, yg_im, re, im);
    zarm_re = r_gate_coil + re;
    zarm_im = w * l_gate_coil + im;
    c_mul(yg_re, yg_im, zarm_re, zarm_im, t_re, t_im);
    c_div(1.0, 0.0, t_re, t_im, vg_re, vg_im);
    c_mul(vg_re, vg_im, w_re, w_im, t_re, t_im);
    c_div(t_re, t_im, zm_re, zm_im, vgs_re, vgs_im);

    // Cascode, alpha / (1 + j w tau), into the tank G + j w C + 1 / (j w L)
    c_div(alpha[b], 0.0, 1.0, w * tau[b], a_re, a_im);
    yl_re = g_tank[b];
    yl_im = w * c_tank[b] - 1.0 / (w * l_tank[b]);
    c_mul(a_re, a_im, vgs_re, vgs_im, t_re, t_im);
    c_div(-gm[b] * t_re, -gm[b] * t_im, yl_re, yl_im, vd_re, vd_im);

    // Coupling capacitor into the mixer gate: 1 / (1 + Cload/Cc - j Gload / (w Cc))
    c_div(1.0, 0.0, 1.0 + load_c_ratio[b], -load_g_ratio[b] / w, ko_re, ko_im);
    c_mul(ko_re, ko_im, vd_re, vd_im, vo_re, vo_im);
    pad_gain_db = decibels(vo_re, vo_im);

    // Pad: bank, clamp, PA in receive, the LNA's pad side and the receive arm
    ypad_re = g_pad + g_pad_lna;
    ypad_im = w * (c_pad + c_pad_lna);
    for (int k = 0; k < 4; k++)
      if (match_code[k]) begin
        ypad_re = ypad_re + g_bit[k];
        ypad_im = ypad_im + w * c_bit[k];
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

    // LNA current: DAC steps through the replica mirror
    i_dac = i_dac_zero;
    for (int k = 0; k < 4; k++)
      if (bias_code[k]) i_dac = i_dac + i_dac_step[k];
    i_lna_a = mirror_gain * i_dac + mirror_offset;
  end

endmodule
