# startup: release decided on the loop's own current

The keeper described here is gone. The note "startup: re-arm after the core
dies" gives the latch as it is now, and the release decision below is
unchanged.

The start-up now has three parts: a bounded leaker, a current comparator that
decides when to let go, and a latch.

- The leaker is a PMOS switch over eight l = 20 devices with their gates on
  vss. It sources 90 to 170 nA into vbn over the corners and supplies, and
  never touches vbp.
- The comparator node k sees a copy of MP2 (half its width) pulling up and a
  copy of MN1 (about 1/32 of its current) pulling down.
- Once k trips, the latch holds k at vdd and the leaker's switch gate (rel)
  at vdd for as long as the supply stays up.

Because the leaker only feeds vbn, MP2 and its copy carry nothing but MN2's
current. MN1 carries MN2's current plus the leaker's, so the engaged leaker
raises the threshold rather than the copy. In the running state the copy's
saturated current is 16 to 22 times the threshold (release_ratio below).
While the leaker is engaged, k therefore trips once MN2 carries about a
sixteenth of the leaker's current, that is 5 to 11 nA, or 5 to 10 % of the
final current. An early release on the leaker's own current is not possible.

## What we saw

- The first leaker sensed vbn against a fixed voltage. On a 1 ms ramp at
  ss_cold it let go near the ramp's end at vbn = 0.27 V, long before the
  loop could regenerate. The macro then drew 3 to 7 nA of supply while the
  loop crept up, and the outputs still carried about 1 pA 400 us after the
  ramp's end.
- A first attempt at a threshold made before the reference runs used a
  chain of 100 NMOS devices (w = 0.5, l = 20) with their gates on vdd. The
  chain's inversion charge is drawn from its ends as the gate rises, so it
  pumped k up to a third of vdd during a 10 us ramp, the latch flipped, and
  the macro stayed dead at every corner.
- A chain of 104 PMOS devices with their gates on vss, feeding a diode that
  the threshold copied, did not pump k, but it must charge its own gate
  through itself. Its output took hundreds of microseconds to settle at tt
  and had not settled after 400 us at ss_cold, so the threshold was not
  there when the decision was taken.

The fix is the comparison above, which needs no current made before the
reference runs. The leaker is bounded by its stack, not near an eighth of the
final current, because no copy that decides the release carries its current.
Its size sets how fast vbn rises at ss_cold.

## Results

The 1 ms figure of the previous start-up comes from a deck in a scratch
folder (not committed) that ran the previous netlists. The others come from
`signoff sim signoff/snorra.toml startup --corner tt,ss_cold,ff_hot -j 3` on
2026-12-25, with the core, start-up, DAC and comparator as schematics and the
output mirrors from their extracted layout. A t95 of 0 means the outputs were
within 95 % before the ramp ended.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t95 after a 10 us ramp (locked row) | 89.5 us | 130.8 us | 59.3 us |
| t95 after a 1 us ramp | 91.0 us | 132.0 us | 60.9 us |
| t95 after a 1 ms ramp | 0 | 0 | 0 |
| t95 after a 1 ms ramp, previous start-up | | over 400 us | |
| final current, least of four, 10 us ramp | 99.5 nA | 91.4 nA | 111.6 nA |
| leak at 70 C (locked row) | 3.1e-7 nA | 1.9e-7 nA | 5.0e-7 nA |
| release_ratio at 70 C, 1.6 V | 19.1 | 22.3 | 16.4 |
| release_ratio at 70 C, 2.0 V | 18.8 | 21.9 | 16.2 |
| threshold current, running | 3.0 nA | 2.3 nA | 4.1 nA |

release_ratio divides the copy's saturated current by the threshold current
in the running state. The released copy runs in triode, so its saturated
current is taken as half of MP2's current. Over the 40 samples of
`signoff sim signoff/snorra.toml mismatch --corner tt -j 3` it spans 15.3 to
18.6. The leaker's currents quoted above were read just before the release
in scratch runs of the same devices at each corner's own supply.

The supply current at tt is 458 nA (`signoff sim signoff/snorra.toml idd
--corner tt -j 3`), up from 452 nA, which is the threshold branch and the
slew assist's two copies.

With the planted fault (the leaker switch's gate on vss), the startup bench
at ff_hot and 70 C gives a leak of 121 nA against the 1 nA limit, from
`signoff sim signoff/snorra.toml startup --corner ff_hot --schematic -j 3` in a
patched copy of the project.
