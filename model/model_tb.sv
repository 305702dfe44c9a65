// Runs the channel model with cal_ctrl for the model bench and prints its figures.
`timescale 1ns / 1ps

module model_tb;

  localparam real Pi = 3.141592653589793;
  localparam real ClockNs = 1.0e3 / 10.24;
  localparam real WakeNs = 200.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic wake = 1'b0;
  logic bias_en, lna_en, comp_en, strobe, half, ready, comp;
  logic [5:0] code;
  real rf_i = 0.0;
  real rf_q = 0.0;
  real bb_out;

  // direct drive of the channel, for the tone runs
  logic direct = 1'b0;
  logic [5:0] code_in = 6'd32;

  cal_ctrl logic_unit (
      .clk, .rst_n, .wake, .comp,
      .code_override(direct), .code_in,
      .bias_en, .lna_en, .comp_en, .strobe, .code, .half, .ready
  );

  rx_channel_model channel (
      .bias_en, .lna_en, .comp_en, .strobe, .code, .half,
      .rf_i, .rf_q, .comp, .bb_out
  );

  always #(ClockNs / 2.0) clk = ~clk;

  // TONE ANALYSIS
  // Sine and cosine sums of a signal over a window that holds whole periods of every tone.
  real sum_c[0:3], sum_s[0:3], freq[0:3];
  integer samples;
  logic analysing = 1'b0;
  logic at_output = 1'b0;      // every sum reads bb_out, not the TIA input current
  real peak_high, peak_low;    // extremes of the TIA's linear output over the window

  task automatic clear_sums();
    for (int i = 0; i < 4; i++) begin
      sum_c[i] = 0.0;
      sum_s[i] = 0.0;
    end
    samples = 0;
    peak_high = -1e9;
    peak_low = 1e9;
  endtask

  function automatic real amplitude(input int i);
    return 2.0 * $sqrt(sum_c[i] ** 2 + sum_s[i] ** 2) / samples;
  endfunction

  // input tones above the LO, available volts per tone
  real tone_a = 0.0;
  real tone_f1 = 0.0;
  real tone_f2 = 0.0;
  real signal;
  always #1 begin
    rf_i = tone_a * ($cos(2.0 * Pi * tone_f1 * $realtime * 1e-9)
                     + (tone_f2 > 0.0 ? $cos(2.0 * Pi * tone_f2 * $realtime * 1e-9) : 0.0));
    rf_q = tone_a * ($sin(2.0 * Pi * tone_f1 * $realtime * 1e-9)
                     + (tone_f2 > 0.0 ? $sin(2.0 * Pi * tone_f2 * $realtime * 1e-9) : 0.0));
    if (analysing) begin
      for (int i = 0; i < 4; i++) begin
        signal = (at_output || (i == 0 && tone_f2 == 0.0)) ? bb_out : channel.i_tia;
        sum_c[i] += signal * $cos(2.0 * Pi * freq[i] * $realtime * 1e-9);
        sum_s[i] += signal * $sin(2.0 * Pi * freq[i] * $realtime * 1e-9);
      end
      samples++;
      if (channel.v_linear > peak_high) peak_high = channel.v_linear;
      if (channel.v_linear < peak_low) peak_low = channel.v_linear;
    end
  end

  function automatic real dbm(input real available_volts);
    return 10.0 * $log10(available_volts ** 2 / (2.0 * 50.0) / 1e-3);
  endfunction

  // RUNS
  real t_ready, offset_before, amp_f1, amp_f2, amp_low, amp_high, iip3_low, iip3_high, p_in;
  real zt_tone, level_dbm;

  initial begin
    if ($test$plusargs("gain")) begin
      // 1 mV available at 1 MHz from the LO (+tone_hz=F for another offset, +tone_v=V for another
      // level), read at the TIA output and as the TIA input current times Z_T, as the gain bench reads it
      direct = 1'b1;
      #(50) rst_n = 1'b1;
      wake = 1'b1;
      wait (ready);
      if (!$value$plusargs("tone_v=%f", tone_a)) tone_a = 1e-3;
      if (!$value$plusargs("tone_hz=%f", tone_f1)) tone_f1 = 1e6;
      if (tone_f1 < 1e5 || tone_f1 > 1e8) $fatal(1, "+tone_hz must lie from 100 kHz to 100 MHz");
      freq[0] = tone_f1;
      freq[1] = tone_f1;
      #(5000);
      clear_sums();
      analysing = 1'b1;
      #(1e10 / tone_f1);
      analysing = 1'b0;
      zt_tone = channel.zt0 / $sqrt(1.0 + (tone_f1 / channel.pole_hz) ** 2);
      $display("gain_model_db = %.4f", 20.0 * $log10(amplitude(0) / tone_a));
      $display("gain_current_db = %.4f", 20.0 * $log10(amplitude(1) * zt_tone / tone_a));
      $finish;
    end

    if ($test$plusargs("twotone")) begin
      // two tones 100 and 120 kHz from the LO; products at 80 and 140 kHz, read at the TIA input
      // 3 mV available per tone, or +tone_v=V
      direct = 1'b1;
      #(50) rst_n = 1'b1;
      wake = 1'b1;
      wait (ready);
      if (!$value$plusargs("tone_v=%f", tone_a)) tone_a = 3e-3;
      tone_f1 = 100e3;
      tone_f2 = 120e3;
      freq[0] = 100e3;
      freq[1] = 120e3;
      freq[2] = 80e3;
      freq[3] = 140e3;
      #(20000);
      clear_sums();
      analysing = 1'b1;
      #(50000);
      analysing = 1'b0;
      p_in = dbm(tone_a);
      amp_f1 = amplitude(0);
      amp_f2 = amplitude(1);
      amp_low = amplitude(2);
      amp_high = amplitude(3);
      if (amp_low <= 0.0 || amp_high <= 0.0) $fatal(1, "no third-order product in the two-tone run");
      iip3_low = p_in + 10.0 * $log10(amp_f1 / amp_low);
      iip3_high = p_in + 10.0 * $log10(amp_f2 / amp_high);
      $display("tone_dbm = %.3f", p_in);
      $display("fundamental_a = %.6e", amp_f1);
      $display("im3_low_a = %.6e", amp_low);
      $display("im3_low_dbc = %.3f", 20.0 * $log10(amp_low / amp_f1));
      $display("im3_high_dbc = %.3f", 20.0 * $log10(amp_high / amp_f2));
      $display("iip3_dbm = %.3f", iip3_low < iip3_high ? iip3_low : iip3_high);
      $finish;
    end

    if ($test$plusargs("compression")) begin
      // trimmed, then a tone 1 MHz from the LO at -50 dBm and from -40 to -24 dBm in 0.5 dB steps,
      // 1 us to settle and one period read at bb_out for each
      #(50) rst_n = 1'b1;
      wake = 1'b1;
      wait (ready);
      at_output = 1'b1;
      tone_f1 = 1e6;
      freq[0] = tone_f1;
      for (int step = -1; step <= 32; step++) begin
        level_dbm = step < 0 ? -50.0 : -40.0 + 0.5 * step;
        tone_a = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (level_dbm / 10.0));
        #(1000);
        clear_sums();
        analysing = 1'b1;
        #(1e9 / tone_f1);
        analysing = 1'b0;
        $display("level_point %.2f %.6e %.6e %.6e %.6e", level_dbm, tone_a, amplitude(0), peak_high, peak_low);
      end
      $finish;
    end

    if ($test$plusargs("blockers")) begin
      // trimmed, then tones 5 and 9.5 MHz from the LO at -45 and -40 dBm each; the product at
      // 0.5 MHz is read at bb_out over 2 us, whole periods of every tone. Last, a -50 dBm tone at
      // 0.5 MHz gives the in-band gain that refers the product to the input.
      #(50) rst_n = 1'b1;
      wake = 1'b1;
      wait (ready);
      at_output = 1'b1;
      tone_f1 = 5e6;
      tone_f2 = 9.5e6;
      freq[0] = 0.5e6;
      freq[1] = 5e6;
      freq[2] = 9.5e6;
      freq[3] = 14e6;
      for (int step = 0; step < 2; step++) begin
        level_dbm = -45.0 + 5.0 * step;
        tone_a = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (level_dbm / 10.0));
        #(1000);
        clear_sums();
        analysing = 1'b1;
        #(2000);
        analysing = 1'b0;
        $display("im3_point %.2f %.6e %.6e %.6e %.6e", level_dbm, tone_a, amplitude(0), amplitude(1), amplitude(2));
      end
      tone_f1 = 0.5e6;
      tone_f2 = 0.0;
      tone_a = 1e-3;
      #(1000);
      clear_sums();
      analysing = 1'b1;
      #(2000);
      analysing = 1'b0;
      $display("inband_point %.6e %.6e %.6e", tone_f1, tone_a, amplitude(0));
      $finish;
    end

    if ($test$plusargs("wakeup")) begin
      // wake-up with the search acting; +lna_off holds the LNA off in the model
      #(50) rst_n = 1'b1;
      #(WakeNs - 50) wake = 1'b1;
      wait (logic_unit.strobe);
      offset_before = bb_out;
      wait (ready);
      t_ready = $realtime;
      #(500);
      $display("offset_before_trim_mv = %.3f", 1e3 * offset_before);
      $display("final_code = %0d", code);
      $display("wake_us = %.4f", (t_ready - WakeNs) * 1e-3);
      $display("offset_after_trim_mv = %.3f", 1e3 * (bb_out < 0.0 ? -bb_out : bb_out));
      $display("trim_margin_mv = %.3f", 1e3 * channel.trim_margin());
      $finish;
    end

    $fatal(1, "give +gain, +twotone, +compression, +blockers or +wakeup");
  end

  initial begin
    #(200000);
    $fatal(1, "model run did not finish");
  end

endmodule
