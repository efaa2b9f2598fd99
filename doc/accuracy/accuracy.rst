Accuracy against the kit's tables
=================================

Every delay and slew entry of the written Liberty is compared with the same entry of the kit's table at the same corner, as listed by the sign-off in reference.tt_025C_1v80.csv. The error of an entry is (own - kit) / kit in percent. Entries are grouped into arc classes by arc and timing type, and delay tables (cell_rise, cell_fall) are kept apart from slew tables (rise_transition, fall_transition).

The median and the 90th percentile are taken over the absolute error of the class. The 90th percentile is the nearest-rank value, the smallest absolute error that at least 90% of the entries do not exceed. The worst error is the entry of largest absolute error, given with its sign.

This page and its figures were written by settle accuracy. The figures come from this run: signoff run of signoff/sky130_fd_sc_hd.toml on the committed Liberty files of commit f12fac0, merged by make lib FRESH=. A histogram of the signed error of each row is written with this table, named after the class and kind (for example CLK-GCLK_combinational.delay.svg).

.. list-table:: Error against the kit's tables (signoff run of signoff/sky130_fd_sc_hd.toml on the committed Liberty files of commit f12fac0, merged by make lib FRESH=)
   :header-rows: 1

   * - Class
     - Kind
     - Entries
     - Median (%)
     - 90th percentile (%)
     - Worst (%)
     - Worst entry
   * - ``CLK-GCLK combinational``
     - delay
     - 112
     - 1.92
     - 7.08
     - +8.36
     - ``sky130_fd_sc_hd__dlclkp_1`` ``cell_rise`` (0 6)
   * - ``CLK-GCLK combinational``
     - slew
     - 112
     - 5.37
     - 9.21
     - +10.12
     - ``sky130_fd_sc_hd__dlclkp_1`` ``rise_transition`` (0 0)
   * - ``CLK-Q rising_edge``
     - delay
     - 392
     - 3.60
     - 8.88
     - +17.76
     - ``sky130_fd_sc_hd__edfxtp_1`` ``cell_rise`` (0 6)
   * - ``CLK-Q rising_edge``
     - slew
     - 392
     - 6.72
     - 15.37
     - +21.51
     - ``sky130_fd_sc_hd__edfxtp_1`` ``rise_transition`` (6 6)
   * - ``D-Q combinational``
     - delay
     - 98
     - 6.77
     - 11.05
     - +12.50
     - ``sky130_fd_sc_hd__dlxtp_1`` ``cell_rise`` (1 6)
   * - ``D-Q combinational``
     - slew
     - 98
     - 8.65
     - 14.10
     - +14.56
     - ``sky130_fd_sc_hd__dlxtp_1`` ``rise_transition`` (6 6)
   * - ``GATE-Q rising_edge``
     - delay
     - 98
     - 4.24
     - 9.32
     - +11.91
     - ``sky130_fd_sc_hd__dlxtp_1`` ``cell_rise`` (1 6)
   * - ``GATE-Q rising_edge``
     - slew
     - 98
     - 8.86
     - 14.06
     - +14.26
     - ``sky130_fd_sc_hd__dlxtp_1`` ``rise_transition`` (4 5)
   * - ``RESET_B-Q clear``
     - delay
     - 63
     - 0.76
     - 2.56
     - -3.95
     - ``sky130_fd_sc_hd__dfrtp_4`` ``cell_fall`` (0 8)
   * - ``RESET_B-Q clear``
     - slew
     - 63
     - 4.93
     - 10.42
     - -10.81
     - ``sky130_fd_sc_hd__dfrtp_4`` ``fall_transition`` (2 8)

Constraints
-----------

Setup, hold, recovery, removal and pulse-width entries (rise_constraint, fall_constraint) are compared in the same way, but their error is own - kit in picoseconds, because a constraint can be negative or cross zero, where an error in percent means nothing. They are grouped by timing type alone, over every cell and pin, with the rise and fall tables together. The median, the 90th percentile and the worst error are taken as for the delays, in picoseconds, and the worst entry is named with its arc. Their histograms are named after the timing type (for example hold_falling.constraint.svg).

The median in percent is that of the absolute error divided by the magnitude of the kit value, taken only over the entries whose kit value is at least 20 ps in magnitude. 109 of the 1594 constraint entries lie below that and are left out of it (column Under 20 ps), but they are kept in the figures in picoseconds.

The sign-off compares constraints with the kit only roughly and records the median of their error as kit_median_error_tt_025C_1v80_constraints_pct. The project's own definitions differ from the kit's in places. A hold whose output stands still is judged by where the output and the storage nodes settle, and a pulse width is never narrower than the two full ramps of its slew, so a difference there is not by itself an error. Every constraint table is checked against direct bisection by settle check-constraints, which is a separate gate. The constraint figures on this page are a record and gate nothing.

.. list-table:: Constraint error against the kit's tables (signoff run of signoff/sky130_fd_sc_hd.toml on the committed Liberty files of commit f12fac0, merged by make lib FRESH=)
   :header-rows: 1

   * - Timing type
     - Entries
     - Median (ps)
     - 90th percentile (ps)
     - Worst (ps)
     - Worst entry
     - Median (%)
     - Under 20 ps
   * - ``hold_falling``
     - 144
     - 20.73
     - 46.84
     - +83.60
     - ``sky130_fd_sc_hd__dlxtp_1`` ``GATE-D`` ``rise_constraint`` (6 8)
     - 14.53
     - 12
   * - ``hold_rising``
     - 712
     - 17.09
     - 48.88
     - -124.27
     - ``sky130_fd_sc_hd__edfxtp_1`` ``CLK-D`` ``fall_constraint`` (5 2)
     - 12.26
     - 55
   * - ``min_pulse_width``
     - 46
     - 2.01
     - 121.24
     - -229.05
     - ``sky130_fd_sc_hd__edfxtp_1`` ``CLK-CLK`` ``rise_constraint`` (1)
     - 0.86
     - 0
   * - ``recovery_rising``
     - 72
     - 12.43
     - 42.09
     - +86.57
     - ``sky130_fd_sc_hd__dfrtp_4`` ``CLK-RESET_B`` ``rise_constraint`` (11 0)
     - 7.30
     - 3
   * - ``removal_rising``
     - 9
     - 25.29
     - 56.72
     - -56.72
     - ``sky130_fd_sc_hd__dfrtp_4`` ``CLK-RESET_B`` ``rise_constraint`` (2 0)
     - 4.06
     - 0
   * - ``setup_falling``
     - 114
     - 16.36
     - 43.32
     - -62.27
     - ``sky130_fd_sc_hd__dlxtp_1`` ``GATE-D`` ``fall_constraint`` (8 0)
     - 11.44
     - 8
   * - ``setup_rising``
     - 497
     - 23.45
     - 76.20
     - +168.80
     - ``sky130_fd_sc_hd__edfxtp_1`` ``CLK-D`` ``fall_constraint`` (4 2)
     - 15.15
     - 31
