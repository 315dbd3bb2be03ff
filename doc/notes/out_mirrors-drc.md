# Output mirror DRC

The first drawn block matched its schematic in LVS, but DRC failed on two counts. Both figures come from the first `signoff run signoff/out_mirrors.toml --only drc,lvs` of the drawn layout.

## Via enclosure

KLayout found 65 vias under via.5a and m2.5, and Magic 260 markers of the same rules. The metal1 stripes and metal2 tracks were 0.3 um wide and ended flush with the via pad, so a 0.15 um via had 0.075 um of metal on three sides, against 0.085 um needed on two adjacent sides. We widened every stripe and track to 0.32 um, which gives 0.085 um across, and each stripe ends half a wire past its track's centre. The track pitch stayed at 0.5 um.

## Latch-up distance

Magic reported 51 points of LU.2 (n-diffusion more than 15 um from a p-tap). The markers we read were in the top row, whose middle then lay about 16 um from the nearest side of the substrate ring. We added a tap across the block between the two rows, with no metal1, so the stripes between the rows cross it without touching it. It cost 1 um of height.

After both changes, `signoff run signoff/out_mirrors.toml` passes drc with zero errors.
