# Trim DAC half unit

The half unit was first built as two units in series, with every well on vdd. In a long-channel charge-sheet model that pair carries exactly half of one unit, but the kit's BSIM4 pfet does not follow it. The pair gave 0.59 of a unit at tt, ss_cold and ff_hot, and stacking the two bottoms and the two tops (3/40 with 3/5) gave 0.60. With th toggling that half unit, the rounding point of every search trial moved by 0.09 LSB.

We now draw the top device of every unit as two fingers of 1.5/2.5. The half unit is one unit with one finger on the output and the other on vss, so the bottom device runs at exactly the unit's operating point and the fingers split its current. The split is 0.502 at tt and 0.503 at ff_hot, and the block-level sweep gives 37.00 units at code 0 and 67.99 at code 31, with th taking 0.497 units off. The dumped finger costs one unit (1.9 nA) of supply current over both half units.

Runs: all figures are from the schematic, from block-level ngspice decks written for this study in a scratch folder outside the repository (not committed). In the whole `signoff run signoff/snorra.toml` of `.ci/run` on a fresh clone, 2026-12-25, the search matched the best code of the sweep at every corner (0 LSB).
