// Self-test search of the Pudvane trim code.
// While test_en is high the slicer inputs are shorted, and a successive-approximation
// search sets each trim bit from the MSB down, lets the preamp settle for four clocks
// and then keeps the bit if at least 9 of the next 16 decisions are 0, because dout = 0
// means the chain still reads negative and needs a higher code. After the LSB the code
// is held on code[4:0] with done high, and every new rise of test_en starts over.

`timescale 1ns / 1ps

module pudvane_selftest #(
    parameter int unsigned SETTLE_CLOCKS = 4,
    parameter int unsigned VOTE_CLOCKS = 16,
    parameter int unsigned KEEP_VOTES = 9
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       dout,
    input  logic [4:0] trim,
    output logic [4:0] dac_code,
    output logic [4:0] code,
    output logic       done
);

  localparam int unsigned BIT_CLOCKS = SETTLE_CLOCKS + VOTE_CLOCKS;
  localparam int unsigned PHASE_BITS = $clog2(BIT_CLOCKS);
  localparam int unsigned VOTE_BITS = $clog2(VOTE_CLOCKS + 1);

  logic [1:0] test_sync;
  logic running;

  logic [4:0] search;
  logic [4:0] trial;
  logic [PHASE_BITS-1:0] phase;
  logic [VOTE_BITS-1:0] zeros;
  logic [VOTE_BITS-1:0] votes;
  logic voting;
  logic keep;

  // test_en synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) test_sync <= '0;
    else test_sync <= {test_sync[0], test_en};
  end

  assign running = test_sync[1];

  // Majority vote
  // The vote on the last clock of a bit includes that clock's own sample.
  assign voting = phase >= PHASE_BITS'(SETTLE_CLOCKS);
  assign votes = zeros + VOTE_BITS'(!dout);
  assign keep = votes >= VOTE_BITS'(KEEP_VOTES);

  // Search
  // The search is held in reset at code 16 while the synchronised test_en is low,
  // so that the MSB trial reaches the DAC on the same edge as the search starts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search <= 5'b10000;
      trial <= 5'b10000;
      phase <= '0;
      zeros <= '0;
      done <= 1'b0;
    end else if (!running) begin
      search <= 5'b10000;
      trial <= 5'b10000;
      phase <= '0;
      zeros <= '0;
      done <= 1'b0;
    end else if (!done) begin
      if (phase == PHASE_BITS'(BIT_CLOCKS - 1)) begin
        search <= (keep ? search : search & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        done <= trial[0];
        phase <= '0;
        zeros <= '0;
      end else begin
        phase <= phase + 1'b1;
        if (voting) zeros <= votes;
      end
    end
  end

  // Outputs
  assign dac_code = running ? search : trim;
  assign code = done ? search : 5'b00000;

endmodule
