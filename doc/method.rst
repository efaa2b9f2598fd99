Method
======

Netlists and models
-------------------

Each cell is simulated on the netlist that ``signoff extract`` writes from the kit's layout (Magic,
capacitance only). That is the netlist that the sign-off simulates, and clock-to-Q on the plain kit SPICE
differs from it by tens of percent. The kit's CDL is read for recognition only. Models are included as
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS``. Every deck sets ``.option seed=1``,
the corner's temperature and one ngspice thread.

Recognition
-----------

``settle recognise`` reads the CDL and the extracted netlist of a cell, recognises each on its own and
requires the two to agree. Supplies are the ports on device channels and bulks only. Loops are found one
clock phase at a time: the clock is held at a level, the devices held off are removed, channel-connected
components are formed from what still conducts, and the storage loops are the strongly connected components
of the graph from each net to the nets of the components that it gates. Two latch stages that hold in
opposite phases make a flip-flop, whose master is the stage that closes on the sampling edge. The function
is read from a switch-level simulation of every data input state and written in sum-of-products form.
``settle characterise`` then requires it to agree with the template's ``ff`` or ``latch`` group.

The ``.function`` file names the loops of both netlists, master first:

.. list-table::
   :header-rows: 1

   * - Cell
     - Loop
     - CDL nets
     - Extracted nets
   * - sky130_fd_sc_hd__dfxtp_1
     - master, holds while CLK is high
     - M0, M1
     - a_466_413, a_634_159
   * - sky130_fd_sc_hd__dfxtp_1
     - slave, holds while CLK is low
     - S0, S1
     - a_891_413, a_1059_315

Stimulus
--------

Every transient of a cell runs on one circuit, ``decks/cell.sp``, whose input edges are parameters. Each worker
keeps one ngspice session (``ngspice -p``, fed through its standard input) for all of a cell's delay,
capacitance and constraint tables, so the models are loaded once a worker and cell. A table is a control
block (``decks/points.sp`` or ``decks/constraint.sp``) that loops over its points with ``alterparam`` and
``reset``. The session prints ``settle begin NAME`` and ``settle end NAME`` around each table, and an ngspice
error, a failed ``meas`` or a missing line inside a table voids that table alone, by name, while the
session's other tables stand. Commands typed into a session keep their case, unlike a deck, which ngspice
lowers, so the tables are sent in lower case outside double quotes and without their comment lines. Time is cut into slots of equal length. The related pin
switches at slot starts with a straight ramp whose time between the slew thresholds, divided by
``slew_derate_from_library``, equals the table's slew. The other inputs switch half a slot earlier with the
ramp of a 50 ps slew. A slot lasts twice the sum of the ramp, 1 ns and 20 ns for each pF of load.

.. list-table::
   :header-rows: 1

   * - Arc
     - Slots (related pin, data)
     - Timed
   * - flip-flop, clock to Q
     - clock low and high with the data that stores 0, then with the data that stores 1, then 0 again
     - Q rises at slot 3 and falls at slot 5
   * - latch, enable to Q
     - open with 0, closed, open with 1, closed, open with 0
     - Q rises at slot 2 and falls at slot 4
   * - latch, data to Q
     - enable held open, data 0, 1, 0
     - Q rises at slot 1 and falls at slot 2
   * - flip-flop, clear or preset to Q
     - a clock edge that stores the value the pin does not force, the side state of clock and data, then the
       pin asserted
     - Q falls (clear) or rises (preset) at slot 3
   * - clock gate, clock to GCLK
     - an enabling state with the clock at the latch's open level, then the other level, then open again
     - GCLK rises at slot 1 and falls at slot 2

An arc is measured in every side state that makes its output switch and each table keeps the slowest. For a
flip-flop the side states are those of the data inputs that store 1 over a 0 (rise) or 0 over a 1 (fall),
with clear and preset held inactive. The enable flip-flop therefore switches only with DE=1, and the scan
flip-flop has four states each way. Clear and preset arcs are measured in every state of the clock and the
data, and have only the tables of the edge that they force. Before any deck is written, each stimulus is
played through the recognised function half a slot at a time, and the timed edges must appear there and
nowhere else in their slots. A clock edge in the same half slot as a data change is an error, because its
outcome depends on the order of the two.

The ``.meta`` file lists each arc's side states (``state`` lines, numbered from 0) and, for every table, the
state that set each entry, row by row along the slew index (``slowest`` lines).
Delays run from the input's crossing of its threshold to the output's, and transitions between the slew
thresholds, divided by the derate, all by ``meas`` inside the session. A run whose ``meas`` finds no crossing
in its slot, or that prints any ngspice error, voids its deck. No value is put in its place. Each finished
transient's plot is destroyed. Without that, an ngspice process of a 211-point dfrtp_4 deck had grown to
880 MB, and a 60-point part of the same deck peaked at 131 MB against 80 MB with it.

Input capacitance is the charge that the pin's source delivers over its ramp, divided by the supply, in every
state of the other inputs after one full cycle. The rising ramp gives ``rise_capacitance`` and the falling
ramp ``fall_capacitance``, each the largest of any state, and their mean is written as ``capacitance``. The
charge is integrated from the start of the ramp to its end, where the source holds the pin at the rail. A
window that runs on until the cell has settled takes the charge between two settled states, which is the
same on both edges, so rise and fall would agree and a swap of the two could not be seen. With the window
running half a slot past the ramp, rise and fall agreed within 0.05% on all six cells. At the template's
smallest slew (10 ps, a 16.7 ps ramp) dfxtp_1 CLK draws 1.603 fF on the rising ramp and 1.555 fF on the
falling one, against 2.031 fF on both with the half-slot window. Over the six cells the half-slot values are
1.024 (dfrtp_4 RESET_B) to 1.329 (dlxtp_1 D fall) times the ramp values, close to the factor of 1.35 within
which the sign-off compares pin capacitance with its own charge over swing.

Grids
-----

The grids of every table are the template's (the kit's Liberty for the corner), taken from the same table of
the same cell. After a table is measured, the centre of each interval on every grid line and the centre of
each cell are run directly. Where the bilinear value misses a direct run by more than 2.5% or 1 ps, whichever
is larger, the midpoint of that interval is added to the index and the new points are measured. An interval
whose own centres pass but whose cell centre misses is split along the axis with the larger error. After
three rounds a table that still misses is reported in the ``.meta`` file and no Liberty file is written.

Integration
-----------

Every transient runs with Gear integration, ``reltol=1e-4`` and ``chgtol=1e-18``. ngspice's default
``chgtol`` of 1e-14 C is far above the charge on the extracted nets, so the step control does not see the
output edge while a slow input ramp is still running. On dfxtp_1 at a 1.075 ns clock slew and 0.5 fF that
gave a rise transition of 34.4 ps where a run with a 1 ps step limit and ``reltol=1e-5`` gave 25.7 ps. With
``chgtol=1e-18`` the same point gives 25.8 ps at about a second a point.

Constraints
-----------

Setup, hold, recovery, removal and pulse width are found by bisection on the offset between the edge of the
constrained pin and the timed edge of its related pin, inside one ngspice session. The deck
``decks/constraint.sp`` holds a worker's tasks. Its search, ``decks/search.sp``, runs each task as a far run,
a bracket and a bisection, one transient a trial, and the trial itself is ``decks/trial.sp``. Every source is
a piecewise-linear ramp whose corners are parameters, so a trial moves one edge with ``alterparam`` and
``reset``. The offset is measured between the threshold crossings of the two edges and is positive when the
constrained edge is safely away: setup and recovery when it comes first, hold and removal when it comes
after, and the pulse width between the two edges of one pin.

The constraints and their side states follow from the recognised function. Each data input of a flip-flop gets
``setup_rising`` and ``hold_rising`` tables for both of its edges, each clear or preset pin a ``recovery_rising``
and ``removal_rising`` table for its releasing edge, and the clock a ``min_pulse_width`` table for each level. A
latch and a clock gate get setup and hold against their closing edge and a pulse width of their open level, and
clear and preset a pulse width of their asserting level. A constraint is bisected in every state of the other
inputs and of the stored value in which the right and the wrong order of the two edges leave different outputs.
The recovery and removal of a clear or preset pin are bisected in two histories of that state: with the clock
stopped through the whole clear (``CLK stopped``), and after one full clock cycle under the clear
(``CLK cycled``), and the two give different values, because the cycle leaves internal nodes of the cell at other
levels before the release. In dfrtp_4's committed tt_025C_1v80 file the cycled history sets 59 of the 72 recovery
entries, up to 40 ps above the table of the stopped history alone (at a 1.5 ns clock slew and a 0.01 ns RESET_B
slew), and the stopped history sets every removal entry (the ``largest`` lines of the ``.meta`` file of the run
that wrote it, the target of that file with ``SEED=1``). Each state is played through the function first, which
sets its criterion:

.. list-table::
   :header-rows: 1

   * - Output after the timed edge
     - Criterion (a trial passes when)
     - Examples
   * - switches
     - it lands on the expected level, and its last crossing of the output threshold comes no more than 10%
       later after the timed edge than in the far run
     - flip-flop setup and hold, recovery, clock pulse widths
   * - follows the moving data edge through an open latch
     - the same, timed from the data edge
     - dlxtp_1 setup
   * - stands still
     - the output leaves the span between its level at the timed edge and its final level by no more than
       a tenth of the swing beyond the far run, and the output and every storage node settle within a tenth
       of the swing of their far-run levels
     - dlxtp_1 hold, dlclkp_1 setup and hold with GCLK low, removal

The storage nodes are judged where they settle and not on their way there. A node that the closing pass
gate still couples to the data bumps by more than a tenth of the swing and recovers, which leaves the stored
value alone. Judging the bump made the hold of dfxtp_1 about 300 ps at a 1.5 ns clock slew, where the
capture itself holds down to about -110 ps.

By default a trial starts from the operating point at the levels of the first slot and runs the preceding
cycles and the whole slot (``ConstraintLimits``, ``operating_point`` and ``early_end`` off). The trials below
are built as options and are not the default. The operating-point start gives the values of full runs within
0.64 ps on the tables compared, but saves only a quarter to a third of a flip-flop's setup and hold work and
nothing on a removal or a latch's hold, and the early end is cut short near the boundary (Benchmark, section
Constraint trials, and ``signoff/pending``, ``settle:constraints:operating_point_trials`` and
``settle:constraints:early_end``). Such a trial starts from the operating point with every input at its level
before the earlier of its two edges, and its timed edge lies half a slot plus the constrained ramp after time
zero, so the constrained ramp stays inside the run at every offset that the bracket can reach. The operating
point alone does not give the state that the preceding cycles leave. On dfxtp_1 setup with D falling, at 10 ps
clock slew and 1500 ps data slew, the node a_561_413 between two series transistors stands at 2.109 V after
the preceding clock edge and at 1.799 V at the operating point, and the table values came out 7.8 ps from runs
with the preceding cycles. Each task therefore first runs a preface: the whole stimulus with its preceding
cycles, stopped at the time that maps to the trial's time zero, 1 ns after the end of the last preceding edge
of the related pin. The preceding slots last twice the sum of the related ramp and the ramp of a 50 ps slew,
plus 2 ns, whatever the constrained slew, so the tasks of one table that share a side state and a related slew
share one preface. Each node of the cell that is not an input or a supply, internal nets and outputs, is read
there, and every trial of the task holds it at that level through a behavioural source of 1000 S while its
operating point is solved and lets it go at the first time step. Every storage node of a loop that holds its
level must then lie within a tenth of the swing of the rail that the function gives it at the earliest start
of the constrained ramp, and one that does not voids the table. A loop that the inputs set is not judged
there, because 1 ns after the preceding edge it can still be on its way (the master of dfxtp_1 at 1.56 V with
10 ps slews).

With the early end, a trial stops at the later of the timed edge and the end of the constrained ramp, plus
the far run's delay times the 10% pushout bound and the far run's settling time, in which the output and the
storage nodes come within 2% of the supply of their final levels. The far run itself keeps the whole slot.
Its settling does not bound that of a trial near the boundary. On dlclkp_1's hold with GATE rising, at
10 ps slews, a trial at -30 ps pulls the storage node a_476_413 down to 0.93 V, and the early end judges it
109 ps after the clock ramp, at 1.37 V, where the whole slot sees it back at 1.8 V. The table value came out
-12.5 ps against -56.25 ps (``EarlyTrials.EndCountedFromTheFarRunCutsTrialsNearTheBoundary``).

The far run puts the moving edge half a slot away on the passing side and gives the delay or the levels that
the criterion compares with. A far run that does not show the expected event is an error. The first bracket
is 100 ps wide, centred on the value of the neighbouring slew pair (the grid is walked row by row, every other
row backwards). Its low end must fail and its high end pass. An end with the wrong verdict moves the bracket
by its width, which then doubles, for 8 doublings at most and never past half a slot. A bracket whose ends
still agree is an error, never a value. The bisection stops when the bracket is under 0.5 ps or after 24
steps, and the table takes the passing end. A pulse cannot be narrower than the two full ramps of its slew
(plus 1 ps, so that no two corners coincide), so where even that pulse passes, the table holds that width
and the ``.meta`` file marks it (``narrowest_pulse``).

Each table holds, at each slew pair, the largest value over the states. The ``.meta`` file names the states
(``constraint_state``) and the state that set each entry (``largest``). The pass-fail value, bisected with
the criterion's 10% bounds left out at the template's middle slew pair, is written there too (``pass_fail``).
Constraint decks run at the smallest load of the delay tables, with the steps of up to 100 ps between edges.

Constraint check
----------------

After a table is filled it is checked at the middle of every interval on every grid line and at the centre
of every cell, in every state. The bilinear value v must lie within b of the true constraint c, where b is
5% of c or 2 ps, whichever is larger. Because the verdict is monotonic in the offset, two trials settle it:
the offset that makes v the lowest allowed value must pass in every state, and the one that makes it the
highest allowed value must fail in at least one. The lower trial runs first in the state that set the table's
entry at the point's lower corner, and in the other states only where it passes there. Every check runs a
far run of its own. Shared between the checks of one state and related slew, the far run of another
constrained slew moved the recovery checks of dfrtp_4 by up to 2 ps against their bisections (dfrtp_4 at
commit e9e144c), and 150 points of that table missed in its last round although their bisected values lay on
the table. A point that misses is bisected in every state for its error. The interval of a missed grid-line middle is cut into k equal parts on its axis, where k is the square
root of the miss over its bound, rounded up and held between 2 and 4, because the error of a curved table
falls with the square of the interval. Where only a cell's centre misses, the middles of the cell's edges are
bisected as well, and the axis whose middles miss by more is cut. A pulse
interval that joins a width of its own to a clamped one is split where the line of the clamped widths reaches
the other width, because halving approaches that kink only slowly. The new points are bisected, seeded from
the table, and the check repeats, for three rounds at most. A table that still misses is left out of the
Liberty and listed in the ``.meta`` file. Every miss of every round stands there as a ``check_miss`` line.

``settle characterise --seed-liberty`` takes the grids of an earlier Liberty of the cell, and brackets each
grid point between its earlier value and one resolution (0.5 ps) below it. When nothing has changed the
earlier value passes and the lower end fails, so a state settles in a far run and two trials and gives the
same value. A state whose lower end passes lies below the table there and ends after its far run and one
trial. A pair whose every state lies below has moved, and is bisected in full. An earlier file that lacks a
table of the cell is an error. ``make sample`` seeds the CI sample from its committed files in this way, so
every grid point is confirmed and every check point checked afresh, but the rounds that found the grid are
not repeated.

Capacitance check
-----------------

``settle check-capacitance`` measures every input pin a second way, without charge over swing, and compares
the result with the ``rise_capacitance`` and ``fall_capacitance`` of the written Liberty. The deck
``decks/pin_rc.sp`` drives the pin from a 1 ps step (rail to rail) through a 20 kOhm resistor and times it
from the step's crossing of the input threshold (50% of the supply in the template) to the pin's own
crossing, for a rising and for a falling step. The other inputs are held in every state that
``capacitance_stimuli`` gives, and the one-cycle preset of those stimuli runs first, so the stored value is
the one that the state leaves. Slots are 2 ns long and the largest time step is 1 ps. The undriven inputs
are connected through 1 Ohm so that every point of a deck has the same netlist.

The same step drives a second 20 kOhm resistor into a linear 2 fF capacitor in the same transient. The
equivalent capacitance of the pin is the linear capacitor that gives the same delay, 2 fF times the pin's
delay over the calibration delay, so the ramp of the step and the time step do not enter. The largest value
over the states is kept for each edge. Every point of a cell goes into one deck a worker, so the models are
loaded once a worker.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - series resistor
     - 20 kOhm
     - RC of 30 to 76 ps on pins of 1.5 to 3.8 fF, far above the step and the time step
   * - calibration capacitor
     - 2 fF
     - near the pins measured, so its delay (27.7 ps) is of the same size
   * - step
     - 1 ps
     - fast against RC
   * - largest time step
     - 1 ps
     - at least 20 steps before the fastest pin reaches its threshold
   * - bound on written over second
     - 1/1.4 to 1.4
     - set from the spread below

The calibration delays of all runs below came out at 27.722 to 27.725 ps, against R C ln 2 = 27.726 ps, so the
formula alone would be biased by less than 0.02%. The settings were varied on dfxtp_1 by calling
``measure_pin_rc`` with a changed ``PinRcSetup`` (the command has no option for them). A largest time step of
0.25 ps changed the second values by less than 0.02%, and a 5 ps step by less than 0.1%. The value does depend
on the resistor, presumably because a slower edge gives the stage that the pin drives more time to switch and
load the pin through its Miller capacitance. With 10 kOhm and 40 kOhm the second values of dfxtp_1 moved by
-3.2% to +2.7% (D rise 1.499, 1.549 and 1.591 fF at 10, 20 and 40 kOhm).

Spread and bound
~~~~~~~~~~~~~~~~

The table gives the runs of ``settle check-capacitance --jobs 2`` at tt_025C_1v80 on the extracted
netlists in ``tests/fixtures/extracted``, with the written values that the committed Liberty files held
while the charge window ran half a slot past the ramp. Values are in fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Edge
     - Written
     - Second
     - Written over second
   * - dfxtp_1
     - CLK
     - rise
     - 2.036561
     - 1.679206
     - 1.2128
   * - dfxtp_1
     - CLK
     - fall
     - 2.036478
     - 1.541824
     - 1.3208
   * - dfxtp_1
     - D
     - rise
     - 1.828489
     - 1.548894
     - 1.1805
   * - dfxtp_1
     - D
     - fall
     - 1.828833
     - 1.526331
     - 1.1982
   * - dlxtp_1
     - D
     - rise
     - 2.043900
     - 1.625681
     - 1.2573
   * - dlxtp_1
     - D
     - fall
     - 2.043894
     - 1.528279
     - 1.3374
   * - dlxtp_1
     - GATE
     - rise
     - 1.982222
     - 1.635491
     - 1.2120
   * - dlxtp_1
     - GATE
     - fall
     - 1.982128
     - 1.508530
     - 1.3139
   * - dfrtp_4
     - CLK
     - rise
     - 2.070300
     - 1.691819
     - 1.2237
   * - dfrtp_4
     - CLK
     - fall
     - 2.070639
     - 1.552229
     - 1.3340
   * - dfrtp_4
     - D
     - rise
     - 2.151361
     - 1.828085
     - 1.1768
   * - dfrtp_4
     - D
     - fall
     - 2.151556
     - 1.802121
     - 1.1939
   * - dfrtp_4
     - RESET_B
     - rise
     - 3.752483
     - 3.756898
     - 0.9988
   * - dfrtp_4
     - RESET_B
     - fall
     - 3.752711
     - 3.734507
     - 1.0049

The ratio lies between 1.00 and 1.34. On CLK, D and GATE the second value is the smaller one, by 15 to 25%,
most likely because charge over swing counts the whole Miller charge of the stage that the pin drives, while
at the pin's 50% crossing that stage has only begun to switch. On RESET_B of dfrtp_4 the two methods agree
within 0.5%. The bound of 1.4 lies 4.7% above the largest ratio, and 1/1.4 = 0.714 lies well below the
smallest. Because 2/1.4 = 1.43 also lies above the largest ratio, a written value halved misses as well. The
runs took 19 s (dfxtp_1, 4 transients), 15 s (dlxtp_1, 4) and 30 s (dfrtp_4, 12) on two workers.

sdfxtp_1, edfxtp_1 and dlclkp_1 were run the same way after the bound was set, and every pin and edge passes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins and edges
     - Written over second
     - Run time
   * - sdfxtp_1
     - 8
     - 1.111 to 1.322
     - 60 s
   * - edfxtp_1
     - 6
     - 1.092 to 1.320
     - 32 s
   * - dlclkp_1
     - 4
     - 1.049 to 1.214
     - 15 s

With the charge taken over the ramp alone, the same runs on the six committed files give written over
second between 0.926 (sdfxtp_1 D rise) and 1.008 (sdfxtp_1 CLK fall), and every pin and edge passes. A
written value may therefore be 38% high or 23% low on any pin and still pass. The check is meant for gross
errors, such as a wrong unit or a factor of 2.

Every written value of dfxtp_1, dlxtp_1 and dfrtp_4 doubled (a copy of each of their files with all three
capacitances doubled) gives ratios of 1.998 to 2.675, and all fourteen pins and edges miss.

Rise and fall swapped are caught by comparing the written rise over fall with the second's. Where the
second's larger edge exceeds its smaller one by more than 3%, the written edges must differ in the same
sense. A pin whose second edges lie closer is reported as not judged and does not fail. On the six cells
the second's rise over fall is 1.063 to 1.092 on the judged pins and 1.006 to 1.015 on the others (RESET_B
of dfrtp_4, D of dfxtp_1 and dfrtp_4), so the threshold lies in the gap between the two groups, and the
written rise over fall is 1.000 to 1.039. A copy of the committed dfxtp_1 file with rise and fall swapped on both pins misses
on the sense of CLK alone, while every ratio still passes. The checks of the six cells took 13 s (dlxtp_1)
to 76 s (sdfxtp_1) on two workers.

Metastability
-------------

``settle metastability`` measures the loop that closes on the sampling edge, the first loop that
recognition reports, and with ``--loop slave`` a flip-flop's second loop (Slave loop, below). The data pin is the first data input that passes straight to the loop, with every other
input at levels that let it, and the output is the first one that shows the stored value.

.. list-table::
   :header-rows: 1

   * - Cell
     - Data
     - Closing edge
     - Output crosses its threshold after the closing edge on
   * - dfxtp_1, dfrtp_4, edfxtp_1 (DE high), sdfxtp_1 (SCE low)
     - D
     - CLK rising
     - the early side of both data edges
   * - dlxtp_1
     - D
     - GATE falling
     - the early side of both data edges near the balance; far from it Q has followed the data before the edge
   * - dlclkp_1
     - GATE
     - CLK rising
     - the early side of a rising GATE, the late side of a falling one

Both sides of one data edge start from the value that the data held before its edge. A flip-flop captures
it in a preceding clock cycle, and a latch and the clock gate hold it from the operating point with the loop
open. The offset is the time from the data's threshold crossing to the closing edge's, positive when the data
comes first (the early side). Runs are made at the middle slews of the data pin's setup table (0.5 ns for
clock and data on every cell) and at the smallest load of the output's delay table.

The deck frame is ``decks/metastability.sp`` and one transient with its measures is ``decks/run.sp``. The
data edge is a behavioural source, ``vdd*min(max((time - start + coarse + resid)/ramp, 0), 1)``, with no
breakpoints, and the time step is held at 5 ps by a ``trtol`` far above any truncation error. Runs at
nearby offsets then take the same time points and differ smoothly. With ngspice's adaptive step and a
piecewise-linear data source, pairs of runs at 1e-17 s either side of the balance of dfxtp_1 settled alike,
while with the held step they stay apart down to 1e-21 s. ``reltol`` is 1e-7 and ``vntol`` 1e-11, because
the Newton tolerance limits how finely the balance is resolved. A transient costs about 0.7 s on dfxtp_1.

Balance and floor
~~~~~~~~~~~~~~~~~

``decks/balance.sp`` first times the undisturbed output edge, with the data 1.83 ns away on the side where
the output crosses. It then bisects the offset on the final value of the output, starting from -99.7 to
300.3 ps (no midpoint lands on zero, where data and clock ramps of equal slew would put two time points a
rounding error apart). The two ends must settle apart. A bracket whose ends agree is widened outwards by
doubling, at most three times, and is an error after that. The bisection takes 43 steps. Each offset goes in
as a six-digit coarse part and a residual, the coarse part re-anchored every step, because ``$&``
substitution keeps six digits. The balance is printed as the same two parts and added up in double
precision.

The floor is found with pairs of runs at plus and minus delta, delta falling by decades from 1 ps to 1e-23 s.
It is the first delta whose pair settles alike, or on either of whose sides the resolution time grew by less
than half or more than one and a half of tau ln 10 over the decade, with tau estimated from the median decade
growth ahead of it. Judging each side catches a balance that is a few floors off, which slows one side's
growth and speeds the other's while their mean stays straight.

Two more bisections check the balance. The repeat cuts the largest step to 4.5 ps and starts a thousand
floors either side of the balance. Its bracket doubles outwards while the ends agree and is bisected to a
quarter of the floor. It finds the balance 1.6e-14 to 6.4e-14 s away on every cell, far more than the floor,
so the balance's absolute position carries the time step's truncation error. Offsets from it are resolved to
the floor because every run of one deck takes the same time points. What the model needs is that resolution
times against the distance from the balance do not depend on the step, so the nearest, the middle and the
farthest distance of the sweep are run again on both sides from the repeat's own balance, with the perturbed
step and an undisturbed run of their own, and each resolution time must lie within 2 ps of the sweep's. A
repeat stopped at a hundredth of its distance from the first balance, as first built, left the repeat's
balance 3e-16 s uncertain, and its runs at 1e-16 s and nearer settled on the wrong side or moved by hundreds
of picoseconds. The second balance is bisected the same way on the reference netlist with the playback's step
and must lie within a thousand floors of the first, so that the playback's distances are taken from the same
point.

Resolution time
~~~~~~~~~~~~~~~

A flip-flop's runs are timed on the loop's two storage nodes, at the moment their difference reaches a
level, less the undisturbed clock-to-output delay at the sweep's load. The level is the median storage-node
difference at the output's threshold crossing over the pairs of the validity window, and those pairs are run
again at it. The resolution time then follows the clock-to-output delay less the undisturbed delay inside the
window, and the output stage's load drops out of it. The level was first taken from the pair at 1 ps, which lies
outside the window. At that level the output's own resolution time at the unseen offsets came out shorter than
the model on every D flip-flop, by 2 to 3% on a rising D and on a falling D by up to 4.9% (edfxtp_1), 5.4%
(dfrtp_4), 10.8% (dfxtp_1) and 14.8% (sdfxtp_1), because on a falling D the output crosses while the loop is still near balance. The
difference at the crossing falls from 1.33 V at 1 ps to 0.55 V at 3.2e-18 s on dfxtp_1 and to 0.07 V at
1e-21 s. A window decade whose pair, timed at the new level, no longer passes the window's rule below is
dropped.

A latch's and a clock gate's runs are timed from the closing edge until the storage-node difference reaches
half the supply, which no load moves. A settled run whose nodes end less than half the supply apart is an
error. The storage-node-to-output delay at the sweep's load (``output_stage`` in the ``.meta`` file) is the
output's crossing less the half-supply time, on the sweep's pair nearest the balance, on the side where the
output crosses after the closing edge. It is taken there, and not on an undisturbed run, because at 1 ps from
the balance dlclkp_1's GCLK crosses at 409 ps with its nodes 0.23 V apart, driven by the clock edge, and in an
undisturbed run the clock gate's output follows the clock. The delay is negative where the output crosses
before the nodes are half the supply apart: dlxtp_1's Q crosses at about 615 ps at every offset of a rising D,
with its nodes 0.04 V apart.

The sweep is made of the floor pairs inside the validity window. The window keeps the decades whose
resolution time on both sides exceeds two tau after the end of the closing clock ramp (417 ps past its
threshold at these slews), and that are at least a thousand floors from the balance. Regeneration that starts
while the clock is still ramping grows more slowly: on the early side of a rising D on dfxtp_1 the decade
growth climbs from 152 ps at 1 ps to 164 ps at 0.01 ps. Nearer the floor than a thousand floors, runs at
neighbouring offsets jump by up to 3 ps (dfxtp_1, rising D, at 1e-22 s with a floor of 1e-24 s), which the
playback's window search cannot resolve and which bends the fit by more than its residual bound.
Resolution time must grow monotonically as the offset
shrinks on every edge and side, and a sweep that does not is an error.

Fit and playback
~~~~~~~~~~~~~~~~

Tau is fitted for each data edge over both of its sides, with an intercept for each side (Eigen,
``ColPivHouseholderQR``), because the two edges leave the loop in different surroundings. T0 of each edge is
fitted with that edge's own tau from the sweep's window widths at six of nine resolution times spread over the
range that both sides cover. The remaining three resolution times, and the offsets halfway between the sweep's
decades, are never shown to the fit. The gates judge each edge's own fit: the residuals of both edges, the unseen
offsets and widths of each edge against its own tau and T0, and the divergence tau against the tau of each edge.
The Liberty carries the envelope of the two edges, the larger tau with the larger T0. With the window timed on
the storage nodes at the level (section Resolution time), the envelope's window is at least as wide as either
edge's at every resolution time. Timed at the output's crossing less the undisturbed delay, the envelope does not
bound the edges (``signoff/pending``, ``settle:metastability:output_widths``). Where one edge holds both, the
envelope is that edge's own fit. The ``.meta`` file gives both edges (``metastability_tau``) and the envelope
(``metastability_envelope``), and the edge with the larger T0 is the one whose balance the divergence pair and
the load check use.

The playback runs on a netlist extracted again into ``build/reference/``. The unseen offsets are run as pairs
(``decks/resolution.sp``) and the window edges at the unseen resolution times are found by a secant search
in the logarithm of the distance, started from the sweep (``decks/playback.sp``). A search stops within
0.3 ps of its resolution time, or keeps its closest run if that lies within 1 ps after ten rounds. Near the
floor neighbouring runs differ by up to 3 ps, so such a run changes the width by at most 1/tau of a
picosecond, 1.6% at the smallest tau measured. The divergence
pair sits at the window's smallest distance either side of the balance of the edge with the larger T0, and tau is the
slope of the logarithm of the difference of the first storage node between the two runs, while that
difference lies between 10 uV and 1 mV. The load check bisects the balance again at the largest load of the
delay table and finds both window edges at the middle resolution time of that edge's fit, at both
loads. A flip-flop is timed at the sweep's level less the sweep's undisturbed delay on both loads. Its level
taken afresh at the largest load, from the pair at 1 ps, is 1.79991 V of 1.8 V on dfxtp_1, because there the
output crosses long after the nodes have settled, and no run can be timed at it. That level and the largest
load's undisturbed delay are kept in the ``.meta`` file.

The playback also takes the output's own crossing at every unseen offset, less the undisturbed delay of a
flip-flop or the output stage of a latch or clock gate. Between two neighbouring unseen offsets of one side
where the output crosses, the crossing grows with the logarithm when it grows by half to one and a half of
tau ln(ratio of the distances), the floor's rule. An offset with such a step to either neighbour is gated
against the model, and every other offset is listed (``metastability_output_timing ... listed``) with the
storage-node difference at its crossing. The side that keeps the old value never crosses after the closing
edge, so it is listed on every cell. The nearest offset of a side has one neighbour, so a crossing there that
lies far enough off the model can step out of the band and be listed instead of gated (a listed weakness,
``settle:metastability:output_growth_rule``).

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
   * - fit residuals
     - every residual under 1.5 ps
   * - resolution time at the unseen offsets
     - within 5% of the direct run or 2 ps, whichever is larger, worst point
   * - window width at the unseen resolution times
     - predicted over direct within 1.05 either way, worst point
   * - divergence tau
     - within 15% of the fitted tau
   * - window width at the largest load
     - within 1.05 of the width at the smallest load
   * - repeat at three sweep distances with the perturbed step
     - each resolution time within 2 ps of the sweep's
   * - second balance on the reference netlist
     - within a thousand floors of the first
   * - output's clock-to-Q at the unseen offsets where its crossing grows with the logarithm
     - within 5% of the direct run or 2 ps, whichever is larger, worst point; at least one offset gated

Every check but the first is an accuracy gate of ``settle check-metastability``, which fits again from the
measured points in the ``.meta`` file and fails when one misses. A loop that misses any of them is left out of
the written Liberty, and figures of an earlier run are taken out of it, and it stands on ``signoff/pending``
with its error. A loop that passes gets
``metastability_tau`` and ``metastability_t0`` in the library's time unit, declared as float attributes of
cells. OpenSTA 3.1.0 and Yosys 0.69 read such a file with no message.

Results at tt_025C_1v80
~~~~~~~~~~~~~~~~~~~~~~~

The figures come from ``settle metastability --jobs 2`` on each of the six cells, built from the work tree of
issue 16 on top of commit 4be4235, four flip-flops with two workers and the latch and the clock gate with one
each, at once on the 8-core machine, and from ``judge`` on their ``.meta`` files. A second run of dfxtp_1 from
an earlier build of the same measurement gave the same measured lines. Each data edge has its own fit, at
0.5 ns clock and data slews and 0.0005 pF. The offsets are the largest and smallest distances from the
balance shown to the fit. An error is the model's prediction less the direct run. The output's clock-to-Q is
taken at the gated offsets, and the listed ones include every offset of the side that keeps the old value.

.. list-table::
   :header-rows: 1

   * - Cell
     - Data edge
     - Tau, fit (ps)
     - T0 (ps)
     - Worst residual (ps)
     - Offsets of the sweep (s)
     - Floor (s)
     - Worst unseen t_r error
     - Worst width ratio
     - Repeat, worst (ps)
     - Output clock-to-Q, worst (gated, listed)
   * - dfxtp_1
     - rising
     - 71.961
     - 26.882
     - 0.631
     - 1e-15 to 1e-21
     - 1e-24
     - 0.369 ps (0.05%)
     - 1.0030
     - 0.89
     - -7.94 ps (-1.13%), 6, 6
   * -
     - falling
     - 71.405
     - 4.190
     - 0.062
     - 1e-16 to 1e-18
     - 1e-21
     - -0.036 ps (-0.00%)
     - 1.0004
     - 0.69
     - 22.57 ps (2.37%), 2, 2
   * - dfrtp_4
     - rising
     - 78.400
     - 51.718
     - 0.639
     - 1e-15 to 1e-20
     - 1e-23
     - -0.456 ps (-0.06%)
     - 1.0045
     - 1.23
     - -8.39 ps (-1.05%), 5, 5
   * -
     - falling
     - 78.466
     - 8.679
     - 0.173
     - 1e-15 to 1e-19
     - 1e-22
     - -0.129 ps (-0.01%)
     - 1.0013
     - 0.97
     - -11.83 ps (-1.48%), 4, 4
   * - sdfxtp_1
     - rising
     - 71.840
     - 30.764
     - 0.379
     - 1e-15 to 1e-18
     - 1e-21
     - -0.232 ps (-0.03%)
     - 1.0017
     - 0.79
     - -3.63 ps (-0.51%), 3, 3
   * -
     - falling
     - 71.238
     - 3.437
     - 0.409
     - 1e-16 to 1e-20
     - 1e-23
     - 0.227 ps (0.02%)
     - 1.0016
     - 2.80
     - 75.19 ps (6.22%), 4, 4
   * - edfxtp_1
     - rising
     - 62.880
     - 31.047
     - 0.384
     - 1e-16 to 1e-19
     - 1e-22
     - -0.225 ps (-0.02%)
     - 1.0012
     - 1.37
     - -1.84 ps (-0.26%), 3, 3
   * -
     - falling
     - 62.606
     - 53.558
     - 0.078
     - 1e-15 to 1e-18
     - 1e-21
     - 0.095 ps (0.01%)
     - 1.0006
     - 0.43
     - -8.10 ps (-1.07%), 3, 3
   * - dlxtp_1
     - rising
     - 64.006
     - 5151.029
     - 1.316
     - 1e-13 to 1e-18
     - 1e-21
     - -0.546 ps (-0.07%)
     - 1.0023
     - 0.46
     - none gated, 10 listed
   * -
     - falling
     - 64.113
     - 12110.739
     - 1.356
     - 1e-12 to 1e-20
     - 1e-23
     - 0.499 ps (0.08%)
     - 1.0037
     - 0.70
     - -19.72 ps (-3.08%), 8, 8
   * - dlclkp_1
     - rising
     - 64.207
     - 651.787
     - 0.148
     - 1e-14 to 1e-18
     - 1e-21
     - -0.118 ps (-0.01%)
     - 1.0014
     - 0.42
     - -3.55 ps (-0.49%), 4, 4
   * -
     - falling
     - 63.721
     - 1662.616
     - 0.844
     - 1e-13 to 1e-19
     - 1e-22
     - 0.866 ps (0.07%)
     - 1.0065
     - 0.71
     - 903.20 ps (551.07%), 3, 9

.. list-table::
   :header-rows: 1

   * - Cell
     - Envelope tau (ps, edge)
     - Envelope T0 (ps, edge)
     - Tau, divergence (ps)
     - Largest over smallest load
     - Second balance, worst (floors)
     - Runs
     - In the Liberty
   * - dfxtp_1
     - 71.961 (rising)
     - 26.882 (rising)
     - 70.954
     - 1.001
     - 10
     - 407
     - yes
   * - dfrtp_4
     - 78.466 (falling)
     - 51.718 (rising)
     - 78.470
     - 1.007
     - 10
     - 409
     - yes
   * - sdfxtp_1
     - 71.840 (rising)
     - 30.764 (rising)
     - 71.314
     - 1.001
     - 1
     - 397
     - no (repeat, output timing)
   * - edfxtp_1
     - 62.880 (rising)
     - 53.558 (falling)
     - 62.569
     - 1.002
     - 10
     - 382
     - yes
   * - dlxtp_1
     - 64.113 (falling)
     - 12110.739 (falling)
     - 64.079
     - 0.538
     - 3
     - 394
     - no (load)
   * - dlclkp_1
     - 64.207 (rising)
     - 1662.616 (falling)
     - 63.568
     - 1.025
     - 10
     - 380
     - no (output timing)

The latch's and the clock gate's T0 are counted from the closing edge to half the supply and include no
undisturbed delay, so they are not comparable with the flip-flops'. dlxtp_1's window at the largest load is
about half as wide as at the smallest with half-supply timing as well, so the output's load reaches its
storage nodes and its T0 holds only at the load stated. With one tau over both edges, dfxtp_1 and sdfxtp_1 had
worst residuals of 1.75 and 2.12 ps against the bound of 1.5 ps, because on dfxtp_1 the decade growth is 165.0
to 166.1 ps on a rising D and 164.1 to 164.6 ps on a falling one. Each edge's own fit at the window's median
level leaves 0.63 ps and 0.06 ps at most. The committed Liberty files of dfxtp_1, dfrtp_4 and edfxtp_1 carry
the envelope of these runs, written by ``liberty::annotate_metastability`` from the judged ``.meta`` files, and
the figures of the earlier runs were taken out of those of sdfxtp_1 and dlclkp_1.

The drift of the decade growth inside one edge was tested against three changes, each made alone, on dfxtp_1
with ``settle metastability --jobs 2`` built at d3ccd10. The baseline run gives the figures of the CI run at
92737ef (worst residual 1.745 ps). The halved step run is a scratch build in which every deck's largest step
is halved (5 to 2.5 ps, and the repeat's 4.5 to 2.25 ps) and so is the step argument of the transient (1 to
0.5 ps). The fast clock run takes ``--slews 0.01,0.5``, the smallest clock slew of the setup template with the
middle data slew. In all three the decks also wrote the waveforms of both storage nodes for every sweep run,
and the baseline's resolution times were taken again from them in two ways. One times the run where the
difference of the nodes over their common level (the mean of the two) reaches its value at 1e-15 s. The other
times it where the common level itself reaches its value at 1e-15 s. The decade growth below is listed in ps
from the decade 1e-15 to 1e-16 s onwards, one value a decade, to the end of each run's window. The residuals
of the two retimings come from a least-squares fit of the same form made outside settle.

.. list-table::
   :header-rows: 1

   * - Run
     - Rising D, early
     - Rising D, late
     - Falling D, early
     - Falling D, late
     - Worst residual (ps)
   * - baseline
     - 165.03, 165.13, 165.21, 165.24, 165.34, 165.57
     - 166.15, 165.98, 165.86, 165.76, 165.65, 165.25
     - 164.10, 164.25, 164.25
     - 164.42, 164.56, 164.43
     - 1.745
   * - halved step
     - 165.21, 165.33, 165.39, 165.43, 165.40
     - 166.33, 166.15, 166.06, 165.95, 165.92
     - 164.28, 164.46, 164.55
     - 164.59, 164.72, 164.50
     - 1.744
   * - fast clock
     - 165.03, 165.14, 165.16, 164.83
     - 166.13, 165.97, 165.88, 166.19
     - 164.12, 164.26, 164.35
     - 164.44, 164.56, 164.35
     - 12.23
   * - baseline, difference over common level
     - 166.95, 166.53, 166.20, 166.01, 166.06, 166.11
     - 166.32, 166.13, 165.98, 165.85, 165.72, 165.34
     - 163.13, 163.27, 163.54
     - 164.37, 164.51, 164.40
     - 3.75
   * - baseline, fixed common level
     - 164.67, 164.87, 165.00, 165.09, 165.22, 165.47
     - 166.14, 165.98, 165.85, 165.75, 165.64, 165.25
     - 165.05, 165.24, 165.11
     - 164.80, 164.82, 164.63
     - 1.67

None of the three removes the drift. With the step halved, every growth is 0.06 to 0.30 ps larger and the
rising D's floor moves from 1e-24 to 1e-23 s, which ends its window a decade sooner. Over the same five
decades the rising D still climbs by 0.19 ps on the early side and falls by 0.41 ps on the late side, against
0.31 and 0.50 ps in the baseline. The fast clock opens the window at 1e-12 s on a rising D and at 1e-13 s on a
falling one. From 1e-15 to 1e-18 s its growth follows the baseline's within 0.10 ps, and its residual of 12.23
ps comes from the decades ahead of 1e-15 s, where a rising D grows 168.11, 164.57 and 164.83 ps early and
175.56, 167.90 and 166.52 ps late. Fitted over 1e-15 to 1e-19 s alone (outside settle), the baseline, halved
step and fast clock runs leave 1.72, 1.71 and 1.81 ps.

The common level at the moment t_r is taken hardly moves across the sweep. On a rising D it goes from 0.8336
to 0.8342 V early and from 0.8289 to 0.8290 V late, and on a falling D from 0.7083 to 0.7046 V early and from
0.7903 to 0.7897 V late. The late side of a rising D drifts the most while its common level stays within 0.1
mV, and neither retiming moves its growth by more than 0.17 ps. Timed on the difference alone, that side falls
from 165.90 to 165.20 ps at 0.2 V, from 166.06 to 165.23 ps at 0.5 V and from 166.21 to 165.28 ps at 1 V, so
the drift does not depend on the level at which t_r is taken.

Slave loop
~~~~~~~~~~

``settle metastability --loop slave`` measures a flip-flop's second loop, which holds while CLK is low and
closes on CLK falling, and writes its ``metastability_`` lines to ``CELL.slave.meta``, which
``settle check-metastability`` reads as it reads a master's. The Liberty keeps the master's envelope alone. A
latch and a clock gate have one loop, and asking for a slave loop of either is an error. The data pin, its
side levels, the slews and the loads are those of the master.

The data edge is fixed 0.3 ns ahead of the rising clock ramp of the undisturbed run, so the master holds the
new value in every run, and the rising clock edge is moved instead. It is a behavioural ramp like the master's
data edge, and the pulse is the lesser of its two ramps, so a pulse shorter than a ramp is a runt that still
crosses the threshold at the stated times. The offset is the high time from the rising edge's threshold
crossing to the falling edge's. The falling edge stays at one time in every run, so the decks time every run
from the closing edge as the master's do. The early side is the longer pulse, which keeps the new value, and Q
crosses after the falling edge on the early side of both data edges on all four flip-flops. At the balance
(249 to 356 ps against a full clock ramp of 833 ps) the pulse peaks at 0.65 to 0.71 of the supply.

The master's level cannot time the slave. After a rising D on dfxtp_1, Q crosses 342 ps after the falling edge
at every offset from 1e-15 s inwards, with the slave's nodes 0.015 V apart, so the window's median level sat at
the balance and left fewer than two decades in the window. In an undisturbed run Q takes the new value during
the pulse and shows no edge after the falling one, so there is no undisturbed delay to take off. The slave is
therefore timed as a latch is, from the falling edge until its storage-node difference reaches half the
supply, and its output stage is taken the same way, so its T0 is not comparable with a master's. Its runs go on 8 ns after the closing edge, because
dfrtp_4's slave grows by about 376 ps a decade and its floor pairs were still between the rails 4 ns after
the edge.

The figures below come from ``settle metastability --loop slave --jobs 2`` on each flip-flop at
tt_025C_1v80, one cell at a time, built from branch slave on top of commit 8e436fd, and from ``judge`` on their
``.slave.meta`` files. The columns are those of the master's tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - Data edge
     - Tau, fit (ps)
     - T0 (ps)
     - Worst residual (ps)
     - Worst unseen t_r error
     - Worst width ratio
     - Repeat, worst (ps)
     - Output clock-to-Q, worst (gated, listed)
   * - dfxtp_1
     - rising
     - 70.276
     - 1344.349
     - 2.072
     - -0.547 ps (-0.08%)
     - 1.0024
     - 2.34
     - none gated, 12 listed
   * -
     - falling
     - 70.376
     - 764.531
     - 1.166
     - 0.740 ps (0.11%)
     - 1.0023
     - 0.86
     - -40.85 ps (-5.96%), 6, 6
   * - dfrtp_4
     - rising
     - 162.859
     - 77.321
     - 7.886
     - 2.136 ps (0.18%)
     - 1.0077
     - 2.89
     - none gated, 12 listed
   * -
     - falling
     - 163.528
     - 193.944
     - 11.064
     - -3.121 ps (-0.23%)
     - 1.0120
     - 1.90
     - -54.85 ps (-3.94%), 6, 6
   * - sdfxtp_1
     - rising
     - 69.337
     - 1240.631
     - 2.196
     - -0.577 ps (-0.08%)
     - 1.0029
     - 0.71
     - none gated, 12 listed
   * -
     - falling
     - 69.458
     - 800.817
     - 1.067
     - 0.696 ps (0.10%)
     - 1.0023
     - 0.55
     - -40.39 ps (-5.94%), 6, 6
   * - edfxtp_1
     - rising
     - 92.953
     - 840.948
     - 5.480
     - 1.987 ps (0.23%)
     - 1.0216
     - 2.48
     - 641.22 ps (148.42%), 5, 7
   * -
     - falling
     - 94.007
     - 1293.259
     - 0.370
     - -0.140 ps (-0.02%)
     - 1.0012
     - 9.87
     - none gated, 14 listed

.. list-table::
   :header-rows: 1

   * - Cell
     - Tau, divergence (ps)
     - Largest over smallest load
     - Second balance, worst (floors)
     - Runs
     - Gates missed
   * - dfxtp_1
     - 70.407
     - 0.427
     - 10
     - 390
     - load, repeat, output timing
   * - dfrtp_4
     - 163.244
     - 0.027
     - 1
     - 387
     - load, repeat
   * - sdfxtp_1
     - 69.490
     - 0.439
     - 10
     - 388
     - load, output timing
   * - edfxtp_1
     - 94.019
     - 0.380
     - 10
     - 392
     - load, repeat, output timing

Tau by the fit and by divergence agree within 1.2% on every cell, and the unseen offsets and widths pass
everywhere. The load check misses on every cell, because Q's inverter is driven from a storage node of the
slave (a_1059_315 on dfxtp_1, a_1283_21 on dfrtp_4, whose four output devices give the smallest ratio), so
Q's load reaches the loop itself. The slave's tau and T0 hold only at the sweep's load. The worst residual is
over 1.5 ps on the rising D of every cell and on both edges of dfrtp_4. It comes from the first decades of the
sweep, from 1e-13 s, whose growth differs from the rest. On dfxtp_1's rising D the first decade grows by 159.7
ps early and 163.4 ps late against 161.7 to 162.0 ps further in, and on dfrtp_4's falling D by 389.2 ps late
against 375.5 to 376.1 ps.

After a rising D on dfxtp_1, dfrtp_4 and sdfxtp_1, and after a falling D on edfxtp_1 (144 ps, with the nodes
0.66 V apart), Q crosses at nearly one time at every offset (within 43 ps on dfrtp_4), so every offset of that
edge is listed. The other edge's output misses on dfxtp_1 and sdfxtp_1 at its farthest unseen offset,
3.16e-14 s, where Q crosses 40 to 41 ps after the model. The storage-node difference at Q's crossing falls
from 0.18 V there to 0.09 V at the nearest unseen offset, and the output stage is taken at the sweep's nearest
distance. On edfxtp_1 the rising D's Q stays at
285 ps down to 3.16e-15 s and then jumps to 1109 ps, and the last stalled crossing steps up to the jump, is
gated and lies 641 ps off the model (``settle:metastability:output_growth_rule``). None of the four slave
loops passes every gate.

Views
-----

``settle verilog`` writes one Verilog model a cell from a written Liberty file, the cell's ``.function`` file and
the kit's Verilog, which gives the port order (outputs first, supplies left out). ``make verilog`` writes the
models of the merged library into ``build/verilog/CORNER/``, and ``make verilog-sample`` writes the committed
sample under ``verilog/CORNER/`` from the committed Liberty files. Each model has ``timescale 1ns/1ps``, one
register ``IQ`` that follows the recognised function, and one notifier, which leaves ``IQ`` unknown when a timing
check fires.

.. list-table::
   :header-rows: 1

   * - Group
     - Storage
     - Module paths
   * - flip-flop
     - ``IQ`` takes ``next_state`` on the clock edge, the clear or preset of one pin first
     - clock edge to the output, and the clear's edge to the output with its one table
   * - latch
     - ``IQ`` follows ``data_in`` while the enable is at its open level
     - enable edge and data to the output
   * - clock gate
     - the enable latch follows its input while the clock is low, and the output is the function of the clock
       and ``IQ``
     - clock to the gated clock

Every value is read from the written table with ``Table::interpolate``, which is bilinear inside the grid and
linear from the outer interval beyond it, as OpenSTA reads a table. A delay is read at the middle input slew of
the kit template's table of the same arc (0.122474 ns) and at one load for the cell, by default the middle of
its first delay table's load index (``--load`` states another). A check is read at the middle related and
constrained slews of the kit template's table of the same arc (0.5 ns on these cells). ``setup`` and ``hold`` of
one data edge become one ``$setuphold``, ``recovery`` and ``removal`` one ``$recrem``, and each pulse-width table
one ``$width`` (``rise_constraint`` for a high pulse, ``fall_constraint`` for a low one). A table that a path or
check needs and the library lacks, a timing type that the writer does not know, and a function with a name that
is no pin, an operator other than ``! & | ^``, a clear of more than one pin or a latch with a clear are errors.

``make check-verilog`` writes the sample again from the committed Liberty files and compares it with
``verilog/CORNER/`` byte for byte. It compiles every model of the merged library with Icarus Verilog 13 and
``-gspecify``, and plays the sample in the testbenches under ``tests/cases/verilog/``
(``verilog/check_models.sh``). Each testbench checks the stored value against the Liberty function over every
state of the data pins from either stored value, between edges and after one, and checks that the output moves
at the path delay within 1 ps of the table entries named in its comments. Icarus 13 parses ``$setuphold``,
``$recrem`` and ``$width`` and ignores them, with the warning "Timing checks are not supported." on every line,
which the script accepts and no other message. A testbench that breaks a setup time therefore sees no
violation. The check values of the SDF view are proved in OpenSTA (below), and those of the models stand on
``signoff/pending`` (``settle:views:verilog_checks``).
``signoff run`` reads the committed sample as the library's Verilog. Its logic check plays each model beside
the transistors, and its Liberty check finds that every specify value comes from the tables (a run with
``--only logic,liberty`` on the tree of issue 17 passed both for all six cells).

``make sdf`` writes the SDF of the small design in ``tests/cases/sdf/design.v`` (``settle_sdf_design``, with a
two-stage dfxtp_1 synchroniser and every written cell placed at least once) from the merged library, at the
port slews and wire capacitances of ``tests/cases/sdf/design.conditions``. It is proved in OpenSTA 3.1, and
every run fails on any line that holds a warning or an error, on a missing file and on a crash or time-out
(``sta/run.sh``). ``make check-sta-read`` reads every written Liberty file in a run of its own, because all of
them carry the corner's library name and a second one in a session is refused with a warning. It then reads
each SDF with the design linked to the merged library, and every cell arc and timing check of the design must
be annotated.

``make check-sta-checks`` runs ``sta/checks.tcl`` and ``sta/dcalc.tcl``. The first reads the SDF, applies the
conditions with ``set_input_transition`` and ``set_load``, and times two paths with ideal clocks and no wire
delay. The clock period is worked out from the values in the SDF file so that the path from sync_first to
sync_second/D misses setup by 100 ps on the worse data edge, and again so that the recovery check of
``cleared`` misses by 100 ps with RESET_B arriving from rst_n 0.5 ns after the clock edge. The reported slack
must equal the hand sum (period less clock-to-Q or input delay, less the check value) within 1 ps, and the
setup and recovery times that OpenSTA reports must be the file's within 1 fs. This shows that OpenSTA takes
each value for the arc, data edge and side of the check that the hand sum takes it for. The second script times
the design from the Liberty alone, with no SDF and no clock, so that every clock pin takes the slew propagated
from its port, and compares the ``report_dcalc`` delay of every arc of every instance, rise and fall, with the
IOPATH value within 0.5%. Clear and preset arcs are enabled in that run, because OpenSTA leaves them out of its
slews by default, whereas the writer takes the worst slew of every arc into a net. An arc without an IOPATH
value, or a value without an arc, fails. This second calculation checks the writer's loads, slews and table
lookups. On the merged library of the committed Liberty files (``make lib FRESH=``), all 17 IOPATH values of
the 7 instances equal OpenSTA's delays to the SDF's last digit (1 fs), and the paths gave these slacks.

.. list-table::
   :header-rows: 1

   * - Check
     - Hand sum (ns)
     - Reported slack (ps)
     - Hand sum (ps)
   * - setup of sync_second/D, falling data
     - 0.337268 - 0.332871 - 0.104397
     - -100.000
     - -100.000
   * - setup of sync_second/D, rising data
     - 0.337268 - 0.330585 - 0.066143
     - -59.460
     - -59.460
   * - recovery of cleared/RESET_B
     - 0.224802 - 0.5 - (-0.175198)
     - -100.000
     - -100.000

Datasheet and plots
~~~~~~~~~~~~~~~~~~~

``settle datasheet`` writes one page a cell and corner in reStructuredText, with its figures beside it, from the
cell's ``.meta`` files and the merged library (``make datasheet`` for the sample, into ``build/datasheet/``). The
page gives tau of each loop and data edge by the fit and by divergence, T0 with the load, slews and edge of its
sweep, the fit's window of t_r, the balance offset and floor, the envelope that the Liberty carries, and the
pass-fail setup, hold and pulse width of the characteriser's ``.meta`` file.

MTBF is given for one, two and three stages at each clock that ``--clocks`` lists (100, 200 and 500 MHz by
default), at the duty cycle of ``--duty`` and a data rate of ``--data-ratio`` times the clock. A stage allows the
period less the output delay at the user's load and the next stage's setup time at the template's middle slews,
read from the written tables. The output delay is a flip-flop's clock-to-output delay, and for a latch or clock
gate the output stage of the ``.meta`` file moved by the change of the enable arc's delay from the sweep's load
to the user's. The exponent of a stage is min(t_r, t_h) / tau_master + max(t_r - t_h, 0) / tau_slave, with t_h
the clock's high time, because the master loop's tau holds only until the clock falls. A latch or clock gate
keeps its one loop for the whole t_r. Each row takes the data edge whose MTBF is smaller at that clock. Where
t_r runs past the high time and the slave loop was not measured, the row says so and gives no number, and a t_r
outside the fit's window is marked as outside the model's range.

``settle plot`` draws each delay, slew and constraint table of a cell, one line a value of the second index
against the first, and the fit of the metastability sweep, t_r against the distance from the balance on a
logarithmic axis with the fitted lines and the unseen points drawn apart. Each figure is titled with the run
that made it. gnuplot's SVG terminal draws them, and any message from gnuplot fails the command.

Timed paths
~~~~~~~~~~~

``make check-paths`` times two small circuits of ``tests/cases/synchroniser/`` in OpenSTA and at transistor
level. ``synchroniser`` is a two-stage dfxtp_1 synchroniser. In ``cleared``, the Q of a dfrtp_4 whose RESET_B is
driven from a port feeds the D of a dfxtp_1, so that the clear arc is timed as well. Each circuit is written
as a gate-level netlist with its conditions file, as a deck template that places the extracted cells of
``build/extracted/`` with the same wire capacitances, and as a list of its clock and paths (``.paths``).
``settle sdf`` writes the circuit's SDF from the merged library. ``sta/synchroniser.tcl`` reads it with a
propagated 2 ns clock, so that every register clock pin takes the port's slew as the SDF does, and prints the
arrival of each listed path and the setup slack of the second stage. The clear path is given an input delay
of zero, so its arrival is counted from the crossing of RESET_B itself. ``settle check-paths`` fills each deck
with the merged library's supply, temperature and thresholds, input ramps whose time between the slew
thresholds divided by the derate is the port's slew, and the wire capacitances of the conditions file. It
checks that the deck places every instance as the netlist connects it, runs the decks in ngspice with one
thread each, and times each arrival from the launching port's input threshold to the pin's output threshold.
The data are driven so that each output rises and falls. Every arrival must lie within the specification's
10% of the transistor-level one, and a missing arrival, an arrival that no path lists or an ngspice run with a
failed measure fails the check. The second stage's D pin is the node of the first stage's Q, because the
extracted netlists carry no wire resistance, so the two paths give the same number in either tool. On the
merged library of the committed Liberty files (``make lib FRESH=``), the run gave these arrivals and wrote
``build/check/paths.tt_025C_1v80.txt``.

.. list-table::
   :header-rows: 1

   * - Path
     - OpenSTA (ps)
     - ngspice (ps)
     - Error
   * - clk rise to sync_first/Q and sync_second/D rise
     - 345.457
     - 345.189
     - +0.078%
   * - clk rise to sync_first/Q and sync_second/D fall
     - 344.078
     - 345.004
     - -0.268%
   * - clk rise to sync_second/Q rise
     - 348.968
     - 348.838
     - +0.037%
   * - clk rise to sync_second/Q fall
     - 346.107
     - 346.833
     - -0.209%
   * - clk rise to cleared/Q and capture/D rise
     - 427.977
     - 428.721
     - -0.174%
   * - clk rise to cleared/Q and capture/D fall
     - 521.199
     - 522.345
     - -0.219%
   * - clk rise to capture/Q rise
     - 348.968
     - 348.857
     - +0.032%
   * - clk rise to capture/Q fall
     - 346.107
     - 346.843
     - -0.212%
   * - rst_n fall to cleared/Q and capture/D fall (clear)
     - 363.000
     - 361.843
     - +0.320%

OpenSTA's setup slack at the 2 ns clock is 1555.881 ps at sync_second/D and 1364.898 ps at capture/D, both on
the falling data. The slacks are reported and not compared, because the transistor-level runs time arrivals
alone.
