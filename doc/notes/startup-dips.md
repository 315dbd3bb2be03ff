# startup: recovery from supply dips

The dip deck (`benches/dip.sp`) starts the macro from a 10 us ramp and lets
it settle for 400 us. The supply then falls in turn to 0, 0.3, 0.6 and 1.2 V.
Each dip falls in 10 us, is held for 1 ms and returns to the corner's supply
in 10 us, and 500 us of full supply follow before the next dip. The whole
run lasts 6.49 ms. The load is that of the start-up bench:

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
- ff_hot: the same with `--corner ff_hot`, 01:51:27 to 01:52:27 UTC, 60 s of
  wall time.

Each run used one core of a machine shared with other jobs.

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
end of the hold and the latch keeps its released state. The fix is a re-arm
path in the start-up that does not vanish with the core, which the note
"startup: re-arm after the core dies" gives. With it the deck gives 121, 106,
84 and 26 us at tt and 154, 131, 104 and 4 us at ss_cold for the four dips,
and 95 us at worst at ff_hot (`.ci/run` named in the README).

The design review ("Review of the landed start-up, and of the power-down,
dip and layout plan", finding 28) quotes 218 us at tt and 355 us at ss_cold
for the 0.3 V dip. Those are the last crossings of 95 %. We wrote the output
waveforms of the two runs above from a scratch copy of their decks (not
committed) and found the last crossing of 95 % at 217.9 us (tt) and 357.5 us (ss_cold).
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
four at a time and writes `build/dips/dips.csv` and `build/dips/table.md`.
The first line of the CSV names the run and the commit of
`spice/startup.spice`. `python3 -m snorra.dip_plot` then draws
`doc/plot_dips.png` from the CSV, with the recovery time in each cell. A run
that prints no figure stays in the table and on the map as a failed cell, and
`make dips` then fails after drawing the map.

### Map of the start-up with its re-arm

Run: `make dips`, 2026-12-26 01:55 to 02:15 UTC (20 minutes of wall time,
four runs at a time), on the start-up with its re-arm (commit 0aa1e53), the
pd switches in every block, the DAC and mirrors extracted and the other
blocks as schematics. Every one of the 120 runs gave its figures, and this
run drew `doc/plot_dips.png`. Recovery in us:

### tt

| depth | 10us | 100us | 1ms | 10ms |
|---|---|---|---|---|
| 0 V | 109 | 116 | 121 | 124 |
| 0.3 V | 98 | 103 | 106 | 110 |
| 0.6 V | 71 | 74 | 84 | 91 |
| 0.9 V | 36 | 57 | 60 | 61 |
| 1.2 V | 17 | 26 | 26 | 26 |
| 1.5 V | 10 | 16 | 16 | 18 |

### ss_cold

| depth | 10us | 100us | 1ms | 10ms |
|---|---|---|---|---|
| 0 V | 136 | 146 | 154 | 159 |
| 0.3 V | 119 | 127 | 131 | 137 |
| 0.6 V | 90 | 106 | 103 | 113 |
| 0.9 V | 46 | 70 | 78 | 78 |
| 1.2 V | 0 | 4 | 4 | 4 |
| 1.5 V | 0 | 0 | 0 | 0 |

### ss_res_low

| depth | 10us | 100us | 1ms | 10ms |
|---|---|---|---|---|
| 0 V | 108 | 117 | 124 | 128 |
| 0.3 V | 94 | 101 | 107 | 112 |
| 0.6 V | 71 | 88 | 84 | 92 |
| 0.9 V | 38 | 56 | 63 | 62 |
| 1.2 V | 0 | 10 | 10 | 11 |
| 1.5 V | 0 | 0 | 0 | 0 |

### ff_res_high

| depth | 10us | 100us | 1ms | 10ms |
|---|---|---|---|---|
| 0 V | 109 | 113 | 118 | 121 |
| 0.3 V | 98 | 102 | 108 | 112 |
| 0.6 V | 62 | 75 | 90 | 97 |
| 0.9 V | 22 | 49 | 51 | 52 |
| 1.2 V | 30 | 36 | 36 | 36 |
| 1.5 V | 22 | 30 | 30 | 29 |

### ff_hot_low_vdd

| depth | 10us | 100us | 1ms | 10ms |
|---|---|---|---|---|
| 0 V | 96 | 103 | 109 | 113 |
| 0.3 V | 82 | 92 | 97 | 103 |
| 0.6 V | 56 | 70 | 105 | 120 |
| 0.9 V | 32 | 46 | 48 | 48 |
| 1.2 V | 12 | 16 | 16 | 16 |
| 1.5 V | 0 | 0 | 0 | 0 |

- Every cell recovers within 200 us. The slowest is the 0 V dip at ss_cold
  (136 to 159 us), which is an ordinary power-on, and the slowest cell of the
  landed start-up (0.6 V held 10 ms, 451 us at ss_cold) now takes 113 us.
- The 0.3 V dip held 1 ms, which the landed start-up needed 257 and 380 us
  for at tt and ss_cold, takes 106 and 131 us.
- The largest peak is still 1.88, at ff_res_high after a 0 V dip held 10 us.

### Map of the landed start-up

Run: `make dips`, 2026-12-26 01:11 to 01:44 UTC (33 minutes of wall time,
two runs at a time), on the landed start-up without re-arm (last changed in
commit fdddca7). Every one of the 120 runs gave its figures. The map in
`doc/plot_dips.png` comes from this run, drawn with
`python3 -m snorra.dip_plot build/dips/dips.csv doc/plot_dips.png "the landed start-up without re-arm"`.
It shows where a start-up without re-arm is slow and serves as the baseline
for the final map. Recovery in us:

| depth | tt 10 us | tt 100 us | tt 1 ms | tt 10 ms | ss_cold 10 us | ss_cold 100 us | ss_cold 1 ms | ss_cold 10 ms |
|---|---|---|---|---|---|---|---|---|
| 0 V | 125 | 117 | 121 | 124 | 161 | 146 | 154 | 158 |
| 0.3 V | 98 | 127 | 257 | 111 | 119 | 162 | 380 | 140 |
| 0.6 V | 72 | 74 | 131 | 230 | 91 | 108 | 187 | 451 |
| 0.9 V | 38 | 58 | 61 | 61 | 46 | 70 | 78 | 78 |
| 1.2 V | 17 | 24 | 24 | 26 | 0 | 4 | 4 | 6 |
| 1.5 V | 10 | 16 | 16 | 16 | 0 | 0 | 0 | 0 |

| depth | ss_res_low 10 us | ss_res_low 100 us | ss_res_low 1 ms | ss_res_low 10 ms | ff_res_high 10 us | ff_res_high 100 us | ff_res_high 1 ms | ff_res_high 10 ms |
|---|---|---|---|---|---|---|---|---|
| 0 V | 127 | 117 | 124 | 129 | 109 | 114 | 118 | 121 |
| 0.3 V | 94 | 133 | 348 | 112 | 98 | 122 | 107 | 110 |
| 0.6 V | 72 | 88 | 162 | 433 | 62 | 76 | 94 | 103 |
| 0.9 V | 38 | 56 | 63 | 63 | 24 | 50 | 52 | 53 |
| 1.2 V | 0 | 10 | 10 | 11 | 28 | 36 | 36 | 36 |
| 1.5 V | 0 | 0 | 0 | 0 | 22 | 28 | 28 | 29 |

| depth | ff_hot_low_vdd 10 us | ff_hot_low_vdd 100 us | ff_hot_low_vdd 1 ms | ff_hot_low_vdd 10 ms |
|---|---|---|---|---|
| 0 V | 95 | 102 | 109 | 113 |
| 0.3 V | 83 | 111 | 99 | 102 |
| 0.6 V | 57 | 72 | 110 | 127 |
| 0.9 V | 32 | 46 | 48 | 48 |
| 1.2 V | 10 | 16 | 16 | 16 |
| 1.5 V | 0 | 0 | 0 | 0 |

What the map shows for the landed start-up:

- The slow cells are at 0.3 V held 1 ms and at 0.6 V held 10 ms, at tt and
  the two ss corners. 0.6 V held 10 ms is the slowest cell of the map
  (451 us at ss_cold), and the four dips of the CI deck, all held 1 ms, do
  not reach it. The core's current at the end of a 0.6 V hold is about the
  same after 1 ms and after 10 ms (0.005 nA at tt), and we have not traced
  why the longer hold recovers more slowly.
- A 10 ms hold at 0.3 V recovers faster than a 1 ms hold (111 us against
  257 us at tt), because the latch loses its state during the longer hold.
  In scratch copies of the two tt runs with the latch nodes saved (not
  committed), k was at 0.29 V 1 us after the return from the 10 ms hold, so
  the leaker was engaged, while after the 1 ms hold k was at the supply and
  the leaker was off.
- The two ff crossings, both at 70 C, recover within 127 us in every cell.
- The largest peak of the map is 1.88, at ff_res_high after a 0 V dip held
  10 us. That corner is outside CI, and the dip_peak limit is 2.

## With every block drawn

We ran the map again once every block was drawn and the slew assist resized
(`make dips` on main at 15bb312, 2026-12-26 07:39 to 08:03 UTC, every block
extracted, the top's strap loads from the macro's extraction). All 120 cells
ran. The slowest cell is a 0 V dip held 10 us at ss_cold, back within 5 % in
152 us, and the largest peak is 1.81, at ff_res_high after a 0.3 V dip held
100 us. The slow cells of the earlier map (0.3 V held 1 ms, 0.6 V held
10 ms) recover within 118 us in this one.

