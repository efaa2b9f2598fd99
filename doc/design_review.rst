Design review
=============

The first table holds the findings of the document Design review, which was made on the plan before any
design work by reviewers who had only the specification and the plan. The second holds the cases of a second
reading of the plan, filed as an issue. Each row names the failing case, its severity, the fix and the test
or run that covers it. Where the covering part is not built yet, the row says so and the part stands on
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Recognition of dfxtp_1 from the CDL over the whole netlist. The slave pass gate joins M1 and S0, so one
       loop of four nets is found and no master loop exists to probe.
     - high
     - Loops are found one clock phase at a time with the devices held off in that phase removed. Two latch
       stages holding in opposite phases make an ``ff``.
     - Unit tests ``Recognise.*`` on the CDL and the extracted netlist of dfxtp_1 and dlxtp_1, expecting
       {M0, M1} then {S0, S1} and one latch loop, and the agreement of both netlists in ``settle recognise``.
   * - R2
     - dlxtp_1 setup at 0.01/0.01 ns measures GATE falling to Q, an edge that never occurs, so the deck is
       void and the cell is lost.
     - high
     - The constraint criterion follows the output events that the function expects (pushout, data-to-output
       pushout, or pass-fail with a disturbance bound).
     - ``ConstraintStates.LatchSetupIsDataPushoutAndHoldIsStill``,
       ``ConstraintStates.RemovalIsStillAndRecoveryIsClockPushout`` and
       ``ConstraintStates.ClockGateSetupByGateEdge`` give each state its criterion from the function. The deck
       tests ``ConstraintDeck.FlipFlopSetupOnClockPushout``, ``ConstraintDeck.LatchSetupOnDataPushout`` and
       ``ConstraintDeck.LatchHoldOnStillOutput`` return a finite value for each row, and the sign-off's setup,
       hold, recovery, removal and pulse items run on every written table.
   * - R3
     - On the capture side of the balance Q never switches, so the resolution time cannot be measured there.
     - high
     - A flip-flop is preset to the opposite value by a preceding cycle. A latch and a clock gate are timed on
       the storage-node difference. Offsets are taken from the closing edge.
     - Both sides of one data edge start from the data's old value, and every run is timed on the storage
       nodes (Method, section Resolution time). ``fit::require_monotonic`` makes a sweep whose resolution
       time does not grow on every edge and side an error (``Fit.NonMonotonicSweep``), and it runs on every
       cell, so the sweeps of dfxtp_1 and dfrtp_4 in CI and of dlxtp_1 in the release runs give finite,
       monotonic times on both sides. ``Metastability.LoopStimulusOfTheSixCells`` fixes the closing edge and
       the side on which each output crosses.
   * - R4
     - A 48-step balance bisection passed through ``$&`` substitution, which keeps six digits, so the balance
       found was a rounding boundary and the fit mispredicted a point at 1e-18 s by 23%.
     - high
     - Coarse part plus residual, re-anchored every step, results printed at ``numdgt`` 17, the floor measured
       with plus and minus delta pairs and repeated with a perturbed time step.
     - ``Metastability.RoundTripKeepsEveryMeasuredNumber`` requires the printed balance to keep at least 15
       significant digits and to differ from its six-digit rounding. The repeat with a perturbed step runs on
       every cell but lands 1.6e-14 to 6.4e-14 s away, far outside the floor, and stands on
       ``signoff/pending`` as ``settle:metastability:balance_repeat``.
   * - R5
     - Points at offsets of 0.56 to 10 ps lie outside the logarithmic range, where the law is 35% off at
       10 ps, so the worst-point check fails a clean cell.
     - high
     - The sweep and the points withheld from the fit lie inside the validity window only.
     - ``Fit.FloorAndValidityWindow`` keeps and drops points just either side of each window limit, and
       ``make check-metastability`` gates the unseen offsets of dfxtp_1 and dfrtp_4 in CI
       (``Metastability.UnseenOffsetBound`` puts errors just past and just inside the bound).
   * - R6
     - Inside the window the width is under 0.6 ps, so a 2 ps bound cannot fail, and a fit that uses log10
       for both fitting and prediction agrees with itself.
     - high
     - Predictions are judged on the time axis, tau is measured a second time from the divergence of two
       runs within 15%, and MTBF is compared with a hand calculation.
     - ``make check-metastability`` compares the divergence tau with the fit in CI (``Fit.DivergenceTau``,
       ``Fit.TausAgree`` and ``Metastability.DivergenceTauBound`` just past 15% either way), and the planted
       fault ``log10_fit`` is caught by it. The MTBF hand calculation comes with the datasheet
       (``settle:views:datasheet``).
   * - R7
     - Icarus 13 ignores ``$setuphold`` and ``$width`` with a warning, so no Icarus testbench can see a
       timing check fire.
     - medium
     - Icarus proves that the models compile and that Q moves at the path delay. The check values are proved
       in OpenSTA.
     - ``make check-sta-checks`` proves the SDF's setup and recovery values in OpenSTA (``sta/checks.tcl``).
       The models' own values, read at the template's middle slews, are listed as
       ``settle:views:verilog_checks``.
   * - R8
     - At 8.4 s of model loading a deck, six cells at three corners need 147 to 198 minutes on 2 cores.
     - high
     - One deck a worker for all of its points on a cell, a fixed sample in CI, ``[[rebuilt]]`` holding the
       committed library to the fresh sample.
     - The CI time of every landing. Every point of a worker on a cell goes into one deck
       (``decks/cell.sp``), and the ``.meta`` file records the runs of each arc. The CI sample is dfxtp_1 and
       dfrtp_4. The clear arc of dfrtp_4, measured in four side states and refined from 7 by 7 to 9 by 9, is
       the largest item so far (1156 of the cell's 1337 transients, 426 s on four workers in ``make sample``).
   * - R9
     - The ss and ff corners stand on the pending list until built, so no release can be cut, although
       ``signoff run --release`` would allow such rows.
     - medium
     - None. No release is cut while the list holds a row.
     - The pending list printed by CI.

Second review
-------------

These cases were found by reading the plan and the specification. None of the parts they concern is built
yet, so no case has been simulated here. Each rule below goes into the part when it is built, and each case
stands on ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - 1
     - A dfxtp_1 synchroniser at 200 MHz allowing 5 ns: after CLK falls the slave loop holds the undecided
       value and resolves with its own tau, which the plan never measures. MTBF from the master's tau alone
       can be overstated by about 1300 times for a slave tau of 80 ps.
     - high
     - Measure the slave loop's tau at the clock's falling edge too, and split the MTBF exponent between
       master and slave by the stated clock's high and low times, for every stage.
     - ``settle metastability --loop slave`` measures the slave loop at the falling edge, and
       ``make check-metastability`` gates dfxtp_1's (``Metastability.SlaveLoopStimulusOfTheFourFlipFlops``,
       ``Metastability.SlaveBracketOnOneSideFails``, ``Metastability.SlaveRunJudged``). The four slave loops
       miss their load checks and more, and stand on ``signoff/pending`` as
       ``settle:metastability:slave_loop``.
   * - 2
     - sdfxtp_1 SCE setup needs different times with D=0, SCD=1 and with D=1, SCD=0, but one table holds one
       state. Measuring the easier state accepts an edge that captures the wrong value in the other.
     - high
     - Bisect each constraint in every side state where a wrong capture is visible, stored value included,
       keep the largest for each slew pair, and make the direct check cover the same states.
     - ``ConstraintStates.ScanEnableHasBothDataStates``, ``ConstraintStates.DataEnableHasBothStoredValues``
       and ``ConstraintStates.FlipFlopSetupHasBothStoredValues`` list the states, ``ConstraintPick.*`` and
       ``ConstraintDriver.LargerStateAtEveryPair`` keep the largest in either order, and the own check tries
       every state at every check point. The ``.meta`` file names the state of each entry (``largest``).
   * - 3
     - T0 includes the output delay at the load of the sweep. At the lightest load, a user net adding 200 ps
       makes the true T0 about 22 times the published one.
     - high
     - State the load, slews and data edge of the sweep, publish the worse edge, and have the datasheet
       correct t_r for the clock-to-Q delay at the actual load.
     - T0 is written with its load, slews and data edge in the ``.meta`` file, and the load check compares
       the window widths at the largest and smallest loads in CI (``Metastability.LoadBound``). The
       datasheet's correction for the actual load waits for the datasheet
       (``settle:metastability:t0_conditions``).
   * - 4
     - Judging window predictions on the time axis within 5% of t_r allows one whole tau at 1.3 ns, so a width
       wrong by 2.7 times passes.
     - high
     - Compare predicted and direct window widths as a ratio at each withheld resolution time, worst within
       5%, and keep the time bound for clock-to-Q.
     - ``Fit.WidthRatios`` and ``Metastability.WidthBound`` (5.01% and 4.99% either way), and the width
       gate of ``make check-metastability`` in CI.
   * - 5
     - A 3 by 3 constraint table has four cells, and one off-grid direct bisection checks one of them.
     - medium
     - Bisect at the centre of every cell of each constraint table, judge the worst, and add grid points where
       it misses, as for the delay tables.
     - The own check (Method, section Constraint check) tries every cell centre and every grid-line middle
       in every state, refines where one misses, and gates the CI sample through ``make check-constraints``.
       ``ConstraintDriver.OptimisticMiddleJustPastTheBoundIsRefined`` and its three siblings put a table
       value just past and just inside the bound on either side.

Third review
------------

A third reading of the plan, by one reviewer with only the specification and the plan, found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - T1
     - The two sides of a flip-flop's sweep start from different stored values, and charge sharing at the
       closing edge moves the balance by about the whole window.
     - high
     - Both sides of one data edge start from the same stored value.
     - The sweeps of dfxtp_1 and dfrtp_4 in CI, whose sides must each be monotonic (``Fit.NonMonotonicSweep``),
       and ``Metastability.LoopStimulusOfTheSixCells``.
   * - T2
     - The kit's dfxtp_1 setup fall differs by 216 ps between neighbouring data slews, so a fixed bracket of
       50 ps either side of the neighbour holds no answer.
     - high
     - The bracket is widened by doubling on its wrong side, for 8 doublings at most, and ends that still
       agree are an error.
     - ``ConstraintSearch.StepOf250PicosecondsFromZero`` (two doublings),
       ``ConstraintSearch.StepJustInsideTheLastDoubling`` and ``ConstraintSearch.StepJustPastTheLastDoublingFails``
       (0.3 ps either side of the reach of 8 doublings), and ``ConstraintSearch.StepBelowTheRange``.
   * - T3
     - A 5% width ratio is 3.2 ps of t_r, and the fits drift over the window.
     - high
     - The window ends a hundred floors out, and fit residuals stay under 1.5 ps.
     - ``Fit.ResidualLimit`` (1.51 and 1.49 ps), ``Fit.FloorOnOneSideGrowingApart``, ``Fit.FloorAndValidityWindow``
       and the width gate in CI. The window ends a thousand floors out (review of the metastability as built).
       A loop whose residuals exceed 1.5 ps is left out of the Liberty and stands on ``signoff/pending``.
   * - T4
     - T0 chosen at t_r = 0 publishes the optimistic edge.
     - high
     - One tau over both edges and sides, T0 per edge, widths compared at the middle resolution time.
     - ``Fit.PublishedEdgeFollowsT0`` (unequal intercepts in both orders), ``Fit.T0AndWidthByHand`` and the
       load check on dfxtp_1 in CI.
   * - T5
     - Cell centres alone miss curvature that cancels at the centre (the kit's dfxtp_1 setup rise is 6.2 ps
       optimistic at a grid-line middle).
     - medium
     - Grid-line middles are checked as well as centres, each by two trials at the ends of the bound.
     - ``ConstraintPoints.SixteenOnAThreeByThreeTable``, the four ``ConstraintDriver`` cases just past and
       just inside the bound, and ``make check-constraints`` on the CI sample.

Review of the constraints as built
----------------------------------

The constraints were built with eight departures from the plan's section Constraints:

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Change
     - As built
   * - C1
     - Where the output stands still, the output is judged by how far it leaves the span between its level at
       the timed edge and its final level, and the storage nodes only by where they settle. Judged over the
       whole trial, a master node that the closing pass gate still couples to D bumps by more than a tenth of
       the swing and recovers, which made the hold of dfxtp_1 about 300 ps at a 1.5 ns clock slew.
   * - C2
     - A pulse is two full ramps of its slew that cannot overlap, so the narrowest pulse is one full ramp
       between thresholds, plus 1 ps. Where it passes, the table holds it. A pulse interval that joins such a
       width to a measured one is split where the line of the held widths reaches the measured width.
   * - C3
     - A worker runs one deck a stage (delay tables, capacitance, constraint bisections, checks, bisections of
       missed points), each loading the models, rather than one deck for all of its work on a cell. Replaced
       by one session a worker (Review of the trials as built).
   * - C4
     - The CI sample takes its constraint grids from its committed files and confirms each grid point
       (Method, section Constraint check), while every check point is checked afresh.
   * - C5
     - Constraint trials let the time step grow to 100 ps between edges.
   * - C6
     - The own check's bound is taken on the true constraint, so its two trials lie at v/(1 - 5%) and
       v/(1 + 5%) (or 2 ps either side), the upper one in every state and the lower one in at least one.
   * - C7
     - ``settle check-constraints`` fails CI when a table of the sample ends in a miss. A table of another
       cell that still misses is left out of its Liberty and listed on ``signoff/pending``.
   * - C8
     - Recovery and removal are bisected with the clock stopped under the clear and after one clock cycle under
       it, each entry the larger. The stopped clock alone left dfrtp_4's recovery up to 40 ps optimistic. Added
       after the review below.

One reviewer who read only the specification and the plan judged them, and ran decks of their own on the
extracted dfxtp_1 with criteria and trial windows of their own, not the project's. The findings and what was
done with each:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Finding
     - Failing case
     - Severity
     - Outcome
   * - F1
     - C5, steps of up to 100 ps between edges: at default tolerances the reviewer's setup of dfxtp_1 moved by
       8.8 ps at slews 0.01/0.01 ns and 10.1 ps at 1.5/0.01 ns against a 5 ps limit.
     - high
     - The trials run at ``reltol=1e-4`` and ``chgtol=1e-18``. There, six bisections of setup and hold at the
       slew corners moved by 0.4 ps at most. ``ConstraintStepLimit.MovesNoValueBeyondTheResolution`` runs
       three bisections (both criteria of the flip-flop's setup and the latch's data pushout) at both step
       limits in every CI run and fails past one resolution.
   * - F2
     - C4, the CI budget: the sample's own check alone is about 1200 trials a dfxtp_1 table.
     - high
     - A seeded run confirms each grid point in a far run and two trials, and a state below the table ends
       after one. The check keeps every point and state, because it is the gate, and its lower trial runs
       first in the state that set the nearby table entry. Sharing far runs between checks was tried and
       dropped, because it moved the recovery checks of dfrtp_4 by up to 2 ps. The CI time of the landing is
       given in its closing note.
   * - F3
     - C4 leaves the unseeded path out of CI, and a sample table missing from the committed file would fall
       back to full cost unnoticed.
     - medium
     - The unseeded search is tested against known verdict functions (``ConstraintSearch.*``,
       ``ConstraintDriver.*``, ``ConstraintDriver.SeededRunConfirmsAndRebisectsWhatMoved``). A seed file
       without one of the cell's tables is now an error.
   * - F4
     - C3, each stage reloads the models: up to 14 loads a worker and cell.
     - medium
     - Not changed. A session that stays open across stages (ngspice's pipe mode) would change the job
       control of every deck and is left for a later issue. The loads are counted in the core-minutes of the
       benchmark.
   * - F5
     - C2, the split at a pulse table's kink: on the reviewer's pass-fail criterion, the chord of the interval
       after the split is 13.6 ps (8%) high near the kink, while the interval's middle passes.
     - medium
     - Not changed. The error is pessimistic, and no check point sees it, because the check points are the
       middles of the intervals. It is named in the closing note of the constraints issue.
   * - F6
     - C2, where v - b is narrower than the narrowest full-swing pulse, the lower trial cannot be built and is
       counted as failing without a run.
     - low
     - Kept, and written in the method: no pulse narrower than that can be run, so the true width as defined
       there cannot lie below it.
   * - F7
     - C7, the gate reads only the tables that a ``.meta`` file lists.
     - medium
     - A voided deck stops ``settle characterise``, and with it CI. The ``.meta`` file now gives the count of
       the cell's tables (``constraints``), and ``settle check-constraints`` fails unless every one is listed
       (``CheckConstraints.MissingOrShortCountFails``).

C1 (the still criterion judging storage nodes where they settle) and C6 (the bound taken on the true
constraint, upper trial in every state, lower in at least one) drew no finding.

Review of the metastability as built
------------------------------------

The metastability was built with these departures from the plan's section Metastability, each with the
measurement that led to it (Method, section Metastability):

* The data edge is a behavioural ramp and the time step is held at 5 ps, so that nearby offsets share their
  time points. With the adaptive step the pairs of dfxtp_1 settled alike at 1e-17 s.
* Every run is timed on the storage-node difference at the level the output has at its threshold in the
  first pair, because the output of dfxtp_1 crosses early on a falling D.
* The validity window starts two tau after the end of the closing clock ramp, and ends a thousand floors
  from the balance instead of a hundred, because nearer the floor neighbouring runs jump by up to 3 ps.
* The floor is judged on each side of a pair in both directions.
* The repeat with a perturbed step is reported and listed, because it moves the balance by 1.6e-14 to
  6.4e-14 s on every cell.
* A window edge keeps its closest run within 1 ps when the secant search circles near the floor.

One reviewer who read only the specification, the plan and that amendment judged them, without runs. The
findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Case
     - Finding
     - Severity
     - Outcome
   * - M1
     - The playback assumes that the balance carries over to another deck and netlist, so a changed stop time
       or time point would put both runs of a pair on one side of a clean cell.
     - high
     - The playback decks are the characterisation decks on the second extraction, with the same time points
       and stop time, and on a clean extraction the two netlists are the same text. A pair that settles alike
       misses its gate, so such a change fails loudly. The largest load, whose runs go on longer, has its own
       bisected balance. A second bisection on the reference netlist with a bound on the distance between
       the balances is not built and stands on ``signoff/pending`` (``settle:metastability:second_balance``).
   * - M2
     - The playback no longer times clock-to-Q at the output, which the specification names, so an output
       that leaves the logarithmic law is not seen.
     - high
     - Kept open on ``signoff/pending`` (``settle:metastability:output_timing``). The reason for timing the
       nodes is measured (the output of dfxtp_1 crosses with a node difference of 0.05 V at 1e-22 s on a
       falling D), and the output's own crossing is not gated.
   * - M3
     - The latch's side and origin: its output follows the data while it is open, and its resolution time
       has no undisturbed delay subtracted, unlike the other cells.
     - medium
     - The side is taken from the runs, not assumed: when the first run of the first pair shows no output
       crossing, the other run sets the level. The latch's resolution time is counted from the closing edge,
       and its T0 is stated with that origin in the ``.meta`` file.
   * - M4
     - On the side that keeps its value the node difference passes the level on its way towards balance,
       and a first crossing would not depend on the offset.
     - medium
     - The level is timed at its last crossing (``cross=last``), after the difference has come back, and
       every sweep must grow monotonically (``Fit.NonMonotonicSweep``).
   * - M5
     - The window start has no stated origin and may leave too few decades for a fit with five unknowns.
     - medium
     - The start is counted from the clock's threshold crossing, in the same time as t_r. Fewer than two
       decades inside the window is an error, and a fit with no more points than unknowns throws
       (``Fit.GarbledSweep``).
   * - M6
     - The perturbed-step repeat is a permanent pending row, its doubling has no count, and nothing tests
       that distances from the balance do not depend on the step.
     - medium
     - The doubling is capped at 24. Repeating the window pairs around the perturbed balance and gating
       their resolution times is not built, and the repeat stands on ``signoff/pending``
       (``settle:metastability:balance_repeat``).
   * - M7
     - A window edge kept 1 ps from its resolution time is a width error of 1/tau, 1.6% at the smallest
       tau measured (62.7 ps, edfxtp_1), not 1.4%.
     - low
     - The method states the bound with the smallest tau. Interpolating between the two runs that bracket
       the resolution time is not built.

Review of the trials as built
-----------------------------

The operating-point start, the early end and one session a worker (plan, section Decks) were built with these
departures, each with the run that led to it (Method, section Constraints):

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Change
     - As built
   * - P1
     - Each task first runs a preface, the whole stimulus with its preceding cycles stopped at the time that
       maps to the trial's time zero, and every trial holds each node of the cell that is not an input or a
       supply at the preface's level while its operating point is solved. With ``.nodeset`` on the storage
       nodes alone, dfxtp_1 setup with D falling at 10 ps and 1500 ps came out 7.8 ps from the full runs,
       because the floating node a_561_413 stands at 2.109 V after the preceding clock edge and at 1.799 V at
       the operating point.
   * - P2
     - A prefaced trial has no lead of its own: its time zero lies 1 ns after the end of the last preceding
       edge of the related pin, and the timed edge half a slot plus the constrained ramp later. The preceding
       slots have a length of their own, set by the related slew alone, so that one preface serves every
       constrained slew of a related slew and side state in a table.
   * - P3
     - The storage nodes are judged at the earliest start of the constrained ramp, and only those of loops
       that hold their level there. A loop that the inputs set can still be on its way 1 ns after the
       preceding edge (the master of dfxtp_1 at 1.56 V with 10 ps slews on hold with D falling).
   * - P4
     - The circuit of a session has as many edges an input as the full stimulus, which the prefaces play.
   * - P5
     - Capacitance integrates the source current from the start of the ramp to its end, at the smallest slew
       of the cell's delay grid. The source is ideal, so the pin has settled when its ramp ends.

One reviewer who read only the specification, the plan and an amendment stating P1 to P5 (P2 and P3 then
placed time zero at the end of the preceding ramp and judged every storage node) judged them, without runs.
The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Case
     - Finding
     - Severity
     - Outcome
   * - T1
     - At a fast constrained slew the earliest ramp start lies only half a ramp after time zero, where a loop
       that the preceding edge opened can still be switching, so the storage check would void tables that
       should stand.
     - high
     - Found true: dfxtp_1 hold with D falling at 10 ps and 10 ps voided with a master node at 1.563 V. Time
       zero was moved 1 ns after the preceding edge (P2) and only holding loops are judged (P3). Covered by
       ``EarlyTrials.BracketAtTheWideningLimitKeepsTheRampInside``, which runs dfxtp_1 setup and hold at both
       limits of the bracket at 1500 ps and 10 ps in both stored states, and
       ``SessionTables.StorageAtTheWrongRailVoidsItsTableAlone`` for a stored level at the wrong rail.
   * - T2
     - The prefaces are transients of their own, so a budget of trial counts times a trial's time undercounts.
     - high
     - Every preface is counted with its task's transients (``runs`` in the ``.meta`` file) and prints its
       own line, prefaces are shared across constrained slews (P2,
       ``EarlyTrials.BracketAtTheWideningLimitKeepsTheRampInside`` counts them), and the benchmark gives the
       runs and core-minutes of whole cells (Benchmark, section Constraint trials).
   * - T3
     - The own check shares the prefaced trials, so an error in the preface (a node left out of the hold)
       shifts table and check together.
     - medium
     - Covered for the cases of ``EarlyTrials.AgreeWithFullRunsAtTheSlowConstrainedCorner``, which compares
       with full runs. A planted patch that drops one held node is not built and stands on
       ``signoff/pending`` (``settle:constraints:preface_fault``).
   * - T4
     - A preface shared by all offsets is right only if the preceding cycles do not move with the offset.
     - low
     - Only the constrained pin's edge of the moved slot moves with the offset, and the preface stops before
       its earliest start. No test beyond the equivalence of early and full runs.
   * - T5
     - The delay tables keep the ``.nodeset`` start that P1 shows to be wrong for a constraint trial.
     - medium
     - The delay points run their own preceding slots from the start of the stimulus, so the ``.nodeset``
       sets only the loops that those slots then overwrite. Not measured against longer histories.
   * - T6
     - Capacitance over the ramp alone depends on the slew at which it is taken.
     - low
     - The slew is named (P5, the smallest of the delay grid, as before). The second simulation of
       ``settle check-capacitance`` compares each edge and the sense of rise against fall
       (``CapacitanceByEdge.ClockOfDfxtp1AgreesWithSecondSimulation``,
       ``CapacitanceByEdge.SwappedCopyFailsTheCheck``).
   * - T7
     - The amendment placed time zero twice, and did not say how the hold lets go.
     - low
     - Time zero is defined once (P2), and the hold is a step off at the first time step (``time < 1e-15``).
   * - T8
     - A delay table run after a constraint table in the same session could keep the hold switched on.
     - low
     - Every delay and capacitance table switches the hold off (``SessionTables.PointsLetGoOfTheHeldNodes``).

The fourth review's cases of the trials are covered as follows. U1: the trial measured on dfxtp_1 setup and
dfrtp_4 removal and the recount (Benchmark, section Constraint trials). U2: the early end counted from the
later of the timed edge and the end of the constrained ramp gives the table values of full runs on dfrtp_4
removal, dlxtp_1 hold and dlclkp_1 hold at the slow constrained corner
(``EarlyTrials.AgreeWithFullRunsAtTheSlowConstrainedCorner``), and misses by 43.75 ps at the fast one
(``EarlyTrials.EndCountedFromTheFarRunCutsTrialsNearTheBoundary``, W1 below). U4:
``EarlyTrials.BracketAtTheWideningLimitKeepsTheRampInside`` and
``SessionTables.StorageAtTheWrongRailVoidsItsTableAlone``, with ``Session.ErrorVoidsOnlyItsTable`` for a
session whose other tables stand.

On whole tables the own check refined the trials of the operating-point start far past the grids of full runs
(dfxtp_1 seeded from its committed file reached 4520 tasks in its third round, against 1364 in its first), and
dlclkp_1's hold with GATE rising still missed at 18x14. The next section gives the cause.

Review of the trials on whole tables
------------------------------------

The trials were then compared with full runs entry by entry on two seeded tables (Benchmark, section
Constraint trials), and the plan was changed as follows:

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Change
     - As built
   * - W1
     - The early end is off. Counted from the later of the timed edge and the end of the constrained ramp with
       the far run's settling, it judges a trial near the boundary while its storage nodes recover. On
       dlclkp_1's hold with GATE rising at 10 ps slews, a trial at -30 ps pulls a_476_413 down to 0.93 V and is
       judged 109 ps after the clock ramp at 1.37 V, where the whole slot sees it back at 1.8 V. The table value
       came out -12.5 ps against -56.25 ps, and the whole seeded table up to 56.5 ps above full runs at GATE
       slews up to 500 ps.
   * - W2
     - The operating-point start without the early end gives exactly the values of full runs on dfxtp_1's
       setup with D rising (9x7) and hold with D falling (7x6), dfrtp_4's removal (3x3) and dlclkp_1's hold
       with GATE rising (10x7), and each passes the own check in its first round. It took 0.73, 0.65, 0.97 and
       1.05 of the processor time of full runs. On dfxtp_1's whole sample it took 0.77 and moved four entries
       of the setup with D falling by 0.25 to 0.64 ps.
   * - W3
     - Full runs stay the default for every table, and the operating-point start is kept as an option that no
       written library uses.

One reviewer who read only the specification, the plan and an amendment stating W1 to W3 (with the dlclkp_1
figures alone for W2) judged them, without runs. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Case
     - Finding
     - Severity
     - Outcome
   * - R1
     - With full runs the CI stays near the 63.6 minutes measured on 2 cores before the change, over the
       specification's 60, and the amendment sets no budget.
     - high
     - Found true: ``.ci/run`` on 2 cores took 82 minutes at commit 7be9a10 with dfxtp_1 and dfrtp_4 in the
       sample. Following the plan's rule for a CI past 50 minutes, dfrtp_4 left the sample and is signed off
       from its committed file, and the CI took 33 minutes at commit bbcf794 (Benchmark, section CI sample). The
       cut stands on ``signoff/pending`` (``settle:ci:sample``).
   * - R2
     - The trial at -30 ps disturbs a storage node by half the swing and passes, so the still criterion
       either reads the end of the run only or lets the clock gate's output glitch.
     - high
     - The still criterion judges the output's excursion over the whole run and the storage nodes where they
       settle (C1 of the review of the constraints as built). In that trial GCLK stays between -4 mV and
       12 mV and the other storage node below 20 mV, so the full runs' value is kept.
   * - R3
     - The cost rests on one table of a cell outside the CI sample, seeded only.
     - medium
     - dfxtp_1's setup and hold and dfrtp_4's removal were measured as well, and dfxtp_1's whole sample
       (W2). Runs from scratch are not measured on whole tables.
   * - R4
     - The equivalence test sits at a corner where the early end agrees.
     - medium
     - ``EarlyTrials.EndCountedFromTheFarRunCutsTrialsNearTheBoundary`` runs dlclkp_1's hold at the fast
       constrained corner, where the operating-point start must agree and the early end is a listed miss
       (``settle:constraints:early_end``). The four tables at every corner are not covered by a test.
   * - R5
     - A preface shared across slew pairs or side states, and the option reaching a written library, are
       risks of the operating-point start.
     - medium
     - A preface is shared only by tasks with one related slew and side state, whose preceding slots do not
       depend on the constrained slew (P2). The ``.meta`` file does not record the kind of trial, and nothing
       but the default stops the option from reaching a library.
   * - R6
     - An early end known to be wrong is kept as an option, with a test that fails once it agrees.
     - medium
     - Kept as built and listed as a miss, which is how the project keeps a failing case. The row holds
       every release until the early end is mended or dropped from the plan.
   * - R7
     - A sound early end would judge the trial's own waveform: a fail is final once the output's excursion
       passes a tenth of the swing, and a pass once every node has come within a small band of its rail;
       any other trial runs the whole slot.
     - medium
     - Not built. It stands with the early end's row on ``signoff/pending``.
   * - R8
     - A full run also judges at a fixed time, where a trial in the last bracket may not have resolved.
     - low
     - Not changed. The slot leaves at least 1 ns after the later edge, and no longer settling has been
       measured.
   * - R9
     - The plan's sections Decks, Constraints and Budgets still describe the early end and the third of the
       cost.
     - low
     - The plan is not edited here. This section, Method (section Constraints) and Benchmark (section
       Constraint trials) give what is built.

Metastability by data edge
--------------------------

The fourth review's cases of the metastability are covered as follows. U5: the Liberty carries the envelope of
the two edges, the larger tau with the larger T0 (``Fit.EnvelopeOfTheTwoEdges``, with the two on different edges
in both orders and on one edge, whose window it checks against either edge's from 0 to 10 ns). dfrtp_4 at tt
is such a split case, with tau from its falling edge and T0 from its rising one. The datasheet's choice of edge
at each clock is not built (``settle:views:datasheet``). U3: the latch and the clock gate are timed from the
closing edge until the storage-node difference reaches half the supply, and a latch whose nodes never get
that far apart fails with a message (``Metastability.LatchWhoseNodesNeverReachHalfTheSupplyFails``, dlxtp_1
with one net as both storage nodes). The runs of the six cells at tt (Method, section Metastability) cover the
rule on dlxtp_1 and dlclkp_1. dlclkp_1's load check passes (1.025), and dlxtp_1's still misses with a ratio of
0.538 (``settle:metastability:sky130_fd_sc_hd__dlxtp_1:load``), so half-supply timing does not remove the
load's effect on that latch.

Review of the metastability checks as built
-------------------------------------------

The balance checks, the half-supply timing and the output's clock-to-Q were built with these departures from
the plan, each with the runs that led to it (Method, section Metastability):

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Case
     - Departure
   * - A1
     - A flip-flop is timed at the median storage-node difference at the output's crossing over the pairs of
       the validity window, which are run again at it, and not at the level of the pair at 1 ps. At the 1 ps
       level the output's clock-to-Q at the unseen offsets lay 2 to 3% under the model on a rising D and up to
       14.8% under it on a falling D (sdfxtp_1).
   * - A2
     - The load check keeps the sweep's level and undisturbed delay on both loads, because the level taken
       afresh at the largest load is 1.79991 V of 1.8 V on dfxtp_1.
   * - A3
     - The output stage of a latch and a clock gate is taken on the sweep's pair nearest the balance, on the
       side where the output crosses after the closing edge, and not on an undisturbed run.
   * - A4
     - The repeat and the second balance are bisected to a quarter of the floor. The repeat's sweep points
       are the nearest, middle and farthest distance of the window on both sides.
   * - A5
     - The output's crossing is gated at the unseen offsets where it still grows with the logarithm, by the
       floor's rule between neighbouring offsets, and listed at the others.

One reviewer who read only the specification, the plan and an amendment stating A1 to A5 with their figures
(A5 then listed a crossing whose steps to both neighbours lay outside half to one and a half of tau ln 10)
judged them, without runs. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Case
     - Finding
     - Severity
     - Outcome
   * - R1
     - The level is fitted to the points that the output gate judges, so the gate passes by construction.
     - high
     - Partly true. The level is the median over the sweep's own pairs, which the fit sees, and the unseen
       offsets lie halfway between them and are run on the reference netlist, so no unseen point sets it. The
       median does take up a constant offset between the output's and the nodes' timing, so the gate tests
       the slope and the bend of the output's crossing against the model and not that offset. The errors at
       the 1 ps level are given in Method (section Metastability, Resolution time).
   * - R2
     - T0 follows the level, and the window width is never checked at the output, so a T0 wrong by a large
       factor can pass.
     - high
     - Found true and not built (``settle:metastability:output_widths``). dfxtp_1's T0 went from 37.3 to
       26.9 ps on a rising D with the level, its tau by less than 0.1 ps.
   * - R3
     - A negative output stage of a latch credits resolution that has not happened, because the output sits
       at its threshold.
     - high
     - Found true for dlxtp_1 on a rising D (-941 ps) and not built: the output stage stands in the
       ``.meta`` file and no datasheet uses it yet (``settle:metastability:latch_output_stage``). dlclkp_1's
       stages are 55.1 and 19.0 ps.
   * - R4
     - The load check no longer looks at the output at the largest load.
     - high
     - Found true and not built (``settle:metastability:load_at_output``).
   * - R5
     - The growth rule removes the points that would fail: a crossing 100 ps off the model in the middle of a
       side steps out of the band to both neighbours and is listed.
     - high
     - Found true. A crossing is now listed only when every step to a neighbouring crossing grows by less than
       half of tau ln(ratio), so a step above the band still counts as growth and such an outlier is gated
       (``Fit.OutputCrossingsThatGrowWithTheLogarithm``). With this rule the last stalled crossing of dlclkp_1
       after a falling GATE is gated and misses by 110 times its bound
       (``settle:metastability:sky130_fd_sc_hd__dlclkp_1:output_timing``). An end offset with one neighbour
       can still be listed when it lies early enough against it (``Metastability.OutputTimingEscapeAtTheEnd``,
       ``settle:metastability:output_growth_rule``).
   * - R6
     - The side that keeps the old value is never checked at the output.
     - medium
     - Found true and not built (``settle:metastability:keep_side_output``).
   * - R7
     - The repeat is bisected below a floor measured at another step, and sdfxtp_1's miss sits at a thousand
       floors, where runs jump by up to 3 ps.
     - medium
     - Not built (``settle:metastability:perturbed_floor``). The repeat's bisection ends within its 60 steps on
       every cell. sdfxtp_1's miss stands (``settle:metastability:sky130_fd_sc_hd__sdfxtp_1:repeat``).
   * - R8
     - The window's outer end now depends on the level.
     - low
     - Found true: on dfxtp_1's falling D the decade at 1e-15 s left the window at the median level. Not
       changed.

Verilog models
--------------

The first review's R7 (Icarus ignores timing checks) is covered as follows. Icarus 13 compiles every model
with ``-gspecify`` and prints "Timing checks are not supported." for each ``$setuphold``, ``$recrem`` and
``$width``, which ``verilog/check_models.sh`` accepts and no other message. The testbenches under
``tests/cases/verilog/`` check the function and each module path's delay within 1 ps of a table entry, and
``Verilog.CheckModelsCatchesPlantedFaults`` shows that swapped rise and fall delays, an inverted next state, a
further compiler warning and a model cut short each fail the check. ``sta/checks.tcl`` proves in OpenSTA the
check values of the SDF view, which are read at each instance's own slews. The models' values are read at the
template's middle slews and are not proved, so they stand on ``signoff/pending``
(``settle:views:verilog_checks``).
