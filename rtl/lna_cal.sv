// Successive-approximation trim of the LNA bias, run once after reset.
// The code starts at mid-scale and, after a 32-cycle wait for the bias, each of the six bits gets an
// 8-cycle slot: six cycles for REP to settle, one comparator strobe, and one cycle after the decision.
// A bit is kept when the comparator reports the replica weaker (cmp = 1). DONE then holds the code
// until the next reset.

module lna_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       cmp_clk,
  output logic       done,
  output logic [5:0] code
);

  localparam logic [6:0] WAIT_CYCLES = 7'd32;
  localparam logic [6:0] LAST_CYCLE  = 7'd79;
  localparam logic [5:0] MID_SCALE   = 6'd32;

  // reset synchroniser, asserted asynchronously
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // slot decode
  logic [6:0] count;
  logic       searching;
  logic [2:0] phase;
  logic [2:0] bit_index;

  assign searching = count >= WAIT_CYCLES;
  assign phase     = count[2:0];
  assign bit_index = 3'(4'd9 - count[6:3]);

  // search
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      count   <= '0;
      code    <= MID_SCALE;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else if (!done) begin
      count   <= count + 7'd1;
      cmp_clk <= searching && phase == 3'd5;

      if (searching && phase == 3'd6)
        code[bit_index] <= cmp;

      if (searching && phase == 3'd7 && bit_index != 3'd0)
        code[bit_index - 3'd1] <= 1'b1;

      if (count == LAST_CYCLE)
        done <= 1'b1;
    end
  end

endmodule
