// Prints the model in each mode at every bias and match code and the three band frequencies.
module wheat_tb;
  logic en, lg;
  logic [3:0] bias_code, match_code;
  real frequency_hz, pad_gain_db, emf_gain_db, s11_re, s11_im, i_lna_a, i_power_down_a;

  function automatic real band(input int index);
    case (index)
      0: return 2.40e9;
      1: return 2.44e9;
      default: return 2.48e9;
    endcase
  endfunction

  wheat #(.PARAMETERS("wheat_parameters.txt")) dut (
    .en, .lg, .bias_code, .match_code, .frequency_hz,
    .pad_gain_db, .emf_gain_db, .s11_re, .s11_im, .i_lna_a, .i_power_down_a
  );

  initial begin
    #1;
    for (int mode = 0; mode < 4; mode++)
      for (int bias = 0; bias < 16; bias++)
        for (int match = 0; match < 16; match++)
          for (int f = 0; f < 3; f++) begin
            en = mode < 2;
            lg = mode % 2 == 1;
            bias_code = 4'(bias);
            match_code = 4'(match);
            frequency_hz = band(f);
            #1;
            $display("model %0d %0d %0d %0d %.6e %.6f %.6f %.8f %.8f %.8e %.8e", en, lg, bias, match,
                     frequency_hz, pad_gain_db, emf_gain_db, s11_re, s11_im, i_lna_a, i_power_down_a);
          end
    $finish;
  end
endmodule
