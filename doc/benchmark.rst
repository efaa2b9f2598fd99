Benchmark
=========

The cost of characterising a cell at tt_025C_1v80 is counted in transients (``runs`` in the ``.meta`` file)
and in core-minutes, the processor time of every ngspice run of a stage (``cpu_seconds`` in the ``.meta``
file, read from the operating system after the stage, the open sessions included). Since the trials of the
operating-point start, a worker loads the models once a cell, about 8 s, and a preface counts as a transient
of its task.

Release runs before the trials of the operating-point start
-----------------------------------------------------------

The figures below come from ``settle characterise`` with 8 workers on an 8-core machine, one cell after
another. dfxtp_1 was run at commit bf9c516, beside another run of 2 workers, so its core-minutes are
inflated by the sharing. dfrtp_4, dlxtp_1 and dlclkp_1 were run at commit 9e674a6 with the machine to
themselves, and edfxtp_1 after them on six cores beside the CI run of the landing. Their Liberty files are the committed ones under ``liberty/tt_025C_1v80/``.

.. list-table:: Transients and core-minutes per cell
   :header-rows: 1

   * - Cell
     - Delay and slew runs
     - Constraint runs
     - Decks
     - Core-minutes, delay tables
     - Core-minutes, capacitance
     - Core-minutes, constraints
     - Wall minutes
   * - dfxtp_1
     - 169
     - 9240
     - 73
     - 4.0
     - 0.15
     - 86.0
     - 16.1
   * - dfrtp_4
     - 1325
     - 11584
     - 131
     - 16.2
     - 0.17
     - 125.6
     - 19.9
   * - dlxtp_1
     - 338
     - 5774
     - 74
     - 3.3
     - 0.13
     - 28.5
     - 4.8
   * - dlclkp_1
     - 195
     - 3515
     - 82
     - 3.3
     - 0.13
     - 23.3
     - 4.1
   * - edfxtp_1
     - 169
     - 9471
     - 87
     - 4.0
     - 0.25
     - 141.4
     - 25.3

.. list-table:: Constraint runs per timing type, with the grids that the own check left
   :header-rows: 1

   * - Cell
     - Timing type
     - Tables
     - Runs
     - Grids
   * - dfxtp_1
     - setup_rising
     - 2
     - 4422
     - 9x7, 8x4
   * - dfxtp_1
     - hold_rising
     - 2
     - 4656
     - 8x7, 7x6
   * - dfxtp_1
     - min_pulse_width
     - 2
     - 162
     - 4, 4
   * - dfrtp_4
     - setup_rising
     - 2
     - 4164
     - 10x7, 9x4
   * - dfrtp_4
     - hold_rising
     - 2
     - 5125
     - 9x8, 9x6
   * - dfrtp_4
     - recovery_rising
     - 1
     - 1547
     - 11x6
   * - dfrtp_4
     - removal_rising
     - 1
     - 178
     - 3x3
   * - dfrtp_4
     - min_pulse_width
     - 3
     - 570
     - 4, 4, 6
   * - dlxtp_1
     - setup_falling
     - 2
     - 2551
     - 6x7, 9x8
   * - dlxtp_1
     - hold_falling
     - 2
     - 3148
     - 7x9, 9x9
   * - dlxtp_1
     - min_pulse_width
     - 1
     - 75
     - 4
   * - dlclkp_1
     - setup_rising
     - 2
     - 949
     - 6x4, 7x3
   * - dlclkp_1
     - hold_rising
     - 2
     - 2485
     - 10x7, 9x5
   * - dlclkp_1
     - min_pulse_width
     - 1
     - 81
     - 4
   * - edfxtp_1
     - setup_rising
     - 4
     - 3595
     - 8x4, 5x3 (D), 5x4, 5x4 (DE)
   * - edfxtp_1
     - hold_rising
     - 4
     - 5716
     - 8x5, 6x3 (D), 8x6, 6x5 (DE)
   * - edfxtp_1
     - min_pulse_width
     - 2
     - 160
     - 4, 4

The template's 3 by 3 grids are refined by the own check to between 6 and 11 slews on an axis wherever the
table bends, and the bisections and checks of the new points make up most of the constraint runs. The tables
of setup and hold of a flip-flop are bisected in two states each (the two stored values), which doubles them.
sdfxtp_1 was not characterised for constraints here (``signoff/pending``).

Constraints of sdfxtp_1
-----------------------

sdfxtp_1's constraint tables were first characterised at commit e02e3a9, with full runs and from scratch, by
``make build/cells/tt_025C_1v80/sky130_fd_sc_hd__sdfxtp_1.lib JOBS=5`` on five cores of the 8-core machine,
beside a CI run on two other cores and scratch runs on the rest. All 14 tables passed the own check, eleven after
one round of refinement and three after two or three.

.. list-table:: sdfxtp_1 at tt_025C_1v80, full runs from scratch, 5 workers
   :header-rows: 1

   * - Delay and slew runs
     - Constraint runs
     - Core-minutes, delay tables
     - Core-minutes, capacitance
     - Core-minutes, constraints
     - Wall minutes, without the metastability
   * - 676
     - 33073
     - 14.7
     - 0.35
     - 445.6
     - 95.6

Constraint trials
-----------------

A trial of the operating-point start and early end was measured against a full run with the preceding
cycles and the whole slot, on the decks of ``EarlyTrials.AgreeWithFullRunsAtTheSlowConstrainedCorner`` (10 ps
related and 1500 ps constrained slew, both stored values, at the commit that introduced the fixed length of the
preceding slots). The work of a transient is given in the time points that ngspice accepted, which do not
depend on what else the machine runs. The seconds were read with ``time`` on the same decks of an earlier build,
whose trials still kept 1 ns before the earliest constrained ramp, eight decks at once on the 8-core machine,
less 9.8 s for loading the models.

.. list-table:: One trial, early from the prefaced operating point against full
   :header-rows: 1

   * - Table
     - Transients, early (prefaces) / full
     - Time points a transient, early / full
     - Work, early over full
     - Seconds a transient, early / full
   * - dfxtp_1 setup, both edges
     - 64 (4) / 60
     - 447 / 1034
     - 0.46
     - 0.25 / 0.45
   * - dfrtp_4 removal
     - 17 (1) / 16
     - 396 / 510
     - 0.83
     - 0.19 / 0.28
   * - dlxtp_1 hold, both edges
     - 30 (2) / 28
     - 423 / 554
     - 0.82
     -
   * - dlclkp_1 hold, both edges
     - 30 (2) / 28
     - 376 / 502
     - 0.80
     -

A flip-flop's setup and hold lose the preceding cycles and the rest of the slot, which is more than half of
the work. Removal and a latch's hold keep most of it, because nothing precedes their timed slot and the
constrained ramp ends late in it. A preface costs about one and a half trials and is shared by the tasks of a
table that have the same related slew and side state.

On whole tables the saving did not carry over. ``settle characterise`` of dfxtp_1 and dfrtp_4, seeded from their
committed files, with these trials on 3 workers each and sdfxtp_1 on 3 more (the 8-core machine shared by the
three runs), was stopped in its third round of the own check: dfxtp_1 had planned 4520 tasks after 26 minutes,
against 1364 in its first round, and dfrtp_4 2440 after 24 minutes. A finished rebuild of dlclkp_1, seeded and
beside the same runs, took 7314 constraint transients and 22.2 core-minutes, against 3515 and 23.3 for its
release run with full runs, and left its hold with GATE rising at 18x14 and missing.

The cause was found by measuring single tables entry by entry with each kind of trial, seeded from the
committed file and with the first round of the own check only. The harness called ``measure_constraints`` on
one constraint of the extracted fixture at commit e02e3a9 and was not committed. Processor time is that of the
harness and its ngspice sessions, read with ``time``, beside five to seven other workers on the 8-core machine.

.. list-table:: One seeded table, first round of the own check, each kind of trial
   :header-rows: 1

   * - Table (grid, workers)
     - Trials
     - Transients
     - Processor seconds
     - Entries against full runs
     - Check
   * - dfxtp_1 D CLK setup_rising rise (9x7, 1)
     - full
     - 1129
     - 516
     -
     - passed
   * -
     - operating-point start
     - 1181
     - 379
     - equal
     - passed
   * -
     - operating-point start, early end
     - 1181
     - 377
     - equal
     - passed
   * - dfxtp_1 D CLK hold_rising fall (7x6, 2)
     - full
     - 741
     - 369
     -
     - passed
   * -
     - operating-point start
     - 795
     - 241
     - equal
     - passed
   * - dfrtp_4 RESET_B CLK removal_rising rise (3x3, 2)
     - full
     - 91
     - 63
     -
     - passed
   * -
     - operating-point start
     - 107
     - 61
     - equal
     - passed
   * - dlclkp_1 GATE CLK hold_rising rise (10x7, 2)
     - full
     - 752
     - 168
     -
     - passed
   * -
     - operating-point start
     - 812
     - 176
     - equal
     - passed
   * -
     - operating-point start, early end (1 worker)
     - 1687
     - 322
     - up to 56.5 ps above at GATE slews up to 500 ps, within 0.5 ps at 1000 and 1500 ps
     - 23 points missed

The operating-point start gives exactly the values of full runs on all four tables. It saves a quarter to a
third of the processor time on the flip-flop's setup and hold, whose timed slot follows a preceding clock
cycle, and nothing on the removal and the clock gate's hold, where a seeded entry is confirmed by a far run and
two trials and the preface adds a transient to each task. With the operating-point start as the default,
``make sample JOBS=4`` of dfxtp_1 at commit bbcf794 took 1181 processor-seconds for its constraints, against
1539 for the full runs of the CI run below, every table passed its own check in the first round, and four
entries of D CLK setup_rising fall moved by 0.25 to 0.64 ps from the committed file, which the full runs
reproduce exactly. The early end is cut short near the boundary (Method, section Constraints), which
moved every entry of the clock gate's hold at fast GATE slews and had them bisected afresh. That, and not the
own check, made the refined grids above grow. Full runs stay the default, and the CI below uses them.

CI sample
---------

``make sample`` takes the constraint grids of the sample from its committed files and confirms each grid
point (Method, section Constraint check), and then checks every check point afresh. The sample was dfxtp_1 and
dfrtp_4 until the CI ran past its 60 minutes, and is now dfxtp_1 alone. Both runs below are ``.ci/run`` on a
clean clone with HOME an empty folder, pinned to 2 cores of the 8-core machine while other runs used the
others, with full constraint runs.

.. list-table:: .ci/run on 2 cores, minutes by step
   :header-rows: 1

   * - Step
     - dfxtp_1 and dfrtp_4 (commit 7be9a10)
     - dfxtp_1 (commit bbcf794)
   * - ``make packages``, ``make test`` (build and unit tests)
     - 7.5
     - 9.9
   * - ``make sample``
     - 68.2 (dfxtp_1 18.1, dfrtp_4 41.8, the rest metastability and extraction)
     - 17.3 (dfxtp_1 14.7)
   * - checks of constraints, metastability, Yosys and capacitance
     - 0.5
     - 0.3
   * - ``signoff run`` (faults)
     - 6.6 (5.9)
     - 6.0 (5.3)
   * - total
     - 82
     - 33

Metastability
-------------

The runs of ``settle metastability --jobs 2`` that gave the figures of Method, section Metastability, all six
cells at once on the 8-core machine with twelve ngspice processes, so the core-minutes are inflated by the
sharing. Core-minutes are the processor time of the command and its ngspice runs.

.. list-table:: Transients and core-minutes of the metastability per cell
   :header-rows: 1

   * - Cell
     - Transients
     - Core-minutes
     - Wall minutes
   * - dfxtp_1
     - 290
     - 5.0
     - 4.0
   * - dfrtp_4
     - 291
     - 6.0
     - 4.6
   * - edfxtp_1
     - 276
     - 6.3
     - 4.6
   * - sdfxtp_1
     - 286
     - 6.2
     - 4.5
   * - dlxtp_1
     - 295
     - 3.8
     - 3.4
   * - dlclkp_1
     - 282
     - 3.9
     - 3.3

A transient holds the step at 5 ps and runs 4 ns past the closing edge (8 ns at the largest load). The two
data edges of each stage run side by side, so two workers are the most a cell uses. The 290 runs of dfxtp_1 were 148 for
the two balance decks (undisturbed runs, bisections and floor pairs), 55 for the repeats with a perturbed step,
46 for the bisection at the largest load, 18 for the unseen offsets, 17 for the window edges and 6 for the
undisturbed and divergence runs of the playback.

The slave loops were measured one cell at a time with ``settle metastability --loop slave --jobs 2`` while
other work shared the machine. Each of their transients runs 8 ns past the closing edge.

.. list-table:: Runs and core-minutes of the slave loop per cell
   :header-rows: 1

   * - Cell
     - Runs (settle's count)
     - Core-minutes
     - Wall minutes
   * - dfxtp_1
     - 390
     - 9.2
     - 5.4
   * - dfrtp_4
     - 387
     - 10.8
     - 6.4
   * - sdfxtp_1
     - 388
     - 8.8
     - 5.0
   * - edfxtp_1
     - 392
     - 11.5
     - 6.7
