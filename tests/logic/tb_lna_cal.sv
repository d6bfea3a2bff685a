// Self-checking testbench of lna_cal around a model of the trim loop
`timescale 1ns / 1ps

module tb_lna_cal;

  localparam real PERIOD = 100.0;
  localparam int  DONE_EDGES = 82;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       cmp_clk, done;
  logic [5:0] code;

  int failures = 0;
  int reset_unknowns = 0;
  int target_x2 = 0;
  int edges = 0;
  int strobes = 0;
  int release_edge = 0;

  lna_cal dut (.clk, .rst_n, .cmp, .cmp_clk, .done, .code);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) edges <= edges + 1;

  // Model comparator and its SR latch. The target is in half codes, so targets between codes can be
  // set. The decision appears 20 ns after the strobe and is held until the next one.
  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    strobes <= strobes + 1;
    #20 cmp = 2 * int'(code) < target_x2;
  end

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  task automatic check_reset_state(input string where);
    // Icarus gets $isunknown wrong on a concatenation, so a reduction is used
    if ((^{cmp_clk, done, code}) === 1'bx) begin
      reset_unknowns++;
      $display("UNKNOWN at %0t (%s): cmp_clk=%b done=%b code=%b", $time, where, cmp_clk, done, code);
    end else begin
      check(code == 6'd32 && !done && !cmp_clk, {"reset state ", where});
    end
  endtask

  function automatic int expected_code(input int x2);
    if (x2 <= 0) return 0;
    return ((x2 - 1) / 2 > 63) ? 63 : (x2 - 1) / 2;
  endfunction

  // One calibration: reset asserted between edges, released just after a falling edge, then count
  // the rising edges up to DONE.
  task automatic calibrate(input int x2);
    int start;

    target_x2 = x2;
    @(negedge clk);
    #13 rst_n = 1'b0;
    #1 check_reset_state("asserted");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    start = edges;
    strobes = 0;

    repeat (2) @(posedge clk);
    #1 check_reset_state("synchroniser");

    wait (done === 1'b1 || edges - start > 120);
    check(edges - start == DONE_EDGES, $sformatf("DONE after %0d edges, target %0d/2", edges - start, x2));
    check(strobes == 6, $sformatf("%0d strobes", strobes));
    check(code == 6'(expected_code(x2)),
          $sformatf("code %0d, target %0d/2, expected %0d", code, x2, expected_code(x2)));

    // code held and strobe stopped after DONE
    target_x2 = 128 - x2;
    repeat (20) begin
      @(posedge clk);
      #1 check(done && !cmp_clk && code == 6'(expected_code(x2)), "hold after DONE");
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up: reset asserted before the first clock edge
    #1 rst_n = 1'b0;
    #1 check_reset_state("power-up");

    // every target in half codes, both ends and the points between codes included
    for (int x2 = 0; x2 <= 130; x2++)
      calibrate(x2);
    calibrate(-5);
    calibrate(400);

    // release exactly on a rising edge: DONE may come one edge later
    target_x2 = 91;
    rst_n = 1'b0;
    @(negedge clk);
    @(posedge clk);
    rst_n = 1'b1;
    release_edge = edges;
    wait (done === 1'b1 || edges - release_edge > 120);
    check(edges - release_edge >= DONE_EDGES - 1 && edges - release_edge <= DONE_EDGES + 1,
          $sformatf("edge release: DONE after %0d edges", edges - release_edge));
    check(code == 6'd45, "edge release: code");

    // reset asserted in the middle of a search
    #(PERIOD * 50.3) rst_n = 1'b0;
    #1 check_reset_state("mid-search");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
