// Trim logic testbench
`timescale 1ns / 1ps

module trim_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam int CODE_RESET = 12;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim_we = 1'b0;
  logic [4:0] trim_code = 5'd0;
  logic       clk_gated;
  logic [8:0] steer;

  logic       clock_running = 1'b0;
  int         failures = 0;
  int         reset_unknowns = 0;
  int         last_written = CODE_RESET;
  realtime    last_edge = -1.0;
  realtime    last_reset = -1.0;
  int         gate_edges = 0;

  // Stop the clock as the supply-side NOR does
  assign clk_gated = ~(clk | pd);

  trim_ctrl dut (
      .clk_gated(clk_gated),
      .rst_n(rst_n),
      .trim_we(trim_we),
      .trim_code(trim_code),
      .steer(steer)
  );

  // Model the switches
  function automatic logic [8:0] switches_of(int code);
    logic [8:0] pattern;
    pattern[0] = code[0];
    pattern[1] = code[1];
    for (int k = 1; k <= 7; k++) pattern[k+1] = (code >> 2) >= k;
    return pattern;
  endfunction

  // Model the current in units of 0.625 uA
  function automatic int units_of(logic [8:0] pattern);
    int units = 4 + pattern[0] + 2 * pattern[1];
    for (int k = 2; k <= 8; k++) units += 4 * pattern[k];
    return units;
  endfunction

  // Decode the switches, or -1 for a pattern that no code gives
  function automatic int code_of(logic [8:0] pattern);
    int code;
    if ($isunknown(pattern)) return -1;
    code = units_of(pattern) - 4;
    return switches_of(code) === pattern ? code : -1;
  endfunction

  function automatic int unknowns(logic [8:0] pattern);
    int count = 0;
    for (int k = 0; k <= 8; k++) count += $isunknown(pattern[k]);
    return count;
  endfunction

  // Run the pin clock, which holds its level while stopped
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // Record the edges that may move the switches
  always @(posedge (clk | pd)) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;
  always @(posedge dut.clk_write) gate_edges++;

  // Check that every switch moves on one edge, to a whole code
  always @(steer) begin
    if ($realtime != last_edge && $realtime != last_reset) begin
      failures++;
      $display("FAIL %0t: steer moved away from a clock edge or reset", $time);
    end
    if (!$isunknown(steer) && code_of(steer) < 0) begin
      failures++;
      $display("FAIL %0t: steer %b is a mixed code", $time, steer);
    end
  end

  task automatic fail(string what);
    failures++;
    $display("FAIL %0t: %s", $time, what);
  endtask

  task automatic expect_code(int code, string where);
    if (steer !== switches_of(code)) fail($sformatf("%s: steer %b, expected code %0d (%b)", where, steer, code, switches_of(code)));
    else if (units_of(steer) != 4 + code) fail($sformatf("%s: current %0d units for code %0d", where, units_of(steer), code));
  endtask

  // Write one code, set up half a period before the rising edge
  task automatic write_code(int code);
    @(negedge clk);
    trim_code = 5'(code);
    trim_we = 1'b1;
    @(negedge clk);
    trim_we = 1'b0;
    trim_code = ~trim_code;
    last_written = code;
  endtask

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    #1 expect_code(CODE_RESET, "reset with the clock running");
    reset_unknowns += unknowns(steer);
    cycles(2);
    rst_n = 1'b1;
    cycles(3);
    last_written = CODE_RESET;
  endtask

  initial begin
    int edges_before;
    int previous;
    int old_code;
    int allowed_new;
    int seen;

    // Reset from power-up with the clock idle
    rst_n = 1'b0;
    #1;
    reset_unknowns += unknowns(steer);
    expect_code(CODE_RESET, "reset from power-up, clock idle");
    #50 rst_n = 1'b1;
    #50 clock_running = 1'b1;
    cycles(4);
    expect_code(CODE_RESET, "after the reset is released");
    reset_pulse();
    expect_code(CODE_RESET, "after a reset with the clock running");
    $display("reset: failures = %0d, unknowns = %0d", failures, reset_unknowns);

    // Write every code and read it back
    for (int code = 0; code < 32; code++) begin
      previous = last_written;
      write_code(code);
      expect_code(previous, $sformatf("one edge after writing %0d", code));
      cycles(1);
      expect_code(code, $sformatf("two edges after writing %0d", code));
    end
    for (int code = 31; code >= 0; code -= 3) begin
      write_code(code);
      cycles(1);
      expect_code(code, $sformatf("descending write of %0d", code));
    end
    $display("codes: failures = %0d", failures);

    // Leave the code alone while trim_we is low
    write_code(21);
    cycles(2);
    edges_before = gate_edges;
    for (int code = 0; code < 32; code++) begin
      @(negedge clk) trim_code = 5'(code);
    end
    cycles(2);
    expect_code(21, "writes with trim_we low");
    if (gate_edges != edges_before) fail($sformatf("gated clock ran %0d edges between writes", gate_edges - edges_before));
    $display("idle: failures = %0d", failures);

    // Reset in the middle of a sequence
    write_code(3);
    cycles(1);
    @(negedge clk);
    trim_code = 5'd30;
    trim_we = 1'b1;
    #(PERIOD / 4) rst_n = 1'b0;
    #1 expect_code(CODE_RESET, "reset during a write");
    trim_we = 1'b0;
    cycles(3);
    expect_code(CODE_RESET, "held in reset");
    rst_n = 1'b1;
    cycles(3);
    expect_code(CODE_RESET, "after the reset during a write");
    last_written = CODE_RESET;
    write_code(7);
    cycles(1);
    expect_code(7, "first write after the reset");
    $display("reset in sequence: failures = %0d", failures);

    // Reset with the clock held still, low and high
    for (int level = 0; level < 2; level++) begin
      write_code(level == 0 ? 1 : 30);
      cycles(2);
      if (level == 1) @(posedge clk);
      else @(negedge clk);
      clock_running = 1'b0;
      #(3 * PERIOD) rst_n = 1'b0;
      #1;
      expect_code(CODE_RESET, $sformatf("reset with the clock held %s", level ? "high" : "low"));
      reset_unknowns += unknowns(steer);
      #(3 * PERIOD) rst_n = 1'b1;
      #(3 * PERIOD) expect_code(CODE_RESET, "reset released, clock still held");
      clock_running = 1'b1;
      cycles(3);
      last_written = CODE_RESET;
      write_code(level == 0 ? 19 : 2);
      cycles(1);
      expect_code(level == 0 ? 19 : 2, "first write after the held-clock reset");
    end
    $display("reset, clock held: failures = %0d, unknowns = %0d", failures, reset_unknowns);

    // Enter and leave sleep at every phase, write rule kept
    for (int rise = 0; rise < 20; rise++) begin
      for (int fall = 0; fall < 20; fall += 3) begin
        old_code = (rise * 7 + fall) % 32;
        write_code(old_code);
        cycles(1);
        @(posedge clk);
        #(rise + 0.5) pd = 1'b1;
        cycles(3);
        expect_code(old_code, "asleep");
        @(posedge clk);
        #(fall + 0.5) pd = 1'b0;
        cycles(1);
        expect_code(old_code, "after waking");
        write_code(31 - old_code);
        cycles(1);
        expect_code(31 - old_code, "first write after waking");
      end
    end
    $display("sleep, rule kept: failures = %0d", failures);

    // Write across the sleep edges, rule broken
    seen = 0;
    for (int rise = 0; rise < 20; rise++) begin
      for (int start = 0; start < 4; start++) begin
        old_code = (rise * 5 + start) % 32;
        write_code(old_code);
        cycles(1);
        allowed_new = (old_code + 13) % 32;

        // Time the write from two edges before pd rises to one after
        @(posedge clk);
        fork
          begin
            #(2 * PERIOD + rise + 0.5) pd = 1'b1;
          end
          begin
            #(PERIOD * start + PERIOD / 2);
            trim_code = 5'(allowed_new);
            trim_we = 1'b1;
            #(PERIOD) trim_we = 1'b0;
          end
        join
        #(4 * PERIOD);
        if (code_of(steer) != old_code && code_of(steer) != allowed_new) fail($sformatf("asleep: steer %b is neither %0d nor %0d", steer, old_code, allowed_new));
        @(posedge clk);
        #(rise + 0.5) pd = 1'b0;
        cycles(3);
        if (code_of(steer) == allowed_new) seen++;
        else if (code_of(steer) != old_code) fail($sformatf("after waking: steer %b is neither %0d nor %0d", steer, old_code, allowed_new));
        write_code(old_code);
        cycles(1);
        expect_code(old_code, "write after a broken rule");
      end
    end
    $display("sleep, rule broken: failures = %0d (%0d of 80 writes kept)", failures, seen);

    // Count unknowns after a reset with the clock running
    reset_pulse();
    expect_code(CODE_RESET, "final reset");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // Stop a hung bench by count of events
  initial begin
    #(200000 * PERIOD);
    $display("FAIL: bench did not finish");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
