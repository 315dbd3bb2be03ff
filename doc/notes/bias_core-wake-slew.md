# bias_core: slew assist sized for the wake-up time

With every block drawn and the macro's strap loads in place, the pd bench read a wake_time of 199.3 us at ss_cold against its limit of 200 us (175.6 us with the core's schematic). We took the margin back in the slew assist.

## What we saw

After pd falls, ak starts at vss and only I_T - I_U charges it. At ss_cold the wake-up splits into five parts, read from v(ak), v(vbs) and the first output in a copy of the bench's deck with the drawn netlists:

- The reference comes up and I_T appears (about 40 us).
- I_T charges ak from vss to the diode's level near 0.5 V before MNB pulls (about 45 us).
- MNB slews vbs from vdd to its final value (about 60 us).
- I_U - I_T discharges ak until MNB is off (about 25 us). MNB keeps pulling meanwhile, so vbs went 45 mV below its final 0.647 V.
- The output mirrors' gates charge and the outputs settle (about 25 us).

The second and fourth parts scale with the capacitance on ak over the current that charges or discharges it. ak carried some 260 fF: 170 fF of gate in the diode (two w = 0.5, l = 20), 75 fF in MNB (w = 18, l = 0.5) and 16 fF of wiring.

## Fix

- **Both currents doubled on ak.** I_T is now 1/80 of MN1's bottom W/L (xmti and xmti2 at l = 10), and xmnm is two fingers of xmnu's size, so 2 I_U meets 2 I_T. Their ratio, which sets where the assist stops on vbs and how far ak rests from vss, is as before. Raising I_T alone would have brought it closer to I_U, which at ff_hot is only 1.6 times I_T once settled.
- **Minimum-width diode.** xmnk and xmnk2 are w = 0.42, l = 16.8, with the W/L of before and 30 % less gate.
- **MNB halved.** MNB is three fingers of 3/0.5 (w = 9), which keeps the largest pull on vbs (the diode-to-MNB ratio times 2 I_T) as before.

ak now carries about 120 fF of diode gate, 38 fF of MNB gate and 14 fF of wiring. The diode's single gate contact and the ak tracks are unchanged. In the layout, the row of the I_T copy is 20 um shorter, so its vbn riser moved under the vbn riser of the pd switch above to keep clear of the d3 riser, and ak leaves MNB over its third finger, clear of the vbs drain riser.

We tried other sizes in the copied deck first (all at ss_cold, drawn netlists with the devices edited):

| change | wake_time |
|---|---|
| none | 199.1 us |
| diode at w = 0.42, MNB unchanged | 194.5 us |
| diode at w = 0.42, MNB w = 15 | 185.1 us |
| diode at w = 0.42, MNB w = 12, I_T 1.25 times | 173.6 us |
| MNB at l = 0.15, same W/L, diode unchanged | 258.5 us |
| MNB at l = 0.25, same W/L, diode at w = 0.42 | 235.1 us |
| both currents doubled, diode at w = 0.42, MNB w = 9 | 153.3 us |

MNB at l = 0.15 or 0.25 pulls far less in these models for its W/L, so a short MNB saves no gate. I_T 1.25 times alone lifted the settled MNB current at ff_hot from 54 to 62 pA and v(ak) at rest from 26.7 to 40.4 mV, which leaves too little room for the mismatch of the small mirrors.

## Result

From `signoff sim signoff/snorra.toml BENCH --corner ... --samples 0` with the drawn macro as `signoff/snorra.toml` has it, after `make layout`. The earlier figures are the same command on the previous layout.

| corner | wake_time, before | wake_time, now | wake_peak, now | pd_idd, now |
|---|---|---|---|---|
| tt | 152.5 us | 123.7 us | 1.13 | 0.53 nA |
| ss_cold | 199.3 us | 152.7 us | 1.05 | 0.42 nA |
| ff_hot | 116.9 us | 94.7 us | 1.31 | 0.87 nA |

The other rows that the assist can reach:

| row | worst, now | where | limit |
|---|---|---|---|
| startup_time | 130.6 us | ss_cold | at most 200 us |
| startup_ramp_time | 131.8 us | ss_cold, 1 us ramp | at most 200 us |
| startup_peak | 1.43 | ff_hot | at most 2 |
| startup_peak_ramps | 1.43 | ff_hot, 1 us ramp | at most 2 |
| startup_release | 16.5 | ff_hot, 70 C, 2.0 V | at least 4 |
| rearm_ratio | 17.5 | ff_hot, 70 C, 1.6 V | at least 3 |
| dip_recovery | 148.3 us | ss_cold | at most 200 us |
| dip_peak | 1.27 | ss_cold | at most 2 |
| idd | 461 nA | tt | at most 700 nA (stretch 500 nA) |
| drift | 0.27 % | ss_cold | at most 8 % (stretch 4 %) |

`signoff run signoff/bias_core.toml` passes with core_pm at 81.3, 82.4 and 79.8 deg (tt, ss_cold, ff_hot).

Once settled, I_T stays well under I_U and MNB carries nothing that counts against I_S (about 100 nA). The figures are read at the end of the pd bench's deck, 400 us after pd falls:

| corner | 2 I_T | I_U (xmnm sinks twice this) | v(ak) | MNB, now | MNB, before |
|---|---|---|---|---|---|
| ss_cold | 1.43 nA | 1.74 nA | 12.8 mV | 0.06 pA | 0.13 pA |
| ff_hot (70 C) | 2.62 nA | 2.12 nA | 25.6 mV | 26 pA | 54 pA |

`snorra.deck` first looked for one drawn device of the schematic's width and
found none once MNB was drawn in fingers, so the mismatch bench could not
run with the drawn core. It now sums the fingers. In the `.ci/run` of main at
15bb312 (2026-12-26, 07:09 UTC) the I_S spread over the 40 samples at tt was
1.9 % (is_sigma) and the smallest release ratio 15.99.
