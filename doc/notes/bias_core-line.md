# bias_core: line sensitivity of the beta multiplier

The first core used plain nfet_01v8 units (w = 4, l = 4) for MN1, MN2 and MN5.
With a stand-in summing diode at typical, I_S moved 1.5 % from 1.6 to 2.0 V
and I_P moved 2.5 %, which spends most of the 2 % line limit in the core
alone.

The cause is MN2, whose drain sits on vbp and follows vdd. In weak inversion a
lone nfet_01v8 gains about 5 % over 0.4 V of drain, and the effect hardly
shrinks with length (4.9 % at l = 4, 4.1 % at l = 20). The beta multiplier
turns that ratio error into about half as much error in I_P. The long PMOS
mirror was not the cause (0.1 % over the same swing). A drain cascode on MN2
has no room at ss_cold, where vbp sits near 0.4 V.

We made MN1, MN2 and MN5 self-cascodes, with a w = 16, l = 0.5 top over each
bottom unit on the same gate. The bottom drains now sit a few U_T above their
sources whatever vdd does. I_S now moves 0.26 % from 1.6 to 2.0 V at typical,
and the drift stayed under 0.3 %.

Runs: every figure above is from the schematic. The core figures come from block-level ngspice decks written for this study in a scratch folder outside the repository (not committed), with a stand-in summing diode at typical. In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, the `line` row of the whole circuit read 0.31 % at tt, 0.34 % at ss_cold and 0.28 % at ff_hot.
