# trim_cmp: design

The comparator senses the iout1 pad. Its first inverter is current-starved
from vbp (about 220 nA through a W = 0.42, L = 4 pfet) and sinks through an
nfet source of twice that current, so its trip point is set by the input
nfet's V_GS and lies near 0.6 V. In reset a transmission gate shorts the
first inverter from input to output, and the pad settles at that trip
point. When reset is released the pad integrates the difference between
the tester and output 1 on its 2 pF, and the first inverter's output
swings by its gain of 150 to 200. The second inverter, a half-size copy at
half the current, trips at the same voltage and drives cmp_out to a full
CMOS level.

The NMOS bias comes from one 110 nA pfet off vbp into an nfet diode. All
pfet sources on vbp together add under 10 um^2 of gate to that node.

## Ports

| pin | function |
|---|---|
| vdd, vss | supply, 1.6 to 2.0 V |
| vbp | gate of the core's PMOS mirror (100 nA diode) |
| en | high to power the comparator |
| rst | high for the reset (auto-zero) half of each trim clock |
| in | summing node, the iout1 pad |
| out | high when the pad rises, that is when output 1 sinks less than the tester forces |

## Modes

| en | rst | in | out | supply current |
|---|---|---|---|---|
| low | any | bare gate | held low | 14 to 32 pA |
| high | high | at the trip point, sinks or sources at least 200 nA | held low | 180 to 320 nA |
| high | low | integrates | decision | 360 nA at most |

The reset is gated with en, so the pad never sees the comparator while it
is off. The second inverter is off and its output held low during reset,
because its input then sits at the trip point.

## Figures

Block level, with vbp from a W = 2, L = 16 diode (two L = 8 in series, as in
the core) and a 100 nA sink, and
ideal current sources for the tester and output 1:

| figure | tt | ss, 1.6 V, 0 C | ff, 2.0 V, 70 C |
|---|---|---|---|
| pad rest voltage in reset (V) | 0.613 | 0.586 | 0.574 |
| reset source current, pad at 0.3 V (nA) | 221 | 207 | 213 |
| reset sink current, pad at 1.0 V (nA) | 562 | 665 | 354 |
| smallest step resolved (nA) | 0.05 | 0.05 | 0.05 |
| worst supply current, en high (nA) | 333 | 337 | 357 |

The pad leaves the tester's clamp (vdd, or 0 V) and is back within 15 mV of
its rest voltage inside 50 us at every corner, with 30 nA of net current
still flowing.

Whole circuit (benches/cmp.sp, through signoff sim), code 15 with th:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| output 1 at the rest voltage (nA) | 98.5 | 90.4 | 110.2 |
| pad rest voltage (V) | 0.614 | 0.585 | 0.587 |
| resolution_na | 0.25 | 0.25 | 0.25 |

The comparator's own supply current, averaged over a clock with the tester at
100 nA in a separate whole-circuit transient, is 310 nA at tt, 150 nA at
ss_cold and 300 nA at ff_hot.

0.25 nA is the smallest step of the bench's ladder, so the whole-circuit
figure is a bound. Five mismatch samples at tt also gave 0.25 nA, and so did
ff_hot at 1.6 V (rest voltage 0.558 V) and ss_cold at 2.0 V (0.654 V).

Runs: all figures are from the schematic. The block-level figures come from ngspice decks written for this study in a scratch folder outside the repository (not committed). The whole-circuit figures come from `signoff sim signoff/snorra.toml cmp` at each corner and from separate whole-circuit transients in a scratch folder (not committed). In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, the `comparator` row read 0.25 nA at every corner.
