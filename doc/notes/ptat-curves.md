# PTAT mode in the plots bench

The plots bench trims the macro a second time with ptat high (the code sweep
of the flat mode, run again with the pin strapped to vdd) and then sweeps
temperature from 0 to 70 C with ptat high, once at the PTAT code and once at
the flat code. The flat curve is the trimmed deck's own temperature sweep.
The modes plot (`doc/plot_modes.png`) draws both modes at tt and the gm of a
weak-inversion load, I / (n U_T) over its 27 C value, for each.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| flat code, PTAT code (trimmed at the corner's temperature) | 15, 13 | 20, 22 | 10, 2 |
| flat code read in PTAT mode at 27 C, against flat mode | +5.02 % | +3.29 % | +6.68 % |
| PTAT output at 70 C against 27 C | +11.03 % | +11.14 % | +10.93 % |
| worst gm move from 27 C over 0 to 70 C, flat | -12.70 % | -12.75 % | -12.62 % |
| worst gm move from 27 C over 0 to 70 C, PTAT | -2.88 % | -2.79 % | -2.97 % |

- A code trimmed in flat mode reads 3.3 to 6.7 % high once ptat is raised.
  The architecture's section on PTAT output mode expected 4.4 % at tt and
  7.6 % at ff. Ours are at each corner's own supply (1.8, 1.6 and 2.0 V),
  taken at 27 C from the temperature sweeps, and from schematics.
- The PTAT code at ss_cold and ff_hot is trimmed at 0 and 70 C, the corners'
  own temperatures, so it is not the code that a tester at 27 C would blow.
  Only tt, whose temperature is 27 C, is plotted. The ratios above do not
  depend on the code.
- The PTAT output rises about 2600 ppm/K rather than the 3330 ppm/K of a current
  proportional to absolute temperature, so the gm still falls by 4.8 % from
  0 to 70 C at tt. The difference is R_P's high_po tempco.

Runs: `signoff sim signoff/snorra.toml plots --corner C --samples 0
--schematic` on 2026-12-26, tt from 09:41 to 09:47 UTC, ff_hot from 09:41 to
09:45 UTC and ss_cold from 09:46 to 09:52 UTC. Every block was a schematic,
because the drawn reference does not yet hold the PTAT devices. The PTAT
part adds about 1.8 min to each corner's run (codes_ptat 20 to 24 s, modes
87 to 107 s).
