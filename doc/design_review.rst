Design review
=============

Findings 1 to 12 are those of "Snorra design review", made on the plan by
reading and hand calculation against the kit's model files. Findings 13 and 14
are from a second review of the plan and the specification, by reading, for
sequences and model forms. The figures in the failing cases are those hand
calculations, not simulation results of this design. Each finding below has
its failing case, its severity, the fix that the design carries, and the test
or run that covers it. The rows named under "Covered by" were run in
``signoff run signoff/snorra.toml --release`` of 2026-12-25, 19:14 UTC
(SIGNOFF PASS), with the DAC and output mirrors as extracted layout and the
other blocks as schematics, and in ``signoff run`` of ``signoff/trim_dac.toml``
and ``signoff/out_mirrors.toml`` at 20:00 UTC the same day (both SIGNOFF PASS).
pytest ran the tests named there. Every row named was met. The I_S spread that
the ``mismatch`` bench prints, named under finding 3, was 2.0 % in that run,
against 1 % for the own stretch row ``is_sigma``; it gates nothing and stands
in ``signoff/pending``.

With every block drawn, the rows and tests named under "Covered by" were run
again in the ``.ci/run`` of a fresh clone of main at 15bb312 on 2026-12-26,
07:09 UTC. All seven configurations, the macro's and each block's included,
ended with SIGNOFF PASS, every row named was met, and is_sigma read 1.9 %.

Findings 1 to 3 came from the first reference, which set its drift with the
difference of two resistors. The reference is now a PTAT current summed with a
V_GS/R current, both over res_high_po, in a ratio set by the resistor mix.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drift at ff_hot. The start-up leak enters a loop of gain 0.74 and is
       multiplied by 3.8, so 1 nA at 70 C adds 2.6 to 3.6 % to the
       reference's own 6.2 % and reaches 10.1 % against 8 %.
     - serious
     - Reference without the resistor difference, so the loop gain is near
       0.3. Leaker below 0.3 nA at 70 C, its leak carried in the drift budget.
     - ``drift`` and ``startup_leak`` rows at ff_hot
   * - 2
     - Trim range at ss_cold. Opposite width corners of generic_po and
       high_po, amplified 3.3 times by the difference, put the reference at
       76 %, and code 31 gives 91 nA after mismatch.
     - serious
     - Both resistors high_po at one width, so corners track. Base raised to
       36.5 units plus the half unit.
     - ``main_corners`` and ``trim_accuracy`` at ss_cold; ``make
       crossings``, recorded in the note on crossing corners
   * - 3
     - Mismatch and line of the reference. The difference multiplies a
       branch mismatch d by 2.8, so sigma(I_ref) is 2.85 %, and holding the
       line needs an Early voltage of 160 V.
     - serious
     - Without the difference the factor is 1/ln 8 = 0.48.
     - ``line`` at every corner; ``trim_accuracy`` samples; ``is_na`` printed
       by the ``mismatch`` bench
   * - 4
     - First decision of the search. Blank fuses give 71 nA against 100 nA,
       so the pad runs to the tester's clamp before start, the first reset
       half period cannot pull it back, and the MSB is kept whatever the
       current.
     - serious
     - One reset-only clock before the first decision. The first inverter
       sinks or sources at least 100 nA in reset.
     - ``trim`` bench, tester on from t = 0 and start 200 us later
   * - 5
     - Long devices. Matching asks for L of 35 to 61 um, and no nfet_01v8 or
       pfet_01v8 bin is longer than 20.2 um, so ngspice stops with no model.
     - serious
     - Series stacks of instances with L of 20 um or less.
     - every bench; ``tests/test_netlists.py``
   * - 6
     - Typical lands between codes 15 and 16, so the MSB trial is an exact tie.
     - minor
     - Base plus half unit is 37 units, so typical is code 15.
     - ``main_tt``
   * - 7
     - Trimmed-error budget. Half an LSB scales with I_S, the comparator must
       reach 0.5 nA, and the 15 to 16 carry adds DNL.
     - minor
     - Budget recomputed. Comparator target 0.5 nA. DAC unit sized for
       0.3 LSB at the carry at 3 sigma.
     - ``trim_accuracy``, ``search`` and ``comparator`` rows; ``dnl_lsb``
       printed by the ``drift`` bench
   * - 8
     - CI time. The first estimate counted only the 33 trim runs.
     - minor
     - All runs counted. The first ss_cold trim run was timed before the
       rest of CI was built.
     - wall time printed by ``.ci/run``; the note "Trim run time at ss_cold"
   * - 9
     - Failed trim looks valid. With no tester current the search returns
       00000, and with the comparator stuck high 11111, both with done high.
     - minor
     - Code 0 must read high and code 31 low before the trials, else fail
       rises.
     - ``tests/test_trim_bench.py`` (no tester current); the logic tests
   * - 10
     - Start-up with the CTAT compensation. At ss_cold MN3 gets 8 nA, so above
       about 1.2 pF the start-up row fails.
     - minor
     - Compensation of 0.2 to 0.5 pF.
     - ``startup_time`` at ss_cold; ``ctat_loop``
   * - 11
     - Line through MN5, whose drain follows vdd and carries half of I_S.
     - minor
     - MN5 cascoded to MN1's drain voltage.
     - ``line`` at every corner
   * - 12
     - Spread arithmetic added part-relative percentages. The real edges are
       82 % and 125 %, set by the crossings.
     - minor
     - Budget written against the crossings, which must trim.
     - ``make crossings``, recorded in the note on crossing corners
   * - 13
     - Code pins after done. A blank part ends its search at code 17. If done
       counts as outside trim the pins return to the fuses (0), and the tester
       programs 0. If the result is held for ever, a wrongly programmed fuse
       still reads 17 and passes.
     - serious
     - The result is held only while start stays high. When start falls, done
       and fail clear and the code follows the fuses again. The trim bench
       drops start before it sweeps the fuse codes.
     - ``trim`` bench; the logic tests
   * - 14
     - Model of the output admittance. The planned form g(1 - s/z)/(1 + s/p)
       puts the admittance zero in the right half plane, which gives a
       negative capacitance (-j12.6 nS at 100 kHz for 0.45 nS and 20 fF), so
       a modelled filter stage can ring when the real one does not.
     - serious
     - The admittance zero stays in the left half plane, and real and
       imaginary parts are fitted together. The supply feedthrough zero may
       take either sign. The fit is tested on a known RC admittance with its
       phase.
     - ``test_known_rc_admittance`` and
       ``test_admittance_zero_stays_in_left_half_plane`` in the fit tests. The
       fit takes the logarithm of z as its unknown, so z cannot leave the left
       half plane.

Findings 15 to 18 came from simulating the first whole circuit outside CI:
start-up from ramps far slower and faster than 10 us with the inner nodes
saved, the benches at the crossing corners, and the README's two commands in
a fresh clone. Findings 19 to 27 came from a review, by reading and hand
calculation, of the plan for the new start-up, the layout and the model.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Slow supply ramp at ss_cold. The leaker pulled vbp during the ramp
       and let go once vbn passed about 0.27 V, at a few nanoamps, before
       the loop could regenerate. The macro then idled near 4 nA for some
       350 us, and the outputs reached 95 % about 400 us after the ramp.
     - serious
     - The release is decided on the loop's own current and latched. The
       leaker feeds vbn only, the copy that decides is a copy of MP2, and
       the threshold a copy of MN1, so the engaged leaker raises the
       threshold and never the copy. Release comes when MN2 carries 5 to
       10 % of its final current, and the latch then holds the leaker's gate
       at vdd.
     - own rows ``startup_ramp_time`` and ``startup_ramp_live`` (1 us and
       1 ms ramps) at every corner; ``make ramps`` from 1 us to 10 ms,
       recorded in the note on supply ramps
   * - 16
     - Slew assist on vbs. Its threshold rested on sub-picoamp leakage, so
       node k sat near vdd/2 for tens of microseconds at tt. When it fired,
       vbs was pulled 0.2 V past its final value, output 1 peaked at nine
       times its final current and the supply near 15 uA.
     - serious
     - A proportional assist with no trip point. It pulls vbs with a
       current set by how far a DAC unit's copy of I_S is below a copy of
       I_P, at most 0.4 to 0.8 uA over the corners, zero while the reference
       is dead, and it fades out before vbs reaches its final value.
     - own rows ``startup_peak`` and ``startup_peak_ramps`` (peak output
       over final at most 2, 1 us, 10 us and 1 ms ramps) at every corner
   * - 17
     - Fresh machine. ``make test`` stopped with "No module named pytest",
       because only ``.ci/run`` installed the Python packages.
     - minor
     - Every make target that runs Python installs numpy, scipy and pytest
       first (``make deps``).
     - ``.ci/run`` with an empty HOME, which calls ``make test``
   * - 18
     - Voice of the notes. The design notes had been rewritten without
       "we", which the team's notes use.
     - minor
     - Notes in the team's voice. No file says that a person did what was
       done here.
     - reading
   * - 19
     - Release on a copy of the running current. The copy also carries the
       leaker's own current, so it passes any threshold at once. A threshold
       set near final moves 1.75 times over supply and temperature, and at
       ff_hot the leaker is then released too late to switch off fully.
     - serious
     - As for finding 15. The plan's bound on the engaged leaker (near an
       eighth of final) is not followed, because the copy no longer sees
       the leaker's current. The leaker is bounded by a stack of eight long
       PMOS at 90 to 170 nA, which lifts vbn fast enough at ss_cold. The
       copy-to-threshold ratio is printed at 70 C at both supply ends and
       over mismatch, and must be at least 4 (release at no more than a
       quarter of final).
     - ``startup_leak`` at ff_hot; own rows ``startup_release`` and
       ``startup_release_match``
   * - 20
     - Supply feedthrough taken from the mirrors alone. They have no vdd, so
       an ``.ac`` source on vdd gives zero, while the line budget implies
       about 3.75 nA/V.
     - serious
     - Feedthrough fitted from an ``.ac`` run of the whole macro and
       checked against the line bench's slope.
     - own ``model_feedthrough`` row (f over the DC supply slope, 0.994 to
       0.998 over the corners); ``test_feedthrough_zero_of_either_sign``
   * - 21
     - Bits 3 and 4 swapped, planted in the DAC's schematic. Once the DAC is
       drawn the patch no longer reaches the simulation, so the model row
       does not move.
     - serious
     - The swap is planted as t3 and t4 exchanged on the DAC instance in the
       top netlist.
     - the planted fault ``dac_bits_swapped`` on the ``model`` row (code 23
       and 17.5 % at tt on a patched copy)
   * - 22
     - Dummies with only their gates tied. Their inner nodes and drains
       float, so 144 devices of the DAC's ring appear in the layout and not
       in the schematic, and LVS fails.
     - serious
     - Every terminal of a dummy on vdd (PMOS) or vss (NMOS), so LVS drops
       it as shorted.
     - ``lvs`` of every drawn block and of the assembled macro
   * - 23
     - Single cells of the DAC. Bit 0 and the two half cells cannot each be
       centred on the array.
     - minor
     - Bit 0 at the centre, the two half cells as a pair beside it.
     - ``tests/test_placement_dac.py``
   * - 24
     - Mirror bottoms. Five branches of three bottoms cannot each be
       mirror-symmetric in one row.
     - minor
     - Centroid-matched sets about the centre.
     - ``tests/test_placement_mirrors.py``
   * - 25
     - Placement unchecked. Capacitance-only extraction gives the
       schematic's DC currents, so a bit clustered in a corner passes DRC,
       LVS and every simulated row.
     - minor
     - A test reads each script's placement table and prints the centroid
       offsets and the DAC's worst step error under a linear gradient, with
       a deliberately clustered placement as a case. The reference's test
       adds R_C/R_P under the same gradient.
     - ``tests/test_placement_dac.py``, ``tests/test_placement_mirrors.py``,
       ``tests/test_placement_bias_core.py``
   * - 26
     - Admittance fit weighting. \|Y\| spans about 350:1 up to 1 MHz, so an
       unweighted fit of real and imaginary parts loses g.
     - minor
     - Weight by 1/\|Y\| over a stated band, and test on a known RC
       admittance of the same range.
     - ``test_known_rc_admittance`` and
       ``test_admittance_fit_keeps_g_against_a_large_top``
   * - 27
     - The fitted pole of Y has no physical counterpart below about 1 MHz
       and lands where the fitted band ends.
     - minor
     - The model states it as the band's edge.
     - the comment on ``P_HZ`` in ``rtl/snorra_model.sv`` and the datasheet's
       model section; the fitted pole lies near 10 MHz, beyond the 1 MHz band

Findings 28 to 34 came from running the landed macro against supply dips of
several depths and holds at five corners, with the start-up's inner nodes
read, and from a review, by reading, of the plan for power-down, dips and the
drawn macro. The runs named under "Covered by" are those of the CI run named
in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Supply dip to 0.3 V held 1 ms. The latch stayed released (k and rel
       at vdd, held by the keeper), both gates of the core fell dead, and
       nothing pulled k back. The outputs crept back from leakage in 218 us
       at tt and 355 us at ss_cold.
     - serious
     - No keeper. Once released, the latch swaps its threshold for a re-arm
       sink whose gate is held from the running vbn, so a core that dies
       pulls k down and re-arms the latch.
     - ``dip_recovery`` and ``dip_peak`` at every corner (dips to 0, 0.3,
       0.6 and 1.2 V held 1 ms); the fault ``startup_no_rearm``; the dip
       map of ``make dips``
   * - 29
     - The start-up bench blamed the DAC's drain junctions for the current
       into a dead macro. The DAC's drains sit on imaster, not on a pin. The
       path is the comparator's reset pfet (p+ on iout1, n-well on vdd).
     - minor
     - The bench's comment and the datasheet's pin table name the reset
       pfet, with the current that iout1 takes with vdd at 0.
     - ``benches/startup.sp``; the datasheet's pin table (32.6 uA into iout1
       at 0.9 V with vdd at 0, from an operating point at tt outside CI)
   * - 30
     - pd rising at ff_hot, 2.0 V. An armed latch drives rel low, so the
       leaker pours 90 to 170 nA into the vbn switch, and forcing rel high
       would fight the latch. A minimum-length pfet off across the supply
       leaks about 10 nA there.
     - serious
     - The leaker's gate is the NAND of eng and pd's complement. Every pfet
       off across the supply under pd, and every pd switch on a core node,
       is at L = 0.5 um or more.
     - ``pd_idd`` at every corner (0.82 nA at ff_hot); ``drift`` and
       ``idd`` at ff_hot and tt
   * - 31
     - The re-arm rule against the landed latch. The keeper held k with
       microamps, so a nanoamp re-arm pull could not move it, and without
       hysteresis the leaker could re-engage as it let go.
     - serious
     - No keeper. The threshold (about 1/32 of MN1) pulls k down while
       armed and the held sink (1/160 of MN1) while released. The core
       current at release is 17 to 40 times that at re-arm.
     - ``rearm_ratio`` at every corner, at 0 and 70 C and both supply
       ends; ``rearm_ratio_match`` over 40 samples
   * - 32
     - The re-arm fault aimed at a 0 V dip. With no supply the latch loses
       its state, so the return is an ordinary power-on. A 0.6 V dip lets
       the core creep back within the limit.
     - serious
     - One deck dips to 0, 0.3, 0.6 and 1.2 V in turn and prints the core's
       current at the end of each hold. The fault is aimed at the 0.3 V
       dip at ss_cold.
     - the fault ``startup_no_rearm``, caught by ``dip_recovery``
   * - 33
     - pd high from trial 2 to trial 4 of a search at tt. The comparator
       reads low under pd, so each trial clears its bit, and the search ends
       with done high and fail low on a wrong code.
     - serious
     - pd enters ``trim_search`` and ends a running search with fail set.
       The tester procedure holds pd low through trim.
     - the pd cases of ``logic_bench``; the pulsed trim run of
       ``make trim-pd``, recorded in the trim search's pd note
   * - 34
     - CI time. Nine dip decks, three pd decks, their fault reruns and the
       drawn blocks still to come would add some 15 to 25 minutes to a CI
       run of about 29 minutes.
     - serious
     - One pd deck and one dip deck (four dips in turn) per corner, the
       re-arm margin over mismatch on a shortened start-up run, and CI's
       CPU time printed beside its wall time.
     - ``.ci/run``'s printed times, recorded in the CI time note (1231 s of
       wall time with every block drawn, 2169 s with the PTAT rows); the
       per-block rows ``core_pm``,
       ``startup_ramp10`` and ``cmp_resolution``

Findings 35 to 46 came from a review of the plan for the PTAT output mode, by
reading the landed netlists and a probe of the core's currents at five
corners and three temperatures. The rows named under "Covered by" were run in
the ``.ci/run`` named in the README (main at c057a1d, 2026-12-26, 12:04 UTC),
with the reference's PTAT devices drawn and every block extracted. Every row
named was met except ptat_match, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - PTAT trim range at ss with res low, 27 C. I_S is 127.4 nA, so 100 nA
       needs code 3.8. PTAT I_S is two half copies of I_P, each with its own
       mismatch against MN1, so its sigma is about 3 to 3.4 %, and a
       +3 sigma part reaches the code-0 check's 142.5 nA. The crossings
       target trimmed at each crossing's own temperature and never saw the
       edge.
     - serious
     - The mismatch bench runs with ptat high, I_S counted as MN5c plus
       MN6c, and holds its sigma within 3.5 %. The crossings target trims
       in PTAT mode at 27 C and records the codes and the margin.
     - ``ptat_match`` (3.84 %, missed, in ``signoff/pending`` after four
       recorded attempts, note on the PTAT spread); the PTAT crossings run
       (schematic), recorded in the crossings note
   * - 36
     - Binding rows in PTAT mode. At 70 C the trimmed PTAT output is about
       11 % over its 27 C value, outside the drift row, and its supply
       current is over the 500 nA stretch row. A part strapped high powers
       up in PTAT mode every time, yet start-up and wake-up were judged with
       ptat low only.
     - serious
     - The datasheet's modes table: the specification's rows judge flat
       mode, and PTAT mode has its own rows, start-up and wake-up included.
     - the modes table in the datasheet; ``ptat_startup``, ``ptat_wake``,
       ``ptat_tracking``, ``ptat_idd``
   * - 37
     - Supply current in PTAT mode. I_C always came from vdd, so the rise is
       MN6's 52 nA plus the DAC's share of the larger I_S, not I_C.
     - minor
     - Budget corrected. Turning the CTAT branch off in PTAT mode is named
       as the way to save some 57 nA.
     - ``ptat_idd`` (520 nA at tt)
   * - 38
     - Mode change speed. vbs (about 50 pF over 3 uS) has a time constant
       near 15 us, so 1 % takes tens of microseconds, not a few.
     - minor
     - Statement corrected, with a goal of 50 us.
     - ``mode_switch_time`` (27.7 us at tt, 42.8 us at ff_hot)
   * - 39
     - mode_switch peak on a falling step. PTAT to flat at ff_hot reads
       132.0 / 111.4 = 1.19 with no overshoot, because the peak is the old
       level.
     - minor
     - The peak is taken over the larger of the two settled values.
     - ``mode_switch_peak`` (1.003 at worst); the mode deck's test
   * - 40
     - One code for one mode. A part trimmed in flat mode reads 4.4 % (tt)
       to 7.6 % (ff) high when switched to PTAT.
     - minor
     - The tester procedure trims in the mode that the product ties ptat
       to, and the datasheet says so.
     - the datasheet's tester procedure, with a flat-trimmed part 5.0 %
       (tt), 3.3 % (ss_cold) and 6.7 % (ff_hot) high in PTAT mode in the
       plots bench runs (schematic) named under its curves
   * - 41
     - A PTAT compliance row would judge only the mirrors, which the
       compliance row already judges.
     - minor
     - No such row.
     - ``compliance``
   * - 42
     - Switches onto vbs. vbs sits near 0.64 V at ss_cold, where a pfet
       switch has too little V_SG to conduct.
     - minor
     - The switch on the vbs side (xms4v) is an nfet. MN6 needs none, because
       its cascode's gate is its switch.
     - ``ptat_trim`` (0.30 %) and ``ptat_tracking`` (2.82 %) at ss_cold
   * - 43
     - The planted fault as a gate swap. With an nfet and a pfet of the
       steering pair on one gate net, swapping their gates changes nothing.
     - minor
     - The fault drives MN4's vbs-side switch from the wrong phase (ptat in
       place of ptat_on_b), so flat mode loses its CTAT share.
     - the fault ``ptat_wrong_phase``, caught by ``drift`` at tt and ss_cold
       (11.0 and 11.2 %); at ff_hot it reads 3.6 %, inside the limit,
       because the halved I_S falls under the slew assist's threshold copy
       and MNB stays on (ak 0.22 to 0.38 V from 70 to 0 C, an operating
       point of the fault's extracted deck outside CI)
   * - 44
     - The new port changes every positional instance of ``snorra`` and the
       context lines of the patches that touch the top.
     - minor
     - Every deck and script instance carries ptat last, and the DAC
       bit-swap patch was written again against the new top.
     - every deck's run in CI; the fault ``dac_bits_swapped``
   * - 45
     - I_S in the mismatch bench counted MN4, which carries nothing into vbs
       with ptat high.
     - minor
     - I_S is read through MN4's vbs-side switch, MN5c, MN6c and the slew
       assist, which serves both modes.
     - ``ptat_match`` and ``is_sigma``
   * - 46
     - MN6c's gate in flat mode. With its channel inverted it adds about
       33 fF to d3, which start-up charges at 8 nA.
     - minor
     - MN6c's gate is the switch: in flat mode it sits at vss, so d3 sees
       only the pass pfet's junction. In PTAT mode the gate joins d3.
     - ``startup_time`` (131.2 us at ss_cold, 130.6 us before the mode),
       ``ptat_startup`` (131.3 us at ss_cold)
