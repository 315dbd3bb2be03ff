# startup: recovery from supply dips

The dip deck (`benches/dip.sp`) starts the macro from a 10 us ramp and lets
it settle for 400 us. The supply then falls in turn to 0, 0.3, 0.6 and 1.2 V.
Each dip falls in 10 us, is held for 1 ms and returns to the corner's supply
in 10 us, and 500 us of full supply follow before the next dip. The whole
run lasts 6.49 ms. The load is the one of the start-up bench:

- the output drains follow the supply in proportion and sit at 0.9 V at the
  corner's supply, as a load on the same rail would,
- code 15 through 1 kOhm drivers from the supply,
- the comparator off, and pd tied low through 1 kOhm,
- gear integration, because the trapezoidal rule rings on the settled
  output currents.

We judge each dip against the four output currents just before the first
dip. The macro has one running state at a given corner and supply, and the
outputs end every window within 0.03 % of those currents at tt and ss_cold.
A macro with any output under 50 nA there prints no figure, so both rows
fail.

| figure | meaning |
|---|---|
| `dip_recovery_us` | worst over the dips of the time from the supply's return until every output stays within 5 % of its settled current. A dip whose outputs never leave the band counts 0. |
| `dip_peak` | largest output current over its settled current in the windows after the returns |
| `recovery_0v0_us` to `recovery_1v2_us` | each dip's own recovery |
| `core_0v0_na` to `core_1v2_na` | current of the core's PMOS diode (MP2, `xmp2a`) at the end of each hold, so a dip that left the core running is seen |

The band is two-sided. An output that overshoots after the return counts as
outside until it falls back under 105 %. Recovery ends at the first time
step after the last one outside the band, so it reads high by less than one
step. An output still outside at the end of the 500 us window gives 500.

The print step is 1 us, or a 6500th of a run longer than 6.5 ms, and it also
caps the time step. Only the four output ammeters and the core's diode
current are saved.

Two rows read the deck at every corner: dip_recovery (at most 200 us) and
dip_peak (at most 2).

## Parameters

`signoff sim` sets these with `--at`. CI uses the defaults.

| parameter | default | meaning |
|---|---|---|
| `dips` | 4 | 1 stops the run after the first dip |
| `depth` | 0 | supply during the first dip, in V |
| `hold` | 1m | time at the dip's depth, every dip |
| `fall`, `rise` | 10u | supply edges of each dip |
| `window` | 500u | full supply after each return |
| `settle` | 400u | full supply after the ramp, before the first dip |

With `dips = 1` the deck prints `dip_recovery_us`, `dip_peak` and
`core_hold_na` for that one dip.

## Runs on the landed start-up

The start-up in this tree arms its latch only at power-on and has no re-arm.
The deck ran once at each locked corner, with the core, start-up and
comparator as schematics and the DAC and output mirrors from their extracted
layout:

- tt: `signoff sim signoff/snorra.toml dip --corner tt --samples 0 -j 1`,
  2026-12-26 01:08:01 to 01:09:05 UTC, 64 s of wall time,
- ss_cold: the same with `--corner ss_cold`, 01:09:13 to 01:10:14 UTC,
  61 s of wall time,
- ff_hot: the same with `--corner ff_hot`, 01:04:25 to 01:05:40 UTC, 75 s of
  wall time, on an earlier revision of the deck whose print step was
  0.998 us instead of 1 us.

Each run used one core of a machine shared with other jobs (load average
near 8 of 8 cores).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settled output, before the first dip | 99.5 nA | 91.4 nA | 111.6 nA |
| recovery from 0 V | 121.4 us | 154.4 us | 95.1 us |
| recovery from 0.3 V | 257.4 us | 381.5 us | 87.0 us |
| recovery from 0.6 V | 132.3 us | 189.3 us | 81.5 us |
| recovery from 1.2 V | 24.5 us | 4.4 us | 25.5 us |
| dip_recovery (at most 200 us) | 257.4 us, missed | 381.5 us, missed | 95.1 us |
| dip_peak (at most 2) | 1.54 | 1.43 | 1.76 |
| core at the end of the 0 V hold | 5.4e-9 nA | 3.6e-9 nA | 8.4e-10 nA |
| core at the end of the 0.3 V hold | 2.7e-5 nA | 1.5e-5 nA | 3.1e-6 nA |
| core at the end of the 0.6 V hold | 5.1e-3 nA | 5.3e-4 nA | 0.066 nA |
| core at the end of the 1.2 V hold | 79.4 nA | 54.6 nA | 117.3 nA |

The deck catches the missing re-arm at 0.3 V, where the core is dead at the
end of the hold and the latch keeps its released state. dip_recovery stays
on the pending list until the start-up re-arms.

The design review ("Review of the landed start-up, and of the power-down,
dip and layout plan", finding 28) quotes 218 us at tt and 355 us at ss_cold
for the 0.3 V dip. Those are the last crossings of 95 %. We wrote the output waveforms of
the two runs above from a scratch copy of their decks (not committed) and
found the last crossing of 95 % at 217.9 us (tt) and 357.5 us (ss_cold).
The creep back from leakage then overshoots, to 1.44 times the settled
current at tt and 1.10 at ss_cold, and the outputs fall back under 105 % at
256.8 us and 380.5 us. For the same reason the 0 V dip reads 121 us at tt
against the start-up bench's t95 of about 90 us.

The peak after the 0 V dip (1.54 at tt) is higher than the start-up bench's
1.28 from a dead supply. We have not traced the difference.

## Dip map

`make dips` runs the deck with `dips = 1` for every depth from 0 to 1.5 V in
0.3 V steps and every hold of 10 us, 100 us, 1 ms and 10 ms, at tt, ss_cold
and the three crossing corners of `snorra/crossings.py` (ss_res_low,
ff_res_high, ff_hot_low_vdd). It calls
`signoff sim build/dips/snorra.toml dip --corner C --samples 0 --at dips=1 --at depth=D --at hold=H -j 1`
two at a time and writes `build/dips/dips.csv` and `build/dips/table.md`.
The first line of the CSV names the run and the commit of
`spice/startup.spice`. `python3 -m snorra.dip_plot` then draws
`doc/plot_dips.png` from the CSV, with the recovery time in each cell. A run
that prints no figure stays in the table and on the map as a failed cell, and
`make dips` then fails after drawing the map.

The datasheet's map must come from a run on the final start-up, with its
re-arm. That run has not been made, and its table goes here.
