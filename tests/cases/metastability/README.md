# Metastability cases

The `.meta` files hold the `metastability_` lines of one `settle metastability --jobs 2` run of each cell at tt_025C_1v80, built from the work tree of issue 16 on top of commit 4be4235, copied below a first line that says so. The `metastability_output_timing` and `metastability_gates` lines, which `read_metastability` skips and `judge` derives from the measured lines, are left out, because the run wrote them under an earlier rule for an output crossing that stops growing; every other line is unchanged. The lines before them in the run's own `.meta` file are left out, because `read_metastability` skips every line that does not begin with `metastability_`.

`dfxtp_1.slave.meta` holds every `metastability_` line of one `settle metastability --loop slave --jobs 2` run of dfxtp_1's slave loop at tt_025C_1v80, made by `make build/cells/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.slave.meta` from branch slave on top of commit 8e436fd, below a first line that says so. Its load check, repeat and output timing miss.

The `.function` files are copied unchanged from the output of `settle recognise`, run by the Makefile on the cell's extracted netlist and its CDL. The test compares each copy with the function recognised from the netlist under `tests/fixtures/extracted/`, so that a stale copy shows up as a failure.
