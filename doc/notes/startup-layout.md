# Start-up layout

`layout/startup.tcl` draws the start-up and re-arm latch from the kit's generators with no guard rings, and wires it with straight metal. The block is 41.0 um wide and 28.0 um tall inside its substrate ring.

## Floorplan

The long devices stand in one band on the left, each turned on its side, so its channel runs up and its contacts sit at its top and bottom ends. From left to right the band holds:

- the leaker switch xml (0.5/2) and the eight stack devices of xmlb (0.5/20) at a 1 um pitch, joined in a serpentine from ls at the bottom of the first to vbn at the bottom of the last,
- the copy, with xmca above xmcb in one column and c1 on a short bar between them,
- the hold xmsh (0.5/8), the sink pair xmsa and xmsb (0.5/20) and the threshold xmnt (0.5/12).

The stack's gates are one poly body with a single contact to vss. The two sink devices also share one poly body, and the bar that carries h runs from the hold's drain straight to their gate contact. The pfets of the band sit in one n-well, with a tap above and a tap below the band.

The latch inverters, the pd logic, the steering pair and the re-arm switch stand right of the band. Their five pfets form a row along the top in a second n-well, and their nine nfets a row along the bottom. An inverter's pfet and nfet share one x, so a single metal1 stripe carries their common gate down the middle of the block.

Nets run on metal2 tracks in three channels: c under the band, m across its middle and d over it. Every terminal is a metal1 stripe from its contact to its net's track. Six nets that appear in more than one channel (k, vdd, eng, eng_b, pd_b and rel) are joined by metal3 risers in the logic area. The taps carry local interconnect only, so the stripes cross them, and each stripe of a tap's own net contacts it on the way. A substrate ring closes the block, and vss terminals end on it.

## Node k

The 50 fF MIM (5 by 5 um) that holds k against coupling from vdd during a fast ramp sits over the long nfets. Its bottom plate is on vss and lies between the top plate and everything below it, and a metal3 strap takes it down to the ring. The top plate reaches the k riser through a short metal4 stub and a via3. k has one track in c and one in m, and neither lies next to a vdd track. In the extracted netlist k carries 18.7 fF of wiring, of which 1.6 fF is to vdd, against the 50 fF of the MIM.

## Ports

Every port is on metal2 at the left edge of the block (x = 0), where the tracks end.

| port | layer | y (um) |
|---|---|---|
| vdd | metal2 | 26.85 |
| vss | metal2 (on the ring) | 8.0 |
| vbp | metal2 | 26.35 |
| vbn | metal2 | 1.25 |
| pd | metal2 | 16.0 |

Every net of the block's own level (ls, c1, k, kt, ks, ks2, h, eng, eng_b, pd_b, rel and rel_n) has a label, so the extracted netlist keeps its name. The inner nodes of the stack come out as xmlb_n1 to xmlb_n7.

## Matching

Nothing in the block needs matching. The copy is a pfet and the threshold an nfet by design, so no placement would make them track, and the release and re-arm margins come from the ratio rows of the top configuration. The placement is therefore set by wiring length alone, and the script keeps no placement table.

## Results

From `signoff run signoff/startup.toml`, with the start-up drawn and extracted and the other blocks as schematics:

| item | result |
|---|---|
| area (bounding box, with the ring's implant) | 41.25 by 28.25 um, 1165 um^2 (0.0012 mm^2) |
| drc | no violation (kit KLayout deck and Magic) |
| lvs | 30 devices and 5 ports match, 0.5 s |
| pex | 139 fF of wiring, 0.5 s |

`signoff extract signoff/startup.toml` takes 1.1 s. The row, against the schematic without its wire-load estimates (`signoff sim signoff/startup.toml startup --corner CORNER --samples 0 --schematic`):

| corner | startup_ramp10, extracted | schematic |
|---|---|---|
| tt | 88.8 us | 89.0 us |
| ss_cold | 130.4 us | 130.4 us |
| ff_hot | 58.6 us | 58.8 us |

The limit is 200 us. The estimates were 5 fF on k and 5 fF on rel. The drawn wiring is 18.7 fF on k and 16.3 fF on rel, and it moves the start-up time by at most 0.2 us. Without the estimates the schematic still meets the top configuration's start-up rows at ss_cold (startup_time 135.2 us, release ratio at least 22.5, re-arm ratio at least 24.4) and its dip rows at tt (dip_recovery 121.8 us, dip_peak 1.59), from `signoff sim signoff/snorra.toml startup --corner ss_cold` and `signoff sim signoff/snorra.toml dip --corner tt`.

## Problems met

- **MIM spacing.** The first build had the k riser 0.57 um from the MIM's bottom plate. KLayout reported capm.2b_a (1.2 um from the bottom plate to other metal3) and Magic capm.11 (1.34 um from the capacitor). We moved the riser to x = 23.0 um, right of the steering switch, and ran the top plate's metal4 stub out to it.
- **A floating tap stripe.** The metal1 stripe that joins the two band taps of the leaker's well lay 0.2 um inside the end of each tap, and the script contacts a tap only more than 0.3 um from its ends. The stripe was left unconnected and showed up as an unnamed net of 2.6 fF in the extracted netlist. The bottom tap still reached vdd through the well, so LVS passed. We started both taps 0.2 um further left, so the stripe now contacts both.
