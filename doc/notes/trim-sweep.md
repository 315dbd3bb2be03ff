# Trim bench: code sweep in the transient

The trim bench must judge the searched code against an exhaustive sweep of the
same mismatch draw, so the search and the sweep share one ngspice process. The
first deck ran the search as a transient and then swept the 32 codes with
`alterparam`, `reset` and `op`.

- Seen: after `reset` the co-simulated logic stopped with "This VVP simulation
  has already run and can not be reused", and every later analysis saw its
  outputs at zero.
- Cause: ngspice's Icarus shim starts the VVP engine once for each process, and
  `reset` rebuilds the circuit around a finished engine.
- Fix: we let the sweep continue the same transient. Start falls 350 us after done,
  the tester switches from forcing 100 nA to holding the pad at 0.9 V, and the
  fuse pins step through codes 0 to 31, 40 us each. Each output is averaged over
  the last 10 us of its step. The code pins are read in every step, and the own
  row fuse_follow counts the steps whose pins differ from the fuses.
- Check: at tt, with the schematic of all five blocks, output 1 at code 15 read
  99.474 nA in the sweep and 99.478 nA from an operating point with the code pins
  held by sources (one deck in a scratch folder, the same cells and header).
  The 40 us steps are therefore settled to well under 0.01 %.

Runs: all figures are from the schematic. In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, fuse_follow read 0 at every corner.
