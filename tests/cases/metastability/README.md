# Metastability cases

The `.meta` files hold the `metastability_` lines of one `settle metastability` run of each cell at tt_025C_1v80, copied below a first line that says so. The `metastability_tau`, `metastability_envelope` and `metastability_gates` lines, which `read_metastability` skips and `judge` derives from the measured lines, were written again by `judge` through `metastability_lines` when each data edge got its own fit; every other line is unchanged. The lines before them in the run's own `.meta` file are left out, because `read_metastability` skips every line that does not begin with `metastability_`.

The `.function` files are copied unchanged from the output of `settle recognise`, run by the Makefile on the cell's extracted netlist and its CDL. The test compares each copy with the function recognised from the netlist under `tests/fixtures/extracted/`, so that a stale copy shows up as a failure.
