# Verilog cases

`sky130_fd_sc_hd__dfxtp_1.lib` and `sky130_fd_sc_hd__dfrtp_4.lib` are copies of the committed Liberty files under `liberty/tt_025C_1v80/` at the commit that added them, so that the hand calculations in `tests/unit/test_verilog.cpp` do not move when a cell is characterised again.

The testbenches `*_tb.v` drive one cell's model each in Icarus Verilog with `-gspecify`. Each checks the stored value against the cell's Liberty function over every input state that its clock and data pins reach, and checks the path delays against the table entries named in its comments, within 1 ps.
