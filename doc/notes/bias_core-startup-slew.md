# bias_core: start-up held back by the load on vbs

The first whole-circuit run of the start-up bench gave t95 = 256 us at tt,
against the 200 us limit. The reference itself was up in about 20 us and node
d3 in about 55 us. The summing node vbs then took a further 150 us to come
down from vdd.

The cause is the DAC. Its summing diode and units put tens of pF of PMOS gate
on vbs, and only I_S (about 100 nA) discharges it. The PTAT share also waits
for d3, because the MN5 cascode takes its gate from there.

We gave the core a slew assist. A copy of one DAC unit on vbs (I_S/52)
is compared with a 1 nA copy of I_P at node k. While vbs is still high the
copy loses, k is low, and an NMOS drain (MNB, driven through a small
inverter) pulls vbs down. Near half the final I_S the copy wins and MNB is
held at V_GS = 0, so it takes no part in the settled circuit. A first
version with a PMOS drain from vbs gave 181 us at ss_cold, because its V_SG
ran out as vbs neared its final value, so we changed the drain to NMOS.

The bench also showed false crossings near the end of the run at ss_cold.
They came from trapezoidal ringing on the output currents, not from the
circuit, and we switched the start-up bench to Gear integration.

| corner | t95 before | t95 after |
|---|---|---|
| tt | 256 us | 92 us |
| ss_cold | not run | 113 us |
| ff_hot | not run | 72 us |

Runs: all figures are from the schematic, through `signoff sim signoff/snorra.toml startup` at each corner. The "after" column was made before the assist's threshold was lowered (see the note on the slew assist threshold). In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, t95 read 63.5 us at tt, 81.5 us at ss_cold and 49.8 us at ff_hot.

We later replaced this assist with a proportional one that has no trip point (see "bias_core: bounded, proportional slew assist on vbs"). The start-up bench now times t95 from the end of the ramp.
