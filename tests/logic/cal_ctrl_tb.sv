// Self-checking wake-up bench of cal_ctrl around the channel model.
`timescale 1ns / 1ps

module cal_ctrl_tb;

  localparam real ClockNs = 1.0e3 / 10.24;
  localparam int Window = 64;          // cycles recorded per wake-up
  localparam int MaxCycles = 30000;
  localparam real TieMargin = 0.25;    // LSB

  // EXPECTED SEQUENCE
  localparam int StartupCycles = 16;
  localparam int FinishCycles = 4;
  localparam int ReadyCycle = 46;

  function automatic int bit_cycles(input int index);
    return (index == 4 || index == 3) ? 5 : 4;
  endfunction

  // strobe is high in the last cycle of each bit
  function automatic bit strobe_expected(input int n);
    int edge_count = StartupCycles;
    for (int index = 5; index >= 0; index--) begin
      edge_count += bit_cycles(index);
      if (n == edge_count - 1) return 1'b1;
    end
    return 1'b0;
  endfunction

  // DEVICE AND MODEL
  logic clk = 1'b0;
  logic rst_n;  // asserted at 1 ns, so that the reset has an edge
  logic wake = 1'b0;
  logic code_override = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic bias_en, lna_en, comp_en, strobe, half, ready, comp;
  logic [5:0] code;
  real rf_i = 0.0;
  real rf_q = 0.0;
  real bb_out;

  cal_ctrl logic_unit (
      .clk, .rst_n, .wake, .comp, .code_override, .code_in,
      .bias_en, .lna_en, .comp_en, .strobe, .code, .half, .ready
  );

  rx_channel_model channel (
      .bias_en, .lna_en, .comp_en, .strobe, .code, .half,
      .rf_i, .rf_q, .comp, .bb_out
  );

  always #(ClockNs / 2.0) clk = ~clk;

  // CHECKS
  int failures = 0;
  int checks = 0;
  int wakeups = 0;
  string label = "set-up";

  // An unknown condition converts to 0 and fails.
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", label, what);
    end
  endtask

  task automatic finish_run();
    $display("wake-ups = %0d, checks = %0d", wakeups, checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  initial begin
    repeat (MaxCycles) @(posedge clk);
    check(1'b0, $sformatf("time-out after %0d cycles", MaxCycles));
    finish_run();
  end

  int ready_rises = 0;
  always @(posedge ready) ready_rises++;

  // RECORDING
  // Outputs are read at the falling edge after each rising edge n, counted from the first
  // rising edge that sees wake; the inputs are those that edge n saw.
  int cycle;
  logic       seen_bias[0:Window-1];
  logic       seen_lna[0:Window-1];
  logic       seen_comp_en[0:Window-1];
  logic       seen_strobe[0:Window-1];
  logic       seen_half[0:Window-1];
  logic       seen_ready[0:Window-1];
  logic [5:0] seen_code[0:Window-1];
  logic       seen_startup[0:Window-1];  // controller's own state, since no port marks the end of start-up
  logic       given_override[0:Window-1];
  logic [5:0] given_code_in[0:Window-1];

  task automatic step();
    @(posedge clk);
    cycle++;
    if (cycle >= 0 && cycle < Window) begin
      given_override[cycle] = code_override;
      given_code_in[cycle] = code_in;
    end
    @(negedge clk);
    if (cycle >= 0 && cycle < Window) begin
      seen_bias[cycle] = bias_en;
      seen_lna[cycle] = lna_en;
      seen_comp_en[cycle] = comp_en;
      seen_strobe[cycle] = strobe;
      seen_half[cycle] = half;
      seen_ready[cycle] = ready;
      seen_code[cycle] = code;
      seen_startup[cycle] = (logic_unit.state.name() == "STARTUP");
    end
  endtask

  task automatic record_until(input int last);
    while (cycle < last) step();
  endtask

  task automatic start_wakeup(input string name);
    label = name;
    @(negedge clk);
    wake = 1'b1;
    cycle = -1;
    ready_rises = 0;
    wakeups++;
  endtask

  task automatic check_power_down(input string when);
    check({bias_en, lna_en, comp_en, strobe, half, ready} === 6'b0 && code === 6'd32,
          $sformatf("outputs not powered down %s (bias_en %b lna_en %b comp_en %b strobe %b half %b ready %b code %0d)",
                    when, bias_en, lna_en, comp_en, strobe, half, ready, code));
  endtask

  // wake falls after a falling edge; the next rising edge must power everything down
  task automatic drop_wake();
    wake = 1'b0;
    code_override = 1'b0;
    @(posedge clk);
    @(negedge clk);
    check_power_down("at the first edge after wake fell");
    repeat (3) @(negedge clk);
    check_power_down("with wake low");
  endtask

  // OFFSETS
  // The DAC as the model computes it.
  function automatic real dac_level(input real steps_from_mid, input bit half_on);
    return channel.dac_mid + (steps_from_mid >= 0.0 ? channel.lsb_up : channel.lsb_down) * steps_from_mid
           + (half_on ? channel.half_step : 0.0);
  endfunction

  // Output less the DAC, read from the model with the LNA off as in the search.
  task automatic read_base(output real base);
    #2 base = channel.v_target - channel.v_dac;
  endtask

  // Sets the OTA offset so that the output at code position x (real), half unit on, plus the
  // comparator offset crosses zero there. The OTA's gain to the output is read from the model.
  task automatic place(input real position, input real comparator);
    real base_zero, base_one, wanted;
    channel.comp_offset = comparator;
    channel.ota_offset = 0.0;
    read_base(base_zero);
    channel.ota_offset = 1e-3;
    read_base(base_one);
    wanted = -comparator - dac_level(position - 32.0, 1'b1);
    channel.ota_offset = 1e-3 * (wanted - base_zero) / (base_one - base_zero);
  endtask

  // Ideal code: the largest code whose settled output, half unit on, plus the comparator offset,
  // is below zero (0 when none is); margin is the smallest distance of any code from that zero.
  int ideal;
  real margin_lsb;

  task automatic find_ideal();
    real base, level, lsb;
    read_base(base);
    ideal = 0;
    margin_lsb = 1e9;
    for (int c = 0; c < 64; c++) begin
      level = base + dac_level(real'(c) - 32.0, 1'b1) + channel.comp_offset;
      lsb = c >= 32 ? channel.lsb_up : channel.lsb_down;
      if (level < 0.0) ideal = c;
      if ((level < 0.0 ? -level : level) / lsb < margin_lsb) margin_lsb = (level < 0.0 ? -level : level) / lsb;
    end
    check(margin_lsb >= TieMargin, $sformatf("case within %.3f LSB of a decision tie", margin_lsb));
  endtask

  // SEQUENCE CHECK
  // take: edge at which the override was taken, or -1 for a whole search
  task automatic check_wakeup(input int take);
    int first_unknown, startup_end, search_end, lna_rise, ready_edge, comp_en_fall, pulses, width, decisions;
    int decision[0:7];
    bit ok;

    first_unknown = -1;
    for (int n = Window - 1; n >= 0; n--) begin
      if ($isunknown({seen_bias[n], seen_lna[n], seen_comp_en[n], seen_strobe[n], seen_half[n], seen_ready[n],
                      seen_code[n], seen_startup[n]}))
        first_unknown = n;
    end
    check(first_unknown < 0, $sformatf("unknown output after edge %0d", first_unknown));

    // start-up from edge 0, its code mid-scale with the half unit on
    check(seen_startup[0] === 1'b1 && seen_bias[0] === 1'b1 && seen_comp_en[0] === 1'b1,
          "start-up, bias_en and comp_en do not begin at the first edge that sees wake");
    startup_end = -1;
    for (int n = Window - 1; n >= 0; n--) if (seen_startup[n] !== 1'b1) startup_end = n;
    check(startup_end == StartupCycles, $sformatf("start-up took %0d cycles", startup_end));
    ok = 1'b1;
    for (int n = 0; n < StartupCycles; n++) ok &= (seen_code[n] === 6'd32);
    check(ok, "code not 32 through start-up");
    ok = 1'b1;
    for (int n = 0; n < Window; n++) ok &= (seen_bias[n] === 1'b1);
    check(ok, "bias_en fell during the wake-up");

    // strobe pulses, each ending with its bit's decision
    pulses = 0;
    decisions = 0;
    for (int n = 0; n < Window; n++) begin
      if (seen_strobe[n] === 1'b1 && (n == 0 || seen_strobe[n-1] !== 1'b1)) begin
        pulses++;
        width = 0;
        while (n + width < Window && seen_strobe[n+width] === 1'b1) width++;
        check(width == 1, $sformatf("strobe high for %0d cycles from edge %0d", width, n));
        if (decisions < 8) decision[decisions] = n + width;
        decisions++;
      end
    end

    if (take < 0) begin
      check(pulses == 6, $sformatf("%0d strobes in the search", pulses));
      if (pulses == 6) begin
        for (int index = 5; index >= 0; index--) begin
          width = decision[5-index] - (index == 5 ? startup_end : decision[4-index]);
          check(width == bit_cycles(index), $sformatf("bit %0d took %0d cycles", index, width));
        end
      end
      search_end = pulses == 6 ? decision[5] : -1;
    end else begin
      ok = 1'b1;
      for (int n = 0; n < take && n < Window; n++) ok &= (seen_strobe[n] === strobe_expected(n));
      check(ok, "strobe before the override differs from a whole search");
      ok = 1'b1;
      for (int n = take; n < Window; n++) ok &= (seen_strobe[n] === 1'b0);
      check(ok, "strobe once the override had taken");
      search_end = take;
    end

    // finish: half unit off and LNA on together, ready four cycles later
    lna_rise = -1;
    for (int n = Window - 1; n >= 0; n--) if (seen_lna[n] === 1'b1) lna_rise = n;
    check(lna_rise == search_end && search_end >= 0,
          $sformatf("lna_en rose at edge %0d, the search ended at edge %0d", lna_rise, search_end));
    ok = 1'b1;
    for (int n = 0; n < Window; n++) ok &= (seen_lna[n] === (search_end >= 0 && n >= search_end));
    check(ok, "lna_en not low through start-up and search and high after");
    ok = 1'b1;
    for (int n = 0; n < Window; n++) ok &= (seen_half[n] === !(search_end >= 0 && n >= search_end));
    check(ok, "half not on through start-up and search and off after");

    ready_edge = -1;
    for (int n = Window - 1; n >= 0; n--) if (seen_ready[n] === 1'b1) ready_edge = n;
    check(ready_edge - search_end == FinishCycles && search_end >= 0,
          $sformatf("finish took %0d cycles", ready_edge - search_end));
    check(ready_edge == (take < 0 ? ReadyCycle : take + FinishCycles),
          $sformatf("ready rose at edge %0d", ready_edge));
    check(ready_rises == 1, $sformatf("ready rose %0d times", ready_rises));
    ok = 1'b1;
    for (int n = 0; n < Window; n++) ok &= (seen_ready[n] === (ready_edge >= 0 && n >= ready_edge));
    check(ok, "ready fell after it rose");
    comp_en_fall = -1;
    for (int n = Window - 1; n >= 0; n--) if (seen_comp_en[n] === 1'b0) comp_en_fall = n;
    check(comp_en_fall == ready_edge, $sformatf("comp_en fell at edge %0d", comp_en_fall));

    // code: the search's result, or code_in while the override is high, else held
    if (search_end >= 0 && search_end < Window) begin
      if (take < 0) begin
        check(seen_code[search_end] === ideal[5:0],
              $sformatf("code %0d, ideal %0d", seen_code[search_end], ideal));
      end else begin
        check(seen_code[take] === given_code_in[take],
              $sformatf("code %0d at the override, code_in %0d", seen_code[take], given_code_in[take]));
      end
      ok = 1'b1;
      for (int n = search_end + 1; n < Window; n++) begin
        ok &= (seen_code[n] === (given_override[n] === 1'b1 ? given_code_in[n] : seen_code[n-1]));
      end
      check(ok, "code after the search did not follow code_in under the override or hold without it");
    end

    if (take < 0)
      $display("%-48s code %2d, ideal %2d, margin %.2f LSB, ready at edge %0d", label,
               seen_code[search_end < 0 ? Window - 1 : search_end], ideal, margin_lsb, ready_edge);
    else
      $display("%-48s code %2d from code_in at edge %0d, ready at edge %0d", label, seen_code[take], take,
               ready_edge);
  endtask

  // the placement and the ideal code must agree
  task automatic place_and_judge(input real position, input real comparator);
    int expected;
    place(position, comparator);
    find_ideal();
    expected = position < 0.0 ? 0 : position > 63.0 ? 63 : int'($floor(position));
    check(ideal == expected, $sformatf("placed at %.1f, the ideal code is %0d", position, ideal));
  endtask

  // one whole wake-up with the search acting
  task automatic search_case(input string name, input real position, input real comparator);
    label = name;
    place_and_judge(position, comparator);
    start_wakeup(name);
    record_until(Window - 1);
    check_wakeup(-1);
    drop_wake();
  endtask

  // wake dropped after edge at_cycle - 1, then a whole wake-up at another crossing
  task automatic drop_case(input string phase, input int at_cycle, input real next_position);
    place(63.0 - next_position, 1.7e-3);
    start_wakeup($sformatf("wake dropped in %s", phase));
    record_until(at_cycle - 1);
    drop_wake();
    search_case($sformatf("whole wake-up after a drop in %s", phase), next_position, 1.7e-3);
  endtask

  // reset asserted mid-cycle, some nanoseconds after a falling edge
  task automatic assert_reset(input string phase);
    #(20) rst_n = 1'b0;
    #(1) check_power_down($sformatf("1 ns after reset was asserted in %s", phase));
    repeat (4) @(negedge clk);
    check_power_down($sformatf("with reset held, asserted in %s", phase));
  endtask

  // Reset asserted after edge at_cycle, then a whole wake-up at another crossing. With wake kept
  // high through the release, that wake-up begins at the first edge after the release.
  task automatic reset_case(input string phase, input int at_cycle, input bit keep_wake, input real next_position);
    place(63.0 - next_position, 1.7e-3);
    start_wakeup($sformatf("reset in %s", phase));
    record_until(at_cycle);
    assert_reset(phase);
    label = $sformatf("whole wake-up after reset in %s%s", phase, keep_wake ? ", wake high" : "");
    place_and_judge(next_position, 1.7e-3);
    if (!keep_wake) wake = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    if (keep_wake) begin
      cycle = -1;
      ready_rises = 0;
      wakeups++;
    end else begin
      start_wakeup(label);
    end
    record_until(Window - 1);
    check_wakeup(-1);
    drop_wake();
  endtask

  // RUN
  string params;
  integer params_file;
  real lsb;
  int take_edges[0:3] = '{17, 20, 29, 41};

  initial begin
    if (!$value$plusargs("model_params=%s", params)) begin
      check(1'b0, "no +model_params=FILE");
      finish_run();
    end
    params_file = $fopen(params, "r");
    if (params_file == 0) begin
      check(1'b0, $sformatf("cannot open %s", params));
      finish_run();
    end
    $fclose(params_file);

    // power-up: outputs known from the reset on
    #(1) rst_n = 1'b0;
    #(2) check_power_down("in reset at power-up");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_power_down("after reset with wake low");

    // every code and beyond each end, the zero crossing halfway between two codes
    for (int k = -3; k <= 66; k++) begin
      search_case($sformatf("crossing at code %.1f", real'(k) + 0.5), real'(k) + 0.5, 1.7e-3);
    end
    search_case("crossing at code -40.5", -40.5, 1.7e-3);
    search_case("crossing at code 110.5", 110.5, 1.7e-3);

    // crossings off the half-way point
    search_case("crossing at code 9.3", 9.3, 1.7e-3);
    search_case("crossing at code 9.7", 9.7, 1.7e-3);
    search_case("crossing at code 31.3", 31.3, 1.7e-3);
    search_case("crossing at code 31.7", 31.7, 1.7e-3);
    search_case("crossing at code 32.3", 32.3, 1.7e-3);
    search_case("crossing at code 32.7", 32.7, 1.7e-3);
    search_case("crossing at code 54.3", 54.3, 1.7e-3);
    search_case("crossing at code 54.7", 54.7, 1.7e-3);

    // comparator offsets of both signs, crossing kept
    search_case("comparator -4 mV, crossing at 12.5", 12.5, -4e-3);
    search_case("comparator +4 mV, crossing at 12.5", 12.5, 4e-3);
    search_case("comparator -4 mV, crossing at 50.5", 50.5, -4e-3);
    search_case("comparator +4 mV, crossing at 50.5", 50.5, 4e-3);

    // comparator offsets of both signs moving the crossing by two codes
    label = "comparator +2 LSB from a crossing at 20.5";
    lsb = channel.lsb_down;
    place(20.5, 0.0);
    channel.comp_offset = 2.0 * lsb;
    find_ideal();
    check(ideal == 18, $sformatf("a comparator offset of +2 LSB gave ideal %0d, not 18", ideal));
    start_wakeup("comparator +2 LSB from a crossing at 20.5");
    record_until(Window - 1);
    check_wakeup(-1);
    drop_wake();
    label = "comparator -2 LSB from a crossing at 45.5";
    lsb = channel.lsb_up;
    place(45.5, 0.0);
    channel.comp_offset = -2.0 * lsb;
    find_ideal();
    check(ideal == 47, $sformatf("a comparator offset of -2 LSB gave ideal %0d, not 47", ideal));
    start_wakeup("comparator -2 LSB from a crossing at 45.5");
    record_until(Window - 1);
    check_wakeup(-1);
    drop_wake();

    // WAKE DROPPED AND RAISED AGAIN
    drop_case("start-up", 8, 3.5);
    drop_case("the search", 27, 60.5);
    drop_case("the search at the last strobe", 42, 27.5);
    drop_case("finish", 44, 36.5);

    // RESET IN EACH PHASE
    label = "reset while off";
    assert_reset("off");
    rst_n = 1'b1;
    search_case("whole wake-up after reset while off", 44.5, 1.7e-3);
    reset_case("start-up", 8, 1'b1, 19.5);
    reset_case("start-up", 12, 1'b0, 6.5);
    reset_case("the search", 30, 1'b0, 58.5);
    reset_case("the search", 37, 1'b1, 25.5);
    reset_case("finish", 43, 1'b1, 1.5);
    reset_case("finish", 45, 1'b0, 40.5);
    reset_case("done", 55, 1'b0, 33.5);
    reset_case("done", 60, 1'b1, 52.5);

    // CODE OVERRIDE
    // Taken at the end of start-up, then code follows code_in while the override stays high
    // and holds once it falls.
    place(30.5, 1.7e-3);
    code_override = 1'b1;
    code_in = 6'd45;
    start_wakeup("override from before wake");
    record_until(50);
    for (int k = 0; k < 8; k++) begin
      code_in = 6'(7 * k + 3);
      step();
    end
    code_override = 1'b0;
    while (cycle < Window - 1) begin
      code_in = ~code_in;
      step();
    end
    check_wakeup(StartupCycles);
    drop_wake();

    place(30.5, 1.7e-3);
    code_in = 6'd7;
    start_wakeup("override raised in start-up");
    record_until(7);
    code_override = 1'b1;
    record_until(Window - 1);
    check_wakeup(StartupCycles);
    drop_wake();

    // raised and dropped again before the end of start-up: a whole search
    label = "override only inside start-up";
    place_and_judge(22.5, 1.7e-3);
    code_in = 6'd60;
    start_wakeup(label);
    record_until(4);
    code_override = 1'b1;
    record_until(10);
    code_override = 1'b0;
    record_until(Window - 1);
    check_wakeup(-1);
    drop_wake();

    // raised during the search: at its first cycle, at a decision edge, mid-bit, at the last strobe
    for (int i = 0; i < 4; i++) begin
      place(40.5, 1.7e-3);
      code_in = 6'(11 * i + 5);
      start_wakeup($sformatf("override raised at search edge %0d", take_edges[i]));
      record_until(take_edges[i] - 1);
      code_override = 1'b1;
      record_until(take_edges[i] + 6);
      code_in = 6'd63;
      step();
      code_in = 6'd0;
      record_until(Window - 1);
      check_wakeup(take_edges[i]);
      drop_wake();
    end

    // a whole search, then the override in finish and after ready
    label = "override raised in finish";
    place_and_judge(14.5, 1.7e-3);
    code_in = 6'd50;
    start_wakeup(label);
    record_until(42);
    code_override = 1'b1;
    record_until(44);
    code_in = 6'd51;
    record_until(Window - 1);
    check_wakeup(-1);
    drop_wake();

    label = "override raised after ready";
    place_and_judge(48.5, 1.7e-3);
    start_wakeup(label);
    record_until(49);
    code_override = 1'b1;
    for (int k = 0; k < 6; k++) begin
      code_in = 6'(13 * k + 2);
      step();
    end
    code_override = 1'b0;
    code_in = 6'd21;
    record_until(Window - 1);
    check_wakeup(-1);
    drop_wake();

    finish_run();
  end

endmodule
