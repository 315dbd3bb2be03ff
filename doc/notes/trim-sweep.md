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

## With the extracted DAC and mirrors

The check above was made with every block as a schematic. The plots bench
later compared 40 us steps with a DC sweep on the extracted DAC and mirrors at
tt, and found output 1 still settling with a time constant of about 7.5 us.
The trim bench's sweep then reads low by up to 0.16 % (code 4) and by 0.04 %
at code 15 (note on the datasheet plots). out_err_pct carries this bias, which
is small against its 4 % limit, and at a near-tie it could move the best code
by one. Longer steps would add about a tenth to each of the 33 trim runs of
CI, so the steps stay at 40 us and the bias stands in `signoff/pending`.
