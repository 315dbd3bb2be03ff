# Trim comparator layout

`layout/trim_cmp.tcl` draws the comparator as four rows of devices from the kit's generators inside one substrate ring. The lower two rows hold the signal path and the upper two the enable and reset logic. Every device sits on a grid whose coordinates are in the device table at the top of the script, and the script wires them with straight metal.

## Floorplan

From the bottom of the block:

| row | devices |
|---|---|
| n1 | xmtn, xmn1, xmn1s, xmn2r, xmn2o, xmn2, xmn2s, xmnb, xmnbo |
| p1 | xmtp, xmp1, xmp1s, xmp1e, xmp1o, xmp2, xmp2s, xmp2r, xmp2e |
| p2 | xmpe, xmpo1, xmpo2, xmpeb, xmpn2, xmpn1, xmpg, xmpbe, xmpb |
| n2 | xmne, xmno1, xmno2, xmneb, xmnn2, xmnn1, xmng |

- The reset switches are the first column on the left, next to the input, with the first inverter's input pair (xmp1 over xmn1) beside them. The first inverter's starving pfets and xmp1o follow in p1, and the second inverter's input pair (xmp2 over xmn2) comes after them, with its own pfet stack to its right.
- Rows n1 and p1 face each other across a channel of gate tracks (g1), and so do p2 and n2 (g2). Every gate contact faces its row's channel, except those of the two switches. Drains and sources that two neighbours share are joined at the diffusion, and the supply ones run straight out to their rail.
- One n-well holds p1 and p2, with an n-tap vdd rail between them. The substrate ring (vss) closes the block and is the rail of n1 and n2.
- Tracks are metal 2, one net a track, and metal 3 straps join a net's tracks from channel to channel. The logic's outputs reach the signal rows on these straps.

The block is 30.8 um by 18.4 um inside the ring's outer edge. The ring's p+ implant extends 0.125 um further, which gives the 579 um^2 that signoff reports as its area (31.05 um by 18.65 um).

## Input and output

`in` enters at the left edge on a g1 track 5 um long, which reaches only the switches' left terminals and the input pair's gates. Everything else in g1 starts to the right of the input pair, so no other wire runs beside `in` there.

The switches' gates face outwards, so that `out1` leaves both switches on the side away from `in`. It runs along the outer channels of n1 and p1 and joins on a metal 3 strap at the second inverter's input pair, around the input pair rather than between its gates and the switches. `out` leaves at the right edge on its own g1 track, at the other end of the block from `in`.

The extracted netlist has 2.7 fF of wiring on `in` and 7.6 fF on `out1`, against the 10 fF and 5 fF that the schematic had estimated. The largest coupling to `in` is 0.33 fF to `out1`, and it comes from the switches and the input pair themselves. A second `rst_gate` strap at x = 7 um keeps `rst_gate`'s track under n1 short, which took `out1`'s coupling to `rst_gate` from 1.8 fF to 0.8 fF.

## Ports

Positions are the label points, in um from the cell origin at the ring's lower left corner.

| port | layer | x | y | place |
|---|---|---|---|---|
| vdd | metal2 | 0.2 | 12.1 | strip over the n-tap rail, across the whole width (y 11.85 to 12.35) |
| vss | metal2 | 0.2 | 0.3 | strip over the ring's lower side, across the whole width (y 0.1 to 0.5) |
| vbp | metal3 | 21.99 | 18.2 | strap to the top edge |
| en | metal3 | 2.5 | 18.2 | strap to the top edge |
| rst | metal3 | 12.5 | 18.2 | strap to the top edge |
| in | metal2 | 0.2 | 5.75 | left edge |
| out | metal2 | 30.6 | 6.3 | right edge |
| pd | metal3 | 4.5 | 18.2 | strap to the top edge |

Every strap to the top is 0.3 um wide and ends at y = 18.4. The metal 2 ports are 0.26 um wide, except the supply strips.

## Matching

The reset stores the first inverter's own trip point on the pad, so the comparator needs no precise matching. The placement still keeps the devices that set its currents alike and close together:

- xmnb (1/4), xmn2s (2/4) and xmn1s (4/4) sit in row n1 with the same length and orientation, on one vbn track, within 16 um of each other.
- xmp2s (0.42/8) in p1 lies directly under xmpb (0.42/8) in p2, 4.5 um apart, and xmp1s (0.42/4) is in the same row as xmp2s.

Capacitance-only extraction gives the schematic's currents, so this placement shows up only in mismatch. Five mismatch samples of the cmp bench at tt on the extracted block all resolved 0.25 nA, with the pad resting between 0.611 and 0.616 V and output 1 between 96.0 and 100.4 nA. That run used a copy of `signoff/trim_cmp.toml` with `samples = 5` on the row, kept outside the repository, through `signoff sim` with `--samples 5`.

## Results

From `signoff run signoff/trim_cmp.toml` on 2026-12-26 (05:46 UTC), on the extracted layout:

| item | result |
|---|---|
| drc | no violation (kit KLayout deck and Magic) |
| lvs | 34 devices and 8 ports match, 1 s |
| pex | 77.0 fF of wiring, 1 s |
| cmp_resolution, tt | 0.25 nA (at most 1) |
| cmp_resolution, ss_cold | 0.25 nA |
| cmp_resolution, ff_hot | 0.25 nA |

0.25 nA is the smallest step of the bench's ladder. Output 1 at the rest voltage read 98.3, 90.3 and 110.3 nA, and the pad rested at 0.614, 0.585 and 0.587 V at tt, ss_cold and ff_hot. Both agree with the schematic's figures in `doc/notes/trim_cmp-design.md` within 0.2 nA and 1 mV.

## Problems met

- **Metal 1 spacing at a via.** The first build had one metal 1 spacing error in both DRC decks, at (12.5, 6.3). The wire from xmn2r's drain to the `out` track sat 0.43 um from the device centre, which left its via pad 0.135 um from xmn2r's own gate wire. We moved the wire to 0.465 um from the centre, and both decks then passed.
