# Trim DAC unit size

The carry from code 15 to 16 swaps 15 units for 16, so its error has a sigma of sqrt(31) unit sigmas. Holding it within 0.3 LSB at 3 sigma needs a unit sigma of 1.8 % or less. The first unit (bottom 1.5/20, top 1.5/2.5) measured 1.85 % in a 100-sample tt_mm run, which is just over that limit.

We doubled the unit's width to 3/20 under 3/2.5. This gives 1.31 %, with a gate area of 67.5 um^2 a unit, and keeps V_SG at 0.95 V at ss_cold. A narrower unit with a 40 um bottom (1/40 under 1/5) reaches 1.50 % with less area, but it needs 45 mV more V_SG, and vbs is already only 0.64 V above ground at 1.6 V and ss_cold. A 200-sample run of the finished DAC gives a carry error of 0.008 LSB mean and 0.070 LSB sigma (0.21 LSB at 3 sigma).

| unit (bottom, top) | sigma per unit | V_SG at ss_cold |
|---|---|---|
| 1.5/20, 1.5/2.5 | 1.85 % | 0.967 V |
| 1/40, 1/5 | 1.50 % | 0.998 V |
| 3/20, 3/2.5 | 1.31 % | 0.954 V |
| 2/40, 2/5 | 1.09 % | 0.993 V |
| 4/20, 4/2.5 | 1.14 % | 0.949 V |

Runs: all figures are from the schematic, from block-level Monte Carlo ngspice decks written for this study in a scratch folder outside the repository (not committed), with the kit's mismatch models at tt.
