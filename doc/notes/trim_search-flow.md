# trim_search: stock OpenROAD flow

The trim search is placed and routed by OpenROAD-flow-scripts on sky130hd,
with the platform's own scripts and our settings in `flow/config.mk`.
`python3 -m snorra.flow` runs the flow and then its KLayout DRC, with
everything it writes under `$SIGNOFF_DIR`, and prints the violations and the
setup and hold slack at each corner. It exits non-zero when a make step
fails or a report is missing or cannot be read.

## Corners and constraints

The flow repairs and times two corners at once (`CORNERS = slow fast`).
Synthesis still maps to the platform's typical view.

| corner | Liberty view | supply |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | 1.6 V, the macro's low end |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.95 V, the highest ff view in the PDK |

We chose the -40 C views because they are the slower ss and the faster ff
views at these supplies (clock to output of sky130_fd_sc_hd__dfrtp_1, for
example). The macro's 2.0 V end has no view, so the fast corner sits 50 mV
below it.

`flow/trim_search.sdc` holds the 10 kHz clock on clk and a 5 % derate
(0.95 early, 1.05 late) on cells and nets, clock and data. Every input is
driven by sky130_fd_sc_hd__buf_2 and every output carries 5 fF, as in the
trim bench. Input and output delays are 20 % of the period at most and zero
at least, so the hold checks at the ports get no credit from the source.
rst_n is timed as a tester input, so its recovery and removal checks count
as setup and hold. The flow repairs hold to 0.1 ns (`HOLD_SLACK_MARGIN`).

Note that the setup slack only shows that the logic is far inside the
period. Its size is set by the 20 % port budgets.

## Figures

| figure | read from |
|---|---|
| violations | the detailed router's stage metrics (its remaining DRC errors, and antenna violations by pin at its last check) plus the markers in the KLayout DRC database |
| setup and hold slack | `flow/corner_slack.tcl`, which runs after the flow's final report and lists the worst path to every endpoint at each corner |

`snorra/flow.py` takes the worst of each list and compares the worst over
both corners with the flow's own worst slack, to within 5 ps or 10 ppm, whichever
is larger, because the flow's metrics keep about six digits. This catches a
slack in the wrong unit, and a corner timed with the other corner's view
wherever that moves the worst. A corner without paths fails outright.

The platform's DRC deck asks for four threads. The bench runs it from a
run-time copy that asks for two, which the rest of the flow uses too
(`NUM_CORES`). The flow's `make lvs` fails as installed and is not run, so
the routed block has no LVS.

Results of `signoff sim signoff/snorra.toml flow` (2026-12-26, 01:02 UTC),
on the routed layout with the flow's OpenRCX parasitics, after pd joined
the inputs. The whole run took 1 min 30 s on two threads.

| figure | result |
|---|---|
| violations | 0 |
| setup_slack_slow_ns | 29997.43 |
| hold_slack_slow_ns | 0.234 |
| setup_slack_fast_ns | 29999.26 |
| hold_slack_fast_ns | 0.138 |

The worst setup path launches cmp_rst on the falling edge into its output
budget. The worst hold check at slow is the removal of rst_n at a register,
and at fast a data hold at a result flop (0.138 ns), followed by the removal
of pd at pd_seen (0.155 ns). Yosys maps pd_seen to sky130_fd_sc_hd__dfstp_1,
so pd needs no entry of its own in `flow/trim_search.sdc`. It is timed as a
tester input like rst_n, and its recovery and removal checks count as setup
and hold. Clock tree synthesis found 20 endpoints short of the hold margin
and the flow inserted three hold buffers. Routing ended with no DRC error
after four router iterations, check_antennas found no violation, and the
KLayout deck found no marker.

Before pd the same bench gave 29997.46 and 29999.24 ns of setup slack and
0.210 and 0.162 ns of hold slack at slow and fast, on a scratch
configuration (2026-12-25, 18:32 UTC).

## Failure met

- The endpoint list first printed OpenSTA's check role as it comes, and an
  output's role is two words ("output setup"). A whitespace split of that
  list then took the wrong column on the output lines, and gave the worst
  hold as 0.314 ns at fast and 0.988 ns at slow instead of 0.162 and
  0.210 ns. This was a probe session on the final layout of our first flow
  run, in a scratch folder.
- The hook now joins the role's words with an underscore, the reader refuses
  a line without exactly five fields, and the cross-check with the flow's
  own worst slack catches a wrong pick.
