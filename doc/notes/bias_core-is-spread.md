# Reference spread before trim

Our own stretch row is_sigma holds the spread of the summed reference current
I_S before trim to 1 % (sigma over mean, 40 mismatch samples at tt). It reads
2.0 % in `signoff run signoff/snorra.toml --release` of 2026-12-25, 19:14 UTC,
with the DAC and mirrors extracted and the core as a schematic. The row is a
stretch goal and gates nothing.

- The PTAT branch sets about 2.6 U_T (some 67 mV) across R_P. The offset of
  the 1:8 NMOS pair (w = 4, l = 4 units) and of the PMOS mirror (w = 2,
  l = 16) adds to that voltage, and the V_GS/R branch adds its own device
  spread, so I_S spreads by the sum of both.
- The spread falls as one over the square root of gate area. Half of it would
  need about four times the area of the pair and the mirror, and more gate
  capacitance on vbp and vbn, which slows start-up.
- The trim absorbs the spread. After trim every output is within 1.30 % of
  100 nA over 30 mismatch samples at three corners (trim_accuracy, same run),
  and the untrimmed output spans 82 to 124 % at the crossing corners (note on
  crossing corners), inside the DAC's range.

No attempt to meet the row has been made, so it is not shown out of reach. It
stands in `signoff/pending` as an unmet stretch figure with its best value.
