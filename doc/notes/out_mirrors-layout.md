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
