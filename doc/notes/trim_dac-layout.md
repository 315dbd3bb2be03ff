# Trim DAC layout

`layout/trim_dac.tcl` draws the DAC as a 13 by 13 array of one unit cell, closed by a ring of dummies, with the steering switches and their drivers in a row under it. The devices come from the kit's generators (`sky130::sky130_fd_pr__pfet_01v8_draw` and the nfet twin) with no guard ring, and the script places them and wires them with straight metal. Make builds the GDS, and nothing drawn is committed.

## Array

Every cell holds the bottom pfet (3/20) and the two top fingers (1.5/2.5 each) side by side, at a pitch of 28 um by 5 um. The cell kinds differ only in where the two finger drains go.

| kind | cells | finger A drain | finger B drain |
|---|---|---|---|
| s (summing diode) | 52 | vbs | vbs |
| b (base) | 36 | imaster | imaster |
| h (base half) | 1 | imaster | vss |
| t (th half) | 1 | dh | vss |
| 0 to 4 (bits) | 1, 2, 4, 8, 16 | d0 to d4 | d0 to d4 |
| D (dummy) | 48 | vdd | vdd |

- Each row has an n-tapped vdd rail in metal 1 at the bottom of the cell and a gate rail at the top. The whole array sits in one n-well.
- A dummy ties its gate, both top drains, the inner node and its source to vdd, and its gate rail stops 0.3 um short of its neighbours'. LVS then drops all 144 dummy devices as shorted.
- Nine metal 3 tracks run over the bottom device of each core column: vbs, imaster, d0 to d4, dh and vss. A finger drain reaches its track by a short metal 2 stub. Every core cell also ties its gate rail to the vbs track, so vbs forms a grid.
- A track runs down from the highest cell of its group in that column to its metal 2 bus under the array. The vss tracks (only in the two columns of the half cells) drop onto the switch row's vss rail.

The placement is the table at the top of the script, which the script draws from. Every bit and the base are point-symmetric about the centre, bit 0 is at the centre, and the two half cells flank it in the same row. The pairs of places were dealt out by radius so that each group is spread over the whole core. `tests/test_placement_dac.py` prints the centroid offsets and the step error under a 0.1 % per pitch gradient. The drawn table gives zero offsets for the bits, the base and the diode, and at most 4e-15 LSB. A table with every bit clumped in one corner (`tests/cases/trim_dac_clustered.tcl`) gives up to 0.039 LSB.

## Switch row

Each of the six slices holds the driver's two inverters (nfet over pfet, 0.42/0.5) and the two steering switches (0.42/1), which share their d node. The th slice has its switches swapped so that the on switch hangs on the first inverter, as `xdrvh` and `xswh` connect it. The row has full-width vdd (n-tap) and vss (substrate tap) rails. Both vdd rails and every array row reach a metal 2 strap at each side.

## Results

From `signoff run signoff/trim_dac.toml` on 2026-12-25 (14:55 UTC), on the extracted layout:

| item | result |
|---|---|
| area (bounding box) | 369 um by 79.4 um, 29,280 um^2 |
| drc | no violation (kit KLayout deck and Magic) |
| lvs | 399 devices and 10 ports match, 17 s |
| pex | 5038 fF of wiring, 17 s |
| dac_step, 10 mismatch samples at each of tt, ss_cold and ff_hot | worst 0.120 LSB (ss_cold, sample 6), least 0.035 LSB (at most 0.3) |
| planted dropped via | caught by lvs (d4 unmatched) |

The bench sinks a fixed 100 nA from vbs, as the core's NMOS sinks do, and loads imaster with the schematic of the output mirrors. With no mismatch (`signoff sim signoff/trim_dac.toml dac_step --corner tt --samples 0`, same day) the LSB is 1.92 nA, code 0 gives 71.2 nA and the worst step is 0.0021 LSB.

## Problems met

- **Metal 1 spacing in the first build.** Magic's full DRC deck found 528 metal 1 spacing errors. In each of the 48 dummies, five came from the bridge that ties the gate rail to the bottom source strip, which left a 0.05 um notch against the end of the bottom gate's contact strip. A wider bridge removed those 240. The other 288 were all in the switch row. We had placed each generator cell by its origin, as if the origin were the centre of the gate. With a gate contact on one side only, the generator centres its bounding box instead, which puts the gate 0.18 um (pfet) or 0.155 um (nfet) off the origin. The script now adds that offset back, and the count went to 0. These counts come from Magic's full DRC deck run on the built GDS by a scratch script outside the repository.
- **Bench vectors lost in the code loop.** The first `benches/dac_step.sp` kept its code counter and levels in the plot of the first `op`. Every later `op` opens a new plot, so ngspice no longer found them and every run failed. The bench now creates them in the `const` plot, which every plot can see.
- **A slow sample.** The first bench fed vbs from the schematic of the bias core and start-up. Every `op` of the code loop then started with gmin stepping, about 3 s an op and 100 s a sample, which made ten samples at each corner too long for CI. A 100 nA sink from vbs now stands in for the core's NMOS sinks. A sample takes about 20 s, and the row runs its samples at every corner. With the real core the worst of ten samples at tt was 0.102 LSB (`signoff sim signoff/trim_dac.toml dac_step --corner tt`, before the change).
