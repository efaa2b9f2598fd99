Accuracy against the kit's tables
=================================

Every delay and slew entry of the written Liberty is compared with the same entry of the kit's table at the same corner, as listed by the sign-off in reference.tt_025C_1v80.csv. The error of an entry is (own - kit) / kit in percent. Entries are grouped into arc classes by arc and timing type, and delay tables (cell_rise, cell_fall) are kept apart from slew tables (rise_transition, fall_transition).

The median and the 90th percentile are taken over the absolute error of the class. The 90th percentile is the nearest-rank value, the smallest absolute error that at least 90% of the entries do not exceed. The worst error is the entry of largest absolute error, given with its sign.

This page and its figures were written by settle accuracy. The figures come from this run: signoff run on the library of commit 7a33aa8 after make sample. A histogram of the signed error of each row is written with this table, named after the class and kind (for example CLK-GCLK_combinational.delay.svg).

.. list-table:: Error against the kit's tables (signoff run on the library of commit 7a33aa8 after make sample)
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
     - 7.07
     - +8.32
     - ``sky130_fd_sc_hd__dlclkp_1`` ``cell_rise`` (0 6)
   * - ``CLK-GCLK combinational``
     - slew
     - 112
     - 5.50
     - 9.18
     - +10.12
     - ``sky130_fd_sc_hd__dlclkp_1`` ``rise_transition`` (2 0)
   * - ``CLK-Q rising_edge``
     - delay
     - 392
     - 3.60
     - 8.89
     - +17.75
     - ``sky130_fd_sc_hd__edfxtp_1`` ``cell_rise`` (0 6)
   * - ``CLK-Q rising_edge``
     - slew
     - 392
     - 6.78
     - 15.24
     - +21.51
     - ``sky130_fd_sc_hd__edfxtp_1`` ``rise_transition`` (6 6)
   * - ``D-Q combinational``
     - delay
     - 98
     - 6.77
     - 11.04
     - +12.47
     - ``sky130_fd_sc_hd__dlxtp_1`` ``cell_rise`` (1 6)
   * - ``D-Q combinational``
     - slew
     - 98
     - 8.78
     - 14.03
     - +14.56
     - ``sky130_fd_sc_hd__dlxtp_1`` ``rise_transition`` (6 6)
   * - ``GATE-Q rising_edge``
     - delay
     - 98
     - 4.24
     - 9.32
     - +11.89
     - ``sky130_fd_sc_hd__dlxtp_1`` ``cell_rise`` (1 6)
   * - ``GATE-Q rising_edge``
     - slew
     - 98
     - 8.82
     - 13.96
     - +14.25
     - ``sky130_fd_sc_hd__dlxtp_1`` ``rise_transition`` (3 4)
   * - ``RESET_B-Q clear``
     - delay
     - 81
     - 1.13
     - 3.03
     - -3.73
     - ``sky130_fd_sc_hd__dfrtp_4`` ``cell_fall`` (0 8)
   * - ``RESET_B-Q clear``
     - slew
     - 81
     - 5.36
     - 10.59
     - +12.35
     - ``sky130_fd_sc_hd__dfrtp_4`` ``fall_transition`` (6 0)
