# Macro layout

`layout/snorra.tcl` reads the GDS of the five drawn blocks, places them in a fixed floorplan and joins them with straight straps whose coordinates it states. Magic writes the macro's GDS and its LEF (`build/gds/snorra.gds`, `build/gds/snorra.lef`). Nothing in it routes.

## Floorplan

The macro is 481.55 by 123.75 um (59,592 um^2, against a budget of 60,000). Coordinates are from its lower left corner.

| block | instance | place (x, y of its lower left) | size |
|---|---|---|---|
| trim_dac | xdac | 0, 0 | 369.0 by 79.35 um |
| out_mirrors | xmir | 369.5, 0 | 112.05 by 47.2 um |
| trim_cmp | xcmp | 430.875, 47.5 | 31.05 by 18.65 um |
| bias_core | xcore | 0, 86.0, upside down | 378.0 by 37.75 um |
| startup | xstart | 379.0, 86.0 | 41.25 by 28.25 um |

- The DAC's code pins are on its bottom edge, so they become the macro's bottom pins with short risers.
- The mirrors stand at the DAC's imaster end. imaster leaves the DAC's bus on metal 3 and enters the mirrors' left edge, 12 um of strap in all.
- The comparator stands on the mirrors, next to iout1. Its input drops on metal 3 from the iout1 line under the comparator's left edge, at the other end of the block from its output.
- The reference lies over the DAC upside down, so that its ports, which end on one edge, face a strap channel between the two. The start-up sits beside it, where its port stubs on its left edge rise from the same channel.

## Straps

The channel (y 80 to 85.5) holds one metal 4 strap for each shared net, from the bottom: vbs, vbn, vbp, pd, vss and vdd. ptat has no room of its own there, so its strap shares vbp's height (y = 81.8 um). It runs from the left edge to the reference's ptat port at x = 235.5 um, and vbp's strap begins at x = 244.5 um, right of it. Every block port reaches its strap on a metal 3 riser with a via at the crossing, so risers pass the other straps without touching them. vbs is the lowest strap and meets a riser that comes up through the DAC's dummy column from the right end of its vbs bus, so the DAC's gate node has 20.8 fF of strap.

The DAC's vdd strap on its left edge rises into the channel, and its vss rail reaches the channel on a riser along its left edge. The mirrors' substrate ring is tied to the comparator's ring, whose vss strip rises to the channel.

## Pins

Every pin is on metal 3 or 4 at the macro's edge, with the schematic's name.

| pin | edge | layer | position |
|---|---|---|---|
| vdd, vss, pd, ptat | left | metal 4 | y = 85.0, 83.7, 82.6, 81.8 |
| t0 to t4, th | bottom | metal 3 | x = 32.2 to 172.2 in steps of 28 |
| iout1 to iout4 | right | metal 3 | y = 43.0, 41.0, 39.0, 37.0 |
| cmp_out | right | metal 3 | y = 53.9 |
| cmp_en, cmp_rst | top | metal 3 | x = 433.5, 443.5 |

The four output lines leave the mirrors at a pitch of 0.5 um on metal 2. Each turns down on its own riser and runs out at its own height, 2 um apart.

## Results

From `signoff run signoff/snorra_macro.toml` on 2026-12-26 (09:44 UTC, with the PTAT devices drawn in the reference) and `signoff extract` at 09:42 UTC:

| item | result |
|---|---|
| drc | no violation (KLayout deck and Magic), 17 s |
| lvs | 1037 devices and 17 ports match, 15 s |
| pex | 15 s |
| lef | 17 pins, every piece of metal under a pin or an obstruction, 481.56 by 123.76 um |
| macro_trim_tt | 0.53 % worst output error after the search at tt (at most 4) |
| macro_area | 59,592 um^2 (at most 60,000) |
| Magic script | about 40 s |

The macro's size did not change. The pins of the reference moved 5 um to the right with its n-well, and its risers and the starts of the vbs, vbn and vbp straps moved with them.

The macro's LVS reads the top without its wire loads (`build/lvs/snorra.spice`, which make writes), because those capacitors stand for the straps that the layout draws.

## Problems met

- The first build had ten metal 3 width errors where a strap turned a
  corner, because each line stopped at the centre of the other. Lines now
  run half their width past both ends, so corners are full squares.
- The via stack from the DAC's vdd strap to the channel left a metal 3 pad
  under the minimum area (0.24 um^2). A 0.7 by 0.7 um pad of metal 3 is now
  drawn there.
- The macro's first LVS failed because the top's wire loads are ideal
  capacitors. The LVS reads the top without them, as above.

## Top-level wire loads

`python3 -m snorra.wireloads` takes each net's capacitance in the macro's extraction and subtracts what each block's own extraction holds on its port. What is left is the straps and their coupling, and it replaces the estimates in `spice/snorra.spice`.

| net | estimate | extracted |
|---|---|---|
| vbp | 20 fF | 46.0 fF |
| vbn | 10 fF | 42.0 fF |
| vbs | 40 fF | 20.8 fF |
| imaster | 20 fF | 3.1 fF |
| iout1 | none | 1.9 fF |
| pd | none | 101.9 fF |
| ptat | none | 40.0 fF |

pd gained 12 fF with the ptat strap, which runs 235 um beside it and couples to it by 23 fF. ptat's own strap carries 40.0 fF. ptat is an input driven from outside the macro, and the decks drive it through 1 kOhm, so that load sets only the edge of a mode change.
