// Reset test of cal_ctrl: every output known from the first reset on, whatever the inputs do.
`timescale 1ns / 1ps

module reset_tb;

  localparam real ClockNs = 1.0e3 / 10.24;
  localparam int HeldCycles = 300;      // first reset, inputs unknown or toggling
  localparam int RunCycles = 6000;      // after the release
  localparam int ResetEvery = 1500;     // later resets, asserted mid-cycle
  localparam int ListedUnknowns = 20;

  logic clk = 1'b0;
  logic rst_n;  // unknown until the first reset
  logic wake, comp, code_override;
  logic [5:0] code_in;
  logic bias_en, lna_en, comp_en, strobe, half, ready;
  logic [5:0] code;

  cal_ctrl logic_unit (
      .clk, .rst_n, .wake, .comp, .code_override, .code_in,
      .bias_en, .lna_en, .comp_en, .strobe, .code, .half, .ready
  );

  always #(ClockNs / 2.0) clk = ~clk;

  integer seed = 715;

  function automatic int pick(input int range);
    return ($random(seed) & 32'h7fff_ffff) % range;
  endfunction

  function automatic logic unknown_or_bit();
    case (pick(3))
      0: return 1'bx;
      1: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  // SAMPLING
  // Each sample is taken 1 ps after a clock edge or an output change, once every output
  // that moves in that time step has moved.
  logic counting = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;

  task automatic sample(input string cause);
    int unknown;
    unknown = int'($isunknown(bias_en)) + int'($isunknown(lna_en)) + int'($isunknown(comp_en))
              + int'($isunknown(strobe)) + int'($isunknown(code)) + int'($isunknown(half))
              + int'($isunknown(ready));
    samples++;
    if (unknown > 0 && unknown_outputs < ListedUnknowns)
      $display("%.3f ns, %s: %0d unknown (bias_en %b lna_en %b comp_en %b strobe %b code %b half %b ready %b, rst_n %b)",
               $realtime, cause, unknown, bias_en, lna_en, comp_en, strobe, code, half, ready, rst_n);
    unknown_outputs += unknown;
  endtask

  always @(clk) begin
    if (counting) begin
      #0.001;
      sample("clock edge");
    end
  end

  always @(bias_en, lna_en, comp_en, strobe, code, half, ready) begin
    if (counting) begin
      #0.001;
      sample("output change");
    end
  end

  // EXERCISE
  int clock_count = 0;
  int resets = 0;
  int long_wakeups = 0;   // long enough to reach ready
  int override_raises = 0;
  int ready_rises = 0;
  always @(posedge clk) clock_count++;
  always @(posedge ready) ready_rises++;

  // inputs unknown or toggling at random times while reset is held
  task automatic hold_reset(input int cycles);
    int last;
    last = clock_count + cycles;
    while (clock_count < last) begin
      #(ClockNs / 4.0 * (0.25 + 0.5 * pick(100) / 100.0));
      wake = unknown_or_bit();
      comp = unknown_or_bit();
      code_override = unknown_or_bit();
      for (int b = 0; b < 6; b++) code_in[b] = unknown_or_bit();
      if (pick(8) == 0) {wake, comp, code_override, code_in} = 'x;
    end
  endtask

  // After the release the inputs are known: the search takes comp as the decision, so an
  // unknown comp would rightly give an unknown code bit.
  task automatic known_inputs();
    wake = 1'b0;
    comp = 1'b0;
    code_override = 1'b0;
    code_in = 6'd32;
  endtask

  // one wake-up of random length, a quarter of them with the override raised at a random cycle
  task automatic random_wakeup();
    int length, override_at;
    length = 2 + pick(70);
    override_at = pick(4) == 0 ? pick(length) : -1;
    if (length > 50) long_wakeups++;
    if (override_at >= 0) override_raises++;
    @(negedge clk) wake = 1'b1;
    for (int n = 0; n < length; n++) begin
      @(negedge clk);
      comp = pick(2);
      code_in = pick(64);
      if (n == override_at) code_override = 1'b1;
    end
    wake = 1'b0;
    code_override = pick(2);
    repeat (1 + pick(6)) @(negedge clk) comp = pick(2);
    code_override = 1'b0;
  endtask

  initial begin
    {wake, comp, code_override, code_in} = 'x;
    #(13) rst_n = 1'b0;
    counting = 1'b1;
    resets++;
    #0.001 sample("first reset");
    hold_reset(HeldCycles);

    for (int run_end = clock_count + RunCycles; clock_count < run_end;) begin
      known_inputs();
      #(17) rst_n = 1'b1;
      while (clock_count < run_end && clock_count < resets * ResetEvery) random_wakeup();
      if (clock_count < run_end) begin
        #(ClockNs * (0.1 + 0.8 * pick(100) / 100.0)) rst_n = 1'b0;
        resets++;
        hold_reset(50);
      end
    end

    $display("samples = %0d, resets = %0d, wake-ups long enough for ready = %0d, with the override = %0d, ready rises = %0d",
             samples, resets, long_wakeups, override_raises, ready_rises);
    if (samples < 1000 || long_wakeups < 20 || override_raises < 10 || resets < 3)
      $fatal(1, "the stimulus exercised too little of the logic to judge its reset");
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    repeat (2 * (HeldCycles + RunCycles)) @(posedge clk);
    $fatal(1, "reset test did not finish");
  end

endmodule
