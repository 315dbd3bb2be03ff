# Datasheet plots: code sweep and noise run

The datasheet curves come from the `plots` command bench
(`snorra/plots_data.py`), which `signoff sim` runs once at each corner with
no mismatch. It writes its decks with `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, so the whole macro is simulated exactly as in the signed-off
benches, with the DAC and the output mirrors extracted (capacitance only) and
the core, start-up and comparator as schematics. `snorra/plots.py` then draws
the PNGs in `doc/` from the curves that the bench leaves in its run folder.

No row reads the bench, so `signoff run` leaves it out and CI does not pay for
it. We checked this on a one-cell configuration with a row-bearing deck bench
and a rowless command bench that writes a marker file: `signoff run` (also with
`--release`) printed "not run, as no row uses them" and wrote no marker, while
`signoff sim` of the same bench ran it.

## Code sweep

- Seen: the first deck stepped the code in one `.dc` sweep, with behavioural
  bit sources driving the code pins through 1 kOhm. At tt it took 6 min of
  wall time for the 32 codes.
- Seen next: a transient with 40 us a code and the mean over the last 10 us of
  each step (the trim bench's timing) took 30 s, but read low against the DC
  sweep by up to 0.16 % (code 4, 78.33 against 78.45 nA) and by 0.04 % at
  code 15 (99.45 against 99.49 nA).
- Cause: 30 us after a code change output 1 still settles, with a time
  constant of about 7.5 us, on the capacitance of the extracted DAC and
  mirrors. With all five blocks as schematics the same 40 us deck came within
  0.013 % of an 80 us one at every code (worst at code 2).
- Fix: 80 us a code, with the mean over 60 to 79 us of each step. At tt the
  sweep now agrees with the DC sweep within 0.006 % at every code. It takes
  46 to 63 s a corner.

## Noise run

- Seen: `.noise` on output 1 aborted with "Too many iterations without
  convergence" after the DC sweeps of the same deck. Run alone, it stopped with
  "ac input not found".
- Cause: ngspice needs an AC magnitude on the noise input source, and the
  supply source had none.
- Fix: the supply carries `ac 1`, which no DC sweep sees. The noise run then
  takes 6 s at tt. Output 1's noise current reaches the output as the voltage
  of a 1 Ohm current-controlled source on its ammeter.

## Results

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code nearest 100 nA on output 1 | 15 | 20 | 10 |
| output 1 at that code, 0.9 V drain | 99.49 nA | 100.17 nA | 100.89 nA |
| span from 0 to 70 C, worst output, of the 27 C value | 0.21 % | 0.32 % | 0.08 % |
| span from 1.6 to 2.0 V, worst output, of the 1.8 V value | 0.32 % | 0.35 % | 0.28 % |
| span from 0.4 to 1.5 V drain, worst output, of the 0.9 V value | 0.42 % | 0.43 % | 0.40 % |
| output 1 noise at 1 kHz | 0.58 pA/sqrt(Hz) | | |
| output 1 noise at 100 kHz | 0.14 pA/sqrt(Hz) | | |
| wall time of the code sweep, trimmed sweeps and start-up decks | 54, 312, 59 s | 63, 597 s | 46, 165 s |

- The codes, the supply span and the drain span agree with the trim, line and
  compliance benches at the same corners. The temperature span is max minus
  min, so it is not the drift row's figure, which is the largest change from
  27 C.
- Up to 100 Hz the density falls about 8.5 dB a decade from 8.6 pA/sqrt(Hz)
  at 1 Hz, close to the 10 dB of pure flicker noise. From about 40 to 700 kHz
  output 1 lies below the 0.18 pA/sqrt(Hz) shot noise of 100 nA. This is
  `.noise` at the DC operating point, because ngspice has no periodic noise
  analysis.
- Start-up at tt stays within 5 % of its final current from 92 us after the
  end of the 10 us ramp, with a peak of 1.28 times final (read from the curve
  by a scratch script). The startup bench gave 91.9 us and 1.283 at tt in the
  whole `signoff run signoff/snorra.toml` of 2026-12-25, 14:59 UTC.

Runs: every figure above is from the extracted DAC and mirrors with the other
blocks as schematics, from `signoff sim` of the `plots` bench with
`--samples 0` through a configuration equal to `signoff/snorra.toml` with the
bench added, on 2026-12-25. The table comes from the runs at tt, ss_cold and
ff_hot that started at 18:58 and 19:05 UTC. tt and ff_hot were run again from
19:16 UTC with the final code of the bench and gave the same figures. The PNGs in
`doc/` were drawn from those two runs and the ss_cold one. Up to two of these
runs and several simulations of other work shared the 8 cores, so the wall
times are only a guide (the reruns took 90, 388 and 90 s at tt and 64 and
263 s at ff_hot). The DC code sweep and the 40 us transient were earlier runs
of the same bench at tt on the same day. The schematic comparison ran the
bench's code-sweep deck in ngspice directly, at tt, with the five blocks'
files in `spice/` as the netlist.
