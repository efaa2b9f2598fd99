# rowan-settle

rowan-settle characterises sequential standard cells. The command `settle` recognises a cell's function and storage loops from its transistor netlist, drives ngspice through generated decks and writes one Liberty file per cell and corner. All numbers come from the project's own ngspice runs on the kit's layout, extracted by Magic. The first release covers the sky130_fd_sc_hd flip-flops, latches and clock gates at tt_025C_1v80.

## Set-up on a fresh machine

Two commands, run from the project's root as root on a machine of the `chip` kind (Debian 13 with ngspice 45, OpenSTA, Yosys, Icarus Verilog 13, Magic and sky130A in `$PDK_ROOT`):

| Command | Does |
|---|---|
| `make packages lib` | installs the Debian packages, builds `settle` and characterises the default library into `build/lib/` |
| `make packages test` | installs the Debian packages, builds `settle` and runs the unit tests |

`make packages lib` characterises all six cells from scratch, one after another. It has not been timed whole. Reckoned from the runs of the cells one by one (Benchmark, sections Release runs before the trials of the operating-point start and Constraints of sdfxtp_1: about 470 core-minutes and 95 wall minutes on 8 cores for five cells with their metastability, and 461 core-minutes for sdfxtp_1's tables without its metastability), it takes about 3 hours on 8 cores and about 8 hours on 2. The progress line below shows how far each stage of each cell has come.

`.ci/run` is the check of every landing. It installs the packages, runs the unit tests, characterises the fixed sample (dfxtp_1) afresh and merges it with the committed files of the other five cells, gates the sample's constraint tables and metastability on their own checks, maps a small design with Yosys, checks the Verilog models, the SDF and the timed paths, writes the sample's datasheet, prints `signoff/pending`, runs `signoff run signoff/sky130_fd_sc_hd.toml` whole and writes the error histograms of that run.

## Tools

| Tool | Use |
|---|---|
| CMake, g++ (C++17), Boost (Program_options, Graph), Eigen, GoogleTest | building and testing `settle` (Debian's libgtest-dev) |
| ngspice 45 | every simulation, one thread a run |
| `signoff` | extraction of the kit's layout and the project's sign-off |
| Yosys | `make check-yosys`, the mapping of a small design onto the written library |
| Icarus Verilog 13 (`iverilog`, `vvp`) | `make check-verilog`, compiling the Verilog models with `-gspecify`, playing their testbenches and simulating the mapped design with them and with the kit's models |
| OpenSTA (`sta`) | reading the written Liberty in the unit tests, and `make check-sta-read`, `make check-sta-checks` and `make check-paths`, reading every written Liberty and SDF file, timing the SDF of a small design and timing the synchroniser paths |
| gnuplot (Debian's gnuplot-nox) | the error histograms of `make accuracy` |
| Python 3 | the build steps of the planted faults under `tests/faults/` |
| ccache (Debian's) | the compiler cache in `build/ccache`, so that the log10 fault's rebuild in signoff's copy of the project compiles only the patched files |

`signoff` is the project's sign-off, installed and tested on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which is not a sign-off.

## Flow

| Step | Command | Writes |
|---|---|---|
| extract | `signoff extract signoff/sky130_fd_sc_hd.toml CELL` | `build/extracted/CELL.spice` |
| recognise | `settle recognise --cdl CDL --spice NETLIST --cell CELL --output FILE` | `build/cells/CELL.function` |
| characterise | `settle characterise --liberty TEMPLATE --lef LEF --spice NETLIST --cell CELL --function FILE --corner CORNER --output FILE` | `build/cells/CORNER/CELL.lib` and `.meta` |
| extract again | `signoff extract signoff/sky130_fd_sc_hd.toml CELL --to build/reference` | `build/reference/CELL.spice` |
| metastability | `settle metastability --liberty TEMPLATE --spice NETLIST --reference NETLIST --cell CELL --function FILE --corner CORNER --meta FILE --annotate CELL.lib` | the `metastability_` lines of the `.meta`, and tau and T0 in the Liberty |
| metastability of a slave loop | `settle metastability --loop slave --liberty TEMPLATE --spice NETLIST --reference NETLIST --cell CELL --function FILE --corner CORNER --meta CELL.slave.meta` | the slave loop's `metastability_` lines in a `.meta` file of their own |
| merge | `settle merge --liberty TEMPLATE --name NAME --output FILE CELL.lib...` | `build/lib/settle_sky130_fd_sc_hd__CORNER.lib` |
| verilog | `settle verilog --liberty LIB --template TEMPLATE --kit-verilog FILE --cell CELL --function FILE --output FILE` | `build/verilog/CORNER/CELL.v`, a model with a `specify` block (Method, section Views) |
| sdf | `settle sdf --netlist DESIGN.v --liberty LIB --template TEMPLATE --conditions FILE --output FILE` | `build/sdf/DESIGN.CORNER.sdf` |
| datasheet | `settle datasheet --meta CELL.meta [--slave-meta CELL.slave.meta] --liberty LIB --template TEMPLATE --function FILE --cell CELL --corner CORNER --run TEXT --output FOLDER` | `build/datasheet/CORNER/CELL.CORNER.rst` and its SVG figures (`settle plot` draws the figures alone) |

The Makefile runs these steps for the six cells in `CELLS`. `characterise` writes the delay, slew, capacitance and constraint tables (setup, hold, recovery, removal and min_pulse_width, found by bisection in every side state and checked between grid points, Method, section Constraints). `make sample` characterises only the cells in `SAMPLE` afresh, with their constraint grids and first brackets taken from their committed files (`--seed-liberty`), and takes the others from `liberty/`. `make check-constraints` fails when a constraint table of the sample missed its own check. After the tables, `metastability` measures the balance point, floor, tau and T0 of the loop that closes on the sampling edge and plays the fit back on a second extraction (Method, section Metastability). `make slave-metastability` measures the slave loop of each sample cell at the falling clock edge into `CELL.slave.meta`, which never reaches the Liberty, and `make check-metastability SLAVE=1` judges it too; neither runs in CI while the slave loops miss their checks (`settle:metastability:slave_loop`). `make check-metastability` fits the sample again from its measured points and fails when the unseen offsets, the window widths, the divergence tau, the load check, the repeat with a perturbed step, the second balance or the output's clock-to-Q miss. A loop that misses is left out of its Liberty, and figures of an earlier run are taken out of it. `make remeasure-metastability CELL=...` measures one cell's metastability again on whatever `build/extracted` holds, which the planted length fault uses. `make rebuild-settle` builds `settle` alone in a fresh `build/cmake`, as the planted log10 fault does, and prints the compiler cache's hits. Each cell uses every core (`JOBS`, one ngspice session a core, which loads the models once and runs all of that worker's tables of the cell), so cells are run one after another and `make -j` is not needed. `make check` runs the sign-off. `make check-yosys` maps the design in `tests/cases/yosys/` onto the merged library with `dfflibmap` and fails on any Yosys warning, any unmapped flip-flop or latch, or a listed cell left unused. `make verilog` writes the Verilog models of the merged library, and `make verilog-sample` writes the committed sample under `verilog/CORNER/` from the committed Liberty files. `make check-verilog` fails when the sample differs from the files made again, when Icarus prints any message but its warning that timing checks are not supported, or when a testbench under `tests/cases/verilog/` misses the Liberty function or a path delay by more than 1 ps. `make check-yosys-simulation` simulates the mapped netlist of `make check-yosys` once with the cell models in `build/verilog/CORNER/` and once with the kit's functional models, and fails at the first cycle where the two traces differ or an output is X or Z. `make sdf` writes the SDF of `tests/cases/sdf/design.v` from the merged library, which must already be built, at the input slews and wire loads of `tests/cases/sdf/design.conditions`. `make check-sta-read` has OpenSTA read every written Liberty file and SDF, and `make check-sta-checks` times a setup and a recovery path from the SDF against hand sums and compares every IOPATH value with OpenSTA's own delay calculation (Method, section Views). Both fail on any warning or error that OpenSTA prints. `make check-paths` times a two-stage dfxtp_1 synchroniser and a dfrtp_4 with its clear feeding a dfxtp_1 (`tests/cases/synchroniser/`) in OpenSTA from their SDF and in ngspice on the extracted cells, writes `build/check/paths.CORNER.txt` and fails when an arrival misses its transistor-level value by more than 10%, when a path is missing, or when an ngspice run lacks its measure (Method, section Views). `make datasheet` writes the page of each sample cell, with MTBF of one to three stages, and the committed pages of dfxtp_1 and dlxtp_1 stand under `doc/datasheet/`. `make check-capacitance` compares the input capacitance of the freshly built dfxtp_1 with a second simulation (a step through 20 kOhm, timed beside a linear capacitor) and fails when the written value over the second leaves 1/1.4 to 1.4, or when the written rise and fall differ in the opposite sense to the second's (Method, section Capacitance check). `make accuracy` reads the sign-off's comparison with the kit's tables and writes `build/accuracy/accuracy.rst` with a histogram for each arc class (`ACCURACY_RUN` names the run). `make release` characterises every cell at every corner afresh and copies the results over the committed samples in `liberty/`.

`--slew-times` and `--output-loads` replace the template's grids, in the library's units, as in the reference characteriser. `--jobs` sets the number of ngspice workers and `--runs` the folder of their run folders (`build/runs/CORNER/CELL/NNN/`).

`characterise`, `metastability` and `check-capacitance` report their progress on standard error. The line reads `CELL STAGE: DONE of PLANNED UNIT, M.M min`, and the minutes count from the start of the command. `characterise` has the stages `delay tables` and `capacitance`, counted in points, and `constraints`, counted in tasks (a bisection of one slew pair in one side state, or the two trials of a check point); the count of planned points and tasks grows as refinement and the own check add them. `metastability` and `check-capacitance` have one stage for each batch of decks that the workers run, named by the part of the batch's deck names that they share (`balance`, `pin_rc`) and counted in decks. On a terminal the line is rewritten in place. Otherwise, as in a CI log, a line is written when a stage begins and ends and once a minute while it runs, so that a long deck still shows. `SETTLE_PROGRESS=0` turns the line off, and a value other than 0 or 1 is refused.

On a cluster, the same command lines, one for each cell and corner, can be submitted as a Slurm job array and merged afterwards. That path is not built here.

## Layout

| Folder | Contents |
|---|---|
| `src/` | the sources of `settle` (`liberty`, `netlist`, `recognise`, `spice`, `measure`, `views`, `commands`) |
| `decks/` | SPICE deck templates |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `liberty/` | committed samples of the written libraries, generated by `settle` |
| `tests/unit/` | GoogleTest |
| `tests/cases/` | test inputs written by the project |
| `tests/fixtures/` | test inputs taken from the kit and from `signoff extract` |
| `tests/faults/` | deliberate test bugs, planted by the `[[fault]]` entries of the sign-off configuration |
| `yosys/` | the Yosys mapping check and the simulation of the mapped design |
| `doc/` | method notes and the design review |

## Open items

`signoff/pending` lists every cell, corner, arc, check and fault of the plan that is not built yet, and every miss with its measured error. No release is cut while it holds a row.
