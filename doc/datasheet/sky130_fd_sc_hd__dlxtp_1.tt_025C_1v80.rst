sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80
========================================

The figures come from settle characterise with the committed grids as seed and settle metastability, both built from the work tree of issue 19 on top of commit 4be4235. Times are in ps unless a column says otherwise.

Metastability
-------------

.. list-table::
   :header-rows: 1

   * - Loop
     - Data edge
     - Tau, fit
     - Tau, divergence
     - T0
     - Fit's t_r (ns)
     - Balance
     - Floor (s)
   * - storage
     - rising
     - 64.006
     - 64.079
     - 5151.029
     - 0.636 to 1.398
     - 151.299
     - 1e-21
   * - storage
     - falling
     - 64.113
     - 64.079
     - 12110.739
     - 0.546 to 1.750
     - 10.559
     - 1e-23

T0 holds at a load of 0.0005 pF and clock and data slews of 500.0 and 500.0 ps, for the data edge named. The balance is the data's offset ahead of the closing edge. The loop misses a check, so the Liberty carries no figures of it.

The resolution time is counted from the closing edge to half the supply on the storage nodes. The output stage adds -874.9 ps after a rising and -32.5 ps after a falling data edge at the user's load of 0.0090 pF.

Setup and hold
--------------

Pass-fail values at the middle slew pair, where the output is last correct.

.. list-table::
   :header-rows: 1

   * - Pin
     - Related pin
     - Check
     - Data edge
     - Value
   * - D
     - GATE
     - setup_falling
     - rise
     - 151.172
   * - D
     - GATE
     - setup_falling
     - fall
     - 10.547
   * - D
     - GATE
     - hold_falling
     - rise
     - -150.781
   * - D
     - GATE
     - hold_falling
     - fall
     - -10.156
   * - GATE
     - GATE
     - min_pulse_width
     - rise
     - 834.333

MTBF
----

A stage allows the clock period less the output stage at a load of 0.0090 pF and the next stage's setup time. MTBF = exp(stages (min(t_r, t_h) / tau_master + max(t_r - t_h, 0) / tau_slave)) / (T0 f_clock f_data), with t_h the clock's high time (a latch or clock gate keeps its one loop for the whole t_r). Each row takes the data edge that fails more often.

.. list-table::
   :header-rows: 1

   * - Clock (MHz)
     - Duty (%)
     - Data (MHz)
     - Stages
     - t_r a stage (ns)
     - Data edge
     - MTBF
   * - 100
     - 50
     - 10.0
     - 1
     - 10.016
     - falling
     - 5.78e+60 s, outside the model's range
   * - 100
     - 50
     - 10.0
     - 2
     - 10.016
     - falling
     - 4.05e+128 s, outside the model's range
   * - 100
     - 50
     - 10.0
     - 3
     - 10.016
     - falling
     - 2.84e+196 s, outside the model's range
   * - 200
     - 50
     - 20.0
     - 1
     - 5.016
     - falling
     - 1.95e+26 s, outside the model's range
   * - 200
     - 50
     - 20.0
     - 2
     - 5.016
     - falling
     - 1.85e+60 s, outside the model's range
   * - 200
     - 50
     - 20.0
     - 3
     - 5.016
     - falling
     - 1.75e+94 s, outside the model's range
   * - 500
     - 50
     - 50.0
     - 1
     - 2.016
     - falling
     - 1.49e+05 s, outside the model's range
   * - 500
     - 50
     - 50.0
     - 2
     - 2.016
     - falling
     - 6.72e+18 s, outside the model's range
   * - 500
     - 50
     - 50.0
     - 3
     - 2.016
     - falling
     - 3.03e+32 s, outside the model's range

Figures
-------

.. image:: sky130_fd_sc_hd__dlxtp_1.tt_025C_1v80.fit.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.D.GATE.setup_falling.rise_constraint.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.D.GATE.setup_falling.fall_constraint.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.D.GATE.hold_falling.rise_constraint.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.D.GATE.hold_falling.fall_constraint.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.GATE.GATE.min_pulse_width.rise_constraint.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.GATE.rising_edge.cell_rise.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.GATE.rising_edge.cell_fall.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.GATE.rising_edge.rise_transition.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.GATE.rising_edge.fall_transition.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.D.combinational.cell_rise.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.D.combinational.cell_fall.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.D.combinational.rise_transition.svg

.. image:: sky130_fd_sc_hd__dlxtp_1.Q.D.combinational.fall_transition.svg

