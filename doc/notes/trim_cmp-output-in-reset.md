# trim_cmp: output half-way during reset

## Seen

In a whole-circuit run at ff_hot with the comparator enabled, the
sky130_fd_sc_hd__buf_2 on cmp_out drew 12 uA on average, while the
comparator itself drew about 300 nA.

## Cause

During reset the first inverter's output sits at its own trip point, and
the second inverter is a half-size copy of the first, so it trips at the
same voltage. Its output therefore rested near mid-supply for the whole
reset half of every clock, and the buffer conducted from rail to rail.

## Fix

We cut off the second inverter and pull its output to vss while the gated
reset (rst and en) is high, with one more series pfet and one more pull-down
nfet. The buffer now averages 0.1 to 1 nA over a clock period, and the
comparator's own average is 310 nA at tt, 150 nA at ss_cold and 300 nA at
ff_hot. The decision itself is unchanged, because it is read at the end of
the integrate half.

Runs: all figures are from the schematic, from whole-circuit transients with the comparator enabled; no committed bench prints them.
