// Self-checking testbench of trim_search around the real-number model.

`timescale 1us / 1ns

// Behavioural trim comparator on output 1. Its decision is unknown while in
// reset and settles SETTLE after release, so a decision read in the wrong
// half of the clock reaches the search as X. Under pd it is off and reads
// low.
module logic_comparator #(
  parameter real SETTLE = 5.0
) (
  input  real  sunk_na,
  input  real  tester_na,
  input  logic enable,
  input  logic reset,
  input  logic pd,
  output logic out
);

  logic decision;

  always @* begin
    if (enable === 1'b0 || pd === 1'b1)
      decision = 1'b0;
    else if (pd !== 1'b0)
      decision = 1'bx;
    else if (enable === 1'b1 && reset === 1'b0)
      decision = sunk_na < tester_na;
    else
      decision = 1'bx;
  end

  assign #(SETTLE) out = decision;

endmodule

module logic_tb;

  localparam real PERIOD     = 100.0;   // 10 kHz trim clock
  localparam int  STEPS      = 8;       // reset-only step, two checks, five trials
  localparam int  HELD       = STEPS;   // step index of the held result
  localparam int  MAX_CLOCKS = 4000;
  localparam real TIE_NA     = 1.0e-9;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] fuse = 5'd0;
  logic       cmp;
  logic [4:0] code;
  logic       th, cmp_en, cmp_rst, done, fail;
  real        tester_na = 0.0;
  real        iout1;

  trim_search dut (.*);

  // MODEL
  // STEP_NS is raised to 1 us from its default because drains and supply are
  // held constant here, so the dynamic terms stay at zero and a finer step
  // only costs run time.
  snorra_model #(.STEP_NS(1000.0)) model (
    .code, .th, .pd, .ptat(1'b0), .vdd(1.8), .temp(27.0),
    .drain1(0.9), .drain2(0.9), .drain3(0.9), .drain4(0.9),
    .iout1, .iout2(), .iout3(), .iout4()
  );

  logic_comparator comparator (
    .sunk_na(iout1), .tester_na, .enable(cmp_en), .reset(cmp_rst), .pd, .out(cmp)
  );

  // A second model instance, driven only by the testbench, gives the
  // expected codes without reference to the search.
  logic [4:0] reference_code = 5'd0;
  logic       reference_th = 1'b0;
  real        reference_na;

  snorra_model #(.STEP_NS(1000.0)) reference (
    .code(reference_code), .th(reference_th), .pd(1'b0), .ptat(1'b0), .vdd(1.8), .temp(27.0),
    .drain1(0.9), .drain2(0.9), .drain3(0.9), .drain4(0.9),
    .iout1(reference_na), .iout2(), .iout3(), .iout4()
  );

  always #(PERIOD / 2) clk = ~clk;

  // CODE TABLE
  real code_na [0:31];   // output 1 at each code, th low
  real bottom_na;        // code 0 with th asserted, the low check
  real lsb_na;

  task automatic read_reference(input int value, input bit half_out, output real na);
    reference_code = value;
    reference_th = half_out;
    #0.001;
    na = reference_na;
  endtask

  function automatic real in_lsb(input real na);
    return (na - code_na[0]) / lsb_na;
  endfunction

  // Codes lying within TIE_NA of the nearest distance, so an exact tie
  // accepts both neighbours.
  function automatic logic [31:0] nearest_codes(input real na);
    real distance [0:31];
    real least;
    logic [31:0] accepted;
    least = 1.0e30;
    for (int value = 0; value < 32; value++) begin
      distance[value] = (code_na[value] > na) ? code_na[value] - na : na - code_na[value];
      if (distance[value] < least)
        least = distance[value];
    end
    accepted = '0;
    for (int value = 0; value < 32; value++)
      if (distance[value] <= least + TIE_NA)
        accepted[value] = 1'b1;
    return accepted;
  endfunction

  // CHECKS
  int failures = 0;
  int cases = 0;
  int clocks = 0;

  always @(posedge clk) begin
    clocks++;
    if (clocks > MAX_CLOCKS) begin
      failures++;
      $display("FAIL the testbench ran past %0d clocks", MAX_CLOCKS);
      report();
    end
  end

  task automatic check(input string what, input logic [4:0] got, input logic [4:0] want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %b, want %b (tester %0.4f nA, %0.3f LSB above code 0)",
               what, got, want, tester_na, in_lsb(tester_na));
    end
  endtask

  task automatic check_idle(input string what);
    check({what, ": code"}, code, fuse);
    check({what, ": th"}, th, 1'b0);
    check({what, ": cmp_en"}, cmp_en, 1'b0);
    check({what, ": cmp_rst"}, cmp_rst, 1'b0);
    check({what, ": done"}, done, 1'b0);
    check({what, ": fail"}, fail, 1'b0);
  endtask

  // SEARCH STEPS
  logic [4:0] kept;

  function automatic logic [4:0] trial_code(input int step);
    if (step < 2)
      return 5'd0;
    if (step == 2)
      return 5'd31;
    return kept | (5'b10000 >> (step - 3));
  endfunction

  task automatic begin_search(input real current_na, input logic [4:0] fuse_code);
    tester_na = current_na;
    fuse = fuse_code;
    kept = 5'd0;
    @(negedge clk);
    #10 check_idle("before start");
    start = 1'b1;
    @(posedge clk);
  endtask

  // Runs step `step` from the rising edge that opens it to the one that
  // ends it, and keeps the trial bit when the decision read there is high.
  task automatic run_step(input int step);
    string name;
    logic  seen;
    name = $sformatf("step %0d", step);

    #25;
    check({name, " code"}, code, trial_code(step));
    check({name, " th"}, th, step != 2);
    check({name, " cmp_en"}, cmp_en, 1'b1);
    check({name, " early cmp_rst"}, cmp_rst, 1'b1);
    check({name, " done"}, done, 1'b0);
    #50;
    check({name, " late cmp_rst"}, cmp_rst, step == 0);
    #24;
    seen = cmp;
    if (step > 0 && seen !== 1'b0 && seen !== 1'b1) begin
      failures++;
      $display("FAIL %s: decision %b read at the clock edge", name, seen);
    end
    @(posedge clk);
    if (step >= 3 && seen === 1'b1)
      kept = trial_code(step);
  endtask

  task automatic check_result(input string what, input real current_na);
    logic [31:0] accepted;
    bit          want_fail;
    accepted = nearest_codes(current_na);
    // Code 0 is checked with th asserted and code 31 without, and each
    // must read its own way or fail is set.
    want_fail = !(bottom_na < current_na) || (code_na[31] < current_na);

    check({what, " done"}, done, 1'b1);
    check({what, " th"}, th, 1'b0);
    check({what, " cmp_en"}, cmp_en, 1'b0);
    check({what, " cmp_rst"}, cmp_rst, 1'b0);
    check({what, " fail"}, fail, want_fail);
    if (!accepted[code] || $isunknown(code)) begin
      failures++;
      $display("FAIL %s code: got %b, nearest %b (tester %0.4f nA, %0.3f LSB above code 0)",
               what, code, accepted, current_na, in_lsb(current_na));
    end
  endtask

  task automatic end_search(input string what);
    start = 1'b0;
    @(posedge clk);
    #25 check_idle({what, ", start fallen"});
  endtask

  task automatic search(input real current_na, input logic [4:0] fuse_code);
    begin_search(current_na, fuse_code);
    for (int step = 0; step < STEPS; step++)
      run_step(step);
    #25 check_result("result", current_na);
    repeat (3) @(posedge clk);
    #25 check_result("held result", current_na);
    end_search("after the search");
    cases++;
  endtask

  // Runs a search up to `stop` (a step, or HELD) and leaves the testbench
  // `offset` microseconds after the rising edge that opens it.
  task automatic search_until(input real current_na, input logic [4:0] fuse_code, input int stop, input real offset);
    begin_search(current_na, fuse_code);
    for (int step = 0; step < stop; step++)
      run_step(step);
    if (stop == HELD)
      @(posedge clk);
    #(offset);
  endtask

  task automatic abort_in(input int stop, input real offset, input real current_na, input real next_na);
    search_until(current_na, 5'(stop * 7 + 3), stop, offset);
    start = 1'b0;
    @(posedge clk);
    #25 check($sformatf("abort in step %0d: code", stop), code, fuse);
    check($sformatf("abort in step %0d: done", stop), done, 1'b0);
    check($sformatf("abort in step %0d: fail", stop), fail, 1'b0);
    check($sformatf("abort in step %0d: th", stop), th, 1'b0);
    check($sformatf("abort in step %0d: cmp_en", stop), cmp_en, 1'b0);
    // An abort in the reset-only step leaves cmp_rst high until the
    // falling edge, with the comparator already off.
    #50 check($sformatf("abort in step %0d: cmp_rst", stop), cmp_rst, 1'b0);
    search(next_na, 5'(stop * 5 + 1));
  endtask

  // POWER-DOWN
  real  pd_width;
  event pd_pulse;

  always @(pd_pulse) begin
    pd = 1'b1;
    #(pd_width) pd = 1'b0;
  end

  task automatic check_aborted(input string what, input logic reset_high);
    check({what, ": done"}, done, 1'b1);
    check({what, ": fail"}, fail, 1'b1);
    check({what, ": code"}, code, kept);
    check({what, ": th"}, th, 1'b0);
    check({what, ": cmp_en"}, cmp_en, 1'b0);
    check({what, ": cmp_rst"}, cmp_rst, reset_high);
  endtask

  // pd rises `offset` microseconds into step `stop` for `width`
  // microseconds. A running search ends at the next rising edge with done
  // and fail high and the bits kept before that step; the held result does
  // not move. Start then falls and a fresh search must pass.
  task automatic pd_in(input int stop, input real offset, input real width, input real current_na, input real next_na);
    string name;
    name = $sformatf("pd in step %0d at %0.0f us for %0.0f us", stop, offset, width);
    search_until(current_na, 5'(stop * 5 + 6), stop, offset);
    pd_width = width;
    -> pd_pulse;

    if (stop == HELD) begin
      repeat (3) @(posedge clk);
      #25 check_result({name, ", held result"}, current_na);
    end else begin
      // After the reset-only step cmp_rst falls half a clock late, as
      // in an abort by start.
      @(posedge clk);
      #25 check_aborted(name, stop == 0);
      #50 check({name, ": late cmp_rst"}, cmp_rst, 1'b0);
      repeat (3) @(posedge clk);
      #25 check_aborted({name, ", held"}, 1'b0);
    end
    wait (pd === 1'b0);
    end_search(name);
    search(next_na, 5'(stop * 3 + 4));
  endtask

  // pd already high when start is first seen ends the search after the
  // reset-only step.
  task automatic pd_at_start(input real current_na, input real next_na);
    string name;
    name = "pd high as start rises";
    tester_na = current_na;
    fuse = 5'd13;
    kept = 5'd0;
    @(negedge clk);
    #10 check_idle({name, ", before start"});
    pd_width = 200.0;
    -> pd_pulse;
    #1 start = 1'b1;

    @(posedge clk);
    #25 check({name, ": step 0 cmp_en"}, cmp_en, 1'b1);
    check({name, ": step 0 done"}, done, 1'b0);
    @(posedge clk);
    #25 check_aborted(name, 1'b1);
    #50 check({name, ": late cmp_rst"}, cmp_rst, 1'b0);
    wait (pd === 1'b0);
    end_search(name);
    search(next_na, 5'd22);
  endtask

  task automatic reset_in(input int stop, input real offset, input real current_na, input real next_na);
    string name;
    name = $sformatf("reset in step %0d at %0.0f us", stop, offset);
    search_until(current_na, 5'(stop * 3 + 17), stop, offset);
    rst_n = 1'b0;
    start = 1'b0;
    #1 check_idle(name);

    repeat (2) begin
      @(posedge clk);
      #1 check_idle({name, ", rising edge"});
      @(negedge clk);
      #1 check_idle({name, ", falling edge"});
    end
    #24 rst_n = 1'b1;
    #1 check_idle({name, ", released"});
    search(next_na, 5'(stop * 9 + 2));
  endtask

  task automatic report();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  endtask

  task automatic threshold_search(input int value);
    real threshold_na;
    read_reference(value, 1'b1, threshold_na);
    search(threshold_na, 5'(value));
  endtask

  // STIMULUS
  initial begin
    for (int value = 0; value < 32; value++)
      read_reference(value, 1'b0, code_na[value]);
    read_reference(0, 1'b1, bottom_na);
    lsb_na = (code_na[31] - code_na[0]) / 31.0;

    #1 rst_n = 1'b0;
    #10 check_idle("in reset");
    #(PERIOD) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #25 check_idle("after reset");

    // every code, and between codes
    for (int value = 0; value < 32; value++) begin
      search(code_na[value], 5'(31 - value));
      if (value < 31) begin
        search(code_na[value] + 0.3 * lsb_na, 5'(value));
        search(code_na[value] + 0.7 * lsb_na, 5'(value ^ 5'b10101));
      end
    end

    // range checks
    search(code_na[0] - 0.4 * lsb_na, 5'd21);
    search(code_na[0] - 0.6 * lsb_na, 5'd21);
    search(0.0, 5'd9);
    search(code_na[31] + 0.25 * lsb_na, 5'd9);
    search(code_na[31] + 3.0 * lsb_na, 5'd4);
    search(200.0, 5'd4);

    // tester exactly on the trial thresholds, each an I(code - 1/2)
    threshold_search(16);
    threshold_search(8);
    threshold_search(7);
    threshold_search(1);
    threshold_search(31);

    // start dropped in every step, then a fresh search
    for (int stop = 0; stop <= HELD; stop++)
      abort_in(stop, (stop % 2) ? 75.0 : 25.0, code_na[20] + 0.2 * lsb_na, code_na[stop * 3] + 0.35 * lsb_na);

    // pd in every step, across two edges and between two edges
    for (int stop = 0; stop <= HELD; stop++) begin
      pd_in(stop, 25.0, 250.0, code_na[27] + 0.2 * lsb_na, code_na[stop * 3 + 2] + 0.4 * lsb_na);
      pd_in(stop, 60.0, 20.0, code_na[27] + 0.2 * lsb_na, code_na[29 - stop * 3] + 0.6 * lsb_na);
    end
    pd_at_start(code_na[9] + 0.1 * lsb_na, code_na[18] + 0.3 * lsb_na);

    // reset in every step and both halves, then a fresh search
    for (int stop = 0; stop <= HELD; stop++) begin
      reset_in(stop, 25.0, code_na[11] - 0.2 * lsb_na, code_na[31 - stop * 3] - 0.3 * lsb_na);
      reset_in(stop, 75.0, code_na[0] - 2.0 * lsb_na, code_na[stop * 2 + 5] + 0.45 * lsb_na);
    end

    report();
  end

endmodule
