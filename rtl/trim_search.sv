// Successive-approximation search for the Snorra trim code.

`timescale 1ns / 1ps

module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic       pd,
  input  logic [4:0] fuse,
  output logic [4:0] code,
  output logic       th,
  output logic       cmp_en,
  output logic       cmp_rst,
  output logic       done,
  output logic       fail
);

  // STEPS
  localparam logic [2:0] PULL        = 3'd0;  // comparator held in reset the whole clock
  localparam logic [2:0] CHECK_ZERO  = 3'd1;
  localparam logic [2:0] CHECK_FULL  = 3'd2;
  localparam logic [2:0] FIRST_TRIAL = 3'd3;
  localparam logic [2:0] LAST_TRIAL  = 3'd7;

  logic       active;       // search running or result held
  logic       running;
  logic [2:0] step;
  logic [4:0] result;       // bits kept so far
  logic [4:0] code_held;
  logic       rise_toggle;
  logic       fall_toggle;

  function automatic logic [4:0] trial_bit(input logic [2:0] trial_step);
    return 5'b10000 >> (trial_step - FIRST_TRIAL);
  endfunction

  function automatic logic [4:0] step_code(input logic [2:0] code_step, input logic [4:0] kept);
    case (code_step)
      PULL, CHECK_ZERO: return 5'd0;
      CHECK_FULL:       return 5'd31;
      default:          return kept | trial_bit(code_step);
    endcase
  endfunction

  // POWER-DOWN CAPTURE
  // pd sets pd_seen at once, so a pulse that falls between two clock edges
  // still ends the search: the core needs tens of microseconds to wake, and
  // the comparator reads low until it does. Each rising edge with pd low
  // clears it, and it is read only in a running search, so it has no reset.
  logic pd_seen;
  logic abort;

  always_ff @(posedge clk or posedge pd) begin
    if (pd)
      pd_seen <= 1'b1;
    else
      pd_seen <= 1'b0;
  end

  assign abort = running && pd_seen;

  // DECISION
  logic       keep;
  logic [4:0] next_result;

  assign keep        = running && step >= FIRST_TRIAL && cmp;
  assign next_result = keep ? (result | trial_bit(step)) : result;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active    <= 1'b0;
      running   <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      step      <= PULL;
      result    <= 5'd0;
      code_held <= 5'd0;
    end else if (!start) begin
      active  <= 1'b0;
      running <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else if (!active) begin
      active    <= 1'b1;
      running   <= 1'b1;
      step      <= PULL;
      result    <= 5'd0;
      code_held <= step_code(PULL, 5'd0);
    end else if (abort) begin
      // The decision read at this edge is dropped with the search.
      running   <= 1'b0;
      done      <= 1'b1;
      fail      <= 1'b1;
      code_held <= result;
    end else if (running) begin
      if (step == CHECK_ZERO && !cmp)
        fail <= 1'b1;
      if (step == CHECK_FULL && cmp)
        fail <= 1'b1;
      result <= next_result;

      if (step == LAST_TRIAL) begin
        running   <= 1'b0;
        done      <= 1'b1;
        code_held <= next_result;
      end else begin
        step      <= step + 3'd1;
        code_held <= step_code(step + 3'd1, next_result);
      end
    end
  end

  // OUTPUTS
  assign code   = active ? code_held : fuse;
  // The code 31 check runs with the half unit in, so a part that needs up
  // to I(31) passes it.
  assign th     = running && step != CHECK_FULL;
  assign cmp_en = running;

  // COMPARATOR RESET
  // cmp_rst is the XOR of a rising-edge and a falling-edge toggle, so it
  // rises with the clock that opens a step and falls at mid-step without
  // gating the clock. In the reset-only step it stays high into the next one.
  logic next_running;

  assign next_running = start && (!active || (running && !abort && step != LAST_TRIAL));
  assign cmp_rst      = rise_toggle ^ fall_toggle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rise_toggle <= 1'b0;
    else if (next_running && !cmp_rst)
      rise_toggle <= ~rise_toggle;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      fall_toggle <= 1'b0;
    else if (cmp_rst && !(running && step == PULL))
      fall_toggle <= ~fall_toggle;
  end

endmodule
