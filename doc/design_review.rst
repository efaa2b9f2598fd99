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
     - Not built yet: the constraint decks, listed as ``settle:constraints:setup_hold``.
   * - R3
     - On the capture side of the balance Q never switches, so the resolution time cannot be measured there.
     - high
     - A flip-flop is preset to the opposite value by a preceding cycle. A latch and a clock gate are timed on
       the storage-node difference. Offsets are taken from the closing edge.
     - Not built yet: the resolution deck, listed as ``settle:metastability:fit``.
   * - R4
     - A 48-step balance bisection passed through ``$&`` substitution, which keeps six digits, so the balance
       found was a rounding boundary and the fit mispredicted a point at 1e-18 s by 23%.
     - high
     - Coarse part plus residual, re-anchored every step, results printed at ``numdgt`` 17, the floor measured
       with plus and minus delta pairs and repeated with a perturbed time step.
     - Not built yet: the balance deck, listed as ``settle:metastability:balance``. The six-digit limit of
       ``$&`` was seen again in this project's decks (``echo`` of a vector prints 1.23457E-10).
   * - R5
     - Points at offsets of 0.56 to 10 ps lie outside the logarithmic range, where the law is 35% off at
       10 ps, so the worst-point check fails a clean cell.
     - high
     - The sweep and the points withheld from the fit lie inside the validity window only.
     - Not built yet, listed as ``settle:metastability:fit``.
   * - R6
     - Inside the window the width is under 0.6 ps, so a 2 ps bound cannot fail, and a fit that uses log10
       for both fitting and prediction agrees with itself.
     - high
     - Predictions are judged on the time axis, tau is measured a second time from the divergence of two
       runs within 15%, and MTBF is compared with a hand calculation.
     - Not built yet, listed as ``settle:metastability:divergence_tau`` and ``settle:faults:log10_fit``.
   * - R7
     - Icarus 13 ignores ``$setuphold`` and ``$width`` with a warning, so no Icarus testbench can see a
       timing check fire.
     - medium
     - Icarus proves that the models compile and that Q moves at the path delay. The check values are proved
       in OpenSTA.
     - Not built yet, listed as ``settle:views:verilog`` and ``settle:checks:timing_checks``.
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
     - Not built yet: ``settle:metastability:slave_loop``.
   * - 2
     - sdfxtp_1 SCE setup needs different times with D=0, SCD=1 and with D=1, SCD=0, but one table holds one
       state. Measuring the easier state accepts an edge that captures the wrong value in the other.
     - high
     - Bisect each constraint in every side state where a wrong capture is visible, stored value included,
       keep the largest for each slew pair, and make the direct check cover the same states.
     - The delay tables already follow this rule: CLK to Q of sdfxtp_1 is measured in the four states of D,
       SCD and SCE that store 1 over a 0 and the four that store 0 over a 1, and each entry keeps the slowest
       and names it in the ``.meta`` file (``Arcs.ScanFlopNamesEveryStateThatSwitches``,
       ``Refine.SlowestSideStateIsKeptInEitherOrder``, ``Refine.SlowestOfPicksTheLargestInEitherOrder``). The
       constraints are not built yet: ``settle:constraints:side_states``.
   * - 3
     - T0 includes the output delay at the load of the sweep. At the lightest load, a user net adding 200 ps
       makes the true T0 about 22 times the published one.
     - high
     - State the load, slews and data edge of the sweep, publish the worse edge, and have the datasheet
       correct t_r for the clock-to-Q delay at the actual load.
     - Not built yet: ``settle:metastability:t0_conditions``.
   * - 4
     - Judging window predictions on the time axis within 5% of t_r allows one whole tau at 1.3 ns, so a width
       wrong by 2.7 times passes.
     - high
     - Compare predicted and direct window widths as a ratio at each withheld resolution time, worst within
       5%, and keep the time bound for clock-to-Q.
     - Not built yet: ``settle:metastability:window_ratio``.
   * - 5
     - A 3 by 3 constraint table has four cells, and one off-grid direct bisection checks one of them.
     - medium
     - Bisect at the centre of every cell of each constraint table, judge the worst, and add grid points where
       it misses, as for the delay tables.
     - Not built yet: ``settle:constraints:cell_centres``.
