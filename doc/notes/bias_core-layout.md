# Reference layout

`layout/bias_core.tcl` draws the reference as one long, low block. The 453 high-po segments of R_P and R_C fill a row along the bottom, and the transistors stand in a band above them. The MIM sits over the resistor row, because its bottom plate is on metal 3. All devices come from the kit's generators, the script places them and wires them with straight metal, and make builds the GDS.

## Floorplan

The block is 377.7 um wide and 37.5 um high inside its substrate ring, and its GDS bounding box, with the ring's implant, is 378.0 um by 37.75 um (14,269 um^2, 0.0143 mm^2). Coordinates below are from the lower left corner of the ring.

- **Resistor row** (y 1.1 to 25.2). The segments (w = 0.35, l = 20) are one generator cell at a pitch of 0.83 um. Neighbouring segments of one chain are joined by metal 1 straps at their ends. R_C jumps over each R_P segment on a metal 2 strap, and R_P's own links run on metal 2 beside them. R_P enters at s2 on the left, R_C at x on the right. Both end on vss, R_C through the left dummy and R_P straight down to the ring.
- **Unit array** (x 1.2 to 105.8). MN1, MN2 and MN5 are 19 identical units and two dummies at a pitch of 5 um. Each unit is a bottom (4/4) under a top (four fingers of 4/0.5), their gates joined by a poly bridge. A metal 1 bar between the two rows joins the bottom drain to the top sources, and metal 2 tracks over the array carry s2, n1, n2, vbp, g2 and vbn. MN5's unit stands between MN1's two units at the centre.
- **PMOS rows** (x 107.5 to 258.5, one n-well). The upper row holds the mirror (D A B B A D, with MP1 as A and MP2 as B), MP3f to MP3j and the I_T mirror (xmpt, xmpm). The lower row holds MP3a to MP3e, the I_U copy (xmpkb, xmpkt), the pd inverter's pfet and the two pd pfets. The vdd tap runs between the rows. All gates on vbp are joined on the upper row's metal 2 track and by metal 1 under the lower row.
- **NMOS rows** (x 260.1 to 321.7). The lower row holds the I_T copy (xmti, xmti2), MN3, MN4 and MN5c with their sources down to the substrate tap. The upper row holds the pd switches and the inverter's nfet, MNB, the I_U mirror (xmnu, xmnm) and the ak diode (xmnk, xmnk2), with their sources up to the ring.
- **xrl2 and xrl4.** xrl2 stands between the unit array and the n-well, so g2 stays on the array. xrl4 stands right of MN5c.
- **MIM** at x = 355 um over the resistor row. The top plate reaches the d3 track on metal 4, and the bottom plate goes down to the ring on metal 3.

Nets that cross the block run on metal 4 tracks at fixed heights in the band. Each terminal reaches its track through a via stack and a short metal 3 riser. Every net of the block's own level is labelled, so the extracted netlist keeps r1 to r9, c1 to c14 and every inner net by name. LVS merges series resistors, so it cannot see a tap label in the wrong place. `tests/test_bias_core_taps.py` therefore walks both chains in the extracted netlist and checks that each tap falls after the schematic's count of segments.

Every dummy has all its terminals on its rail. The unit dummies are covered by one metal 1 plate down to the substrate tap, the two PMOS dummies by one plate on the vdd tap, and both ends of the two resistor dummies go to the ring.

## Ports

Every port is a metal 3 riser, 0.42 um wide, that ends on the top edge (y = 37.5 um). The labels sit at y = 37.35 um.

| port | order | x (um) | layer |
|---|---|---|---|
| vdd | 1 | 130.0 | metal3 |
| vss | 2 | 90.0 | metal3, from the ring |
| vbp | 3 | 240.0 | metal3 |
| vbn | 4 | 140.0 | metal3 |
| vbs | 5 | 275.0 | metal3 |
| pd | 6 | 244.0 | metal3 |

## Placement

The placement is the three tables at the top of the script, which the script draws from.

| table | groups | positions |
|---|---|---|
| units | MN1 (2), MN2 (16), MN5 (1) | MN1 at ±1, MN5 at 0 and MN2 at ±2 to ±9 pitches |
| pairs | MP1 (A), MP2 (B) | A B B A |
| resistors | R_P (31), R_C (420) | R_P on segments 8 to 444 of 0 to 452, every 14 or 15 |

Each group is mirror-symmetric about the centre of its table, so every centroid offset is zero. R_C/R_P under a gradient of 1 %/mm along the row does not move within double rounding. `tests/test_placement_bias_core.py` prints each offset and the ratio error. A clustered case (`tests/cases/bias_core_clustered.tcl`) puts MN1 10 pitches from MN2, MP1 2 pitches from MP2 and R_P 225.5 segments from R_C, where the same gradient moves R_C/R_P by 0.19 %.

## Results

From `signoff run signoff/bias_core.toml` on 2026-12-26 (06:47 UTC), on the extracted layout:

| item | result |
|---|---|
| area (bounding box) | 14,269 um^2 |
| drc | no violation (kit KLayout deck and Magic) |
| lvs | 525 devices and 6 ports match, 3 s |
| pex | 939 fF of wiring, 3 s |
| core_pm at tt, ss_cold, ff_hot | 81.3, 82.4 and 79.8 deg (at least 45) |

The schematic without its wire-load estimates gives 83.2, 84.0 and 82.1 deg (`signoff sim signoff/bias_core.toml loop --schematic` at each corner). The CTAT loop's unity-gain frequency at tt falls from 145 kHz to 124 kHz, mostly from the 31 fF of wiring on d3 against the 5 fF that the schematic estimated. The largest wiring loads are vbp (145 fF), g2 (87 fF) and vbn (73 fF), all gate nets of the beta multiplier that carry between 0.8 and 3 pF of gate. The slew-assist nodes carry 14 fF (ak), 20 fF (au) and 6 fF (at). Their effect on the wake-up time is in [Reference wiring and the wake-up time](bias_core-wake-wiring.md), and the sizes of the assist in [bias_core: slew assist sized for the wake-up time](bias_core-wake-slew.md).
