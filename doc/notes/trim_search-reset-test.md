# trim_search: false results of the reset test

## Seen

The first run of the self-checking testbench reported 410 unknown outputs,
although every value it printed was a plain 0 or 1, and it found code 0 in
reset where fuse was 10110.

## Cause

Icarus 13 returns 1 from `$isunknown` of a concatenation even when every
bit is known. Separately, the testbench declared rst_n as 0 from time zero,
so the asynchronous reset saw no falling edge and the flops stayed unknown.

## Fix

We changed the testbench to test for unknowns with a reduction XOR compared against x
(`(^outputs) === 1'bx`). rst_n starts unknown and falls 1 us later, as a
real reset does after power-up. With those two changes the testbench
passes, and copies of the RTL edited to keep a bit on a low decision, to
invert the high check, to release the reset early in the reset-only step or
to ignore start falling each give failures.

Runs: Icarus Verilog runs of `tests/cases/trim_search_tb.sv`; the edited copies of the RTL are not committed. In the `.ci/run` of 2026-12-25, the testbench passed under pytest.
