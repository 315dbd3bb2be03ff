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

## Results

All figures below come from the schematic (no layout is drawn yet, and the
model is not written), from the whole `signoff run signoff/snorra.toml` that
`.ci/run` made on a fresh clone of main on 2026-12-25, over the three corners
of the locked limits. The verdict of that run was SIGNOFF OPEN: every
transistor row was met, and the rows in `signoff/pending` are not built yet.

| row | specification | result | worst at |
|---|---|---|---|
| main_tt: output error after trim, typical | at most 4 % | 0.53 % (code 15) | tt |
| main_corners: output error after trim | at most 4 % | 0.81 % | ff_hot |
| trim_accuracy: 27 C, 10 mismatch samples a corner | at most 4 % | 1.90 % | ff_hot, sample 2 |
| search: searched against best code | at most 1 LSB | 0 LSB | every corner |
| comparator: resolved step | at most 1 nA | 0.25 nA (smallest step tried) | every corner |
| drift: 0 to 70 C | at most 8 % (stretch 4 %) | 0.26 % | ss_cold |
| line: 1.6 to 2.0 V | at most 2 % | 0.34 % | ss_cold |
| compliance: drain 0.4 to 1.5 V | at most 1 % | 0.43 % | ss_cold |
| match_out1 to 4: sigma from the mean, 40 samples | at most 0.8 % | 0.22 to 0.33 % | tt |
| startup_time: to 95 % after a 10 us ramp | at most 200 us | 81 us | ss_cold |
| startup_live: output at the end of start-up | at least 50 nA | 91 nA | ss_cold |
| startup_leak: leaker current at 70 C | at most 1 nA | 1.5e-5 nA | ff_hot |
| loop: beta-multiplier loop gain | at most -1.5 dB | -9.3 dB | ss_cold |
| ctat_loop: phase margin | at least 45 deg | 81 deg | ff_hot |
| idd: supply current, comparator off | at most 700 nA (stretch 500) | 452 nA | tt |
| fuse_follow (own row): code pins against fuses after a search | 0 | 0 | every corner |
| is_sigma (own stretch row): sigma/mean of I_S before trim | 1 % | 2.0 % (missed, gates nothing) | tt |
| model, logic_bench, logic_reset, flow rows | see the specification | not built | |

In the same run, the trimmed codes at the three corners were 15 (tt), 20
(ss_cold) and 10 (ff_hot), each equal to the best code of the sweep. The trim
bench runs the search as a transient with the RTL co-simulated in Icarus, then sweeps all 32
fuse codes in the same ngspice run, so both see one mismatch draw.

## Use

Two commands cover normal work:

```
make trim    # the whole circuit trims itself at typical; prints the code and the four currents
make test    # pytest, then signoff run on each configuration in signoff/
```

`make` builds the co-simulation image of the trim logic
(`build/rtl/trim_cosim.vvp`) from source with Icarus Verilog.

The project needs these tools on the PATH: ngspice 45 with its Icarus
co-simulation libraries, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command of
this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS
is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF
OPEN.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `snorra.spice` |
| `rtl/` | the trim search and its `d_cosim` wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `snorra/` | measurement code of the trim bench (Python) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests |
| `doc/` | design review table and design notes |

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
