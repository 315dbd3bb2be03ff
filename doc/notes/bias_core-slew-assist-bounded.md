# bias_core: bounded, proportional slew assist on vbs

The DAC puts tens of pF of PMOS gate on vbs, and I_S alone takes well over
200 us to pull it down from vdd after power-up. The assist adds a pull on vbs
while a copy of one DAC unit (I_U, 1.9 nA once settled) is weaker than a copy
of I_P (I_T, about 0.7 nA).

- I_U is mirrored to sink from node ak, I_T sources into it, and a long diode
  on ak takes the difference I_T - I_U while it is positive.
- MNB copies that diode several hundred times onto vbs, so the pull is
  proportional to I_T - I_U and never larger than MNB's copy of I_T.
- Once I_U passes I_T, the I_U mirror holds ak within 30 mV of vss (15 to
  27 mV over the corners, from operating points in a scratch deck) and MNB
  is off. It stops with a few tens of millivolts of vbs still to go, which
  I_S settles alone.

## What we saw

The previous assist compared a unit copy with a 0.25 nA threshold made by
eight NMOS devices in series, and drove an unbounded NMOS (MNB) from an
inverter. The stack started with its inner nodes charged, so for tens of
microseconds the threshold was well under a picoamp, node k rested near
vdd/2 and the inverter sat at its trip point. When it fired, MNB drove vbs
about 0.2 V below its final level. In our own start-up run of those netlists
at tt (a deck in a scratch folder with the startup bench's sources, all
schematics), output 1 peaked at 927 nA, 9.3 times its final current, 65 us
after the start.

## Fix

The proportional assist has no trip point and no inverter, so no gate rests
at mid-rail. While the reference is dead I_T is zero and so is the pull. The
pull is bounded by the diode-to-MNB ratio times I_T, and it fades as I_U
approaches I_T, so vbs is never driven past its final value. MNB is drawn at
l = 0.5 to keep about 75 fF on ak, so it fades within a few microseconds of
I_U passing I_T. I_T is 1/160 of MN1's bottom W/L, which keeps it well under
I_U at every corner and temperature. If it were larger than I_U, MNB would
stay on and add to I_S.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest pull on vbs | 0.54 uA | 0.41 uA | 0.76 uA |
| pull once settled | 2.6 pA | 0.2 pA | 63 pA |
| peak output over final, 10 us ramp | 1.31 | 1.22 | 1.45 |
| peak output over final, 1 us ramp | 1.31 | 1.22 | 1.45 |
| peak output over final, 1 ms ramp | 1.28 | 1.22 | 1.37 |

The pull figures come from a deck in a scratch folder (not committed) that
ran the committed devices, all as schematics and without the start-up's two
5 fF wire-load estimates, with the startup bench's sources. The peak ratios come from
`signoff sim signoff/snorra.toml startup --corner tt,ss_cold,ff_hot -j 3` on
2026-12-25, with the output mirrors from their extracted layout and the rest
as schematics.

The settled pull is counted in I_S, which the mismatch bench now reads in the
core as the sum of MN4, the MN5 cascode and MNB. At tt this agrees with the
previous sum over the DAC's 52 diode units within 0.11 % (99.39 against
99.28 nA, an operating point of both sums in one scratch deck, all
schematics). Over the 40 samples of
`signoff sim signoff/snorra.toml mismatch --corner tt -j 3`, I_S spans 95.9
to 104.5 nA with a sigma of 1.99 nA.

We later doubled both currents on ak and resized the diode and MNB for a shorter wake-up (see "bias_core: slew assist sized for the wake-up time").
