# Snorra

Snorra is a hard bias macro for SKY130. It sinks four trimmed 100 nA currents
for the amplifiers and current-mode filter stages of a low-power analog front
end, runs from 1.6 to 2.0 V over 0 to 70 C, and draws under a microamp of
supply. It carries its own production trim: a comparator on output 1 and a
successive-approximation search in SystemVerilog find the 5-bit code against a
tester current, and the code is then blown into fuses.

```
 vdd ──┬─────────────┬──────────────────┬──────────────┐
   startup ─► bias_core ──vbs──► trim_dac ◄── t0..t4, th
               PTAT + CTAT          │ imaster (71..131 nA)
               (vbp, vbn)      out_mirrors ──► iout1 iout2 iout3 iout4
                                                  │
                                 cmp_en, cmp_rst ► trim_cmp ──► cmp_out
 vss ─────────────────────────────────────────────────────────────┘
 trim_search (SystemVerilog, 10 kHz trim clock): cmp_out ► t0..t4, th, cmp_en, cmp_rst, done, fail
```

A beta multiplier gives a PTAT current over a high_po resistor, and a V_GS/R
branch gives a CTAT one over the same resistor type. Their sum sets the
reference, and the resistor mix cancels the drift. A 5-bit mirror DAC scales
the sum into a master branch, and four self-cascode outputs copy it.

The start-up leaker feeds vbn only, so the copy of the core's PMOS current
that decides its release never carries the leaker's own current. It lets go
once MN2 carries 5 to 10 % of its final current, and a latch then holds its
gate at vdd. A proportional slew assist with no trip point pulls the tens of
pF of DAC gate on vbs down during start-up and fades out before vbs settles.

The trim DAC and the output mirrors are drawn in Magic Tcl from the kit's
device generators and extracted, and every bench simulates their extracted
netlists. The other blocks are simulated from their schematics.

| block | drawn as | area |
|---|---|---|
| trim_dac | 13 by 13 unit cells (11 by 11 core, ring of dummies), bits and base point-symmetric about the centre, switch row under the array | 369 by 79.4 um |
| out_mirrors | two interdigitated rows of bottoms and tops, each branch common-centroid, a dummy at each end | 5289 um^2 |

![trim DAC](doc/trim_dac.png)

![output mirrors](doc/out_mirrors.png)

## Results

The figures below come from the whole `signoff run signoff/snorra.toml` of
2026-12-25, 14:59 UTC, on the sources as committed with the drawn DAC, and
from `signoff run signoff/trim_dac.toml` (14:55 UTC) and
`signoff run signoff/out_mirrors.toml` (15:49 UTC) of the same day. In the
whole-circuit rows the DAC and the output mirrors were extracted layout
(capacitance only) and the core, start-up and comparator were schematics.
The compliance bench and the simulator's iteration limits were changed after
that run, to one drain sweep for all four outputs; at tt the changed bench
gave the same 0.419 %.
The verdict was SIGNOFF OPEN: every row that is built was met, and the rows in
`signoff/pending` (the model, the logic bench and the flow) are not built.
The `.ci/run` of a fresh clone of main at 15:53 UTC the same day gave the
same figures for every row below, with both drawn blocks at SIGNOFF PASS,
pytest at 84 passed and a wall time of 1724 s on 8 cores.

| row | specification | result | worst at |
|---|---|---|---|
| main_tt: output error after trim, typical | at most 4 % | 0.55 % (code 15) | tt |
| main_corners: output error after trim | at most 4 % | 0.82 % | ff_hot |
| trim_accuracy: 27 C, 10 mismatch samples a corner | at most 4 % | 1.30 % | ss_cold, sample 6 |
| search: searched against best code | at most 1 LSB | 0 LSB | every corner |
| comparator: resolved step | at most 1 nA | 0.25 nA (smallest step tried) | every corner |
| drift: 0 to 70 C | at most 8 % (stretch 4 %) | 0.24 % | ss_cold |
| line: 1.6 to 2.0 V | at most 2 % | 0.35 % | ss_cold |
| compliance: drain 0.4 to 1.5 V | at most 1 % | 0.43 % | ss_cold |
| match_out1 to 4: sigma from the mean, 40 samples | at most 0.8 % | 0.24 to 0.31 % | tt |
| startup_time: to 95 % after a 10 us ramp | at most 200 us | 135 us | ss_cold |
| startup_live: output at the end of start-up | at least 50 nA | 91 nA | ss_cold |
| startup_leak: leaker current at 70 C | at most 1 nA | 5.0e-7 nA | ff_hot |
| loop: beta-multiplier loop gain | at most -1.5 dB | -9.3 dB | ss_cold |
| ctat_loop: phase margin | at least 45 deg | 81 deg | ff_hot |
| idd: supply current, comparator off | at most 700 nA (stretch 500) | 458 nA | tt |
| model, logic_bench, logic_reset, flow rows | see the specification | not built | |

Our own rows, which the specification does not set:

| row | bound | result | worst at |
|---|---|---|---|
| fuse_follow: code pins against fuses after a search | 0 | 0 | every corner |
| startup_ramp_time: t95 after a 1 us and a 1 ms ramp | at most 200 us | 136 us | ss_cold, 1 us |
| startup_ramp_live: final output, 1 us and 1 ms ramps | at least 50 nA | 91 nA | ss_cold |
| startup_peak and startup_peak_ramps: peak over final output, 1 us, 10 us and 1 ms ramps | at most 2 | 1.44 | ff_hot |
| startup_release: copy-to-threshold ratio of the release at 70 C, 1.6 and 2.0 V | at least 4 | 16.2 | ff_hot, 2.0 V |
| startup_release_match: the same ratio over 40 mismatch samples | at least 4 | 15.3 | tt, sample 7 |
| is_sigma (stretch): sigma/mean of I_S before trim | 1 % | 2.0 % (missed, gates nothing) | tt |
| dac_step (trim_dac alone): worst step over 32 codes, 10 samples a corner | at most 0.3 LSB | 0.12 LSB | ss_cold, sample 6 |
| mirror_match (out_mirrors alone): worst output from the mean, 20 samples a corner | at most 2.4 % | 0.77 % | ss_cold |

Both drawn blocks pass DRC (the kit's KLayout deck and Magic's full rules)
and LVS (Magic and Netgen) in their own configurations. The trimmed codes
were 15 (tt), 20 (ss_cold) and 10 (ff_hot), each equal to the best code of
the sweep. The trim bench runs the search as a transient with the RTL
co-simulated in Icarus, then sweeps all 32 fuse codes in the same ngspice
run, so both see one mismatch draw.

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

Both install the Python packages they need (numpy, scipy, pytest) with pip.
`make` builds the co-simulation image of the trim logic
(`build/rtl/trim_cosim.vvp`) with Icarus Verilog and the GDS of the drawn
blocks (`build/gds/`) with Magic. Longer runs are make targets outside CI:

| target | does |
|---|---|
| `make pngs` | renders `doc/trim_dac.png` and `doc/out_mirrors.png` from the GDS with KLayout |
| `make ramps` | start-up from supply ramps of 1 us to 10 ms at every corner |
| `make crossings` | each block's shortest bench and the trim bench at the crossing corners |

The project needs these tools on the PATH: ngspice 45 with its Icarus
co-simulation libraries, Icarus Verilog, Magic, Netgen, KLayout's Python
module in `$PYTHON_EXE` (for `make pngs`), the SKY130 PDK under `$PDK_ROOT`,
Python 3, and `signoff`, the sign-off command of this machine. `signoff run`
ends with one verdict line, and only SIGNOFF PASS is signed off. While rows
stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `snorra.spice` |
| `layout/` | the Magic Tcl scripts of the drawn blocks, and the PNG renderer |
| `rtl/` | the trim search and its `d_cosim` wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `snorra/` | measurement code of the trim bench, the placement tables and the ramp and crossing sweeps (Python) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | design review table, design notes and the layout pictures |

## Trim procedure

The tester powers the part, sets the fuse pins to 0, runs the 10 kHz trim
clock and forces 100 nA into the iout1 pad (2 pF) from the start. It raises
start at least 200 us later. The search then takes nine rising clock edges: one
to see start, one reset-only step, the code 0 and code 31 checks, and five
trials. When done rises, the tester reads t0 to t4 and fail. A part with fail
high is rejected.

The tester then drops start and keeps the clock running for at least one more
rising edge, which clears done and fail and returns the code pins to the fuses.
It programs the fuses with the code and measures each output with its pad held
at 0.9 V. A fuse code is therefore never read through a held search result.
