// Successive-approximation trim of the LNA bias, run once after reset.
// The code starts at mid-scale and waits WAIT_CYCLES for the bias, then gives each bit from the MSB
// down a slot of SLOT_CYCLES: one cycle that applies the trial bit and precharges REP, SLOT_CYCLES-2
// cycles in which REP integrates, and one comparator strobe. The edge after the strobe keeps the bit
// when the comparator reports the replica weaker (cmp = 1), and starts the next slot. DONE then holds
// the code, and bypass opens one cycle later.

module lna_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       cmp_clk,
  output logic       done,
  output logic       bypass,
  output logic       precharge,
  output logic [5:0] code
);

  // The start-up bench settles M1's gate at most 0.77 us after a 1 us VDD ramp (ss, 1.71 V, -20 C,
  // low resistors). The wait ends WAIT_CYCLES + 1 cycles after the release, twice that from the ramp's end.
  localparam int WAIT_CYCLES = 15;
  localparam int SLOT_CYCLES = 4;

  localparam int COUNT_BITS = $clog2(WAIT_CYCLES > SLOT_CYCLES ? WAIT_CYCLES : SLOT_CYCLES);
  localparam logic [COUNT_BITS-1:0] WAIT_LAST = COUNT_BITS'(WAIT_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] SLOT_LAST = COUNT_BITS'(SLOT_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] STROBE_NEXT = COUNT_BITS'(SLOT_CYCLES - 2);
  localparam logic [5:0] MID_SCALE = 6'd32;

  if (WAIT_CYCLES < 1 || SLOT_CYCLES < 3)
    $error("lna_cal needs WAIT_CYCLES >= 1 and SLOT_CYCLES >= 3");

  // reset synchroniser, asserted asynchronously
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // search
  logic                  waiting;
  logic [COUNT_BITS-1:0] count;
  logic [5:0]            trial;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      waiting   <= 1'b1;
      count     <= '0;
      trial     <= 6'b100000;
      code      <= MID_SCALE;
      precharge <= 1'b0;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
    end else if (!done) begin
      precharge <= 1'b0;
      cmp_clk   <= 1'b0;

      if (waiting) begin
        count <= count + 1'b1;
        if (count == WAIT_LAST) begin
          waiting   <= 1'b0;
          count     <= '0;
          precharge <= 1'b1;
        end
      end else if (count == SLOT_LAST) begin
        count <= '0;
        code  <= (code & ~trial) | (cmp ? trial : 6'd0) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) done <= 1'b1;
        else          precharge <= 1'b1;
      end else begin
        count   <= count + 1'b1;
        cmp_clk <= count == STROBE_NEXT;
      end
    end
  end

  // Rb bypass, opened one cycle after DONE
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)    bypass <= 1'b1;
    else if (done) bypass <= 1'b0;
  end

endmodule
