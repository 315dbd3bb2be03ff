# Snorra datasheet

Snorra is a hard bias macro for SKY130 that sinks four trimmed 100 nA currents
from under a microamp of supply, from 1.6 to 2.0 V and 0 to 70 C. A
beta-multiplier PTAT current and a V_GS/R current, both over high_po, are
summed in a ratio that cancels the drift. A 5-bit binary mirror DAC scales the
sum into a master branch, and four self-cascode mirrors copy it to the outputs.
A comparator on output 1 and a successive-approximation search in
SystemVerilog find the trim code against a tester current, and the code is
then blown into fuses. With the ptat pin high the outputs are instead
proportional to absolute temperature, trimmed to 100 nA at 27 C, so the gm
of a load biased in weak inversion holds still over temperature.

Every block is drawn in Magic from the kit's device generators, and every
whole-macro figure in the results table simulates the blocks' extracted
netlists (capacitance only), joined by the straps' loads from the assembled
macro's extraction. The main search is also run once on the whole macro
extracted as one.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| iout1 to iout4 | sink | 100 nA each after trim, drain at 0.4 to 1.5 V |
| t0 to t4 | input, CMOS | trim code, from the search during trim and from the fuses otherwise |
| th | input, CMOS | asserted during the search trials, when the half-LSB unit leaves the master |
| cmp_en | input, CMOS | comparator powered |
| cmp_rst | input, CMOS | comparator auto-zero phase |
| cmp_out | output, CMOS | high when output 1 sinks less than the tester forces |
| pd | input, CMOS | high powers the macro down; no internal pull, so tie it to vss when unused |
| ptat | input, CMOS | high selects PTAT mode, low flat mode; static in use and through trim; no internal pull, so tie it to vss when unused |

With vdd at 0, iout1 is not isolated. The comparator's reset pfet has its p+
drain on iout1 and its n-well on vdd, so a pad held at 0.9 V forward-biases
that junction and iout1 takes 32.6 uA (an operating point at tt outside CI,
all drains at 0.9 V, on 2026-12-26). iout2 to iout4 take about 1 pA.

The trim search (`rtl/trim_search.sv`) sits in the digital domain beside the
macro.

| port | direction | function |
|---|---|---|
| clk | input | 10 kHz trim clock |
| rst_n | input | asynchronous reset, low active |
| start | input | a rising level starts a search, and the result is held while it stays high |
| cmp | input | cmp_out of the macro |
| pd | input | the macro's pd: ends a running search with fail high |
| fuse[4:0] | input | the blown code |
| code[4:0] | output | to t0 to t4: the fuse code outside a search |
| th, cmp_en, cmp_rst | output | to the macro's pins of the same names |
| done | output | the search has ended and code holds its result |
| fail | output | the code 0 or the code 31 check failed, or pd rose during the search |

## Modes

The ptat and pd pins set what the outputs carry.

| mode | ptat | pd | outputs | rows that judge it |
|---|---|---|---|---|
| flat | low | low | 100 nA after trim, flat over 0 to 70 C | every row of the specification, and our own rows other than the PTAT ones |
| PTAT | high | low | 100 nA at 27 C after trim, proportional to absolute temperature (about 11 % higher at 70 C) | our own PTAT rows: ptat_tracking, ptat_trim, ptat_match, ptat_line, ptat_idd, ptat_startup, ptat_wake, model_ptat and the mode switch rows |
| power-down | either | high | off | pd_idd, pd_iout, wake_time, wake_peak and wake_repeat in flat mode, ptat_wake in PTAT mode |

In PTAT mode a second half copy of the beta multiplier's current joins the
summing node and the CTAT share is sent to vdd, so the summed current I_S is
the PTAT current alone. A weak-inversion load has gm = I / (n U_T), so a flat
current lets its gm and bandwidth fall by about 20 % from 0 to 70 C, and a
PTAT current holds them within a few percent (plot under Curves). PTAT mode
is our own addition to the specification. By design it misses the
specification's drift row, because its output rises by 11 % from 27 to
70 C, and the 500 nA stretch row of supply current, which reads 519.7 nA at
tt in PTAT mode against 460.8 nA in flat mode (`signoff sim
signoff/snorra.toml idd --corner tt --samples 0 --schematic --at ptat=0,1`,
2026-12-26, 09:52 UTC). ptat is meant to be strapped. A change on a running
macro settles with vbs, which the mode switch rows time.

The trim logic adds these states in either mode:

| state | start | cmp_en | code on t0 to t4 | supply current |
|---|---|---|---|---|
| normal | low | low | fuses | 461 nA at tt in flat mode (idd row of the results run below) |
| trim | high | high during the steps | search step, then result | normal plus the comparator |
| held result | high after done | low | search result | as normal |
| power-down | pd high | ignored | any | 0.42 to 0.87 nA over the corners in flat mode (pd_idd row of the results run below) |

Under pd every gate of the macro sits at its off rail, the outputs sink under
0.011 nA each, and the start-up latch is armed. When pd falls the core starts
as at power-on, and every output is back within 5 % of its earlier value
within 153 us at ss_cold, 124 us at tt and 95 us at ff_hot (wake_time of the
results run below). A supply dip that stops the core re-arms the latch as well
(see the dip map below).

## Trim procedure

The tester powers the part, sets the fuse pins to 0, runs the 10 kHz trim
clock and forces 100 nA into the iout1 pad (2 pF) from the start. It raises
start at least 200 us later. The search then takes nine rising clock edges:
one to see start, one reset-only step that pulls the pad back from the
tester's clamp, the code 0 and code 31 checks, and five trials. When done
rises, the tester reads t0 to t4 and fail. A part with fail high is rejected.

The tester holds pd low from power-up until it has read done and fail. pd
seen during a search ends it at the next rising clock edge with done and
fail high, because the comparator reads low under pd and the search would
otherwise return a wrong code as good.

The tester then drops start and keeps the clock running for at least one more
rising edge, which clears done and fail and returns the code pins to the
fuses. It programs the fuses with the code and measures each output with its
pad held at 0.9 V.

The tester holds ptat at the level that the product ties it to, from
power-up through the search and the output measurement, and the fuses hold
the code for that mode only. At 27 C the PTAT current is larger than the
flat one, so a part trimmed in flat mode reads 5.0 % high at tt when ptat is
raised, 3.3 % at ss_cold and 6.7 % at ff_hot (each at its corner's supply,
from the plots bench runs named under Curves).

The high check compares I(31) itself with the tester current, so a part that
needs between I(31) and I(31.5) fails although 31 is its nearest code.

## Model

`rtl/snorra_model.sv` gives each output as

```
I_k = I_unit(vdd, T) (36.5 + code + 0.5 (1 - th)) (1 + e_k)
      + Y(s) (v_k - 0.9 V) + (F(s) - f) vdd
I_unit = u0 (1 + a_v (vdd - 1.8 V) + a_1 (T - 27 C) + a_2 (T - 27 C)^2)
Y(s) = g (1 + s/z) / (1 + s/p)
F(s) = f (1 - s/z_f) / (1 + s/p_f)
```

with ideal binary weights, so a DAC that is wired wrongly disagrees with it.
Each mode has its own I_unit of this form (u0, a_v, a_1 and a_2 for flat
mode, and PTAT_UNIT_NA, PTAT_UNIT_PER_V, PTAT_UNIT_PER_C and PTAT_UNIT_PER_C2
for PTAT mode), and the ptat input picks one. A change of mode takes effect
at once in the model. The input has no pull, so while ptat is unconnected,
unknown or floating every output is zero.

While pd is high every output is zero, and the outputs return at once
WAKE_US after pd falls. WAKE_US is 135.6 us, the pd bench's wake_time at tt
(`signoff sim` of 2026-12-26, 01:27 UTC, and the same in the results run
below). It is not fitted at each corner, so the model's
wake-up is that of tt.
The static supply feedthrough is carried by a_v, so only F(s) - f is added.
The model bench runs in the mode that `--at ptat=0` or `ptat=1` asks for
(flat when it is not given) and fits every parameter at the corner from
block runs in that mode:

- I_unit from the reference and DAC at code 15 over 1.6, 1.8 and 2.0 V and 0, 35 and 70 C, with the master held at the mirrors' diode voltage and the reference's ptat port at the mode's rail;
- e_k and Y from the drawn mirrors alone, with 100 nA into the master and an `.ac` run on each drain from 1 Hz to 1 MHz;
- F from an `.ac` run of the whole macro on vdd from 1 Hz to 100 kHz, with the comparator off, the trimmed code and the drains at 0.9 V.

Both fits take real and imaginary parts together, weighted by 1/|Y| or 1/|F|.
The pole of Y has no physical counterpart and lies beyond the band, so the
model means nothing above 1 MHz for Y and 100 kHz for F. One zero and one pole
follow the drawn mirrors' admittance to about 1 % below 1 kHz and 14 % at
worst over the band, because its real part rises tenfold between 10 kHz and
1 MHz.

## Results

Every row of the specification and our own rows, with the worst figure over
the corners (tt, ss_cold and ff_hot) and mismatch samples. Every block is
extracted in the whole-macro rows, as the source column says. A status of
"met on the schematic" marks the benches that also drive the macro through
kit buffers (sky130_fd_sc_hd__buf_2), which are simulated from the kit's
netlist.

<!-- results: generated by python3 -m snorra.datasheet, do not edit by hand -->

Run: .ci/run of a fresh clone of main at c057a1d on 2026-12-26, 12:04 to 12:40 UTC (six configurations SIGNOFF PASS and signoff/snorra.toml SIGNOFF OPEN on ptat_match alone, 2169 s of wall time on 8 cores).

| row | limit | result | worst at | status | source |
|---|---|---|---|---|---|
| main_tt | at most 4 % | 0.5252 % | tt | met on the schematic | macro: every block extracted, straps from the macro's extraction |
| main_corners | at most 4 % | 0.7967 % | ff_hot | met on the schematic | macro: every block extracted, straps from the macro's extraction |
| trim_accuracy | at most 4 % | 1.896 % | tt temp=27 sample 2 | met on the schematic | macro: every block extracted, straps from the macro's extraction |
| search | at most 1 LSB | 0 LSB | tt | met on the schematic | macro: every block extracted, straps from the macro's extraction |
| comparator | at most 1 nA | 0.25 nA | tt | met on the schematic | macro: every block extracted, straps from the macro's extraction |
| drift | at most 8 % | 0.2677 % | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| drift_stretch | at most 4 % | 0.2677 % | ss_cold | met (stretch) | macro: every block extracted, straps from the macro's extraction |
| line | at most 2 % | 0.3728 % | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| compliance | at most 1 % | 0.4309 % | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| match_out1 | at most 0.8 % | 0.2188 % | tt, sigma of 40 samples | met | macro: every block extracted, straps from the macro's extraction |
| match_out2 | at most 0.8 % | 0.2632 % | tt, sigma of 40 samples | met | macro: every block extracted, straps from the macro's extraction |
| match_out3 | at most 0.8 % | 0.27 % | tt, sigma of 40 samples | met | macro: every block extracted, straps from the macro's extraction |
| match_out4 | at most 0.8 % | 0.3152 % | tt, sigma of 40 samples | met | macro: every block extracted, straps from the macro's extraction |
| startup_time | at most 200 us | 131.2 us | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| startup_live | at least 50 nA | 91.41 nA | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| startup_leak | at most 1 nA | 4.953e-07 nA | ff_hot temp=70 | met | macro: every block extracted, straps from the macro's extraction |
| loop | at most -1.5 dB | -9.305 dB | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| ctat_loop | at least 45 deg | 80.46 deg | ff_hot | met | macro: every block extracted, straps from the macro's extraction |
| idd | at most 700 nA | 461 nA | tt | met | macro: every block extracted, straps from the macro's extraction |
| idd_stretch | at most 500 nA | 461 nA | tt | met (stretch) | macro: every block extracted, straps from the macro's extraction |
| model | at most 1 % | 0.05301 % | ss_cold | met | model against the macro, both at the corner |
| logic_bench | at most 0 | 0 | tt | met | RTL and model in Icarus |
| logic_reset | at most 0 | 0 | tt | met | RTL and model in Icarus |
| flow_violations | at most 0 | 0 | tt | met | routed layout, OpenROAD |
| flow_setup_slow | at least 0 ns | 29997 ns | tt | met | routed layout, OpenROAD |
| flow_hold_slow | at least 0 ns | 0.2344 ns | tt | met | routed layout, OpenROAD |
| flow_setup_fast | at least 0 ns | 29999 ns | tt | met | routed layout, OpenROAD |
| flow_hold_fast | at least 0 ns | 0.1379 ns | tt | met | routed layout, OpenROAD |
| fuse_follow | at most 0 | 0 | tt | met on the schematic | macro: every block extracted, straps from the macro's extraction |
| is_sigma | at most 0.01 | 0.02077 | tt, sigma/mean of 40 samples | missed (stretch) | macro: every block extracted, straps from the macro's extraction |
| model_feedthrough | at least 0.9, at most 1.1 | 0.9938 | ss_cold | met | model against the macro, both at the corner |
| startup_ramp_time | at most 200 us | 132.5 us | ss_cold ramp=1u | met | macro: every block extracted, straps from the macro's extraction |
| startup_ramp_live | at least 50 nA | 91.4 nA | ss_cold ramp=1m | met | macro: every block extracted, straps from the macro's extraction |
| startup_peak | at most 2 | 1.434 | ff_hot | met | macro: every block extracted, straps from the macro's extraction |
| startup_peak_ramps | at most 2 | 1.434 | ff_hot ramp=1u | met | macro: every block extracted, straps from the macro's extraction |
| startup_release | at least 4 | 16.51 | ff_hot temp=70 vdd=2.0 | met | macro: every block extracted, straps from the macro's extraction |
| startup_release_match | at least 4 | 16.05 | tt sample 17 | met | macro: every block extracted, straps from the macro's extraction |
| rearm_ratio | at least 3 | 17.23 | ff_hot temp=70 vdd=1.6 | met | macro: every block extracted, straps from the macro's extraction |
| rearm_ratio_match | at least 3 | 25.08 | tt settle=200u sample 17 | met | macro: every block extracted, straps from the macro's extraction |
| pd_idd | at most 5 nA | 0.8847 nA | ff_hot | met | macro: every block extracted, straps from the macro's extraction |
| pd_iout | at most 0.1 nA | 0.01055 nA | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| wake_time | at most 200 us | 154.4 us | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| wake_peak | at most 2 | 1.305 | ff_hot | met | macro: every block extracted, straps from the macro's extraction |
| wake_repeat | at most 0.5 % | 0.001893 % | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| dip_recovery | at most 200 us | 145.7 us | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| dip_peak | at most 2 | 1.684 | ff_hot | met | macro: every block extracted, straps from the macro's extraction |
| ptat_tracking | at most 5 % | 2.999 % | ff_hot ptat=1 | met | macro: every block extracted, straps from the macro's extraction |
| ptat_trim | at most 4 % | 0.867 % | ff_hot ptat=1 temp=27 | met on the schematic | macro: every block extracted, straps from the macro's extraction |
| ptat_match | at most 0.035 | 0.03843 | tt ptat=1, sigma/mean of 40 samples | missed | macro: every block extracted, straps from the macro's extraction |
| ptat_line | at most 2 % | 0.6658 % | ss_cold ptat=1 | met | macro: every block extracted, straps from the macro's extraction |
| ptat_idd | at most 700 nA | 520 nA | tt ptat=1 | met | macro: every block extracted, straps from the macro's extraction |
| ptat_startup | at most 200 us | 131.3 us | ss_cold ptat=1 | met | macro: every block extracted, straps from the macro's extraction |
| ptat_wake | at most 200 us | 168 us | ss_cold ptat=1 | met | macro: every block extracted, straps from the macro's extraction |
| mode_switch_time | at most 200 us | 42.84 us | ff_hot | met | macro: every block extracted, straps from the macro's extraction |
| mode_switch_peak | at most 1.5 | 1.003 | ss_cold | met | macro: every block extracted, straps from the macro's extraction |
| model_ptat | at most 1 % | 0.0728 % | ss_cold ptat=1 | met | model against the macro, both at the corner |
| macro_trim_tt | at most 4 % | 0.5251 % | tt | met | whole macro extracted as one |
| macro_area | at most 60000 um^2 | 59592 um^2 | the bounding box of snorra | met | macro layout |
| core_pm | at least 45 deg | 80.46 deg | ff_hot | met | bias_core extracted, other blocks schematic |
| startup_ramp10 | at most 200 us | 107.5 us | ss_cold | met | startup extracted, other blocks schematic |
| cmp_resolution | at most 1 nA | 0.25 nA | tt | met | trim_cmp extracted, other blocks schematic |
| dac_step | at most 0.3 LSB | 0.1197 LSB | ss_cold sample 6 | met | trim_dac extracted, alone |
| mirror_match | at most 2.4 % | 0.8505 % | ss_cold sample 8 | met | out_mirrors extracted, alone |

Fitted model parameters, from the model bench of the same run:

| parameter | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| I_unit at the corner | 1.912 | 1.756 | 2.145 | nA |
| e_1 (mirror ratio error, output 1) | 0.094 | 0.084 | 0.101 | % |
| g (output 1) | 0.3716 | 0.3819 | 0.3513 | nS |
| zero of Y | 2959 | 2967 | 2876 | Hz |
| fitted pole of Y (beyond the band, not physical) | 1.005e+07 | 1.01e+07 | 1.003e+07 | Hz |
| worst fit error of Y, 1 Hz to 1 MHz | 14.12 | 13.9 | 14.39 | % |
| f | 0.8221 | 1.099 | 0.678 | nA/V |
| z_f (negative: left half plane) | -134.4 | -160.8 | -125.7 | Hz |
| p_f | 8103 | 8079 | 7701 | Hz |
| worst fit error of F, 1 Hz to 100 kHz | 14.04 | 10.86 | 25.02 | % |
| f over the DC supply slope | 0.9976 | 0.9938 | 0.9974 |  |
| trimmed code | 15 | 20 | 10 |  |
| model against macro, every code and output | 0.02932 | 0.05302 | 0.04909 | % |

<!-- end of results -->

The worst trimmed error is set by output 1's rounding to the nearest code
and by the other outputs' mismatch against output 1, which the trim does not
see. The trim bench's figures for each sample of trim_accuracy (ten samples
at 27 C at each corner) show output 1 within half an LSB of 100 nA in 29 of
the 30 runs. Each other output sits off output 1 by its own mirror mismatch, by the
same amount at every corner, because a sample keeps its draws.

| sample 2 of trim_accuracy | tt | ss_cold | ff_hot |
|---|---|---|---|
| searched code (best code of the sweep) | 14 (14) | 19 (19) | 9 (9) |
| output 1 | 99.13 nA | 100.15 nA | 100.52 nA |
| output 1 in half LSBs of its code | 0.90 | 0.16 | 0.47 |
| output 4 against output 1 | -1.04 % | -1.03 % | -1.03 % |
| worst output error | 1.90 % | 0.89 % | 0.52 % |

In the worst run, tt sample 2, output 4 carries its -1.04 % on top of output
1's -0.87 %. The one run with output 1 beyond half an LSB is ss_cold sample
1 (1.03 half LSBs), where the sweep put codes 21 and 22 at 99.14 and
100.88 nA, a near tie of 0.02 nA, and the search took 22. The figures for
each sample are those of the results run.

## Curves

The curves come from `make plots`, which runs the rowless `plots` bench through
`signoff sim` at each corner with no mismatch, and the model bench at tt for
the fits. The figures quoted here are from the plots bench runs of
2026-12-25, and the two fit plots from the model bench at tt in the release
run of that day, both made with the DAC and mirrors extracted and the other
blocks as schematics, before the pd switches and the start-up's re-arm were
added and before the other blocks were drawn. The results table above comes
from the later run that it names.

![output current against trim code](plot_trim_codes.png)

The trimmed codes are 15 (tt), 20 (ss_cold) and 10 (ff_hot), with output 1 at
99.49, 100.17 and 100.89 nA.

![output current against temperature after trim](plot_temperature.png)

![output current against supply after trim](plot_supply.png)

Over 0 to 70 C the trimmed outputs move by 0.08 to 0.32 %, and over 1.6 to
2.0 V by 0.28 to 0.35 %.

![output current against drain voltage](plot_drain.png)

From 0.4 to 1.5 V of drain the outputs move by 0.40 to 0.43 %.

![start-up from a 10 us supply ramp](plot_startup.png)

At tt the outputs stay within 5 % of final from 92 us after the ramp ends,
and peak at 1.28 times final.

![both modes and a weak-inversion load's gm against temperature at tt](plot_modes.png)

Both modes at tt, each trimmed at 27 C (flat code 15, PTAT code 13), from
`signoff sim signoff/snorra.toml plots --corner tt --samples 0 --schematic`
of 2026-12-26, 09:41 to 09:47 UTC, with every block as a schematic because
the drawn reference does not yet hold the PTAT devices. The PTAT outputs
read 7.2 % under their 27 C value at 0 C and 11.0 % over it at 70 C. The gm
of a weak-inversion load fed by a flat output falls by 20.6 % from 0 to
70 C, and fed by a PTAT output it stays within +2.0 and -2.9 % of its 27 C
value. What is left is the high_po tempco of R_P, which I_P carries. n is
taken constant, so it cancels in the ratio. The same bench at ss_cold (09:46 to 09:52 UTC) and
ff_hot (09:41 to 09:45 UTC) read the PTAT rise to 70 C as 11.1 and 10.9 %,
and gave the flat code's reading in PTAT mode quoted under Trim procedure.

![output admittance fit](plot_admittance.png)

![supply feedthrough fit](plot_feedthrough.png)

## Supply dips

A supply dip that stops the core re-arms the start-up latch, so the core
starts again as at power-on. The map below is one run of the whole macro per
cell, each with one dip from the corner's supply, falling and returning in
10 us (`make dips`, 2026-12-26 07:39 to 08:03 UTC, main at 15bb312, every
block extracted). Every cell is back within 5 % within 153 us of the return,
the slowest being a 0 V dip held 10 us at ss_cold. The largest output peak
after a return is 1.81 times the settled current, at ff_res_high after a
0.3 V dip held 100 us.

![recovery from one supply dip against its depth and hold](plot_dips.png)

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The output noise below is therefore an estimate from `.noise` at
the DC operating point of the trimmed macro at tt, with the comparator off and
the drain at 0.9 V. Output 1 carries 0.58 pA/sqrt(Hz) at 1 kHz and
0.14 pA/sqrt(Hz) at 100 kHz, so it sits below the shot noise of 100 nA
(0.18 pA/sqrt(Hz)) only from about 40 to 700 kHz.

![output noise current density](plot_noise.png)

## Layout

The macro is 481.55 by 123.75 um (59,592 um^2) on metal 1 to 4 and the
kit's MIM layer. Every block is drawn by a Magic Tcl script from the kit's
device generators, and `layout/snorra.tcl` places them and joins them with
straight straps. `make layout` writes the GDS and the LEF (`build/gds/`).
The LEF is a block macro whose pins lie on their own metal at the edges.
Obstructions cover the rest of the macro on metal 1 to 4, so a router keeps
off it and reaches only the pins.

| pin | edge | layer | position (um from the lower left corner) |
|---|---|---|---|
| vdd | left | metal 4 | y = 85.0 |
| vss | left | metal 4 | y = 83.7 |
| pd | left | metal 4 | y = 82.6 |
| ptat | left | metal 4 | y = 81.8 |
| t0 to t4, th | bottom | metal 3 | x = 32.2, 60.2, 88.2, 116.2, 144.2, 172.2 |
| iout1 to iout4 | right | metal 3 | y = 43.0, 41.0, 39.0, 37.0 |
| cmp_out | right | metal 3 | y = 53.9 |
| cmp_en, cmp_rst | top | metal 3 | x = 433.5, 443.5 |

| block | drawn as | size |
|---|---|---|
| trim_dac | 13 by 13 unit cells (11 by 11 core, ring of dummies), bits and base point-symmetric about the centre, switch row under the array | 369 by 79.4 um |
| out_mirrors | two interdigitated rows of bottoms and tops, each branch common-centroid, a dummy at each end | 112.1 by 47.2 um |
| bias_core | MN1, MN2, MN5 and MN6 as one array of 20 units with MN1, MN5 and MN6 at its centre, MP1 and MP2 ABBA, R_P's 31 segments spread through R_C's 420 in one row, the MIM over the resistors | 378.0 by 37.8 um |
| startup | leaker, copy, sink and threshold in one band, the latch and pd logic beside it | 41.3 by 28.3 um |
| trim_cmp | switches and both inverters in two rows, the input kept away from the output metal | 31.1 by 18.7 um |

The reference lies upside down over the DAC, with the start-up beside it,
and a channel of metal 4 straps between them carries vbs, vbn, vbp, pd, ptat
and the supplies. The mirrors stand at the DAC's imaster end, and the
comparator stands on the mirrors next to iout1. The straps' capacitance, from
the macro's extraction less each block's own (`python3 -m snorra.wireloads`
on the extractions of 2026-12-26, 09:42 UTC), is in the top netlist:
vbp 46.0 fF, vbn 42.0 fF, vbs 20.8 fF, imaster 3.1 fF, iout1 1.9 fF, pd
101.9 fF and ptat 40.0 fF.

![macro](snorra.png)

![trim DAC](trim_dac.png)

![output mirrors](out_mirrors.png)

![reference](bias_core.png)

![start-up](startup.png)

![comparator](trim_cmp.png)

## Rows not met

is_sigma, our own stretch row on the spread of the summed reference current
before trim, reads 2.08 % against 1 % in the results run. It gates nothing,
because the trim absorbs the spread (trim_accuracy above).

ptat_match, our own row on the same spread with ptat high, reads 3.84 %
against 3.5 % in the results run. PTAT I_S is two half copies of I_P, each
with its own offset against MN1, and MN1's offset moves both. Growing MN1,
MN5 and MN6 meets the row on the schematic, but it costs the reference 60 um
of width and slows start-up at ss_cold, so it is not built (note on the PTAT
spread). Three times the measured sigma still keeps a part at ss with res low
under the search's code-0 check (12.1 % of room in the PTAT crossings run).

The trim bench's sweep steps each code for 40 us, and with the extracted DAC
and mirrors it read up to 0.16 % low (0.04 % at code 15) against a DC sweep
on 2026-12-25, so out_err_pct carries that bias. It stands in
`signoff/pending`.
