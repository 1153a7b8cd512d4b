// Reset test of the self-test logic: no output may be unknown once rst_n has been low for two clocks

`timescale 1ns / 1ps

module pudvane_selftest_reset_tb;

  localparam real PERIOD = 8.0;
  localparam int OUTPUT_BITS = 11;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic test_en = 1'bx;
  logic dout = 1'bx;

  // trim is a static strap on the chip and passes to dac_code while test mode is off, so it
  // is held at a known code here. Left unknown, it would make dac_code unknown by design.
  logic [4:0] trim = 5'b10110;

  logic [4:0] dac_code;
  logic [4:0] code;
  logic done;

  always #(PERIOD / 2) clk = !clk;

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

  initial begin
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    int count;

    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(posedge clk);

    // Sample every nanosecond over four more clocks of reset. A bit that is unknown at
    // any sample counts.
    unknown = '0;
    repeat (4 * PERIOD) begin
      #1;
      outputs = {dac_code, code, done};
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    end

    count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) count += unknown[bit_index];
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
