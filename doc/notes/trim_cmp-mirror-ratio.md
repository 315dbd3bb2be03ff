# trim_cmp: current of the short pfet mirrors

## Seen

The first sizing took the vbp mirrors as W/L copies of the core diode
(W = 2, L = 16 as two L = 8). The bias branch, sized W = 0.5, L = 4 for
100 nA, carried 240 nA, and the enabled comparator drew 680 nA at tt and up
to 850 nA at ff, close to its 1 uA limit.

## Cause

Narrow pfet_01v8 devices have a lower threshold than wide ones. At
W = 0.42 um the current per square is 2.2 times the diode's at L = 4 and
1.1 times at L = 8.

## Fix

We now size the mirrors from simulated ratios, not from W/L. W = 0.42,
L = 8 carries 1.07 to 1.19 times the diode current and W = 0.42, L = 4
carries 2.2 to 2.3 times, over tt, ss at 0 C and ff at 70 C. Both keep the
gate area on vbp under 10 um^2.

Runs: all figures are from the schematic, from block-level ngspice decks written for this study in a scratch folder outside the repository (not committed).
