# Reference DRC

The first build of the drawn reference matched its schematic, but DRC failed on four counts. The figures come from the first `signoff run signoff/bias_core.toml --only drc,lvs` of the whole layout.

## Resistor poly to the substrate tap

Magic reported 907 markers of poly.9 (a poly resistor within 0.48 um of diffusion), about two for each segment, all along the substrate tap over the resistor row. The kit's rule counts the whole high-po bar, its contact ends included, and the tap stood 0.42 um above them. We moved the resistor row down by 0.04 um and the tap up by 0.025 um, which leaves 0.48 um at both the tap and the ring below.

## Met3 at the via stacks

KLayout found 4 spacing and 2 area errors on metal 3, and Magic 28 and 7. The via2 and via3 pads of a stack are wider than the 0.3 um riser between them, so a short riser left a notch under 0.3 um, and a stack whose track sat at its own height left too little metal 3. Every riser is now 0.42 um wide, as wide as the pads, and at least 0.6 um long.

## Tap contacts at the ring

KLayout found 6 and Magic 10 contacts closer than 0.19 um, where the substrate tap's contact row ran into the ring's. The tap now ends at the inner edge of the ring, so its contacts start 0.5 um inside it.

## Metal 1 beside the vdd tap

Magic found 2 markers of met1.3a at the left end of the vdd tap. The tap's metal 1 ended 0.03 um beside MP3a's source stripe, which drops into it, and the 0.5 um rail counts as wide metal there. The tap now starts flush with the outer edge of that stripe.

After these changes `signoff run signoff/bias_core.toml` passes drc with zero errors.
