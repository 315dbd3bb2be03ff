# pd switches

While pd is high every gate of the macro sits at its off rail, so no branch carries current and the outputs are off. When pd falls the switches let go together, and the core starts exactly as at power-on, because the start-up latch was armed under pd and its leaker is enabled again.

## Switches

bias_core and out_mirrors each take pd as their last port, and bias_core makes its own complement (pd_b) with an inverter.

| device | block | node | pulled to | gate | w / l (um) |
|---|---|---|---|---|---|
| xmpd_vbp | bias_core | vbp | vdd | pd_b | 0.42 / 0.5 |
| xmpd_vbs | bias_core | vbs | vdd | pd_b | 0.42 / 0.5 |
| xmpd_vbn | bias_core | vbn | vss | pd | 0.42 / 0.5 |
| xmpd_d3 | bias_core | d3 (gate of MN4 and of the MN5 cascode) | vss | pd | 0.42 / 0.5 |
| xmpd_ak | bias_core | ak (gate of MNB) | vss | pd | 0.42 / 0.5 |
| xmpd | out_mirrors | imaster | vss | pd | 0.42 / 0.5 |
| xmpi, xmni | bias_core | pd_b | | pd | 0.42 / 0.5 each |

- Every switch sits on a node that carries a branch current in run (100 nA, or 10 nA on d3), so its leakage adds straight to that branch. We drew all of them at l = 0.5 um. A 0.15 um pfet leaks about 25 nA/um at ff and 70 C (note "trim_cmp: idle leakage of short pfets"). The nfets have the same length, although at these drain voltages an nfet of this width leaks under 2 pA at either length.
- The inverter's pfet is off across the supply under pd, so it is at l = 0.5 um too.
- The width is the minimum, because nothing needs speed. The vbs pull-up brings the DAC's gate load within 10 mV of vdd 1.7 us after pd rises at ff_hot, and the pd deck reads its currents a millisecond later.

The slew assist needed its own switch. With vbs and vbn clamped, node ak was held only by the long diode stack and rested some 70 mV above vss at ff and 70 C. MNB (w = 18, l = 0.5) then drew 0.20 nA from the clamped vbs, a fifth of the 0.97 nA that the macro drew under pd (a transient of a scratch deck before the ak clamp, all blocks as schematics). The clamp on ak removes it. In run it only pulls ak further below the level at which MNB turns on. Node at (the I_T diode) still rests 0.36 V below vdd at ff_hot, but it is a diode at a few picoamps, not a floating gate. Every other gate was within 0.07 V of a rail 1 ms into pd at ff_hot (a transient of a scratch deck, all blocks as schematics).

The output devices need nothing more. With imaster at vss their gates are off, and each output leaks under 0.011 nA with its drain at 1.5 V.

## trim_cmp

trim_cmp takes pd as its last port. The block runs on an internal enable, which is en with pd low (a NOR of en's complement and pd), and en_b is the complement of that enable. The enable replaces en in the reset gate and in the pull-up on out1. Under pd the comparator therefore behaves as it does with en low: it draws nothing, cmp_out is held low, and the reset switches are off, so iout1 sees only gates. The new pfets are at l = 0.5 um like the other logic pfets of the block.

We checked the case of cmp_en held high while pd rises at tt in a scratch copy of the pd deck. cmp_out fell from 1.8 V to under 10 nV, and the supply current under pd was 0.44 nA, the same as with cmp_en low.

## Leakage in run

Drain current of each switch with pd low, after 400 us of a start-up at ff_hot with code 15 and the drains at 0.9 V:

| switch | leakage (pA) |
|---|---|
| xmpd_vbp | 0.015 |
| xmpd_vbs | 0.014 |
| xmpd_vbn | 1.8 |
| xmpd_d3 | 1.9 |
| xmpd_ak | 1.0 |
| xmpd (imaster) | 1.8 |
| inverter (xmni, off) | 2.3 |

Each is under 2 pA on its node, against the 50 pA allowed. These figures come from a deck in a scratch folder outside the repository (not committed), with every block as a schematic.

## pd deck

`benches/pd.sp` starts the macro from a 10 us supply ramp at code 15, raises pd 400 us after the ramp's end, moves the drains from 0.9 to 1.5 V, and reads the supply and output currents 1 ms after pd rose. The drains go back to 0.9 V and pd falls 50 us later, and the run ends 400 us after that. pd is driven through 1 kOhm with 10 ns edges, and the code pins have their own source, so only the macro's own current is in the supply reading. The wake-up is judged against each output's value just before pd rose, within a 5 % band on both sides. The band therefore also covers the overshoot.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pd_idd_na | 5 nA | 0.437 | 0.341 | 0.811 |
| pd_iout_na | 0.1 nA | 0.0098 | 0.0105 | 0.0079 |
| wake_time_us | 200 us | 136.1 | 176.0 | 110.2 |
| wake_peak | 2 | 1.174 | 1.102 | 1.278 |
| wake_repeat_pct | 0.5 % | 0.0011 | 0.0015 | 0.0002 |

Runs: `signoff sim signoff/snorra.toml pd --corner C --samples 0` for each corner, on 2026-12-26 from 01:03 to 01:05 UTC, with the DAC and mirrors extracted and the other blocks as schematics.

- wake_time at ss_cold has the least margin (24 us). It is longer than the start-up time of 135 us there, because the start-up row times only the rise through 95 % and this one waits for the overshoot to come back inside 105 %.
- The ss_cold run takes 26 s of ngspice on one thread (about 1300 time points at a 2 us step, and 5 s of it reading the models), and 40 s through `signoff sim` with the extractions. In a scratch run on schematics, a 5 us step saved under a second and moved the peak by 1.4 %, so we kept 2 us.
- The deck saves only the supply and the four output currents. The stub tests in `tests/test_pd_deck.py` drive the deck with behavioural outputs of known timing, so the interpolated settling time, the worst of four in both orders and the failure on a dead output are all checked.

## Rows that were met before

We ran each of these benches with the switches in and again on the previous commit, with the same command (`signoff sim signoff/snorra.toml BENCH --corner C --samples 0`) on 2026-12-26. The earlier runs were from 00:56 to 01:03 UTC and the later ones from 01:07 to 01:12 UTC.

| row | corner | before | with the switches |
|---|---|---|---|
| idd | tt | 458.15 nA | 458.15 nA |
| drift | ff_hot | 0.074 % | 0.078 % |
| loop | tt | -9.355 dB | -9.355 dB |
| ctat_loop | tt | 82.67 deg | 82.68 deg |
| loop | ss_cold | -9.311 dB | -9.311 dB |
| ctat_loop | ss_cold | 83.63 deg | 83.64 deg |
| startup_time | ss_cold | 134.8 us | 135.1 us |
| startup_time | ff_hot | 60.3 us | 60.6 us |
| startup_peak | ss_cold | 1.184 | 1.184 |
| startup_peak | ff_hot | 1.443 | 1.442 |
| startup_leak | ff_hot, 70 C | 4.95e-7 nA | 4.95e-7 nA |
| compliance | ff_hot | 0.398 % | 0.398 % |
| comparator | tt | 0.25 nA | 0.25 nA |

The other start-up rows (ramps, release, live) moved by under 0.3 %.

Three benches that take the changed blocks were also run once at tt with the switches in, from 01:17 to 01:20 UTC. The trim bench gave main_tt 0.551 % at code 15 with a search error of 0 LSB, the model bench gave 0.030 %, and `signoff sim signoff/trim_dac.toml dac_step --corner tt --samples 0` gave 0.0021 LSB. The model bench failed on the previous commit, because its reference deck still gave the start-up block four ports. Its block decks now tie pd to vss.

## Supply dead, drains at 0.9 V

With vdd held at 0 and every drain at 0.9 V, iout1 takes 32.6 uA at tt. Of it, 31.9 uA flows through the drain junction of the comparator's reset pfet (xmtp, p+ on iout1 and n-well on vdd) and 0.75 uA through its channel into out1, whose pfet drains then conduct to vdd. iout2 takes 1 pA. This is an operating point of a scratch deck outside the repository (not committed), with trim_cmp as a schematic.
