// Self-checking testbench of the self-test logic around the slicer model

`timescale 1ns / 1ps

module pudvane_selftest_tb;

  localparam real PERIOD = 8.0;
  localparam int SYNC_CLOCKS = 2;
  localparam int SEARCH_CLOCKS = 100;
  localparam int SETTLE_CLOCKS = 4;
  localparam int VOTE_CLOCKS = 16;

  // Chain offsets in trim steps, both signs up to the ends of the span (best codes 31 and 0).
  // Neighbours are far apart, so that a search that kept its last code fails the code check.
  real offset_steps[12] = '{
      -15.4, 13.8, -11.7, 9.4, -6.2, 4.9, -2.5, 1.6, -0.8, 0.3, -0.1, 15.4
  };

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic [4:0] trim = 5'd9;
  logic [4:0] dac_code;
  logic [4:0] code;
  logic done;

  real vin = 0.0;
  real vout;
  logic model_dout;
  logic model_doutb;

  // dout from the testbench for the majority test
  logic forcing = 1'b0;
  logic forced_dout = 1'b1;
  int forced_zeros = 0;
  logic dout;
  assign dout = forcing ? forced_dout : model_dout;

  int failures = 0;
  int edges = 0;

  always #(PERIOD / 2) clk = !clk;

  pudvane_slicer_model model (
      .clk(clk),
      .vin(vin),
      .test_en(test_en),
      .dac_code(dac_code),
      .dout(model_dout),
      .doutb(model_doutb),
      .vout(vout)
  );

  pudvane_selftest dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .dout(dout),
      .trim(trim),
      .dac_code(dac_code),
      .code(code),
      .done(done)
  );

  // Rising edges that have sampled test_en high
  always @(posedge clk) edges <= test_en ? edges + 1 : 0;

  // Forced decisions for the MSB
  // Edge SYNC_CLOCKS starts the search, so the MSB's votes are sampled on edges
  // SYNC_CLOCKS + 5 to SYNC_CLOCKS + 20. The first and last vote are always among the
  // zeros, so a window shifted by one clock loses a zero. With 8 zeros the settling
  // clocks read 0 as well, so a window that starts early gains one.
  always @(negedge clk) begin
    int search_edge, vote;
    search_edge = edges + 1 - SYNC_CLOCKS;
    vote = search_edge - SETTLE_CLOCKS - 1;
    if (search_edge >= 1 && search_edge <= SETTLE_CLOCKS)
      forced_dout = forced_zeros >= VOTE_CLOCKS / 2 + 1 ? 1'b1 : 1'b0;
    else if (vote >= 0 && vote < VOTE_CLOCKS)
      forced_dout = !(vote == 0 || vote == VOTE_CLOCKS - 1 || vote <= 2 * forced_zeros - 4 && vote % 2 == 0);
    else
      forced_dout = 1'b1;
  end

  task automatic check(input bit condition, input string reason);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, reason);
    end
  endtask

  // One search from a rise of test_en, with the clock count of done checked exactly.
  // done must rise on edge SYNC_CLOCKS + SEARCH_CLOCKS after the rise: two edges of
  // the synchroniser, of which the second starts the search, then 100 search clocks.
  task automatic search(output logic [4:0] result);
    int done_edge;
    done_edge = 0;
    @(negedge clk) test_en = 1'b1;
    for (int count = 1; count <= SYNC_CLOCKS + SEARCH_CLOCKS + 4 && done_edge == 0; count++) begin
      @(negedge clk);
      if (count == SYNC_CLOCKS - 1)
        check(dac_code === trim, $sformatf("dac_code left trim %0d on the first synchroniser clock, got %b", trim, dac_code));
      if (count == SYNC_CLOCKS)
        check(dac_code === 5'b10000, $sformatf("dac_code is %b on the first search clock, expected 10000", dac_code));
      if (done === 1'b1)
        done_edge = count;
      else
        check(done === 1'b0 && code === 5'b00000, $sformatf("done %b and code %b while the search runs", done, code));
    end
    check(done_edge != 0, "done did not rise");
    if (done_edge != 0)
      check(done_edge == SYNC_CLOCKS + SEARCH_CLOCKS,
            $sformatf("done rose %0d clocks after test_en, expected %0d", done_edge, SYNC_CLOCKS + SEARCH_CLOCKS));
    result = code;
  endtask

  // test_en falls; dac_code must be back at trim once the synchroniser has passed the fall,
  // and done and code cleared one clock later.
  task automatic end_test_mode();
    @(negedge clk) test_en = 1'b0;
    repeat (SYNC_CLOCKS) @(negedge clk);
    check(dac_code === trim, $sformatf("dac_code %b after test_en fell, expected trim %b", dac_code, trim));
    @(negedge clk);
    check(done === 1'b0 && code === 5'b00000, $sformatf("done %b and code %b after test_en fell", done, code));
  endtask

  initial begin : watchdog
    #(40_000 * PERIOD);
    $fatal(1, "pudvane_selftest_tb: timed out");
  end

  initial begin
    logic [4:0] result;
    int best;
    int wrong;

    // Reset released with test_en low: nothing may start, and dac_code follows trim
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wrong = 0;
    for (int count = 0; count < 3 * SEARCH_CLOCKS; count++) begin
      if (count == SEARCH_CLOCKS) trim = 5'd22;
      if (count == 2 * SEARCH_CLOCKS) trim = 5'd3;
      @(negedge clk);
      if (done !== 1'b0 || code !== 5'b00000 || dac_code !== trim) wrong++;
    end
    check(wrong == 0, $sformatf("after reset with test_en low, done, code or dac_code went wrong on %0d clocks", wrong));

    // Code search over the offsets, model noise on
    // Every search after the first starts on a new rise of test_en with rst_n high.
    trim = 5'd9;
    check(model.noise_rms > 0.0, "the model's noise is off");
    foreach (offset_steps[index]) begin
      model.offset = offset_steps[index] * model.step;
      repeat (4) @(negedge clk);
      search(result);
      best = model.best_code();
      $display("offset %+.2f mV: code %0d, best %0d", 1.0e3 * model.offset, result, best);
      check(!$isunknown(result) && int'(result) - best <= 1 && best - int'(result) <= 1,
            $sformatf("code %0d at offset %+.2f mV, best code %0d", result, 1.0e3 * model.offset, best));
      end_test_mode();
    end

    // test_en falls in the middle of a search
    model.offset = 3.3 * model.step;
    trim = 5'd27;
    @(negedge clk) test_en = 1'b1;
    repeat (SYNC_CLOCKS + SEARCH_CLOCKS / 2) @(negedge clk);
    end_test_mode();
    wrong = 0;
    for (int count = 0; count < SEARCH_CLOCKS; count++) begin
      if (count == SEARCH_CLOCKS / 2) trim = 5'd1;
      @(negedge clk);
      if (done !== 1'b0 || dac_code !== trim) wrong++;
    end
    check(wrong == 0, $sformatf("after test_en fell mid-search, done or dac_code went wrong on %0d clocks", wrong));

    // Majority rule: a tie of 8 zeros clears the MSB, 9 zeros keep it
    forcing = 1'b1;
    for (int zeros = VOTE_CLOCKS / 2; zeros <= VOTE_CLOCKS / 2 + 1; zeros++) begin
      forced_zeros = zeros;
      search(result);
      check(result === (zeros >= 9 ? 5'b10000 : 5'b00000),
            $sformatf("code %b after %0d zero votes of %0d on the MSB", result, zeros, VOTE_CLOCKS));
      end_test_mode();
    end
    forcing = 1'b0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
