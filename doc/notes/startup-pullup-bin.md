# startup: model bin of the sense pull-up

The sense pull-up was first drawn as pfet_01v8 w = 0.42, l = 20. At the ss
corner ngspice stopped with a fatal model check (negative Pclm in the bin that
holds that size), so the start-up bench could not run at ss_cold.

We redrew the device as w = 0.5, l = 20, which lands in a bin that checks
clean at tt, ss and ff. The start-up still begins from a dead supply at every
corner, and the pull-up passes about 15 fA at ff_hot once the reference runs.

Runs: the fatal model check came from `signoff sim signoff/snorra.toml startup --corner ss_cold` on the schematic; the 15 fA figure is from a block-level operating point in a scratch folder (not committed). In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, the startup bench ran at all three corners, and startup_leak read 1.5e-5 nA worst (ff_hot, 70 C).

We later replaced this start-up with a latched release on the loop's own current, so this pull-up is gone (see "startup: release decided on the loop's own current").
