# startup: re-arm after the core dies

The latch no longer has a keeper on k. Its state lives in the comparison at
k, with hysteresis between the two pull-downs:

- Armed (eng high), k is pulled down by the threshold, a copy of MN1 at about
  1/32 of its current, as before. The engaged leaker raises MN1's current, so
  the latch releases once the core is well on its way.
- Released (eng low), the threshold is steered to vdd and the re-arm sink
  takes its place. The sink is two w = 0.5, l = 20 devices in series, 1/160 of
  MN1, about 0.8 nA. The copy (half of MP2) beats it until the core falls to
  about 2 % of its final current, and then the latch re-arms.
- The sink's gate h follows vbn through xmsh, whose gate is k. When the core
  dies in a dip, k falls, xmsh opens and h is held on the sink's own 170 fF of
  gate, so the sink outlives the core and pulls k down.
- pd pulls k down and holds the leaker's gate high through a NAND, so the
  latch is armed without a fight and pd falling starts the core as power-on
  does.

The steered threshold draws 2 to 4 nA, as the old threshold branch did, and
keeps the copy-to-threshold ratio (startup_release) measurable in the running
state. The sink adds 0.8 nA.

## Why the sink is held and not made apart from the core

A current made without the core has to come from the supply through a long
channel or a resistor. A strong-inversion pfet chain with its gates on vss
settles in about 2 L^2 / (mu V_ov). For 50 us at ss_cold that is a chain of
about 330 um, which carries 20 to 30 nA at ss_cold and about 100 nA at
ff_hot. A chain that carries the 2 to 4 nA that the budget allows is about
5000 um long and settles in milliseconds, which is what the 104-device chain
tried for the release showed. A high_po resistor of the same current is some
300 MOhm, thirty times R_C. Leakage spreads more than a thousandfold from
ss_cold to ff_hot. We therefore hold the sink's gate instead. It is settled
as soon as the latch releases, costs nothing but its own current, and does
not depend on anything that dies with the core.

The hold is weakest at the hot corners, where xmsh leaks once vbn falls
below h and the sink follows the core down. There the core creeps back from
leakage in 45 to 80 us, so no hold is needed.

## Sink timing at ss_cold

Scratch deck of the whole macro at ss_cold (1.6 V, 0 C) outside CI, with a
10 us supply ramp, then a dip to 0.3 V from 300 us (fall 10 us), held 1 ms
and back in 10 us, on 2026-12-26 at 01:17 UTC. Times are from t = 0.

| t (us) | vdd | k | eng | h | vbn | sink (nA) | output (nA) |
|---|---|---|---|---|---|---|---|
| 20 | 1.60 | 0.11 | 1.60 | 0.00 | 0.36 | 0.00 | 0.0 |
| 39 | 1.60 | 0.60 | 1.55 | 0.06 | 0.51 | 0.00 | 0.0 |
| 42 | 1.60 | 1.59 | 0.00 | 0.52 | 0.52 | 1.42 | 0.0 |
| 50 | 1.60 | 1.60 | 0.00 | 0.52 | 0.52 | 0.74 | 0.0 |
| 100 | 1.60 | 1.60 | 0.00 | 0.52 | 0.52 | 0.81 | 0.0 |
| 299 | 1.60 | 1.60 | 0.00 | 0.52 | 0.52 | 0.80 | 91.4 |
| 306 | 0.85 | 0.95 | 0.00 | 0.44 | 0.41 | 0.11 | 59.7 |
| 600 | 0.30 | 0.36 | 0.00 | 0.43 | 0.30 | 0.08 | 4.2 |
| 1000 | 0.30 | 0.02 | 0.00 | 0.42 | 0.27 | 0.03 | 4.5 |
| 1316 | 1.09 | 0.04 | 1.09 | 0.41 | 0.30 | 0.00 | -0.2 |
| 1320 | 1.60 | 0.09 | 1.60 | 0.41 | 0.32 | 0.00 | -0.1 |
| 1340 | 1.60 | 1.60 | 0.00 | 0.52 | 0.52 | 0.87 | 1.8 |
| 1500 | 1.60 | 1.60 | 0.00 | 0.52 | 0.52 | 0.80 | 91.6 |

- The sink is within 10 % of its running current 40 us after the ramp ends,
  and 20 us after the supply returns from the dip.
- k stays under 0.11 V while the supply rises, both from the dead start and
  on the return, against an inverter trip near 0.75 V, so nothing pumps it.
- The held h is taken about 90 mV under the running vbn, because vbn starts
  to fall before k opens xmsh, so the sink in the dip is about a tenth of its
  running current. At 0.3 V it brings k down in about 0.7 ms. The outputs were
  back within 5 % 91 us after the return.

## Results

Scratch dip runs of the same deck with the start-up as committed, one dip
held 1 ms unless said, on 2026-12-26 between 01:17 and 01:31 UTC. Recovery is
the time after the return until the output is within 5 % of final. The
landed start-up (with its keeper) ran the same deck at 00:58 and 00:59 UTC.
These scratch runs took the other blocks from before their pd switches were
added; the dip bench in CI runs the macro as it is.

| corner | dip | hold | recovery | landed start-up |
|---|---|---|---|---|
| ss_cold | 0 V | 1 ms | 114 us | |
| ss_cold | 0.3 V | 1 ms | 91 us | 353 us |
| ss_cold | 0.3 V | 100 us | 89 us | |
| ss_cold | 0.6 V | 1 ms | 77 us | 186 us |
| ss_cold | 0.6 V | 100 us | 105 us | |
| ss_cold | 0.9 V | 1 ms | | 77 us |
| ss_cold | 1.2 V | 1 ms | 4 us | 4 us |
| tt | 0.3 V | 1 ms | 64 us | |
| tt | 0.6 V | 1 ms | 57 us | |
| ff_hot | 0.3 V | 1 ms | 44 us | |
| ff_hot | 0.6 V | 1 ms | 76 us | |

At 0.6 V held 100 us at ss_cold the sink had not yet brought k down when the
supply returned, so the core crept back without a re-arm.

`signoff sim signoff/snorra.toml startup --corner C --samples 0` on
2026-12-26 (ss_cold 01:16, tt and ff_hot 01:20 UTC), with the DAC and mirrors
extracted and the other blocks as schematics, before the pd switches of the
other blocks were merged:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t95 after a 10 us ramp | 91.6 us | 134.8 us | 60.0 us |
| release_ratio at 70 C, worst supply end | 19.3 | 22.5 | 16.6 |
| rearm_ratio, worst of 0 and 70 C at 1.6 and 2.0 V | 21.3 | 25.3 | 17.8 |

Over the 40 samples of `signoff sim signoff/snorra.toml startup --corner tt
--samples 40` (01:26 UTC, 200 us after the ramp) rearm_ratio spans 25.8 to
30.3. After a 10 us ramp the release comes at 35 to 75 % of the final core
current, far later than the static estimate, because k charges its 55 fF from
the small difference between copy and threshold while the leaker drives the
core up. After a 1 ms ramp it comes at 8 to 18 %.

## Fault

`tests/faults/startup_no_rearm.patch` ties the sink's gates to vss. The
released latch then has no pull-down once the core dies. In the scratch deck
(01:18 UTC) the 0.3 V dip at ss_cold took 338 us with it, and 65 us at tt, where k sits
low enough at the return for the latch to come back armed anyway.
