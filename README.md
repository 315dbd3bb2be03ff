# Snorra

Snorra is a hard bias macro for SKY130. It sinks four trimmed 100 nA currents
for the amplifiers and current-mode filter stages of a low-power analog front
end, runs from 1.6 to 2.0 V over 0 to 70 C, and draws under a microamp of
supply. It carries its own production trim: a comparator on output 1 and a
successive-approximation search in SystemVerilog find the 5-bit code against a
tester current, and the code is then blown into fuses. A ptat pin turns the
outputs into currents proportional to absolute temperature, trimmed to
100 nA at 27 C, for loads biased in weak inversion.

```
 vdd ──┬─────────────┬──────────────────┬──────────────┐
   startup ─► bias_core ──vbs──► trim_dac ◄── t0..t4, th
               PTAT + CTAT          │ imaster (71..131 nA)
               (vbp, vbn)      out_mirrors ──► iout1 iout2 iout3 iout4
                                                  │
                                 cmp_en, cmp_rst ► trim_cmp ──► cmp_out
 vss ─────────────────────────────────────────────────────────────┘
 pd ► every block (gates to their off rails, start-up latch armed)
 ptat ► bias_core (CTAT share steered to vdd, a second PTAT half copy onto vbs)
 trim_search (SystemVerilog, 10 kHz trim clock): cmp_out, pd ► t0..t4, th, cmp_en, cmp_rst, done, fail
```

A beta multiplier gives a PTAT current over a high_po resistor, and a V_GS/R
branch gives a CTAT one over the same resistor type. Their sum sets the
reference, and the resistor mix cancels the drift. A 5-bit mirror DAC scales
the sum into a master branch, and four self-cascode outputs copy it.

The start-up leaker feeds vbn only, so the copy of the core's PMOS current
that decides its release never carries the leaker's own current. Once the
copy beats a threshold on vbn the latch releases and swaps the threshold for
a re-arm sink of about 1 % of the core current, whose gate is held from the
running vbn. A core that dies in a supply dip therefore re-arms the latch and
starts again. A proportional slew assist with no trip point pulls the tens of
pF of DAC gate on vbs down during start-up and fades out before vbs settles.

The pd pin powers the macro down: every gate goes to its off rail, the
outputs sink nothing, the supply current falls under a nanoamp, and the
start-up latch is armed, so pd falling starts the core as power-on does.

The ptat pin selects the output mode. Low gives the flat current that every
row of the specification judges. High switches a second half copy of the
beta multiplier's current onto vbs and steers the CTAT share to vdd, so the
outputs become proportional to absolute temperature and the gm of a
weak-inversion load, I / (n U_T), holds still. Our own PTAT rows judge that
mode, and the datasheet's modes table says which rows judge which mode.

Every block is drawn by a short Magic Tcl script from the kit's device
generators, and every bench of the macro simulates the blocks' extracted
netlists (capacitance only), joined by the straps' loads from the assembled
macro's extraction. A sixth script places the five blocks into the macro,
481.55 by 123.75 um (59,592 um^2), and Magic writes its LEF.

| block | drawn as | size |
|---|---|---|
| trim_dac | 13 by 13 unit cells (11 by 11 core, ring of dummies), bits and base point-symmetric about the centre, switch row under the array | 369 by 79.4 um |
| out_mirrors | two interdigitated rows of bottoms and tops, each branch common-centroid, a dummy at each end | 112.1 by 47.2 um |
| bias_core | MN1, MN2 and MN5 as one array of 19 units with MN1 and MN5 at its centre, MP1 and MP2 ABBA, R_P's 31 segments spread through R_C's 420 in one row, the MIM over the resistors | 378.0 by 37.8 um |
| startup | leaker, copy, sink and threshold in one band, the latch and pd logic beside it | 41.3 by 28.3 um |
| trim_cmp | switches and both inverters in two rows, the input kept away from the output metal | 31.1 by 18.7 um |
| snorra | the five blocks in a fixed floorplan, joined by metal 4 straps in a channel between the DAC and the reference | 481.6 by 123.8 um |

![macro](doc/snorra.png)

![trim DAC](doc/trim_dac.png)

![output mirrors](doc/out_mirrors.png)

![reference](doc/bias_core.png)

![start-up](doc/startup.png)

![comparator](doc/trim_cmp.png)

## Results

The [datasheet](doc/datasheet.md) holds the pins, modes, tester procedure,
model and plots, and the same results table as below. Both tables are written
by `python3 -m snorra.datasheet` from the spec tables that `signoff run` leaves
in `build/signoff`, and name the run that made them.

The `.ci/run` of a fresh clone of main at c057a1d on 2026-12-26, 12:04 to
12:40 UTC, with an empty HOME, exited 0. Six configurations ended with
SIGNOFF PASS (`signoff/snorra_macro.toml` and the five blocks' own), and
`signoff/snorra.toml` with SIGNOFF OPEN, because our own row ptat_match
(3.84 % against 3.5 %) stands in `signoff/pending`. 368 pytest tests passed.
It took 2169 s of wall time and 242 min of user CPU time (4 min of system
time) on 8 cores. Every row of the specification and every other own row
was met, and all six planted faults were caught: startup_stuck by
startup_leak, dac_bits_swapped by model, search_wrong_bit by logic_bench,
startup_no_rearm by dip_recovery, ptat_wrong_phase by drift (11.0 % at tt
and 11.2 % at ss_cold, though only 3.6 % at ff_hot, where the halved I_S
falls under the slew assist's threshold copy and MNB stays on, carrying part
of I_S), and the DAC's dropped via by lvs in `signoff/trim_dac.toml`. The
start-up and PTAT faults are planted in the schematic and the layout script
alike, so they reach the drawn block. The only other row missed is our own
stretch row is_sigma (2.08 % against 1 %), which gates nothing. In the
whole-macro rows every block was extracted layout (capacitance only), joined
by the straps' loads from the macro's extraction, and the search was also
run once on the whole macro extracted as one (macro_trim_tt). A status of "met on the schematic" marks the
benches that drive the macro through kit buffers, which are simulated from
the kit's netlist.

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

Every block and the macro pass DRC (the kit's KLayout deck and Magic's full
rules) and LVS (Magic and Netgen) in their own configurations, and the
macro's LEF passes signoff's check. The trimmed codes
were 15 (tt), 20 (ss_cold) and 10 (ff_hot), each equal to the best code of
the sweep. The trim bench runs the search as a transient with the RTL
co-simulated in Icarus, then sweeps all 32 fuse codes in the same ngspice
run, so both see one mismatch draw.

The worst trimmed error is set by output 1's rounding and by the other
outputs' mismatch against output 1, which trim cannot see. In the trim
bench's figures for each sample of trim_accuracy (ten samples at 27 C at
each corner), output 1 lands within half an LSB of 100 nA in 29 of the 30
runs. Each other output then sits off output 1 by its own mirror mismatch,
which is the same at every corner because a sample keeps its draws. The
worst run, tt sample 2 at 1.90 %, is output 4, which sits 1.04, 1.03 and
1.03 % under output 1 at tt, ss_cold and ff_hot, below output 1 at 99.13 nA
(0.90 half LSBs). The one run with output 1 beyond half an LSB is ss_cold
sample 1 (1.03 half LSBs), where the search took code 22 and the sweep's
nearest was 21, a near tie of 0.02 nA. These figures are from the run
above.

Outside CI, `make ramps` started the macro from supply ramps of 1 us to
10 ms at every corner, and `make crossings` ran each block's shortest bench
and the trim bench at the crossing corners. Every row was met in both (see
the notes on supply ramps and on crossing corners, which name their runs).

## Use

Two commands cover normal work:

```
make trim    # the whole circuit trims itself at typical; prints the code and the four currents
make test    # pytest and signoff run on each configuration in signoff/, side by side
```

Both install the Python packages they need (numpy, scipy, matplotlib, pytest) with pip.
`make` builds the co-simulation image of the trim logic
(`build/rtl/trim_cosim.vvp`) with Icarus Verilog and the layout with Magic:
`make layout` alone writes each block's GDS to `build/gds/BLOCK.gds`, then
the macro's `build/gds/snorra.gds` and its LEF `build/gds/snorra.lef`.
Neither is committed. Longer runs are make targets outside CI:

| target | does |
|---|---|
| `make pngs` | renders each block's picture and the macro's (`doc/*.png`) from the GDS with KLayout |
| `make ramps` | start-up from supply ramps of 1 us to 10 ms at every corner |
| `make crossings` | each block's shortest bench and the trim bench at the crossing corners, then the trim in PTAT mode at 27 C at the two range edges |
| `make dips` | recovery from one supply dip of 0 to 1.5 V held 10 us to 10 ms at five corners, and the dip map `doc/plot_dips.png` |
| `make plots` | the datasheet's curves (`doc/plot_*.png`) from the plots and model benches at each corner |
| `make trim-pd` | the trim at typical with pd high from trial 2 to trial 4; the search must end with fail high, and signoff reports the wrong code as missed |

The project needs these tools on the PATH: ngspice 45 with its Icarus
co-simulation libraries, Icarus Verilog, Magic, Netgen, KLayout's Python
module in `$PYTHON_EXE` (for `make pngs`), the SKY130 PDK under `$PDK_ROOT`,
OpenROAD, Yosys and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3, and `signoff`, the sign-off command of this machine. `signoff run`
ends with one verdict line, and only SIGNOFF PASS is signed off. A row that
fails and stands in `signoff/pending` gives SIGNOFF OPEN instead.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `snorra.spice` |
| `layout/` | the Magic Tcl scripts of the five blocks and of the macro, and the PNG renderer |
| `rtl/` | the trim search, its `d_cosim` wrapper and the real-number model |
| `flow/` | the stock OpenROAD flow's settings and constraints for the trim search |
| `benches/` | ngspice testbenches, one a figure group, and the SystemVerilog testbenches of the model and the logic |
| `snorra/` | the command benches (trim, model, logic, flow, plots), the model's fits, the placement tables, the ramp and crossing sweeps and the datasheet's table and plots (Python) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the datasheet, the design review table, design notes, plots and layout pictures |

## Trim procedure

The tester powers the part, sets the fuse pins to 0, runs the 10 kHz trim
clock and forces 100 nA into the iout1 pad (2 pF) from the start. It raises
start at least 200 us later. The search then takes nine rising clock edges: one
to see start, one reset-only step, the code 0 and code 31 checks, and five
trials. When done rises, the tester reads t0 to t4 and fail. A part with fail
high is rejected.

The tester holds pd low from power-up until it has read done and fail. pd
seen during a search ends it at the next rising clock edge with done and
fail high, because the comparator reads low under pd and the search would
otherwise return a wrong code as good.

The tester then drops start and keeps the clock running for at least one more
rising edge, which clears done and fail and returns the code pins to the fuses.
It programs the fuses with the code and measures each output with its pad held
at 0.9 V. A fuse code is therefore never read through a held search result.

ptat is held at the level that the product ties it to, from power-up through
the search and the measurement, because the code is good for that mode only
(the datasheet gives the error of a code used in the other mode).
