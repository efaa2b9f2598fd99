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

Every transient of a cell is one point of the deck ``decks/cell.sp``, which loops over its points inside one
ngspice session with ``alterparam`` and ``reset``, so the models are loaded once a deck. A worker gets one
deck a stage, holding its share of the points. Time is cut into slots of equal length. The related pin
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

An arc is measured in every side state that makes its output switch and each table keeps the slowest.
Delays run from the input's crossing of its threshold to the output's, and transitions between the slew
thresholds, divided by the derate, all by ``meas`` inside the session. A run whose ``meas`` finds no crossing
in its slot, or that prints any ngspice error, voids its deck. No value is put in its place.

Input capacitance is the charge that the pin's source delivers over the swing of its ramp and the half slot
after it, divided by the supply, in every state of the other inputs after one full cycle. The largest rise
and fall values are written as ``rise_capacitance`` and ``fall_capacitance``, and their mean as
``capacitance``.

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
