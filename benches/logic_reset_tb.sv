// Reset test of trim_search: no output may be unknown once reset is asserted.

`timescale 1us / 1ns

module logic_reset_tb;

  localparam real PERIOD     = 100.0;   // 10 kHz trim clock
  localparam int  STEPS      = 8;
  localparam int  HELD       = STEPS;
  localparam int  MAX_CLOCKS = 2000;
  localparam real SAMPLE     = 10.0;    // spacing of the samples between edges

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       pd = 1'bx;
  logic [4:0] fuse = 5'bx;
  logic       cmp;
  logic [4:0] code;
  logic       th, cmp_en, cmp_rst, done, fail;
  real        tester_na = 100.0;
  real        iout1;
  logic       decision;
  logic       scramble = 1'b1;          // drives cmp unknown

  trim_search dut (.*);

  // STEP_NS raised to 1 us, as in logic_tb: supply and drains are constant.
  snorra_model #(.STEP_NS(1000.0)) model (
    .code, .th, .pd, .ptat(1'b0), .vdd(1.8), .temp(27.0),
    .drain1(0.9), .drain2(0.9), .drain3(0.9), .drain4(0.9),
    .iout1, .iout2(), .iout3(), .iout4()
  );

  logic_comparator comparator (
    .sunk_na(iout1), .tester_na, .enable(cmp_en), .reset(cmp_rst), .pd, .out(decision)
  );

  assign cmp = scramble ? 1'bx : decision;

  // CLOCK
  // With clock_on low the clock is unknown, as before a tester drives it.
  logic clock_on = 1'b0;

  always #(PERIOD / 2) begin
    if (!clock_on)
      clk = 1'bx;
    else if (clk === 1'b1)
      clk = 1'b0;
    else
      clk = 1'b1;
  end

  // SAMPLING
  // Once reset has first been asserted every output is sampled after each
  // clock edge, after each change of rst_n, at each step of a search and
  // every SAMPLE microseconds in between.
  bit armed = 1'b0;
  int unknowns = 0;
  int checks = 0;
  int reset_cases = 0;
  int clocks = 0;

  // Icarus 13 gives $isunknown of a concatenation as 1 when every bit is
  // known, so the outputs are reduced instead.
  task automatic sample(input string where);
    logic [9:0] outputs;
    outputs = {code, th, cmp_en, cmp_rst, done, fail};
    if (armed) begin
      checks++;
      if ((^outputs) === 1'bx) begin
        unknowns++;
        if (unknowns <= 20)
          $display("FAIL unknown output %s at %0.3f us: code %b th %b cmp_en %b cmp_rst %b done %b fail %b",
                   where, $realtime, code, th, cmp_en, cmp_rst, done, fail);
      end
    end
  endtask

  always @(clk) begin
    #1 sample("after a clock edge");
  end

  always @(rst_n) begin
    #0.001 sample("after rst_n moved");
  end

  always #(SAMPLE) sample("between edges");

  always @(posedge clk) begin
    clocks++;
    if (clocks > MAX_CLOCKS) begin
      $display("FAIL the reset test ran past %0d clocks", MAX_CLOCKS);
      report();
    end
  end

  // SEQUENCES
  task automatic run_steps(input int stop);
    for (int step = 0; step < stop; step++) begin
      #25 sample($sformatf("early in step %0d", step));
      #50 sample($sformatf("late in step %0d", step));
      @(posedge clk);
    end
  endtask

  task automatic start_and_run(input int stop);
    @(negedge clk);
    #10 start = 1'b1;
    @(posedge clk);
    run_steps(stop);
    if (stop == HELD)
      @(posedge clk);
  endtask

  task automatic search(input real current_na, input logic [4:0] fuse_code);
    tester_na = current_na;
    fuse = fuse_code;
    @(negedge clk);
    #10 start = 1'b1;
    @(posedge clk);
    run_steps(STEPS);
    repeat (2) begin
      #25 sample("in the held result");
      @(posedge clk);
    end
    #25 start = 1'b0;
    @(posedge clk);
    #25 sample("after start fell");
  endtask

  // Before the reset is asserted, start, pd and cmp go unknown for a few
  // microseconds with no clock edge in between, and the clock goes unknown
  // while reset holds.
  task automatic reset_in(input int stop, input real offset, input real current_na);
    tester_na = current_na;
    fuse = 5'(stop * 3 + 17);
    start_and_run(stop);
    #(offset - 5.0);
    start = 1'bx;
    pd = 1'bx;
    scramble = 1'b1;
    #5 rst_n = 1'b0;
    #0.001 sample("as reset is asserted");

    #20 clock_on = 1'b0;
    #(2 * PERIOD) clock_on = 1'b1;
    start = 1'b0;
    pd = 1'b0;
    scramble = 1'b0;
    repeat (2) @(negedge clk);
    #25 rst_n = 1'b1;
    reset_cases++;
    search(current_na + 7.0, 5'(stop));
  endtask

  // pd rises in step `stop` and stays high through a reset and its
  // release, start rises again under pd, and pd falls only after start.
  task automatic reset_under_pd(input int stop, input real current_na);
    tester_na = current_na;
    fuse = 5'(stop * 5 + 2);
    start_and_run(stop);
    #25 pd = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #25 sample("under pd");
    end

    #40 rst_n = 1'b0;
    start = 1'b0;
    repeat (2) @(negedge clk);
    #25 rst_n = 1'b1;
    reset_cases++;

    @(negedge clk);
    #10 start = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #25 sample("started under pd");
    end
    start = 1'b0;
    @(posedge clk);
    #25 pd = 1'b0;
    @(posedge clk);
    search(current_na - 9.0, 5'(stop + 11));
  endtask

  task automatic report();
    $display("reset_cases = %0d", reset_cases);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  endtask

  // STIMULUS
  initial begin
    // Power-up with every input unknown. Fuse is set first, because the
    // code pins follow it in reset.
    #20 fuse = 5'b10110;
    #5 rst_n = 1'b0;
    armed = 1'b1;
    #0.001 sample("as reset is first asserted");

    // clock and start still unknown in reset
    #(2 * PERIOD) clock_on = 1'b1;
    #(3 * PERIOD) start = 1'b0;
    pd = 1'b0;
    scramble = 1'b0;
    @(negedge clk);
    #25 rst_n = 1'b1;
    reset_cases++;
    search(101.0, 5'd3);

    // reset in every step and both halves of it
    for (int stop = 0; stop <= HELD; stop++) begin
      reset_in(stop, 25.0, 80.0 + 5.0 * stop);
      reset_in(stop, 75.0, 60.0);
    end

    // reset with pd held high through it
    reset_under_pd(0, 95.0);
    reset_under_pd(5, 110.0);
    reset_under_pd(HELD, 75.0);

    report();
  end

endmodule
