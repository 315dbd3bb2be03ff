# CI time with every block drawn

Before the reference, the start-up and the comparator switched to their
layouts, we timed the two longest single decks with `signoff sim` on this
8-core machine (2026-12-26, 05:33 UTC). We timed them again with every block
drawn and the top's strap loads in place (06:31 UTC), and timed the search on
the macro extracted as one.

| run | DAC and mirrors drawn | every block drawn |
|---|---|---|
| trim at tt (`signoff/snorra.toml`) | 71 s | 69 s |
| dip deck at ss_cold | 81 s | 74 s |
| trim at tt on the whole extracted macro (`signoff/snorra_macro.toml`) | | 78 s |

The extracted blocks add capacitance but few nodes, so no deck grew. The
block configurations add little: extraction and LVS take 1 to 16 s each
(the macro's are the longest), and the reference's, start-up's and
comparator's own rows run one short deck at each corner.

The whole `.ci/run` of a fresh clone of main at 15bb312 (2026-12-26, 07:09
to 07:30 UTC, every block drawn, seven configurations) took 1231 s of wall
time and 142 min of user CPU time on 8 cores, against 922 s and 106 min
with two blocks drawn and three configurations (b035f25). `signoff run
signoff/snorra.toml` is still the longest part. No deck was shortened and
no row dropped.

A second `.ci/run` of a fresh clone of main at df4b53d (2026-12-26, 08:04 to
08:29 UTC, the same design with later documents and two small script
changes) took 1467 s of wall time and 168 min of user CPU time, with the same
verdicts, so the time varies by some 20 % from run to run on this machine.


## With the PTAT rows

The PTAT mode added ten own rows, a mode deck, one fault and the ptat runs
of the drift, line, idd, startup, pd, trim, model and mismatch benches: 22
corner runs, 40 mismatch samples and three fault reruns of drift. The
`.ci/run` of a fresh clone of main at c057a1d (2026-12-26, 12:04 to 12:40
UTC) took 2169 s of wall time and 242 min of user CPU time, against 1363 s
and 157 min at ae0bc62. `signoff run signoff/snorra.toml` alone spent
1802 s in its rows and 320 s in its faults. The run stays inside 45 minutes
with some 9 minutes to spare.

We first raised ngspice's itl1 from 500 to 2000, because the drift deck's
operating points fell back to gmin stepping on the schematic once MN4's drain
sat behind its mode switch. With every block extracted it gained nothing
there (287 s of CPU at tt against 273 s), and it nearly doubled the
compliance deck (317 s against 183 s at tt, both with `signoff sim` alone on
the machine, 2026-12-26 11:55 UTC), so itl1 stays at 500.

A second `.ci/run` of a fresh clone of main at ca6d8d8 (2026-12-26, 12:45 to
13:20 UTC, the same circuit and configuration with later documents) took
2073 s of wall time and 233 min of user CPU time, with the same verdicts.
