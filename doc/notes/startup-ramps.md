# startup: supply ramps from 1 us to 10 ms

The start-up bench takes the ramp time as the parameter `ramp` (10 us by
default, which the locked rows use) and times t95 from the ramp's end. Its
run lasts 400 us past the ramp in 4000 print steps. The output drains follow
the supply up to 0.9 V, as a load on the same rail would. `make ramps` runs
`python3 -m snorra.ramps`, which calls
`signoff sim signoff/snorra.toml startup --corner C --at ramp=R --out build/ramps/C_ramp_R`
for every corner and ramp, three at a time, and prints the table below. A run
that gives no figures stays in the table as a failed row.

- A t95 of 0 means that all four outputs were within 95 % of their final
  current before the ramp ended and stayed there.
- peak_ratio is the largest output current during the run over the final
  current, worst of the four outputs.
- release_ratio is the start-up copy's saturated current (half of MP2's
  current) over the threshold current, in the running state.

## Results

Run: `make ramps` on 2026-12-25 (14:06 to 14:22 UTC), 962 s of wall time,
with the core, start-up, DAC and comparator as schematics and the output
mirrors from their extracted layout. Every row ran.

| corner | ramp | t95_us | final_na | peak_ratio | release_ratio |
|---|---|---|---|---|---|
| tt | 1 us | 90.98 | 99.51 | 1.309 | 17.17 |
| tt | 10 us | 89.52 | 99.51 | 1.309 | 17.17 |
| tt | 100 us | 74.05 | 99.51 | 1.309 | 17.17 |
| tt | 1 ms | 0 | 99.50 | 1.275 | 17.17 |
| tt | 10 ms | 0 | 99.49 | 1.001 | 17.17 |
| ss_cold | 1 us | 132.0 | 91.41 | 1.221 | 18.82 |
| ss_cold | 10 us | 130.8 | 91.41 | 1.221 | 18.82 |
| ss_cold | 100 us | 118.5 | 91.41 | 1.220 | 18.82 |
| ss_cold | 1 ms | 0 | 91.39 | 1.222 | 18.82 |
| ss_cold | 10 ms | 0 | 91.38 | 1.005 | 18.83 |
| ff_hot | 1 us | 60.92 | 111.6 | 1.450 | 16.17 |
| ff_hot | 10 us | 59.26 | 111.6 | 1.450 | 16.17 |
| ff_hot | 100 us | 38.10 | 111.6 | 1.452 | 16.17 |
| ff_hot | 1 ms | 0 | 111.6 | 1.367 | 16.17 |
| ff_hot | 10 ms | 0 | 111.6 | 1.001 | 16.17 |

Every `signoff sim` call also ran the bench at 70 C and at 70 C with 1.6 and
2.0 V, because the startup_leak and startup_release rows ask for those. The
table keeps only the run at the corner's own supply and temperature.
