# Output mirror compliance

The first branch had a bottom of 3/48 (three 3/16 devices) under a single 3/8 top, six times the bottom W/L. As the drain moved from 0.4 to 1.5 V the output changed by 1.2 % at tt and 1.1 % at ff_hot, against a limit of 1 %. The change is a straight slope, so it is the output resistance (about 0.9 GOhm) and not a knee at 0.4 V. With the top only six times stronger, the bottom sits in triode at 0.09 V and adds little gain under the top.

We made two changes. The top W/L was raised to eight times the bottom's, which lifts the middle node to 0.10 V. The top was also split into four 8/4 devices in series, because in these models a stack of short devices holds its current better than one device of the same W/L (a single 6/16 top gives 1.0 %, two 6/8 in series 0.65 %). The 4 x 8/4 stack gives 0.42 % at tt, 0.43 % at ss_cold and 0.40 % at ff_hot in the whole-circuit testbench.

Block-level figures at ff_hot, bottom 3/48 in every case:

| top of the branch | W/L ratio to bottom | compliance |
|---|---|---|
| 3/8 | 6 | 1.12 % |
| 6/16 | 6 | 1.02 % |
| 2 x 6/8 | 6 | 0.65 % |
| 2 x 8/8 | 8 | 0.51 % |
| 4 x 8/4 | 8 | 0.40 % |
| 12/8 | 24 | 0.29 % |

Runs: all figures are from the schematic. The block-level table comes from ngspice decks written for this study in a scratch folder outside the repository (not committed). The whole-circuit figures come from `signoff sim signoff/snorra.toml compliance` at each corner. In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, the `compliance` row read 0.42 % at tt, 0.43 % at ss_cold and 0.40 % at ff_hot.
