# Model bench: code sweep and feedthrough fit

The model bench fits the real-number model to block runs at the corner and
compares it with the whole macro over every code. Two parts of the first cut
failed.

## Code sweep as a DC sweep

- Seen: the first deck swept the code with `dc` over a source whose bits drove
  the code pins through behavioural sources. At tt it took 5 min 26 s for the
  32 points, and every point fell back to dynamic gmin stepping, though the
  configuration raises itl1 and itl2 to 500. The whole bench took 7 min 19 s.
- Cause: each DC point of the whole macro costs about 10 s of Newton
  iterations. The compliance bench met the same cost.
- Fix: we sweep the code in a transient, as the trim bench does, with 50 us a
  code and the output averaged over its last 9 us. Against the DC sweep it
  reads low by 0.05 % at worst (code 4) and by 0.016 % at code 15 (99.478
  against 99.494 nA), because the extracted DAC and mirrors still settle with
  a time constant of about 7.5 us (note on the datasheet plots). With 40 us a
  code the shortfall was 0.16 %. Both are small against the model row's 1 %.
  The bench now takes 2 min 15 s at tt, extraction included.

## Feedthrough fit start

- Seen: the first feedthrough fit at tt returned a pole at 7e15 Hz and a worst
  error of 99.9 %.
- Cause: the fit started from a linear fit of F (1 + s tau_p) = f - s f tau_z.
  Above about 300 kHz the macro's feedthrough has more phase than one pole
  gives, and the linear fit, which weights the top of the band most, returned a
  negative pole time constant. The nonlinear fit could not leave it.
- Fix: the fit starts from the best point of a coarse grid of zero (both signs)
  and pole, with f from the lowest frequency. We also end the feedthrough band
  at 100 kHz, where one pole and one zero still describe it.

## Figures

All from `signoff sim signoff/snorra.toml model --corner C`, 2026-12-25, with
the DAC and mirrors extracted and the core, start-up and comparator as
schematics.

| figure | tt | ff_hot |
|---|---|---|
| err_pct, every code and output | 0.029 % | 0.046 % |
| trimmed code | 15 | 10 |
| g, output 1 | 0.372 nS | 0.351 nS |
| zero of Y, output 1 | 2.96 kHz | 2.88 kHz |
| fitted pole of Y, output 1 | 10 MHz | 10 MHz |
| worst fit error of Y, 1 Hz to 1 MHz | 14.1 % | 14.4 % |
| f | 0.772 nA/V | 0.640 nA/V |
| z_f | -139 Hz (left half plane) | -132 Hz |
| p_f | 8.9 kHz | 8.6 kHz |
| worst fit error of F, 1 Hz to 100 kHz | 14.0 % | 24.1 % |
| f over the DC supply slope | 0.998 | 0.998 |

The admittance's real part rises tenfold between 10 kHz and 1 MHz, which one
zero and one pole cannot follow, so its fit is good to 1 % only below about
1 kHz and 14 % at worst over the band. The fitted pole lies beyond the band and
has no physical counterpart. The model is not meant to hold above 1 MHz for Y
and 100 kHz for F.

With DAC bits 3 and 4 exchanged on the top netlist's DAC instance (the planted
fault), the macro's nearest code at tt moved to 23 and err_pct read 17.5 %
(run on a patched copy of the project, same day).

## Start-up port in the reference deck

- Seen: once the start-up block gained its pd port, the model bench stopped
  at the reference deck with "Too few parameters for subcircuit type
  startup", and the model and model_feedthrough rows had no value.
- Cause: the reference deck places the start-up block on its own, and its
  instance still had the four ports of the first cut.
- Fix: the instance ties pd to ground. `signoff sim signoff/snorra.toml
  model --corner tt --samples 0` of 2026-12-26, 01:06 UTC then gave err_pct
  0.029 % and f over the line slope 0.998, as before.

## Power-down in the model

The model's pd input is tied low in the model bench, so the figures above do
not depend on it. Its zero output under pd and its wake-up after WAKE_US are
checked by `tests/test_model.py` on `tests/cases/model_step_tb.sv`.

## PTAT mode

The model has a ptat input and a second I_unit of the same form for PTAT
mode (PTAT_UNIT_NA, PTAT_UNIT_PER_V, PTAT_UNIT_PER_C, PTAT_UNIT_PER_C2). The
input has no default, as the macro's pin has no pull, so an instance must tie
it. Left unconnected, unknown or floating, it gives zero outputs, and Icarus
warns of the dangling port. A change of mode takes effect at once in the
model.

The bench takes the mode from `--at ptat=...` (flat when it is not given,
and any value other than 0 or 1 stops the bench with an error). In PTAT mode
the reference deck ties bias_core's ptat port to vdd, and the sweep and
feedthrough decks strap the macro's ptat pin to vdd through 1 kOhm. The fit
of I_unit and the comparison are then those of flat mode. The mode that is
not under test gets a zero I_unit in the testbench, so a model that reads the
wrong mode's parameters gives no current and fails the row. The flat-mode
decks and fit did not change, and flat mode's err_pct at tt read 0.0222 %
before and after.

| figure | flat, tt | PTAT, tt | PTAT, ss_cold | PTAT, ff_hot |
|---|---|---|---|---|
| err_pct, every code and output | 0.0222 % | 0.0249 % | 0.0333 % | 0.0506 % |
| err_trim_pct, trimmed code | 0.0082 % | 0.0132 % | 0.0272 % | 0.0311 % |
| trimmed code (at the corner's temperature) | 15 | 13 | 22 | 2 |
| I_unit at the corner | 1.911 nA | 2.007 nA | 1.681 nA | 2.541 nA |
| I_unit per volt of supply | 0.79 % | 1.29 % | 1.32 % | 1.25 % |
| I_unit per degree at 27 C | -28 ppm | 2629 ppm | 2639 ppm | 2617 ppm |
| worst fit error of I_unit | 0.018 % | 0.031 % | 0.031 % | 0.030 % |
| f over the DC supply slope | 0.989 | 0.973 | 0.966 | 0.975 |
| worst fit error of F, 1 Hz to 100 kHz | 55 % | 110 % | 106 % | 128 % |

All four are within the model row's 1 %. PTAT mode's I_unit rises about
2630 ppm/K at 27 C against 3330 ppm/K for a current proportional to
absolute temperature, because R_P's high_po tempco is left in I_P.

One zero and one pole do not follow the feedthrough of the schematic macro
in either mode (55 % flat, 106 to 128 % PTAT), while the extracted macro in
flat mode gave 10 to 24 % (results run). Its static part still agrees with
the line slope within 3.5 %, so model_feedthrough holds, but the model's F(s)
means little in PTAT mode until the extracted macro is fitted.

Runs: `signoff sim signoff/snorra.toml model --corner C --samples 0
--schematic`, with `--at ptat=1` for PTAT mode, on 2026-12-26 from 09:36 to
09:39 UTC. Every block was a schematic, because the drawn reference does not
yet hold the PTAT devices.
