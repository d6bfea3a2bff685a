// Self-checking testbench of lna_cal around a model of the trim loop
`timescale 1ns / 1ps

module tb_lna_cal;

  localparam real PERIOD = 100.0;
  localparam int  HOLD_EDGES = 20;
  localparam int  MAX_EDGES = 400;
  localparam int  MAX_MESSAGES = 40;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       cmp_clk, done, bypass, precharge;
  logic [5:0] code;

  int  failures = 0;
  int  reset_unknowns = 0;
  int  messages = 0;
  int  wait_cycles;
  int  slot_cycles;
  int  edges = 0;
  int  strobes = 0;
  int  precharges = 0;
  real target = 0.0;
  real rep = 0.0;
  logic decision = 1'b0;

  // outputs seen 1 ns after each rising edge of one calibration
  logic [9:0] seen [1:MAX_EDGES];

  lna_cal dut (.clk, .rst_n, .cmp, .cmp_clk, .done, .bypass, .precharge, .code);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) edges++;

  // replica and comparator
  // REP is held at the threshold (0) while precharge is high and otherwise integrates the difference
  // between the reference and the DAC, so a strobe without a precharge or without integration time
  // decides wrongly. The comparator samples REP as the strobe rises and shows the decision 20 ns
  // later, holding it until the next strobe.
  always #1 begin
    if (precharge !== 1'b0) rep = 0.0;
    else                    rep = rep + 1.0e-3 * (target - real'(code));
  end

  always @(posedge cmp_clk) begin
    strobes++;
    decision = rep > 0.0;
    #20 cmp = decision;
  end

  always @(posedge precharge) precharges++;

  task automatic fail(input string message);
    failures++;
    if (messages < MAX_MESSAGES) $display("FAIL at %0t: %s", $time, message);
    messages++;
  endtask

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) fail(message);
  endtask

  task automatic check_reset_state(input string where);
    // Icarus gets $isunknown wrong on a concatenation, so a reduction is used
    if ((^{cmp_clk, done, bypass, precharge, code}) === 1'bx) begin
      reset_unknowns++;
      $display("UNKNOWN at %0t (%s): cmp_clk=%b done=%b bypass=%b precharge=%b code=%b",
               $time, where, cmp_clk, done, bypass, precharge, code);
    end else begin
      check(code == 6'd32 && !done && bypass && !precharge && !cmp_clk, {"reset state ", where});
    end
  endtask

  // expected values

  function automatic int final_code(input int x2);
    if (x2 <= 0) return 0;
    return ((x2 - 1) / 2 > 63) ? 63 : (x2 - 1) / 2;
  endfunction

  // code after a number of decisions, with the next trial bit set
  function automatic logic [5:0] search_code(input int x2, input int decisions);
    logic [5:0] trial_code = 6'd32;
    for (int k = 0; k < decisions; k++) begin
      if (!(2 * int'(trial_code) < x2)) trial_code[5 - k] = 1'b0;
      if (k < 5) trial_code[4 - k] = 1'b1;
    end
    return trial_code;
  endfunction

  // {precharge, cmp_clk, done, bypass, code} after rising edge n, counted from the release
  function automatic logic [9:0] expected(input int n, input int x2);
    int first = 2 + wait_cycles;
    int slot = (n - first) / slot_cycles;
    int phase = (n - first) % slot_cycles;
    int last = first + 6 * slot_cycles;
    logic searching = n >= first && n < last;
    int decisions = n < first ? 0 : (n >= last ? 6 : slot);
    return {searching && phase == 0, searching && phase == slot_cycles - 1, n >= last, n <= last,
            search_code(x2, decisions)};
  endfunction

  // one calibration

  // Reset is asserted between edges. RST_N then rises `delay` ns after a rising edge, where 0 puts
  // it exactly on the edge. The outputs are recorded after every edge and compared with the
  // schedule. The target moves after DONE, so a search that goes on is seen.
  task automatic calibrate(input int x2, input real delay, input string name);
    int start;
    int shift;
    int last;
    int errors;
    int best;
    logic [9:0] want;

    target = x2 / 2.0;
    @(negedge clk);
    #13 rst_n = 1'b0;
    #1 check_reset_state({name, " asserted"});
    @(posedge clk);
    #1 check_reset_state({name, " held"});
    @(posedge clk);
    if (delay > 0.0) #(delay);
    rst_n = 1'b1;
    start = edges;
    strobes = 0;
    precharges = 0;

    last = 2 + wait_cycles + 6 * slot_cycles;
    for (int n = 1; n <= last + HOLD_EDGES; n++) begin
      @(posedge clk);
      #1 seen[n] = {precharge, cmp_clk, done, bypass, code};
      if (n == last + 1) target = (128 - x2) / 2.0;
    end

    // A release on the edge may be taken at that edge, one edge early.
    shift = 0;
    best = MAX_EDGES;
    for (int s = 0; s <= (delay == 0.0 ? 1 : 0); s++) begin
      errors = 0;
      for (int n = 1; n <= last + HOLD_EDGES; n++)
        errors += (seen[n] !== expected(n + s, x2));
      if (errors < best) begin
        best = errors;
        shift = s;
      end
    end

    for (int n = 1; n <= last + HOLD_EDGES; n++) begin
      want = expected(n + shift, x2);
      if (seen[n] !== want)
        fail($sformatf("%s, target %0d/2, edge %0d: precharge cmp_clk done bypass code %b %b %b %b %0d, expected %b %b %b %b %0d",
                       name, x2, n, seen[n][9], seen[n][8], seen[n][7], seen[n][6], seen[n][5:0],
                       want[9], want[8], want[7], want[6], want[5:0]));
    end

    check(strobes == 6, $sformatf("%s, target %0d/2: %0d strobes", name, x2, strobes));
    check(precharges == 6, $sformatf("%s, target %0d/2: %0d precharges", name, x2, precharges));
    check(done && code == 6'(final_code(x2)),
          $sformatf("%s, target %0d/2: code %0d, expected %0d", name, x2, code, final_code(x2)));
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    wait_cycles = dut.WAIT_CYCLES;
    slot_cycles = dut.SLOT_CYCLES;

    // power-up: reset asserted before the first clock edge
    #1 rst_n = 1'b0;
    #1 check_reset_state("power-up");

    // every target in half codes from below 0 to above 63
    for (int x2 = -2; x2 <= 130; x2++)
      calibrate(x2, 20.0, "between edges");
    calibrate(-5, 20.0, "between edges");
    calibrate(400, 20.0, "between edges");

    // release just after, just before and exactly on a rising edge
    calibrate(91, 0.5, "after an edge");
    calibrate(91, PERIOD - 0.5, "before an edge");
    calibrate(91, PERIOD / 2, "on a falling edge");
    calibrate(91, 0.0, "on an edge");
    calibrate(28, 0.0, "on an edge");

    // reset asserted in the middle of a search, then a clean restart
    target = 45.5;
    @(negedge clk);
    rst_n = 1'b0;
    @(posedge clk);
    #20 rst_n = 1'b1;
    repeat (2 + wait_cycles + 2 * slot_cycles + 1) @(posedge clk);
    #37 rst_n = 1'b0;
    #1 check_reset_state("mid-search");
    calibrate(77, 20.0, "after a mid-search reset");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
