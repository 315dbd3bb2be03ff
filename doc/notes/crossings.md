# Crossing corners

The locked corners move process, passives, supply and temperature together.
The crossings move the poly resistors and capacitors against the transistors,
and they set the edges of the untrimmed spread that the trim range must
cover. `make crossings` runs each block's shortest bench and the trim bench
once at each crossing, with no mismatch, and writes signoff's own row lines
to `build/crossings/report.md`.

| crossing | process | res and cap | supply | temperature |
|---|---|---|---|---|
| ss_res_low | ss | low | 1.6 V | 0 C |
| ff_res_high | ff | high | 2.0 V | 70 C |
| ff_hot_low_vdd | ff | low | 1.6 V | 70 C |

| block | bench |
|---|---|
| bias_core | loop, drift |
| startup | startup (with its 1 us, 1 ms and 70 C runs) |
| trim_cmp | cmp |
| out_mirrors | compliance, and mirror_match alone |
| trim_dac | dac_step alone |
| whole circuit | trim (search, then the 32-code sweep) |

## Results

Every row of these benches was met at every crossing, so no block needed a
mend and no crossing row was added to CI.

| figure | ss_res_low | ff_res_high | ff_hot_low_vdd |
|---|---|---|---|
| output at code 15, before trim (startup bench) | 124.0 nA | 82.1 nA | 111.3 nA |
| trimmed code (best code of the sweep) | 5 (5) | 26 (26) | 10 (10) |
| main_corners, error after trim | 0.15 % | 0.59 % | 0.60 % |
| drift, 0 to 70 C | 0.10 % | 0.21 % | 0.05 % |
| startup_time, 10 us ramp | 107.7 us | 71.4 us | 75.0 us |
| own startup_ramp_time, worst of 1 us and 1 ms | 108.9 us | 73.0 us | 76.4 us |
| own startup_peak, 10 us ramp | 1.22 | 1.47 | 1.40 |
| own startup_release, worst at 70 C | 22.2 | 16.0 | 16.2 |
| startup_leak at 70 C | 1.9e-7 nA | 5.0e-7 nA | 4.9e-7 nA |
| comparator | 0.25 nA | 0.25 nA | 0.25 nA |
| compliance | 0.42 % | 0.40 % | 0.40 % |
| loop gain | -9.28 dB | -9.42 dB | -9.38 dB |
| ctat_loop phase margin | 83.0 deg | 82.0 deg | 81.5 deg |
| DAC worst step, extracted DAC alone | 0.0018 LSB | 0.0027 LSB | 0.0021 LSB |
| mirrors' worst output from the mean | 2e-8 % | 7e-9 % | 7e-9 % |

- The untrimmed output spans 82 to 124 % of 100 nA over the crossings, as the
  plan's budget expected (82 and 125 %). The trimmed codes leave five codes
  spare at the bottom and five at the top before mismatch, so trim_accuracy
  keeps its range at both edges.
- The DAC and mirror figures carry no mismatch here, because those rows take
  samples. They show that both drawn blocks still work at the crossings.
- ss_res_low at 0 C and 1.6 V is the slowest start-up, still well inside
  200 us.

Run: `python3 -m snorra.crossings` (the command of `make crossings`) on 2026-12-25, 14:29 to 14:45 UTC, through
`signoff sim` on wrapper configurations that add the three crossings to
`signoff/snorra.toml`, `signoff/trim_dac.toml` and `signoff/out_mirrors.toml`.
In this run the output mirrors were the extracted layout in every bench. The
DAC was the extracted layout in `dac_step` and the schematic in the
whole-circuit benches, because its layout key was not yet in
`signoff/snorra.toml`. Capacitance-only extraction leaves the DC currents of
the schematic, so the codes and currents above do not depend on it.
