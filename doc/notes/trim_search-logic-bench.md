# trim_search: logic bench around the model

The logic bench runs trim_search in Icarus against the real-number model
with its default parameters. A behavioural comparator decides on the model's
output 1 against a tester current. Its output is high when output 1 sinks
less than the tester forces, low while cmp_en is low or pd is high, unknown
while cmp_rst is high, and settles 5 us after cmp_rst falls. The model sees
the same pd, so its outputs are zero under pd and for WAKE_US after it
falls. A decision read in the wrong
half of the clock therefore reaches the search as X. The clock runs at
10 kHz. The model's STEP_NS is raised to 1 us, because supply and drains are
held constant and its dynamic terms stay at zero.

The expected code comes from a second model instance that only the
testbench drives. It tabulates output 1 at th low for all 32 codes, and the
accepted code is the nearest one to the tester current. When two codes lie
within 1e-9 nA of the same distance, both are accepted. Fail is expected
when output 1 at code 0 with th asserted is not below the tester current, or
when output 1 at code 31 with th low is below it.

`python3 -m snorra.logic` builds both testbenches from the sources in the
current directory and prints `failures` and `unknown_outputs`. It exits
non-zero when a tool is missing or fails, when a count is missing, repeated or
not a whole number, or when a testbench ran a different number of cases from
the 151 and 22 it expects.

## Cases

| group | searches | checked |
|---|---|---|
| every code, at the code and 0.3 and 0.7 LSB above it | 94 | pins, th, cmp_en and cmp_rst in each step, code and fail at done and held, idle once start falls |
| range checks: 0.4 and 0.6 LSB below code 0, 0 nA, 0.25 and 3 LSB above code 31, 200 nA | 6 | fail high with done, and the trial result |
| tester exactly at I(c - 1/2) for c = 16, 8, 7, 1 and 31 | 5 | either neighbour accepted |
| start dropped in each of the 8 steps and in the held result | 9 | idle at the next rising edge, then a fresh search |
| reset in each step and the held result, once in each half of the clock | 18 | reset values at once and after each edge, then a fresh search |
| pd in each step and the held result, 25 us into the step for 250 us (across two edges) and 60 us into it for 20 us (between two edges) | 18 | in a step, done and fail high, the code kept before that step, th, cmp_en and cmp_rst low at the next edge and three edges later; in the held result, the result unchanged; then start falls and a fresh search |
| pd already high as start rises | 1 | done and fail high at the end of the reset-only step, then a fresh search |

Each step is checked against the code that the search should put on the
pins, built from the decisions that it actually read, so a wrong bit shows
up in the step after it and not only in the result.

An abort in the reset-only step leaves cmp_rst high until the next falling
edge, half a clock after cmp_en has fallen. The comparator is already off
then, so the bench checks cmp_rst at that falling edge and not at the rising
one.

## Reset test

`benches/logic_reset_tb.sv` powers up with every input unknown. Fuse is set
before reset, because the code pins follow it. Reset is then asserted while
clock, start, pd and cmp are still unknown. After release, one search runs,
and then reset is asserted in each step and in the held result, in both
halves of the clock. Start, pd and cmp go unknown 5 us before each reset,
and the clock goes unknown while reset holds. Three more resets come with pd
high. pd rises in the reset-only step, in trial 3 or in the held result and
stays high through the reset, its release and a new start, and it falls
only after start has fallen again. Every output is sampled 1 us after each
clock edge, 1 ns after each change of rst_n, twice in each step and every
10 us in between.

## Results

| run | failures | unknown_outputs |
|---|---|---|
| `python3 -m snorra.logic` on the sources beside this note | 0 (151 cases) | 0 (22 resets, 6548 samples) |
| the same on a copy with `tests/faults/search_wrong_bit.patch` applied | 472 | 0 |
| `python3 -m snorra.logic` before the pd cases | 0 (132 cases) | 0 (19 resets, 5448 samples) |
| the same on a copy with the fault, before the pd cases | 388 | 0 |

These figures come from the RTL and the model in Icarus, not from a
schematic or an extracted layout. Both testbenches also pass under Icarus 12
(`/usr/bin/iverilog`), with the pd cases. The runs with the pd cases are
from 2026-12-26, and `signoff sim signoff/snorra.toml logic` of that day
gives the same counts.

We also edited scratch copies of the RTL (not committed) to see that each
testbench notices. The bench gave these failure counts: th high in the code
31 check 156, that check inverted 260, the cmp_rst toggle on the wrong edge
2411, start ignored 5932, the decision inverted 822, the reset-only step
released at mid-clock 156, fail left out of reset 43. Those counts predate
the pd cases. With them, pd ignored gave 142, pd sampled at the rising edge
instead of captured 111, fail or done left low on a pd abort 33 each, the
decision of the abort edge kept in the code 10, and cmp_rst raised again at
the abort edge 12. The reset test gave
these unknown counts: fail, done or active left out of reset 74 each, either
cmp_rst toggle left out of reset 5448, a synchronous reset 25, and the
decision read at the falling edge 2150.

## Failures met

- The first reset-test run counted one unknown output. The sample taken as
  rst_n fell ran in the same time step as the assignment, before the
  asynchronous reset had updated the flops. We now sample 1 ns after every
  change of rst_n.
- The reset test did not compile under the Icarus 12 in `/usr/bin`, which
  rejects `return` in a task. Whichever Icarus comes first on the PATH is
  the one the command uses, so we removed the `return`.
