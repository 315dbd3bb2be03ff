# Crossing corners

The locked corners move process, passives, supply and temperature together.
The crossings move the poly resistors and capacitors against the transistors,
and they set the edges of the untrimmed spread that the trim range must
cover. `make crossings` runs each block's shortest bench and the trim bench
once at each crossing, with no mismatch, then the trim in PTAT mode at the
two range edges (below), and writes signoff's own row lines and the PTAT
table to `build/crossings/report.md`. `python3 -m snorra.crossings flat` or
`ptat` runs one part alone, and `--schematic` simulates every block's
schematic.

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

## PTAT mode at the range edges

With ptat high the output rises with temperature, and the tester trims at
27 C, so the spread that the trim range must cover is the one at 27 C. The
PTAT part of `snorra.crossings` runs the trim bench with ptat high at 27 C at
ss_res_low and ff_res_high, each at its own supply (1.6 and 2.0 V), and
reads I_S alone from the mismatch bench in the same conditions without
samples. The search's code-0 check runs code 0 with th asserted, which is
36.5 of the 52 units of I_S, so it sets fail once I_S passes 142.5 nA.

| crossing | searched code | best code of the sweep | fail | output 1 | worst output error | I_S | room under the code-0 limit |
|---|---|---|---|---|---|---|---|
| ss_res_low | 4 | 4 | 0 | 100.23 nA | 0.23 % | 127.0 nA | 15.4 nA (I_S may rise 12.1 %) |
| ff_res_high | 22 | 22 | 0 | 100.36 nA | 0.36 % | 88.3 nA | 54.2 nA (I_S may rise 61.3 %) |

- At ss with res low the search lands on code 4, four codes from the bottom,
  against the 3.8 that the plan expected from an I_S of 127.4 nA. Output 1
  reads 90.46 nA at code 0 in the sweep (th low), so the code-0 check sees
  89.2 nA, 10.8 % under its trip point.
- I_S may rise 12.1 % there before the check fails. A part 3 sigma high
  therefore still trims while the sigma of PTAT I_S stays under 4.0 %.
  ptat_match holds it within 3.5 %, which leaves 10.5 %.
- At ff with res high the search lands on code 22, nine codes from the top.
- Both searches found the sweep's best code, and every output is within
  0.36 % of 100 nA. Mismatch is not included, as in the flat part.

Run: `python3 -m snorra.crossings ptat --schematic` on 2026-12-26, 09:40 to
09:41 UTC. Every block was a schematic, because the drawn reference does not
yet hold the PTAT devices, so an extracted run fails its match. The flat part
was not run again.
