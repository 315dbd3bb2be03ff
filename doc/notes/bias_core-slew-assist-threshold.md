# bias_core: slew assist tipped on during a trim step

The first full sign-off run missed trim_accuracy in one of ten mismatch
samples at ff and 27 C. The search returned code 3 where the sweep's best code
was 8, so output 1 was 10.2 % low.

- Seen: in the trial of code 8 the decision read low although the tester
  current exceeded I(7.5) by 0.9 nA. Two microseconds into that step's reset,
  vbs fell by 0.26 V, the master gate rose to 0.99 V, and the pad was pulled
  to ground. vbs then took about 50 us to recover, so output 1 was still
  settling through the integration half.
- Cause: the slew assist compared the DAC unit copy (1.9 nA) with a 1 nA copy
  of I_P. In this sample node k rested near 0.8 V instead of at vdd, and the
  small disturbance of a trim step turned the assist on.
- Fix: we made the threshold copy eight series devices, about 0.25 nA, so the
  unit copy wins by roughly eight times. An operating point of the same sample
  puts k at 1.99 V. The ten ff samples at 27 C then trimmed within 1.9 %, and
  the start-up rows still pass (t95 of 81 us at ss_cold), both from
  `signoff sim` runs of the trim and startup benches.

Runs: all figures are from the schematic. The first figures come from an earlier whole `signoff run` of the same configuration, the fix from `signoff sim` runs of the trim and startup benches and an operating point of that sample in a deck outside the repository (not committed). In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, trim_accuracy read 1.90 % worst (ff_hot, sample 2) and startup_time 81.5 us at ss_cold.

We later replaced this assist with a proportional one that has no trip point (see "bias_core: bounded, proportional slew assist on vbs"), because its threshold still rested on sub-picoamp leakage at start-up.
