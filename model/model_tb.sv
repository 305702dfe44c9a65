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

  task automatic clear_sums();
    for (int i = 0; i < 4; i++) begin
      sum_c[i] = 0.0;
      sum_s[i] = 0.0;
    end
    samples = 0;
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
        signal = (i == 0 && tone_f2 == 0.0) ? bb_out : channel.i_tia;
        sum_c[i] += signal * $cos(2.0 * Pi * freq[i] * $realtime * 1e-9);
        sum_s[i] += signal * $sin(2.0 * Pi * freq[i] * $realtime * 1e-9);
      end
      samples++;
    end
  end

  function automatic real dbm(input real available_volts);
    return 10.0 * $log10(available_volts ** 2 / (2.0 * 50.0) / 1e-3);
  endfunction

  // RUNS
  real t_ready, offset_before, amp_f1, amp_f2, amp_low, amp_high, iip3_low, iip3_high, p_in;

  initial begin
    if ($test$plusargs("gain")) begin
      // 1 mV available at 1 MHz from the LO (+tone_hz=F for another offset), read at the TIA output
      direct = 1'b1;
      #(50) rst_n = 1'b1;
      wake = 1'b1;
      wait (ready);
      tone_a = 1e-3;
      if (!$value$plusargs("tone_hz=%f", tone_f1)) tone_f1 = 1e6;
      if (tone_f1 < 1e5 || tone_f1 > 1e8) $fatal(1, "+tone_hz must lie from 100 kHz to 100 MHz");
      freq[0] = tone_f1;
      #(5000);
      clear_sums();
      analysing = 1'b1;
      #(1e10 / tone_f1);
      analysing = 1'b0;
      $display("gain_model_db = %.4f", 20.0 * $log10(amplitude(0) / tone_a));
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

    $fatal(1, "give +gain, +twotone or +wakeup");
  end

  initial begin
    #(200000);
    $fatal(1, "model run did not finish");
  end

endmodule
