# trim_cmp: idle leakage of short pfets

## Seen

The first cut drew 22 nA from vdd at ff and 70 C with en low, against
17 pA at typical. The comparator is off in normal use, so this current
would have sat in the supply budget of every part.

## Cause

The reset gate's output inverter had a pfet of W = 0.84, L = 0.15 um with
its gate at vdd and 2 V across it. A minimum-length pfet_01v8 leaks about
25 nA/um there. The enable switch above the bias branch leaked another
0.7 nA the same way.

## Fix

We drew every logic and switch pfet at L = 0.5 um. The idle current is
17 pA at tt, 14 pA at ss and 0 C, and 32 pA at ff and 70 C (block level,
vbp from a 100 nA diode stand-in). Nfets stay at L = 0.15 um, because
their leakage there is a few picoamps.

Runs: all figures are from the schematic, from block-level ngspice decks written for this study in a scratch folder outside the repository (not committed). In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, idd (comparator off) read 452 nA at tt.
