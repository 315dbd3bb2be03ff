# Trim run time at ss_cold

We timed one trim run at ss_cold (ss, 1.6 V, 0 C, res and cap high) before the
rest of CI was built, because the trim bench is the longest bench and
trim_accuracy alone takes 30 of its runs.

- Run: `signoff sim signoff/snorra.toml trim --corner ss_cold --samples 0`, one
  ngspice process on one thread, first-cut schematic of all five blocks and the
  trim logic in Icarus through `d_cosim`.
- Simulated: 2.73 ms of transient (the search, then 32 fuse codes of 40 us).
- Wall time 37 s, peak memory 0.5 GB. The same run at tt took 30 s.

With 33 trim runs on 8 cores that is under 3 minutes of the CI run, well inside
the 30-minute aim. The comparator was still being sized at the time, so the
code it returned is not a result.

The whole `.ci/run` on a fresh clone, 2026-12-25, took 381 s of wall time on 8 cores.

## With the drawn blocks

Once the DAC and the output mirrors were extracted in every bench, the whole
`signoff run signoff/snorra.toml` took 22 min 42 s of wall time on 8 cores
(2026-12-25, 14:59 UTC), close to the 30-minute aim with the other two
configurations and pytest still to come.

- A trim run took 170 to 237 s with all eight cores busy. Alone at tt it took
  135 s with the extracted DAC and mirrors against 87 s with schematics
  (`signoff sim signoff/snorra.toml trim --corner tt --samples 0`, with and
  without `--schematic`, including the DAC's extraction of about 15 s).
- The compliance bench took 240 to 345 s a corner, and cmp 240 to 270 s.
  Their logs showed dynamic gmin stepping at almost every operating point,
  because ngspice's default iteration limits (itl1 = 100, itl2 = 50) are too
  few for the macro's nanoamp nodes.

We raised itl1 and itl2 to 500 for every simulation of `signoff/snorra.toml`,
and the compliance bench now sweeps all four drains together, each through
its own ammeter. At tt compliance then took 30 s and cmp 124 s, with the same
compliance figure to five digits and the same comparator resolution
(`signoff sim signoff/snorra.toml cmp compliance --corner tt`, same day). A larger print step in the trim transient saved
little once ngspice ran on one thread, so we left it at 1 us.

The whole `.ci/run` of a fresh clone of main then took 1724 s of wall time on
8 cores (2026-12-25, 15:53 UTC): pytest 2 min, `signoff run` of
`signoff/snorra.toml` about 22 min and of `signoff/trim_dac.toml` about
3 min. The 33 trim runs are most of it, so the 30-minute aim holds with a
small margin only, and a machine with fewer cores will take longer.

## KLU for the trim transient

With the model, logic and flow benches and their faults added, the whole
`signoff run signoff/snorra.toml --release` took 29 min 41 s (2026-12-25,
19:14 UTC), and the 33 trim runs were 62 % of its simulation time. We ran the
trim deck of that run once with Sparse and once with KLU, each alone on one
thread in a scratch folder.

| corner | Sparse | KLU |
|---|---|---|
| tt | 124 s | 100 s |
| ss_cold | 146 s | 106 s |
| ff_hot | 159 s | 109 s |

Every measure agreed to 1e-6, and the searched codes were the same. The cmp
and model benches were slower with KLU at tt (225 against 178 s and 132
against 119 s through `signoff sim`), so only the trim deck selects it. The
`.ci/run` of a fresh clone at 20:07 UTC the same day then took 1719 s of wall
time on 8 cores.
