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
