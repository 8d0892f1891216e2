=============
Design review
=============

The table in section 1 answers each finding of the design review of the architecture
(Design review of the architecture, section 1). Every row gives the failing case, its
severity, the fix as built or as planned, and the test or run that covers it. Plan
references are to the sections of the plan. A part that is not built yet has a row in
``signoff/pending`` under the key named in the table.

The characteriser is the part built so far. ``bin/wuxcor liberty`` characterises
sky130_fd_sc_hd__inv_1, buf_2, nand2_1, nand3_2, mux2_1 and clkbuf_8 at tt from the kit's
netlists and writes ``lib/hd/tt.lib``. nand2_1 is there because Yosys's ``abc -liberty``
stopped on an assertion with a library whose only NAND gate has three inputs. The grids
are the project's own, with slews from 0.005 to 1.5 ns and loads from 0.0005 to 0.3 pF
(300 fF, 400 fF for inv_1). Most cells use a geometric 12 x 14 grid. inv_1 and nand3_2 use 29 slews (a
geometric grid of 24 points whose steps above 0.3 ns are split to 0.15 ns at most) and
24 geometric loads, 26 to 400 fF for inv_1. An input that sensitises the output in more than one state of the
other inputs gets one arc per state, written with ``when`` and ``sdf_cond``. CI (``.ci/run``) characterises a fixed
sample of the library afresh and runs ``signoff run signoff/hd.toml``.

1. Findings and fixes
=====================

The table below lists the findings R1 to R11 in the order of the design review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - When each net's SPEF is read with ``-max`` and no name, OpenSTA keeps only the last file, so the victim driver sees 1.8 fF in place of 136.1 fF and every whole-path item is wrong.
     - High
     - Built in ``route`` and ``correlate``. Every net's file is read once under ``early`` and once under ``late``, the two are bound with ``define_scene -spef_min early -spef_max late``, and ``sta/read_spef.tcl`` and ``sta/correlate.tcl`` fail if ``report_parasitic_annotation -report_unannotated`` lists a routed driver. ``correlate`` reads them with the fitted factors.
     - ``tests/route.test`` reads a training and an unseen route's SPEF under both names and reproduces the single-annotation loss of two reads with ``-max`` and no name, and shows that two reads with neither flag annotate both nets (OpenSTA 3.1.0). signoff's benches ``corr_L75_S0p21`` to ``corr_L600_S0p42`` time the path on each of the 8 unseen routes with the fitted factors at tt.
   * - R2
     - Aggressor modes placed at the driver inputs do not match the Miller-factor table. The delay of clkbuf_8 (about 105 ps) lets a short victim finish before the aggressor moves, and the inverting inv_1 turns a same-edge input pair into opposite edges on the wires. The fit at an unseen route is then off by 0.49 or more.
     - High
     - Built in ``delay``. Modes are placed on the wires at the pin end, with the aggressor driver's direction read from its Liberty function. Early and late put the aggressor's threshold crossing on the victim's quiet one, and earliest and latest its extrapolated end (R15), from a run of the aggressor alone. The path run of ``correlate`` places the aggressor with the same routine.
     - ``tests/delay.test`` (ideal ramps give -1, 0, 1, 2, 3, and the driver's direction from its function) and signoff's ``delay_L600_S0p21`` bench at tt, ss and ff. The path run of every ``corr_*`` bench places the aggressor with the same routine.
   * - R3
     - The stage deck drives inv_1 with a straight ramp while the path run uses the real nand3_2 edge. At 300 µm and 0.21 µm a 10 ps placement error moves the stage delay by about 4.9 %.
     - High
     - Built in ``delay``. The nand3_2 output edges of the launch path are recorded once per corner and replayed as a PWL source at the victim driver's input, and the aggressor is placed from the quiet run of the same circuit.
     - Signoff's delay bench runs the replayed edge at every corner. The path run of ``correlate`` takes the aggressor ramps from the same recorded edge and places them with the same routine (``reports/correlate_L600_S0p21_tt.txt``).
   * - R4
     - A gated point that misses could be moved to ``signoff/pending``, and CI would then pass with the gate missed.
     - High
     - Built. Every mode and both paths stay in their gates, a miss fails CI, and section 2, case 1 withdrew the exception for earliest and latest. Rows are written for all 8 unseen routes at tt (section 5 gives the model change that this needed).
     - The 16 rows ``stage_<route>`` and ``path_<route>`` in ``signoff/sram_pins.limits.toml``, at tt until the ss and ff libraries exist (pending rows wuxcor:corners:ss and wuxcor:corners:ff).
   * - R5
     - The 5 % coupled-stage bound leaves no room for table error. At 600 µm and 0.21 µm (falling victim, late mode) OpenSTA loads inv_1 with about 197 fF, beyond the kit's largest index, and the grounded approximation alone used 4.2 % of the bound.
     - High
     - Built: the project's own grids up to 300 fF (400 fF for inv_1, R20), and a 1 % between-point bound for inv_1 and nand3_2 as the project's own test. Built in ``delay``: the wire-level placement of R2, and with ``-matched 1`` the delay-matched factor and the grounded error beside the charge-based factor. A wider bound for a whole class of arcs needs a measured reason, is at most twice the specification's, and is decided at review (the plan, sections 6 and 10).
     - ``tests/between.test`` checks delay and slew against fresh ngspice runs at one point per table interval, and the fresh characterisation in ``.ci/run`` rebuilds the tables. The result is in ``reports/between.txt``, and a miss is listed with its error in ``signoff/pending``. ``tests/delay.test`` checks the delay-matched bisection on linear RC cases (k of 1 and 0), and ``reports/delay_tt.txt`` gives the method's error over both route grids at tt.
   * - R6
     - A rising victim at 800 µm and 0.56 µm has an early factor near −0.05, which ``-coupling_reduction_factor`` refuses, so the gated min path cannot run.
     - High
     - Built. ``delay`` reports alpha as measured and never clips it. ``correlate`` writes a folded copy of each SPEF for a negative fitted factor, each node taking alpha times its own coupling (R19), reads it without a factor and marks it in the report. A factor that would leave a node negative is refused and listed.
     - ``tests/delay.test`` prints a negative early factor with its sign; ``tests/correlate.test`` checks the folded copy node by node and the refusal.
   * - R7
     - The sky130_fd_bd_sram__openram_dff flop is edge-triggered, so dQ/dD is zero at DC and UNM(h) and UNM(l) have no unity-gain point at the stage's ports.
     - Medium
     - Part built. ``bench`` writes each stage with a PROBE port on the master node a_11_624# of sky130_fd_bd_sram__openram_dff, through a renamed copy of the flop with one more port. Planned: the DC sweep reads PROBE with clk0 low, and a sweep without a unity-gain point fails (the plan, sections 7 and 11).
     - ``tests/bench.test`` checks the ports ``D CLK Q VDD VSS PROBE`` of every written stage, and signoff's logic check runs the stages with PROBE left open. The DC sweep is not built yet; pending row wuxcor:glitch.
   * - R8
     - The specification's session runs one ``route`` and one ``delay`` for one route, while ``correlate`` needs 23 routes and ``glitch`` needs its own pair on csb0.
     - Medium
     - Part built. ``fit`` and ``correlate`` run ``route`` and ``delay`` over their grids and reuse finished runs. Planned: ``glitch`` draws its own pair (the plan, section 2).
     - ``tests/fit.test`` and ``tests/correlate.test``; ``make sample`` draws the 8 unseen routes for the correlate benches. ``glitch`` is not built yet; pending row wuxcor:glitch.
   * - R9
     - At 50 µm and 0.56 µm, k_c·Vdd (about 0.38 V) is below V_T (about 0.45 V). Quadrature then gives zero and equation 6 does not, and the 0.1 % comparison divides by zero.
     - Medium
     - Planned. The noise current is zero when k_c·Vdd does not exceed V_T, the comparison has an absolute floor of 1e-6 V·ns, V_T is named per corner and polarity, and tests sit on both sides of the boundary (the plan, section 11).
     - Not built yet; pending row wuxcor:glitch.
   * - R10
     - The bisection had no step count, and a playback at the curve's own offset cannot see an alignment error. A 5 ps offset at 40 ps width needs about 150 mV more amplitude.
     - Medium
     - Planned. The bisection takes 10 steps (1.8 mV), adjacent widths differ by a ratio of at most 1.3, each width's placement is corrected by the pin-to-master delay, and the playback searches its own offset at two unseen widths (the plan, section 11).
     - Not built yet; pending row wuxcor:glitch.
   * - R11
     - Three model paths escape CI. Picking the fastest side state of mux2_1 would pass, the pin-stage characteriser never runs, the generated pulse width is not measured (a factor of 2 between base and half-height width would pass), and C12 taken from the SPEF would let the pF fault hide itself.
     - Medium
     - Part built. CI characterises a fixed sample afresh (inv_1, buf_2, nand2_1, mux2_1 with its side inputs, dfxtp_1 and the din0[3] stage), and signoff's rebuilt check compares it with the committed sample. buf_2 and nand2_1 are in the sample because ``abc -liberty`` cannot map onto inv_1, mux2_1 and dfxtp_1 alone, and the suite's mapping test reads the fresh sample. Planned: a second-calculation row measures the pulse width, (the plan, sections 9, 13 and 16). C12 for alpha is taken from the simulated SPICE subcircuit, never from the SPEF.
     - ``make sample`` in ``.ci/run`` and the ``[[rebuilt]]`` entries of ``signoff/hd.toml`` and ``signoff/sram_pins.toml``. ``tests/characterize.test`` checks one arc per sensitising state, ``tests/mux_states.test`` the mux2_1 arcs in both states against fresh runs and in OpenSTA, ``tests/sequential.test`` the setup and hold search and the stage D capacitance against a small-signal run, and ``tests/bench.test`` the stage cut. ``wuxcor::delay::couplings_of`` reads C12 from the route subcircuit that the session includes. The pulse width is not built yet; pending row wuxcor:glitch.

The tcltest files below, all in ``tests/``, cover the characteriser as built.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Test file
     - Checks
   * - ``tests/measure.test``
     - RC step response, t50 = RC·ln 2 within 1 %
   * - ``tests/liberty.test``
     - reading of the kit's Liberty header
   * - ``tests/ngspice.test``
     - parsing of ngspice results
   * - ``tests/characterize.test``
     - logic function, one arc per sensitising state with its ``when`` and ``sdf_cond``
   * - ``tests/table.test``
     - table interpolation and grids
   * - ``tests/between.test``
     - 1 % between-point bound for inv_1 and nand3_2 against fresh ngspice runs
   * - ``tests/mapping.test``
     - Yosys mapping of ``tests/cases/select_logic.v`` (``abc -liberty``) and ``tests/cases/select_register.v`` (``dfflibmap`` and ``abc``)
   * - ``tests/sequential.test``
     - setup and hold search of a ten-device stand-in flop (``tests/cases/flop.sp``) against a 1 ps bracket on each side, bracket refusal, neighbour brackets, stage and dfxtp_1 D capacitance against a small-signal run
   * - ``tests/route.test``
     - Magic routes, SPEF against Magic's lumped extraction and sheet resistance × L/W, a pF case, OpenSTA's named reads
   * - ``tests/delay.test``
     - Miller factors of ideal ramps against the lecture's table, the ordering check, errors
   * - ``tests/mux_states.test``
     - mux2_1 arcs in each side state against fresh runs, and OpenSTA's choice by case analysis
   * - ``tests/sta.test``
     - OpenSTA links and times the launch path
   * - ``tests/bench.test``
     - stage cut rule on ``tests/cases/stage_cut.sp``, the cut stages of the macro, clock load against a small-signal sum, launch path
   * - ``tests/waveform.test``
     - driver shapes against hand calculations and the whole launch path's edges, PWL text, Liberty rows in the fresh sample
   * - ``tests/match.test``
     - delay-matched pin capacitance: interpolation, refusals, and a second simulation with an ideal shaped source

2. Second review of the plan
============================

Three further cases were raised against the plan after it was written. They were found
by reading the plan, and none of them was simulated. Each adds a rule to the description
of a part that is not built yet, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 32 40 10 18

   * - Case
     - Rule
     - Part
     - Status
   * - The gate of the plan, section 12, judges only early, nominal and late, so an error in the half-ramp placement of earliest and latest would reach the report without failing CI.
     - The coupled-stage gate covers all five modes (earliest, early, nominal, late, latest) on the 8 unseen routes and both victim edges. A class of arcs may take a wider bound only with a measured reason, and at most twice the specification's.
     - ``delay``, ``correlate``
     - Built. ``delay`` measures all five modes on both edges and signoff's delay bench checks their ordering at three corners. Each coupled-stage row ``stage_<route>`` takes the worst share over all five modes and both edges, on all 8 unseen routes at tt, and ``reports/correlate_tt.txt`` gives every point. No class of arcs takes a wider bound. The grid study in ``reports/delay_tt.txt``, rerun with the placement of R15, holds every mode within the bound on all 16 unseen route edges at tt (worst 0.91 of the bound, latest at 600 µm and 0.21 µm, falling victim) and misses on 2 of 230 points, both latest on falling training routes at 800 µm (5.73 % and 5.20 %).
   * - The budget of the plan, section 16, counts the pin benches at tt only. Running them again at ss and ff would not fit in 60 minutes on 2 cores.
     - The budget holds tt, ss and ff within 60 minutes on 2 cores. Each planted fault reruns on one route that exposes it, and bench runs per corner are cut before any gated point is.
     - CI
     - Part built. CI rebuilds a fixed sample of the libraries instead of the whole, and its 2-core time is measured at each landing (38.1 minutes with the delay bench at three corners and the 8 correlate benches at tt). The ss and ff runs are not built yet; pending row wuxcor:review:ci-budget.
   * - Bisection between 0 and Vdd assumes that the two ends bracket a flip. At a narrow width where even a full pulse does not flip the flop, the search would still return an amplitude.
     - Before each search, a 0 V pulse must keep the captured value and a pulse of Vdd must flip it, or the run fails. The curve starts at the narrowest width that flips.
     - ``glitch``
     - Not built yet; pending row wuxcor:review:immunity-bounds.

For scale, ``.ci/run`` on a clean clone, pinned to 2 cores with ``taskset -c 0,1``, took
1542 s at the commit that added dfxtp_1 and the pin stages, and 2031 s once routes, the
delay bench at three corners and the planted aggressor-edge fault were added. It
characterises the fresh sample (inv_1, mux2_1, dfxtp_1 and the din0[3] stage), draws the
CI routes, runs the tcltest suite and both signoff configurations. Other runs used the
machine's other cores at the time.

3. Third review
===============

The grid study of ``delay`` and a placement probe found two faults in the plan's
translation of the Miller-factor table, and a later reading of the changed plan found four
more (Design review of the architecture, section 4). The table below gives each with the
test or run that covers it, or the pending row and the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - With the aggressor's equivalent ramp started at the victim's, clkbuf_8's edge at the pin (8 to 12 times faster than the victim's) ended about 0.7 ns before t50. latest came out 342 ps earlier than late at 600 µm and 0.21 µm with alpha near 3, and earliest fell below the least grounded factor on 32 of 46 route edges.
     - High
     - Built in ``delay``. earliest and latest place the aggressor's extrapolated end at the pin (its far slew threshold crossing plus a third of its 20 to 80 % time) on the victim's quiet t50. The placement sweep of the opposite aggressor is reported and its re-crossings are listed as noise failures for ``glitch``.
     - ``tests/delay.test`` (end placement on a linear RC victim for both edges, ideal ramps against the lecture's table, the re-crossing test) and ``reports/delay_tt.txt`` from ``bin/wuxcor delay -routes all -matched 1 -sweep unseen``. Re-crossing routes stand in the pending row wuxcor:glitch.
   * - R16
     - The planted inverted aggressor edited the stage deck only, while the coupled-stage row compares the path deck with STA, so that row could not fail under it.
     - High
     - Built. Every deck that moves the aggressor renders its driver source from ``decks/aggressor_source.sp`` (the stage deck, the grounded deck, the path deck of ``correlate`` and the ideal test deck), and ``tests/faults/aggressor_edge_inverted.patch`` edits that piece.
     - signoff's faults check on ``spec:delay_ordering`` at tt, ss and ff. The coupled-stage row arrives with the correlate benches; pending row wuxcor:fault:aggressor-edge.
   * - R17
     - Placing the far slew threshold on t50 leaves ideal ramps at −0.6 and 2.6 in place of −1 and 3, 0.4 outside the 0.02 tolerance.
     - High
     - Built. The placement puts the extrapolated rail point on t50, and the ideal-ramp check runs the product's own placement routine.
     - ``tests/delay.test`` ideal-rise and ideal-fall (−1, 0, 1, 2, 3 within 0.02) and end-placement-rise and end-placement-fall (the source ramp's end on the known t50 within one time step).
   * - R18
     - The CI budget lines summed to 22 minutes against 34 measured, and the parts still to come would take CI past 60 minutes.
     - Medium
     - Part built. Each part's 2-core time is measured when it lands and written to ``reports/ci_budget.txt``, the planted faults rerun at tt while their rows are tt rows, and a part over its line cuts its own sample first, never a gated point. Every cell of a library now runs in one job list, so that the flip-flop searches no longer wait for the combinational arcs.
     - ``reports/ci_budget.txt``, read by ``tests/ci_budget.tcl`` from a clean-clone ``.ci/run`` pinned to 2 cores: 38.1 minutes with the 8 correlate benches at tt, the ordering bench at three corners and six planted faults, against 40 minutes for the same lines of the plan. The line stays open in the pending row wuxcor:review:ci-budget until ss, ff and glitch are in it.
   * - R19
     - Folding alpha·C12 into every node's ground capacitance over-counts the coupling by the number of nodes (five times on a 4-segment route, 25 times at 600 µm) and writes negative capacitors.
     - Medium
     - Built in ``correlate``. Each node takes alpha times its own coupling, and a factor that would leave any node negative is refused.
     - ``tests/correlate.test`` fold-nodes (each node of a 4-segment route moves by alpha times its own coupling, 3 fF in all), fold-negative-node and fold-edge-of-holding.
   * - R20
     - At 800 µm and 0.14 µm the late load on inv_1 is about 308 fF, past the 300 fF load axis, so OpenSTA extrapolates where the between-point test never looked.
     - Medium
     - Built. The inv_1 load axis runs to 400 fF in 26 geometric points, and the 1 % between-point test covers it.
     - ``tests/between.test`` on the committed library's inv_1 and ``reports/between.txt``: every inv_1 table holds 1 % between points up to 400 fF except cell_fall where the delay crosses zero (listed with its error in ``signoff/pending``).

4. Checked and found sound
==========================

The parts listed as sound in Design review of the architecture, section 2, stand as
written there and are not repeated here.

5. The victim driver on short routes
====================================

Building ``correlate`` over the 8 unseen routes found two cases that the plan does not
cover, R21 and R22. Both change the characterisation of sections 6 and 7 of the plan. The
change was then reviewed with only the specification, the plan and a description of the
change in hand, and the review worked its cases in ngspice on the kit's netlists. It gave
R23 to R25. The table gives each case, what was measured and the fix as built or planned.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - On the 75 µm routes a rising victim missed the coupled-stage bound in nominal mode, where alpha is about 0.99 and coupling plays almost no part (shares 1.07 and 1.15 at 0.21 µm and 0.42 µm). OpenSTA timed inv_1 about 6 % fast, because its tables were made with straight input ramps while nand3_2's falling edge approaches ground slowly: into 13 fF at a 27.4 ps slew a ramp drove inv_1 in 119.7 ps and the recorded nand3_2 edge in 127.5 ps. One library-wide waveform for both edges moved the miss to the falling victim (up to 2.6 times the bound).
     - High
     - Built in ``liberty``. inv_1's inputs follow the nand3_2 edges that drive it in the launch path, one shape per edge, recorded from a run of the launch path up to inv_1 (``decks/driver_edges.sp``) and scaled to each slew. The library carries them as ``normalized_driver_waveform`` groups named by inv_1's ``driver_waveform_rise`` and ``driver_waveform_fall``, which signoff's arcs check uses when it simulates inv_1 again. Every other cell keeps straight ramps.
     - ``tests/waveform.test`` (shapes against hand calculations, the recorded run), signoff's arcs check of inv_1 in ``lib/hd/tt.lib`` and the fresh sample, and the ``stage_<route>`` rows.
   * - R22
     - With R21 alone the falling victim came out up to 3 ps slow on the 75 µm routes (1.48 times the bound at 0.42 µm, earliest). The din0[3] stage's D capacitance, charge over the whole swing, was 4.74 fF for a falling pin, while inv_1 driving the pin had the delay of 3.7 fF. Charge over the whole swing counts the charge that flows after the pin has crossed its threshold, which the driver's delay never sees.
     - High
     - Built in ``bench``. A stage's D pin takes, for each edge, the capacitor that gives inv_1 the same delay as the pin, both driven through the launch path in one ngspice run over 11 capacitors from 0.5 to 20 fF (``decks/pin_match.sp``). signoff compares the result with charge over swing within its factor of 1.35.
     - ``tests/match.test`` (the interpolation, and a second simulation with an ideal shaped source into the pin and into the library's capacitor within 2 %, where 1.3 times the capacitor must miss), and the ``stage_<route>`` rows.
   * - R23
     - inv_1's tables move away from the kit's with the recorded edge. On the kit's 7 x 7 grid the median cell_rise error is +24.1 % against +19.0 % with a ramp at tt, and +29.9 % against +24.2 % at ff, past the 25 % of a plain comparison. Most of the shift lies at slews from 0.05 to 1.5 ns, which the launch path never looks up for inv_1.
     - Medium
     - None at tt, where signoff's reference check takes one median over the library's delays and slews: 11.2 % over 15 008 entries. If the ff library misses that check, inv_1's shapes keep the recorded edge up to 0.05 ns and turn to a straight ramp from 0.1 ns, which gave +24.2 % at ff in the review's runs.
     - signoff's reference check of ``signoff/hd.toml`` at tt, and at ss and ff when those corners are filed (pending rows wuxcor:corners:ss and wuxcor:corners:ff).
   * - R24
     - The rise capacitance of D is matched with inv_1 driving the pin alone (pin slew 57 ps). At the far end of a route the matching capacitor is larger, 5.05 fF at 150 µm and 5.29 fF at 600 µm against 4.68 fF, so OpenSTA times the rising victim 2.7 to 4.6 ps fast from that part alone.
     - Low
     - None. The residual is inside the gated figures: in nominal mode the rising victim is 1.2 to 3.1 ps fast from 75 to 300 µm, at most 0.22 of the bound (``reports/correlate_tt.txt``).
     - The ``stage_<route>`` rows.
   * - R25
     - The glitch model's Cv takes the pin's capacitance, and the Liberty ``capacitance`` is now 4.27 fF. The small-signal capacitance of D is 4.87 fF with the pin held low and 3.50 fF held high, so Liberty would be 12 % low for a victim held low and 22 % high for one held high.
     - Low
     - Planned. ``glitch`` takes the pin part of Cv from a small-signal run at the held level, not from Liberty.
     - Not built yet; pending row wuxcor:glitch.

The review found the rest of the change sound at tt. The recorded edge replayed into 5 to
200 fF matches the whole path within 0.35 %, so the 13 fF load of the recording does not
bias heavy loads. The tt shape used at ss or ff keeps inv_1 within 0.56 % at 13 fF and
above. Its own run gave 4.68 fF and 3.86 fF for the matched D capacitance, and charge over
swing stays within 1.25 of the matched fall value at tt, ss and ff. Clocking the stage on
the opposite phase moves the delays by at most 0.9 ps.

6. CI time for three corners
============================

The design review of the glitch part gave R27 against the budget of the plan, section 16.
The table gives the case and what was built against it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - With three corners and glitch the plan's budget came to about 88 minutes on 2 cores, against the 60 that CI is allowed. The tt part alone was measured at 38.1 minutes (commit cd22008), and the per-step figures add to more than the wall time because signoff's checks overlap.
     - High
     - Part built. The simulator options of every deck come from one table in ``src/tolerance.tcl``, set by a convergence study over every deck kind (``reports/tolerance.txt``). Arc, clock-to-output, setup and hold, coupled and path decks keep reltol 1e-6 and trtol 1, because reltol 1e-5 already moved some of their delays by 0.13 to 1.1 ps against the bar of 0.1 ps or 0.05 %. The pin match, recorded launch edges, leakage, AC and DC decks run at reltol 1e-3 with trtol 7, the driver edges keep their reference because the shape that the library writes moved by more than 0.05 % at every looser setting, and the grounded decks keep theirs because reltol 1e-3 moved two matched factors near zero by one step of their search, more than 1 % of their values. Setup and hold searches after the first point of a table start from a bracket around the neighbouring result on the full search's own grid, the clock-to-output session is split per edge, and CI checks a fixed sample of the between-point intervals. The tt part took 31.9 minutes on 2 cores against 38.1 before, still over the 15 that the review asks for, 36.9 minutes once glitch part 1 (its test, its bench and its fault) was in CI, and 52.0 minutes with part 2 (the immunity sample, its test, the playback bench and its fault); pending row wuxcor:review:ci-budget holds the measured figure. The launch edges that every correlate bench records (about 9 s each) are not shared: signoff hands each bench only its own folder, a header whose first line names the bench and a netlist file that includes the stage, so there is no shared input to take a recording from without writing outside the bench's work folder.
     - ``reports/ci_budget.txt`` (the 2-core clean-clone run, step by step against cd22008) and ``reports/tolerance.txt`` (the study and the setting chosen per deck kind).

7. The crosstalk pulse
======================

The design review of the glitch part gave R26 to R29. As built, ``wuxcor glitch`` covers the
pulse model, its peak bound and the unity-gain margins (plan, sections 11.1 and 11.2) and the
route verdict of every route's driver-run pulse, the placement sweep's re-crossing victims and
the scaled-pulse check (section 11.4); ``wuxcor immunity`` and ``wuxcor playback`` cover the
noise immunity curves, ANTE and the noise tables (section 11.3). The scaled-pulse check
missed its 20 mV (pending row wuxcor:review:scaled-pulse). Building the bound found one more
case, R26-driver, on the driver side of the same bound. The table gives each case and what
was built against it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - With the pin and the driver at their small-signal capacitances at the held level, an ideal 1 ps step on a 50 µm route held low peaked at 1.011 of the lecture's bound at tt and 1.029 at ss, because the pin is not a linear capacitor.
     - High
     - Built. Ctot counts the pin by the charge that it takes in the run itself up to the peak, through a 0 V source in series with it, divided by the peak; the paper's model keeps the small-signal Cv, and the report shows both. The case at ss is a test.
     - ``tests/glitch.test``: r26-ss (csb0, 50 µm at 0.14 µm, ideal step, held low, at ss, within its bound), charge-linear-low and charge-linear-high (the run's charge of a linear 5 fF pin within 1 %), bound-linear-low and bound-linear-high (linear capacitors stay below the bound); ``reports/glitch_tt.txt`` (``make glitch``).
   * - R26-driver
     - Found while building R26's fix. With the driver at the imaginary part of its output admittance at the held level, as R26's fix has it, csb0 over 50 µm at 0.14 µm held high peaked at 0.8037 V against a bound of 0.7971 V with the ideal step at tt (1.0084 of it): inv_1's output capacitance is 1.248 fF at the rail and 0.866 fF per volt over the 0.80 V swing, because the PMOS leaves its linear region as the output falls.
     - High
     - Built. The driver counts by its small-signal output capacitance averaged over the run's own swing, which for a one-stage driver with its input held is the charge that its output takes over that swing. The report prints the share under the held-level value beside the gated one (column ``held``). The plan adopted this as R30 (section 8).
     - ``tests/glitch.test``: cv-swing-linear (a linear 1 fF output gives 1 fF over a swing), swing-linear-exact, swing-last-interval and swing-refused; ``reports/glitch_tt.txt`` (``make glitch``).
   * - R27
     - The CI budget (section 6).
     - High
     - See section 6.
     - ``reports/ci_budget.txt``
   * - R28
     - A kick during the victim's transition was dropped by both delay and glitch.
     - Medium
     - Built. ``glitch -sweep 1`` reads every waveform of delay's placement sweep on the unseen routes (din0[3]) and takes each that crosses its threshold more than once: a kick after the victim settled within 10 % of its rail is measured from the last settling and held against the curve of the level it settled at, and a kick during the transition is printed as a push-out, the last crossing less the quiet t50, beside latest's. ``make glitch`` found 27 such glitches and 50 push-outs; the least margin was -43.1 mV (600 µm at 0.21 µm, rising victim, x = 0.6), and the largest push-out 1166.9 ps against latest's 835.8 ps on the same route at x = 0.5.
     - ``tests/glitch.test``: kick-none, kick-after-settling, kick-in-transition; ``reports/glitch_tt.txt`` (``make glitch``).
   * - R29
     - The narrow-width rules of the immunity curve contradicted each other.
     - Medium
     - Built. Each width runs both bracket ends first: a 0 V pulse that flips fails the width with both captured values, a Vdd pulse that keeps the value records the width as immune with no bisection and no table point, and only a width above the first flipping one (w1) fails that way. The route verdict calls a pulse narrower than w1 immune if no wider than the widest immune width, and otherwise judges it at w1.
     - ``tests/immunity.test``: bracket-zero-flips, bracket-vdd-keeps, curve-never-flips, curve-wider-keeps, curve-ngspice-never and curve-ngspice-zero (stand-in stages in ngspice); ``tests/glitch.test``: verdict-narrow-immune, verdict-narrow-judged; ``reports/glitch_tt.txt`` (``make glitch``).

8. Room for three corners
=========================

The review of the plan's budget for three corners gave R32 and R34, and the plan adopted
the peak bound's driver term as built (R30). This part builds changes 1, 2, 3, 7 and 8 of
the plan's section 16. Windows and steps (change 4), fewer processes for the glitch bench
(change 5) and the bracketed playback (change 6) follow in the next part. The table gives
each finding and what was built against it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - With inv_1 at its rail value in the lecture's bound, an ideal step on 50 µm at 0.14 µm held high peaked at 1.0084 of the bound at tt, because the driver's output capacitance is 1.248 fF at the rail and 0.866 fF per volt over the run's 0.80 V swing.
     - High
     - Built as in section 7 (R26-driver): the driver counts by its small-signal output capacitance integrated over the run's own swing and divided by it. The plan now says the same, so the pending row wuxcor:review:peak-bound-driver is gone. ``make glitch`` at this part gives the same largest share, 0.9783.
     - ``tests/glitch.test``: cv-swing-linear, swing-linear-exact, swing-last-interval, swing-refused; signoff row ``peak_bound``; ``reports/glitch_tt.txt``.
   * - R32
     - Three corners did not fit in CI: about 113 minutes on 2 cores with the design as it was, about 75 with every lever on the decks.
     - High
     - Part built. The fresh samples take the first, a middle and the last index of every table axis (``liberty -sample 1``, ``bench -sample 1``) and the din0[3] curve held low at four widths of the list (``immunity -sample 1``), and ``make models`` writes the committed samples with the same settings. Pins whose cut stages are the same circuit share one cell: ``bench`` compares the flattened stages device by device, and the default pins give two cells where there were three. The suite's sequential and immunity cases run on small stand-in circuits. Each planted patch has one ``[[fault]]`` entry, six in all. The hd sample took 221 s on 2 cores (``make hd_sample``, 444.5 s before) and the din0[3] stage sample 495 s (555 s before), because their 3 x 3 setup and hold tables stay whole. The clean-clone CI of commit d743c5a, pinned to 2 cores, took 28.1 minutes against 52.0: the fresh samples 755 s (1296 s before), the suite 266 s (430 s) and signoff 713 s (1692 s). Neither the 5-minute sample bar nor the 4-minute suite bar is met, and both stand in the pending row wuxcor:review:ci-budget.
     - ``tests/stage_share.test`` (comparison, sharing in both pin orders, pin table), ``tests/bench.test`` (macro-shared, macro-pin-table, macro-uncut-first), ``tests/sample.test``, ``tests/immunity.test`` (sample-indices, sample-against-curve); ``reports/ci_budget.txt``.
   * - R34
     - The per-corner line had no slack, and a tt total could pass while the per-corner figure did not.
     - Medium
     - Built. The playback is one bench and one row per stage cell and polarity (``playback_din0_3_low``, ``playback_din0_3_high``, ``playback_csb0_low``, ``playback_csb0_high``), each held to the specification's 20 mV. Run alone on one core they took 82.6, 53.6, 54.9 and 74.2 s, with the same errors as the single bench before (worst -15.68 mV). The fault ``table_step_read`` reruns only ``immunity_din0_3_high``. The guard is the sram_pins signoff figure at tt, 11 minutes on 2 cores. The same run gave 697 s (arcs 44, logic 2, rows 465, faults 186) against 1672 s before, 0.6 minutes over the line, which the next part's deck settings must recover; the pending row wuxcor:review:ci-budget holds the figure.
     - signoff rows ``immunity_*``; ``reports/ci_budget.txt``.

9. Room for three corners, part 2
=================================

This part builds changes 4, 5 and 6 of the plan's section 16 against R32 and R34, and
records the launch-path edges once per work folder. The table gives each finding and what
was built against it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32 (windows and steps)
     - Every deck forced a maximum step of its stop over 2000 and ran its whole bound window, 3.7 of 10.05 ns being the last measured event of a coupled session.
     - High
     - Built for the coupled, path, glitch pulse and immunity decks. The maximum step of a run is its fastest stimulus edge over a count of edge steps, and a coupled, path or glitch run stops a margin after the latest event that its session has measured or placed, with a settle check that runs it again over the bound if its pin, aggressor or pulse has not settled. ``wuxcor tolerance -part timing`` ran every pair of edge steps (0, 5, 2, 1) and margin (bound, 2, 1, 0.5 ns) on each kind's source decks and chose by summed seconds: coupled edge steps 2 with a 2 ns margin (0.70 of the earlier seconds), path edge steps 1 over the bound (0.70), glitch edge steps 1 with a 2 ns margin (0.55), and immunity its earlier step, because every looser step moved a pin-to-master delay by 5 to 15 ps. The windows gave less than the probe's 0.71 and 0.84: once the step follows the edges, the idle tail costs little, and two runs of the study ranked settings within a few percent of each other differently. Rebuilt at these settings, the committed reports moved by at most 0.1 ps (a 1401.6 ps slew of L800_S0.14, ``reports/delay_tt.txt``), 0.08 % points (a correlate span error), 0.0005 in a fitted factor (``lib/fit/din0_3_tt.txt``) and 0.2 ps or 0.2 mV in the glitch report; the curve file came out byte-identical. The other deck kinds keep their earlier windows and steps (pending row wuxcor:review:timing-kinds).
     - ``tests/tolerance.test`` (timed-settled-just-past, timed-unsettled-just-short, replace-timing, compare-volts, cheapest, timing-table-follows-study), ``tests/glitch.test`` (grouped-alone-study-bar); ``reports/tolerance.txt``.
   * - R32 (glitch processes)
     - The glitch pulse bench ran each of its 23 routes in an ngspice process of its own, half of its time loading the models.
     - High
     - Built. The routes of a pin, sorted by capacitance, share decks of at most three, each route with its own copies of the coupled stage. Two runs of csb0 over the 23 routes on one core took 262.0 s before and 182.5 s after (medians); decks of 2, 3, 4, 6 and 8 routes were tried. Against a deck per route, the peaks moved by at most 0.05 mV and a step run's Cq by at most 0.22 %.
     - ``tests/glitch.test`` (groups-by-capacitance, groups-equal-capacitance, grouped-equals-alone, grouped-garbled, grouped-missing, grouped-failed-run, grouped-command-open), ``tests/ngspice.test`` (nan and inf refused).
   * - R32 (playback)
     - Every playback bisection ran from 0 V to Vdd in 10 halvings.
     - High
     - Built. Each bisection starts from the table's value ±40 mV in 6 halvings (1.25 mV) and falls back to the full bracket, with all of its rules, where the flip lies outside. The four signoff benches ran 214 transients instead of 258, with 10 of 26 bisections falling back, most of them at the own-offset searches' offsets away from the least one. Every reported error moved by at most 1.12 mV, and the worst went from -15.68 to -15.62 mV.
     - ``tests/immunity.test`` (near-exact-low, near-exact-high, near-threshold, near-bracket-*, playback-vdd-keeps, near-stuck-*).
   * - R34
     - The sram_pins part of signoff at tt stood at 697 s on 2 cores against 11 minutes.
     - Medium
     - Met with little slack. A clean-clone CI of this part (979aeec) and one of part 1's last commit (71e86f0), each pinned to 2 cores and run side by side, took 1720 s and 1811 s. The sram_pins part of signoff took 597 s against 657 s (rows 334 against 432 s, faults 159 against 172 s), within the 11-minute line. An unpaired run of this part an hour earlier, when unchanged steps ran 1.2 to 1.4 times slower than at part 1's budget, gave 648 s. On one core each, in the paired runs, the correlate benches took 42.5 to 46.9 s against 52.8 to 59.2 s, the delay bench 19.6 s against 29.3 s, the glitch bench 47.4 s against 86.1 s and the four playback benches 163.6 s against 197.8 s together. Each correlate bench still records the launch edges again in its own work folder. The tt part of CI, 28.7 minutes, misses its 22-minute line, because the samples (903 s) and the suite (313 s) did not shrink, and the pending row wuxcor:review:ci-budget holds the figures.
     - ``reports/ci_budget.txt``.

10. Defects found after the parts
=================================

Each row is a defect filed against a part already built, what it was and what was built
against it; its story is in the commit messages.

.. list-table::
   :header-rows: 1
   :widths: 8 38 38 16

   * - Defect
     - Case
     - Fix
     - Covered by
   * - D1 (setup and hold between points)
     - 3 × 3 constraint tables missed 5 % or 2 ps between points by up to 12.5 times.
     - Ten slews a side; every interval checked, worst 0.65 of the bound.
     - ``constraints_*`` rows, ``tests/constraints.test``
   * - D2 (immunity placement)
     - Held high at 162.3 ps the table stood 46.8 mV above the least over placements.
     - Each width's placement is searched to 1.25 ps or a 320th of the width, the playback's too.
     - ``placements_din0_3_high`` row, ``tests/immunity.test``
