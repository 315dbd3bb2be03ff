// Self-checking testbench of trim_search with a threshold comparator.

`timescale 1us / 1ns

module trim_search_tb;

  localparam real PERIOD = 100.0;  // 10 kHz trim clock
  localparam int  STEPS  = 8;      // reset-only clock, two checks, five trials

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] fuse = 5'd0;
  logic       cmp;
  logic [4:0] code;
  logic       th, cmp_en, cmp_rst, done, fail;

  trim_search dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // The output is unknown while in reset and settles 5 us after release, so a
  // decision sampled in the wrong half of the clock shows up as X.
  string mode = "threshold";
  real   tester_lsb = 0.0;
  logic  decision;

  always_comb begin
    if (!cmp_en)
      decision = 1'b0;
    else if (mode == "stuck_low")
      decision = 1'b0;
    else if (mode == "stuck_high")
      decision = 1'b1;
    else if (cmp_rst)
      decision = 1'bx;
    else
      decision = ($itor(code) - 0.5 * th) < tester_lsb;
  end

  assign #5 cmp = decision;

  // CHECKS
  int failures = 0;
  int unknowns = 0;
  int cases = 0;

  task automatic expect_equal(input string what, input int got, input int want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, want %0d (mode %s, tester %0.2f LSB)", what, got, want, mode, tester_lsb);
    end
  endtask

  // Icarus 13 gives $isunknown of a concatenation as 1, so reduce instead.
  function automatic bit has_unknown(input logic [9:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  task automatic expect_idle(input string what);
    expect_equal({what, " code"}, code, fuse);
    expect_equal({what, " th"}, th, 0);
    expect_equal({what, " cmp_en"}, cmp_en, 0);
    expect_equal({what, " cmp_rst"}, cmp_rst, 0);
    expect_equal({what, " done"}, done, 0);
    expect_equal({what, " fail"}, fail, 0);
  endtask

  // Every output is checked for X and Z a little after each clock edge once
  // reset has been applied.
  bit reset_seen = 1'b0;

  always @(clk) begin
    #1;
    if (reset_seen && has_unknown({code, th, cmp_en, cmp_rst, done, fail})) begin
      unknowns++;
      $display("FAIL unknown output at %0t us: code %b th %b cmp_en %b cmp_rst %b done %b fail %b",
               $time, code, th, cmp_en, cmp_rst, done, fail);
    end
  end

  // ONE SEARCH
  task automatic run_search(input int want_code, input int want_fail);
    int clocks;

    @(negedge clk);
    #10 start = 1'b1;

    for (clocks = 0; clocks < STEPS; clocks++) begin
      @(posedge clk);
      #25;
      expect_equal($sformatf("cmp_rst early in step %0d", clocks), cmp_rst, 1);
      expect_equal($sformatf("th in step %0d", clocks), th, clocks != 2);
      expect_equal($sformatf("cmp_en in step %0d", clocks), cmp_en, 1);
      expect_equal($sformatf("done in step %0d", clocks), done, 0);
      #50;
      expect_equal($sformatf("cmp_rst late in step %0d", clocks), cmp_rst, clocks == 0);
    end

    @(posedge clk);
    #25;
    expect_equal("done after the last trial", done, 1);
    expect_equal("th after the last trial", th, 0);
    expect_equal("cmp_en after the last trial", cmp_en, 0);
    expect_equal("cmp_rst after the last trial", cmp_rst, 0);
    expect_equal("code", code, want_code);
    expect_equal("fail", fail, want_fail);

    repeat (3) @(posedge clk);
    #25;
    expect_equal("held done", done, 1);
    expect_equal("held code", code, want_code);
    expect_equal("held fail", fail, want_fail);

    start = 1'b0;
    @(posedge clk);
    #25;
    expect_idle("after start fell");
    cases++;
  endtask

  // STIMULUS
  initial begin
    int    file;
    int    fields;
    string line;
    string case_path;
    string case_mode;
    real   case_tester;
    int    case_fuse, case_code, case_fail;

    if (!$value$plusargs("cases=%s", case_path)) begin
      $display("FAIL no +cases= file given");
      $finish;
    end

    // reset with unknown data inputs
    drive_inputs_unknown();
    #1 rst_n = 1'b0;
    #2;
    reset_seen = 1'b1;
    fuse = 5'b10110;
    #2;
    if (has_unknown({code, th, cmp_en, cmp_rst, done, fail})) begin
      unknowns++;
      $display("FAIL unknown output in reset");
    end
    expect_idle("in reset");
    #(2 * PERIOD) rst_n = 1'b1;
    release_start();
    repeat (2) @(posedge clk);
    #25 expect_idle("after reset");

    // searches from the case file
    file = $fopen(case_path, "r");
    if (file == 0) begin
      $display("FAIL cannot open %s", case_path);
      $finish;
    end
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0)
        break;
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f %d %d %d", case_mode, case_tester, case_fuse, case_code, case_fail);
      if (fields != 5) begin
        failures++;
        $display("FAIL garbled case line: %s", line);
        continue;
      end
      mode = case_mode;
      tester_lsb = case_tester;
      fuse = case_fuse;
      #1 expect_idle("before start");
      run_search(case_code, case_fail);
    end
    $fclose(file);

    // start dropped in mid-search
    mode = "threshold";
    tester_lsb = 12.2;
    fuse = 5'd27;
    @(negedge clk);
    start = 1'b1;
    repeat (5) @(posedge clk);
    #25 expect_equal("cmp_en in mid-search", cmp_en, 1);
    start = 1'b0;
    @(posedge clk);
    #25 expect_idle("after an aborted search");

    // pd from trial 2 to trial 4 ends the search at the end of trial 2
    // with the MSB kept
    tester_lsb = 20.2;
    fuse = 5'd6;
    pd_abort(4, 5.0, 290.0, 16);

    // a pd pulse inside trial 3 that falls before the next edge
    pd_abort(5, 60.0, 20.0, 16);

    // pd in the held result changes nothing
    @(negedge clk);
    #10 start = 1'b1;
    repeat (STEPS + 1) @(posedge clk);
    #5 pd = 1'b1;
    repeat (2) @(posedge clk);
    #25 expect_equal("done with pd in the held result", done, 1);
    expect_equal("fail with pd in the held result", fail, 0);
    expect_equal("code with pd in the held result", code, 20);
    pd = 1'b0;
    start = 1'b0;
    @(posedge clk);
    #25 expect_idle("after pd in the held result");

    // pd while idle changes nothing
    pd = 1'b1;
    repeat (2) @(posedge clk);
    #25 expect_idle("pd while idle");
    pd = 1'b0;

    if (cases == 0) begin
      failures++;
      $display("FAIL no cases were read");
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

  // pd rises `offset` us into step `stop` for `width` us. The next rising
  // edge ends the search with done and fail high and the bits kept before.
  task automatic pd_abort(input int stop, input real offset, input real width, input int want_code);
    @(negedge clk);
    #10 start = 1'b1;
    repeat (stop + 1) @(posedge clk);
    #(offset) pd = 1'b1;
    #(width) pd = 1'b0;
    if (offset + width < PERIOD)
      @(posedge clk);
    #25;
    expect_equal($sformatf("done after pd in step %0d", stop), done, 1);
    expect_equal($sformatf("fail after pd in step %0d", stop), fail, 1);
    expect_equal($sformatf("code after pd in step %0d", stop), code, want_code);
    expect_equal($sformatf("th after pd in step %0d", stop), th, 0);
    expect_equal($sformatf("cmp_en after pd in step %0d", stop), cmp_en, 0);
    expect_equal($sformatf("cmp_rst after pd in step %0d", stop), cmp_rst, 0);
    start = 1'b0;
    @(posedge clk);
    #25 expect_idle($sformatf("after pd in step %0d", stop));
  endtask

  // Start and fuse are driven unknown while reset is asserted.
  task automatic drive_inputs_unknown();
    start = 1'bx;
    fuse = 5'bx;
  endtask

  task automatic release_start();
    start = 1'b0;
  endtask

endmodule
