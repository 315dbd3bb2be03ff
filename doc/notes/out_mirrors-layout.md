# Output mirror layout

The master diode and the four outputs are five identical self-cascode branches, drawn in two rows of nfets from the kit's generator. The bottom row holds the 15 bottoms (3/16) and the top row the 20 tops (8/4), each row with a dummy at both ends. Both rows have a pitch of 5 um. The bottoms are turned on their side, so their channels run up and the poly of the 15 active bottoms is joined into one gate body. The tops share a poly bar under their row. Two gate links at the centre tie both to the imaster track.

## Placement

The placement is the two tables at the top of `layout/out_mirrors.tcl`, which the script draws from. Every branch has its centroid at the centre of both rows:

| branch | bottom positions | top positions |
|---|---|---|
| master | -2, 0, 2 | ±4.5, ±5.5 |
| out1 | -7, 3, 4 | ±0.5, ±9.5 |
| out2 | 7, -3, -4 | ±1.5, ±8.5 |
| out3 | -6, 1, 5 | ±2.5, ±7.5 |
| out4 | 6, -1, -5 | ±3.5, ±6.5 |

Positions are in pitches from the centre. Each branch holds two mirrored pairs of tops, and every branch's tops have the same mean distance from the centre (5 pitches). The bottoms cannot do that, because 15 positions hold no five zero-sum triples with equal spread.

A branch's devices go into its series stack from the outermost inwards, the left one first where two are equally far out. The outermost bottom sits at vss and the innermost under the top stack, and the outermost top sits on the middle node. The bottoms of each mirrored pair of outputs therefore get mirrored stacks.

`tests/test_placement_mirrors.py` prints every centroid offset and checks that both tables have zero offset, three bottoms and four tops a branch and a dummy at each end. A clustered case, with each branch side by side, shows offsets up to 6 pitches in the bottom row and 8 in the top row.

## Wiring and substrate

Every net inside a branch has its own metal2 track. The b2 nodes run under the bottom row, the b1 nodes, middle nodes and imaster between the rows, and t1 to t3 and the outputs over the top row. Each terminal is a metal1 stripe from its contact to its track. The upper stripes of the bottoms sit 1 um right of the device centre, clear of the stripes that come down from the top row. imaster leaves the block on the left side, and the outputs leave it on the right, all on metal2.

Each dummy is covered by one metal1 plate that ties its source, drain and gate to the substrate ring, so every terminal is on vss and LVS drops it. The ring and a tap across the block between the rows tie the substrate to vss.

| port | layer | place |
|---|---|---|
| vss | metal1 | substrate ring |
| imaster | metal2 | left side, between the rows |
| iout1 to iout4 | metal2 | right side, over the top row |
| pd | metal2 | left side, level with the bottom row |

## Power-down clamp

The pd clamp (w = 0.42, l = 0.5) sits in the free corner left of the bottom row, 7 um from the substrate ring. It is not part of any branch, so the placement tables and their test do not list it. Its source and drain leave the device sideways on metal1 before they turn, because a straight run would pass within 0.05 um of the gate contact. The source runs down to the ring, and the drain runs up to the imaster track with a via at x = -46.7 um. The gate has its own metal2 track out to the pd port on the left side.

## Results

All figures come from the extracted layout.

| figure | value | run |
|---|---|---|
| area | 5289 um^2 (0.0053 mm^2) | `signoff run signoff/out_mirrors.toml` |
| extraction | 1.6 s | `signoff extract signoff/out_mirrors.toml` |
| LVS | 1 s, 35 devices and 6 ports | `signoff run signoff/out_mirrors.toml` |
| wiring | 330 fF, 79 fF of it on imaster | `signoff run signoff/out_mirrors.toml` |
| worst output from the mean, tt | 0.72 % | `signoff run signoff/out_mirrors.toml`, 20 samples |
| worst output from the mean, ss_cold | 0.77 % | `signoff run signoff/out_mirrors.toml`, 20 samples |
| worst output from the mean, ff_hot | 0.65 % | `signoff run signoff/out_mirrors.toml`, 20 samples |

The sigma of each output from the mean of the four was 0.27 to 0.34 % at tt over the same 20 samples (`signoff sim signoff/out_mirrors.toml mirror_match --corner tt --samples 20`). The estimated wire loads that the schematic carried (90 fF in total) are gone, because the extracted netlist now carries the block's own wiring.

With the clamp drawn, `signoff run signoff/out_mirrors.toml` (2026-12-26, 01:02 UTC) passed drc and lvs with seven ports, and the area stayed at 5289 um^2. The wiring rose to 333 fF. The worst output from the mean read 0.79 % at tt, 0.85 % at ss_cold and 0.72 % at ff_hot over 20 samples, against 0.72, 0.77 and 0.65 % from the same command on the layout without the clamp (01:03 UTC). The samples are new ones, because the clamp's instance shifts the order of the mismatch draws. Deleting only that line from the extracted netlist of ss_cold sample 8 and running its deck again gives back 0.566 %, the earlier run's figure for that sample. `doc/out_mirrors.png` was made again by `make pngs` from this layout.
