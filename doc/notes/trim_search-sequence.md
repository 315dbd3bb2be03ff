# trim_search: sequence and co-simulation

The search runs on the 10 kHz trim clock. It leaves idle when start is high
at a rising clock edge and then takes eight steps of one clock each. Every
step opens at a rising edge with the comparator in reset, releases it at
the falling edge, and reads cmp at the next rising edge.

| step | code | th | cmp_rst | decision read at its end |
|---|---|---|---|---|
| 0, reset only | 0 | high | high for the whole clock | none |
| 1, low check | 0 | high | first half | must be high, or fail is set |
| 2, high check | 31 | low | first half | must be low, or fail is set |
| 3 to 7, trials | result so far with bit 4 down to bit 0 set | high | first half | high keeps the bit |

At the edge that ends step 7, th and cmp_en fall, code takes the final
result and done rises, eight rising edges after the one that first saw
start. Code, done and fail then hold while start stays high. At the first
rising edge with start low, done and fail clear and code follows fuse
again. The clock must run for that edge. Start falling in mid-search
aborts it the same way.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | trim clock |
| rst_n | in | asynchronous reset, active low |
| start | in | high to run a search and hold its result |
| cmp | in | comparator decision, read at rising edges |
| pd | in | the macro's power-down, high while it is off |
| fuse[4:0] | in | code outside trim |
| code[4:0] | out | fuse outside trim, trial codes during it, the result once done |
| th | out | high during the eight steps, except the high check |
| cmp_en | out | high during the eight steps |
| cmp_rst | out | comparator reset, as in the table above |
| done | out | result valid |
| fail | out | a check failed, or pd ended the search |

## Failed checks

A failed check does not shorten the search. The trials still run, done rises
after the same eight steps with fail high, and code holds the trial result,
which shows how the comparator was stuck (00000 when it reads low
throughout, 11111 when it reads high). The tester therefore waits a fixed
time for every part.

The high check runs with th low, so it compares I(31) itself with the tester
current. A part that needs at most I(31) passes it and is trimmed. Between
I(31) and I(31.5), where 31 is still the nearest code, the check reads high
and fail rises, so the range ends half an LSB short of the top. A first
version kept th high through this check, which failed every part that needed
more than I(30.5) and cut the usable codes to 0 to 30.

## Power-down during a search

Under pd the comparator is off and reads low, so a search that went on
would clear every bit it tries and end with done high and fail low on a
wrong code. pd seen while a search runs therefore ends it.

- A flop (pd_seen) is set by pd asynchronously and cleared by every rising
  edge with pd low. A pulse that falls between two edges is still seen,
  because the core needs tens of microseconds to wake and the decisions
  after even a short pulse are wrong.
- At the first rising edge of a running search with pd_seen set, done and
  fail rise and th and cmp_en fall. Code holds the bits kept by the trials
  read before that edge, and the decision read at that edge is dropped.
  cmp_rst is low from that edge on, except after the reset-only step, where
  it falls at the next falling edge as in an abort by start.
- Done, fail and code then hold while start stays high, whatever pd does
  next. A new search needs start low at one rising edge (done and fail
  clear, code follows fuse) and then high again.
- pd already high when start is first seen ends the search at the end of
  the reset-only step.
- Start low wins over pd at the same edge, and the search goes idle with
  fail low, as any abort by start does.
- Outside a search (idle, or the held result once done has risen) pd
  changes no output.

fail does not say whether a check failed or pd came, so the tester rejects
the part in both cases. pd_seen has no reset, because it is read only in a
running search, and the rising edge that starts a search clears it unless
pd is high. pd falling close to a rising edge can leave pd_seen metastable.
In a search that edge has already ended it, so the value is never read.
Only pd falling as start is first seen leaves it open whether the search
runs or ends after the reset-only step.

## Comparator reset

cmp_rst is the exclusive OR of a toggle on the rising edge and one on the
falling edge. It therefore rises with the clock that opens a step and falls
at mid-step without the clock being gated, and only one flop changes at
each edge, so it cannot glitch. A metastable decision is not guarded
against. The comparator has had 50 us to settle when it is read, and a
synchroniser would add a clock to every step.

## Co-simulation

`rtl/trim_cosim.sv` flattens the ports into `din[9:0]` and `dout[9:0]`
with `timescale 1ns / 1ps`. It is built with

    iverilog -g2012 -o build/rtl/trim_cosim.vvp rtl/trim_cosim.sv rtl/trim_search.sv

| vector | bits |
|---|---|
| din | [9:5] fuse[4:0], [4] pd, [3] cmp, [2] start, [1] rst_n, [0] clk |
| dout | [9] fail, [8] done, [7] cmp_rst, [6] cmp_en, [5] th, [4:0] code[4:0] |

d_cosim on Icarus lists a vector's nodes from its left (most significant)
index down, so each bracket on the A line starts with bit 9:

    aadc [fuse4 fuse3 fuse2 fuse1 fuse0 pd cmp start rst_n clk] [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] trim_to_bits
    .model trim_to_bits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10n fall_delay=10n
    acosim [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] trim_search_model
    .model trim_search_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"]
    adac [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [fail done cmp_rst cmp_en th code4 code3 code2 code1 code0] trim_to_levels
    .model trim_to_levels dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

The adc_bridge must have in_low equal to in_high. With a band between them
a slow clock edge passes through the unknown state, Icarus sees 0 to x and
x to 1 as two rising edges, and the search runs at twice the clock rate.
With in_low = 0.54 V and in_high = 1.26 V and 1 us clock edges, a search
that should return code 15 returned the fuse value.

ngspice lowers the case of a path in sim_args, so the .vvp path must stay
in lower case. In a deck bench signoff replaces $ROOT and links the file
into the run folder. A command bench writes its own decks and must give a
path that ngspice can open from its run folder.

With a threshold stand-in for the comparator, at vdd = 1.8 V and 2.0 V,
the deck above returned code 15 with fail low for a tester at 15.4 LSB,
code 0 at 0.3 LSB and code 30 at 30.4 LSB, and fail high at 30.7 and
-0.7 LSB. That run used the first version, with th high in the high check
and no pd input.

In the trim bench (`snorra/trim.py`) the tester's pd source drives one kit
buffer, and its output reaches both the macro's pd pin and din[4], so the
logic sees pd as the macro does. It is held low through trim unless a pulse
is asked for (see the note on pd in mid-search).

## Verification

`tests/test_trim_search.py` compiles `tests/cases/trim_search_tb.sv` with
the RTL in Icarus and runs the cases in `tests/cases/trim_search_cases.txt`.
The testbench models the comparator as a threshold in LSB, unknown while in
reset and settled 5 us after release, so a decision read in the wrong half
of the clock turns into an unknown output. It checks the reset waveform and
th and cmp_en in every step, the result, fail and the hold, the return to
fuse when start falls, an aborted search, and every output for unknowns at
each clock edge from reset on. Four pd cases follow: pd from trial 2 to
trial 4, a 20 us pd pulse inside trial 3 that falls before the next edge,
pd in the held result and pd while idle.

Runs: the code figures of the co-simulation come from a co-simulation deck with a threshold stand-in for the comparator, in a scratch folder (not committed); they are figures of the logic against that stand-in, not of the schematic.
