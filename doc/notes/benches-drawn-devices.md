# Device currents in drawn blocks

The start-up, dip and mismatch decks read device currents by their
schematic names (`@m.xdut.xcore.xmp2a...[id]`). An extraction renumbers
its devices (X0, X1 and so on), so once the reference and the start-up were
drawn these probes named devices that no longer existed and every run of
those decks would have failed.

## Fix

- The three decks run as command benches through `snorra/deck.py`. It
  writes the deck with signoff's header and netlist, and for each probe
  into a block whose netlist lacks the named device it looks the device up
  in the block's schematic and finds the one drawn device with the same
  model, size, gate, bulk and pair of channel nets. A device drawn as
  fingers (MNB is six of w = 3) becomes the sum of its fingers' currents,
  each signed by its drain's side, which a `let` can hold and a `meas`
  cannot, so such a probe in a `meas` fails. Anything else that does not
  resolve to exactly the schematic's device fails the run.
- Every net of each drawn block's own level is labelled, so the lookup
  sees the schematic's net names.
- An extraction may swap drain and source, so the mismatch deck takes the
  size of each of the three currents that make up I_S before summing them.

On the schematics the runner gives the same figures as the plain decks
(startup and mismatch at tt on 2026-12-26, every figure equal).

## Faults in a drawn block

The start-up faults patched only `spice/startup.spice`. With the block
drawn, the benches simulate its extraction, so such a patch would change
nothing that a row sees. Both faults now patch the schematic and the
layout script alike, and signoff rebuilds the block's GDS for them, so LVS
still matches and the row sees the fault (startup_stuck: the leaker
switch's gate on vss; startup_no_rearm: the sink's gates on vss).
