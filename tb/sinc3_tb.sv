// ------------------------------------------------------------------------------
// sinc3_tb.sv  --  self-checking testbench for the sinc3 decimator
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sinc3_tb;

  localparam int PERIOD     = 10;
  localparam int HISTORY    = 1024;
  localparam int LATENCY    = 3;
  localparam int MIN_WORDS  = 60;
  localparam int MAX_REPORT = 20;

  localparam int ONES    = 0;
  localparam int ZEROS   = 1;
  localparam int DENSITY = 2;
  localparam int RANDOM  = 3;

  logic               clk   = 1'b0;
  logic               rst_n;
  logic               ratio = 1'b0;
  logic               din   = 1'b0;
  logic signed [25:0] word;
  logic               valid;

  sinc3 dut (
    .clk   (clk),
    .rst_n (rst_n),
    .ratio (ratio),
    .din   (din),
    .word  (word),
    .valid (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Reference model, direct convolution
  // ----------------------------------------------------------------------------
  longint impulse [0:1][0:765];
  int     taps    [0:1];
  int     history [0:HISTORY-1];

  int     taken;
  bit     model_armed;
  bit     model_ratio;
  int     pending_wait;
  longint pending_word;
  bit     expect_valid;
  longint expect_word;

  int     failures       = 0;
  int     unknown_outputs = 0;
  int     words_checked  = 0;
  int     clears_seen    = 0;
  bit     released       = 1'b0;

  function automatic int decimation(input bit select);
    return select ? 256 : 64;
  endfunction

  // Three boxcars of length R convolved, built tap by tap.
  task automatic build_impulse(input bit select);
    int     rate;
    longint pair [0:510];
    longint total;

    rate         = decimation(select);
    taps[select] = 3 * rate - 2;
    for (int n = 0; n < 2 * rate - 1; n++) begin
      pair[n] = 0;
      for (int a = 0; a < rate; a++)
        if (n - a >= 0 && n - a < rate) pair[n] += 1;
    end

    total = 0;
    for (int n = 0; n < taps[select]; n++) begin
      impulse[select][n] = 0;
      for (int a = 0; a < rate; a++)
        if (n - a >= 0 && n - a < 2 * rate - 1) impulse[select][n] += pair[n - a];
      total += impulse[select][n];
    end

    if (total != longint'(rate) * rate * rate) begin
      failures++;
      $display("FAIL impulse response for R %0d sums to %0d", rate, total);
    end
  endtask

  function automatic longint convolve(input int last, input bit select);
    longint acc = 0;
    for (int k = 0; k < taps[select]; k++)
      if (last - k >= 1) acc += impulse[select][k] * history[(last - k) % HISTORY];
    return acc;
  endfunction

  task automatic model_clear();
    taken        = 0;
    pending_wait = 0;
    expect_valid = 1'b0;
  endtask

  always @(negedge rst_n) begin
    model_clear();
    model_armed = 1'b0;
    model_ratio = 1'b0;
  end

  always @(posedge rst_n) released = 1'b1;

  // Inputs change only at the falling edge, so the model reads them here
  // without a race against the design's registers.
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      expect_valid = 1'b0;
      if (model_armed && ratio != model_ratio) begin
        model_clear();
        clears_seen++;
      end else begin
        if (pending_wait > 0) begin
          pending_wait--;
          if (pending_wait == 0) begin
            expect_valid = 1'b1;
            expect_word  = pending_word;
          end
        end
        taken++;
        history[taken % HISTORY] = din ? 1 : -1;
        if (taken % decimation(ratio) == 0 && taken / decimation(ratio) >= 4) begin
          pending_word = convolve(taken, ratio);
          pending_wait = LATENCY;
        end
      end
      model_armed = 1'b1;
      model_ratio = ratio;
    end
  end

  // ----------------------------------------------------------------------------
  // Checks at every falling edge
  // ----------------------------------------------------------------------------
  bit     level_check = 1'b0;
  longint level;
  bit     step_watch  = 1'b0;
  longint step_level;
  int     step_edge;

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORT)
      $display("FAIL %0d ns sample %0d: %s", $time, taken, what);
  endtask

  // Outputs are also sampled as each rising edge arrives, which catches a
  // register that stays unknown only until the first edge after release.
  always @(posedge clk)
    if (released && ($isunknown(word) || $isunknown(valid))) unknown_outputs++;

  always @(negedge clk) begin
    if (released) begin
      if ($isunknown(word) || $isunknown(valid)) begin
        unknown_outputs++;
      end else begin
        if (valid !== expect_valid)
          fail($sformatf("valid %0b expected %0b", valid, expect_valid));
        else if (valid && longint'(word) != expect_word)
          fail($sformatf("word %0d expected %0d", word, expect_word));
        if (valid && expect_valid)
          words_checked++;

        if (valid && level_check && longint'(word) != level)
          fail($sformatf("word %0d expected the full-scale %0d", word, level));

        if (valid && step_watch) begin
          if (longint'(word) == step_level) begin
            step_watch = 1'b0;
            if (taken != step_edge)
              fail($sformatf("step settled at edge %0d expected %0d", taken, step_edge));
          end else if (taken >= step_edge) begin
            step_watch = 1'b0;
            fail($sformatf("step not settled at edge %0d", taken));
          end
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  int seed  = 32'h5eed_0064;
  int phase = 0;

  // Each call starts and ends just after a falling edge.
  task automatic drive(input int count, input int mode, input int ones = 0);
    for (int i = 0; i < count; i++) begin
      case (mode)
        ONES:    din = 1'b1;
        ZEROS:   din = 1'b0;
        DENSITY: din = (phase % 8) < ones;
        default: din = $random(seed) & 1;
      endcase
      phase++;
      @(negedge clk);
    end
  endtask

  task automatic restart(input bit select);
    #(PERIOD / 5) rst_n = 1'b0;
    ratio = select;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    phase = 0;
  endtask

  task automatic full_scale(input bit select);
    longint rate;

    rate = decimation(select);
    restart(select);
    level       = rate * rate * rate;
    level_check = 1'b1;
    drive(7 * rate + LATENCY + 1, ONES);
    restart(select);
    level = -rate * rate * rate;
    drive(7 * rate + LATENCY + 1, ZEROS);
    level_check = 1'b0;
  endtask

  // Density 2/8 to 6/8, with the step placed inside a word.
  task automatic density_step(input bit select);
    int rate;
    int first;
    int settled;

    rate = decimation(select);
    restart(select);
    drive(5 * rate + 21, DENSITY, 2);
    first      = 5 * rate + 22;
    settled    = (first + 3 * rate - 3 + rate - 1) / rate;
    step_level = longint'(rate) * rate * rate / 2;
    step_edge  = settled * rate + LATENCY;
    step_watch = 1'b1;
    drive(settled * rate + LATENCY + 2 - first, DENSITY, 6);
    if (step_watch) fail("step never settled");
    step_watch = 1'b0;
  endtask

  initial begin
    build_impulse(1'b0);
    build_impulse(1'b1);

    // reset from unknown
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    drive(200, RANDOM);

    full_scale(1'b0);
    full_scale(1'b1);

    density_step(1'b0);
    density_step(1'b1);

    restart(1'b0);
    drive(20 * 64, RANDOM);
    restart(1'b1);
    drive(10 * 256, RANDOM);

    // ratio changes inside a word, both directions
    restart(1'b0);
    drive(6 * 64 + 23, RANDOM);
    ratio = 1'b1;
    drive(6 * 256 + 100, RANDOM);
    ratio = 1'b0;
    drive(6 * 64 + 7, RANDOM);

    // changes during the hold and on consecutive edges
    ratio = 1'b1;
    drive(2 * 256 + 10, RANDOM);
    ratio = 1'b0;
    drive(1, RANDOM);
    ratio = 1'b1;
    drive(1, RANDOM);
    ratio = 1'b0;
    drive(7 * 64, RANDOM);

    // reset inside a run, asserted while the clock is high
    restart(1'b1);
    drive(5 * 256 + 77, RANDOM);
    @(posedge clk);
    #(PERIOD / 5) rst_n = 1'b0;
    ratio = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    drive(6 * 64 + 5, RANDOM);
    #(PERIOD / 5) rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    drive(6 * 64, RANDOM);

    if (words_checked < MIN_WORDS)
      fail($sformatf("only %0d valid words checked", words_checked));
    if (clears_seen != 6)
      fail($sformatf("%0d ratio changes seen, expected 6", clears_seen));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // A bench that stops early must not report a clean result.
  initial begin
    #(PERIOD * 100_000);
    failures++;
    $display("FAIL bench timed out before its last case");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
