# Reference layout

`layout/bias_core.tcl` draws the reference as one long, low block. The 453 high-po segments of R_P and R_C fill a row along the bottom, and the transistors stand in a band above them. The MIM sits over the resistor row, because its bottom plate is on metal 3. All devices come from the kit's generators, the script places them and wires them with straight metal, and make builds the GDS.

## Floorplan

The block is 377.7 um wide and 37.5 um high inside its substrate ring, and its GDS bounding box, with the ring's implant, is 378.0 um by 37.75 um (14,269 um^2, 0.0143 mm^2). Coordinates below are from the lower left corner of the ring.

- **Resistor row** (y 1.1 to 25.2). The segments (w = 0.35, l = 20) are one generator cell at a pitch of 0.83 um. Neighbouring segments of one chain are joined by metal 1 straps at their ends. R_C jumps over each R_P segment on a metal 2 strap, and R_P's own links run on metal 2 beside them. R_P enters at s2 on the left, R_C at x on the right. Both end on vss, R_C through the left dummy and R_P straight down to the ring.
- **Unit array** (x 1.2 to 110.8). MN1, MN2, MN5 and MN6 are 20 identical units and two dummies at a pitch of 5 um. Each unit is a bottom (4/4) under a top (four fingers of 4/0.5), their gates joined by a poly bridge. A metal 1 bar between the two rows joins the bottom drain to the top sources, and metal 2 tracks over the array carry s2, n1, n2, vbp, g2 and vbn. MN5's and MN6's units stand side by side between MN1's two units at the centre, and each drain leaves on its own metal 4 track (d5, d6).
- **PMOS rows** (x 112.5 to 263.5, one n-well). The upper row holds the mirror (D A B B A D, with MP1 as A and MP2 as B), MP3f to MP3j and the I_T mirror (xmpt, xmpm). The lower row holds MP3a to MP3e, the I_U copy (xmpkb, xmpkt), the pd inverter's pfet, the two pd pfets and the mode pfets: the NAND's pull-ups (xmpa2, xmpa1), MN4's vdd-side switch xms4d and MN6c's gate switch xmp6s. The vdd tap runs between the rows. All gates on vbp are joined on the upper row's metal 2 track and by metal 1 under the lower row.
- **NMOS rows** (x 265.1 to 326.7). The lower row holds the I_T copy (xmti, xmti2), MN3, MN4, MN4's vbs-side switch xms4v, MN5c and MN6c, and past xrl4 the g6 clamp xmn6s and the NAND's pull-downs (xmna2, xmna1), all with their sources down to the substrate tap. xms4v stands between MN4 and MN5c, so m4 and vbs each join their neighbours on a short metal 1 link. The upper row holds the pd switches and the inverter's nfet, MNB, the I_U mirror (xmnu, xmnm) and the ak diode (xmnk, xmnk2), with their sources up to the ring.
- **xrl2 and xrl4.** xrl2 stands between the unit array and the n-well, so g2 stays on the array. xrl4 stands right of MN6c.
- **MIM** at x = 355 um over the resistor row. The top plate reaches the d3 track on metal 4, and the bottom plate goes down to the ring on metal 3.

Nets that cross the block run on metal 4 tracks at fixed heights in the band. Each terminal reaches its track through a via stack and a short metal 3 riser. ak keeps a free track on either side, and no net that switches at wake-up runs beside at, au or ak. The mode nets that must pass ak's track therefore run under the transistor band (g6 at y = 25.1 um and m4 at 25.8 um, over the resistor row's upper ends) or along the top edge (ptat_on_b at 37.0 um), ptat runs at 34.9 um, and d6 runs between at and d5 at 30.0 um. Every net of the block's own level is labelled, so the extracted netlist keeps r1 to r9, c1 to c14 and every inner net by name. LVS merges series resistors, so it cannot see a tap label in the wrong place. `tests/test_bias_core_taps.py` therefore walks both chains in the extracted netlist and checks that each tap falls after the schematic's count of segments.

Every dummy has all its terminals on its rail. The unit dummies are covered by one metal 1 plate down to the substrate tap, the two PMOS dummies by one plate on the vdd tap, and both ends of the two resistor dummies go to the ring.

## Ports

Every port is a metal 3 riser, 0.42 um wide, that ends on the top edge (y = 37.5 um). The labels sit at y = 37.35 um.

| port | order | x (um) | layer |
|---|---|---|---|
| vdd | 1 | 135.0 | metal3 |
| vss | 2 | 90.0 | metal3, from the ring |
| vbp | 3 | 245.0 | metal3 |
| vbn | 4 | 145.0 | metal3 |
| vbs | 5 | 280.0 | metal3 |
| pd | 6 | 249.0 | metal3 |
| ptat | 7 | 235.41 | metal3, from xmpa1's gate |

MN6's unit widened the array by one pitch, so the n-well and everything right of it moved 5 um to the right, and every port but vss moved with it. ptat lies left of vbp and pd, so that in the macro its strap can run from the left edge at vbp's height.

## Placement

The placement is the three tables at the top of the script, which the script draws from.

| table | groups | positions |
|---|---|---|
| units | MN1 (2), MN2 (16), MN5 (1), MN6 (1) | MN1 at ±1.5, MN5 at -0.5, MN6 at +0.5 and MN2 at ±2.5 to ±9.5 pitches |
| pairs | MP1 (A), MP2 (B) | A B B A |
| resistors | R_P (31), R_C (420) | R_P on segments 8 to 444 of 0 to 452, every 14 or 15 |

Each group is mirror-symmetric about the centre of its table, so every centroid offset is zero, except for MN5 and MN6 alone. In PTAT mode I_S is MN5 and MN6 together, whose centroid lies on MN1's, so a linear gradient cancels in I_S/I_P as it does in MN1 against MN2. In flat mode only MN5 carries the PTAT share, and it sits half a pitch (2.5 um) off MN1's centroid. A gradient of 1 %/mm then moves that share by 0.0025 %, which is far below its mismatch. R_C/R_P under a gradient of 1 %/mm along the row does not move within double rounding. `tests/test_placement_bias_core.py` prints each offset, MN5 + MN6 and MN5 alone against MN1, and the ratio error. A clustered case (`tests/cases/bias_core_clustered.tcl`) puts MN1 10 pitches from MN2, MP1 2 pitches from MP2 and R_P 225.5 segments from R_C, where the same gradient moves R_C/R_P by 0.19 %.

## Results

From `signoff run signoff/bias_core.toml` on 2026-12-26 (09:39 UTC), on the extracted layout with the PTAT devices drawn:

| item | result |
|---|---|
| area (bounding box) | 14,269 um^2 (378.0 by 37.75 um, unchanged) |
| drc | no violation (kit KLayout deck and Magic) |
| lvs | 538 devices and 7 ports match, 3 s |
| pex | 1035 fF of wiring, 3 s |
| core_pm at tt, ss_cold, ff_hot | 81.9, 83.0 and 80.5 deg (at least 45) |

The schematic without its wire-load estimates, PTAT devices included, gives 83.2, 84.0 and 82.1 deg (`signoff sim signoff/bias_core.toml loop --schematic` at each corner, 2026-12-26 13:26 UTC). The CTAT loop's unity-gain frequency at tt falls from 145 kHz to 121 kHz, mostly from the 37 fF of wiring on d3 against the 5 fF that the schematic estimated. d3's track now reaches xmp6s in the lower PMOS row. The largest wiring loads are vbp (147 fF), g2 (88 fF) and vbn (70 fF), all gate nets of the beta multiplier that carry between 0.8 and 3 pF of gate. The slew-assist nodes carry 15 fF (ak), 20 fF (au) and 7 fF (at). Their effect on the wake-up time is in [Reference wiring and the wake-up time](bias_core-wake-wiring.md), and the sizes of the assist in [bias_core: slew assist sized for the wake-up time](bias_core-wake-slew.md). Of the mode nets, d6 carries 44 fF along its 250 um track, ptat_on_b 21 fF, ptat 17 fF, g6 14 fF and m4 13 fF. ak couples to ptat by 1.3 fF and to ptat_on_b by 0.4 fF.

The drawn modes give the schematic's figures. With the reference drawn and extracted, the drift deck trims to code 15 and reads 0.21 % in flat mode (0.19 % on the schematic), and with ptat high it trims to code 13 and the outputs rise 11.0 % from 27 to 70 C, as on the schematic. Both come from `signoff sim signoff/snorra.toml drift --corner tt --samples 0`, the second with `--at ptat=1`, on 2026-12-26 (09:53 and 09:49 UTC).
