# Yosys mapping check

A small design is synthesised by Yosys and its flip-flops and latches are mapped with `dfflibmap` onto a Liberty file that `settle` has written. The combinational logic stays as Yosys's internal gates, so the kit's own Liberty is never read. The design is `tests/cases/yosys/mapping.v`, with `mapping_top` as its top module.

| Block | Storage | Cell it must map to | Instances |
|---|---|---|---|
| two-stage synchroniser | two rising-edge flip-flops | sky130_fd_sc_hd__dfxtp_1 | 2 |
| 4-bit counter with asynchronous active-low reset | rising-edge flip-flops with clear | sky130_fd_sc_hd__dfrtp_4 | 4 |
| 4-bit register with enable | rising-edge flip-flops with data enable | sky130_fd_sc_hd__edfxtp_1 | 4 |
| transparent latch (`always_latch`) | latch, open while the gate is high | sky130_fd_sc_hd__dlxtp_1 | 1 |

## Running

    yosys/check_mapping.sh [--output FOLDER] [--design FILE] LIBRARY CELL...

LIBRARY is the merged Liberty file and each CELL is a cell that the mapped netlist must contain at least once. The expected cells are always given on the command line, so a cell that drops out of the mapping is visible in the Makefile and never implied by the script. The log (`mapping.log`), the console output of Yosys (`yosys.out`) and the mapped netlist (`mapped.v`) are written to FOLDER, which defaults to `build/yosys`.

| Variable | Default | Use |
|---|---|---|
| `YOSYS` | `yosys` | the program that is run |
| `YOSYS_TIMEOUT` | 300 | seconds before the run counts as failed |

The script exits with 0 when every condition below holds, 1 when one fails or the check cannot run, and 2 on a usage error. A failure message names the library and the cause, and repeats the error that Yosys gave.

## Conditions

The run passes only if all of the following hold:

- Yosys prints no warning. It runs with `-e '.*'`, which turns every warning into an error, and the log is also searched for warnings that bypass that filter.
- No internal flip-flop, latch or memory cell is left after `dfflibmap`.
- `dfflibmap` adds no inverter. The design uses the polarities of the cells (rising clock, active-low clear, active-high data enable and gate), so an inverter points to a wrong `clocked_on`, `clear`, `next_state`, `enable` or output function in the library.
- `hierarchy -check` and `check` find no problem in the mapped netlist.
- No cell is defined twice in the library.
- Every expected cell is placed at least once.
- The script runs to its last line and writes the mapped netlist.

A missing tool, library or design, a Liberty syntax error, a crash and a time-out all fail.

## Behaviour of Yosys 0.69

The following was seen with Yosys 0.69 on the test library `tests/cases/yosys/cells.lib` and on copies of it.

- A flip-flop whose `next_state` is `(D&DE) | (IQ&!DE)` is taken as a direct match for the internal enable flip-flop, so the enable register maps onto sky130_fd_sc_hd__edfxtp_1 with no multiplexer. Without that cell, or with a `next_state` that Yosys does not recognise, the register maps onto dfxtp_1 and a multiplexer without any message. Only the expected cell list catches this case.
- `synth -latches auto` is accepted by `synth`, but `proc` then refuses the value. The script uses `-latches info`, because the one latch of the design is intended.
- A latch inferred from `always_latch` is still reported as a warning unless `-latches info` is given.
- `dfflibmap` leaves an async-load flip-flop (`$_ALDFF_PP_`) unmapped and exits with status 0. The check for leftover internal cells catches it (`tests/cases/yosys/async_load.il`).
- A second definition of a cell is logged by `read_liberty` as a replaced module and not as a warning, so the script looks for that line itself.
- An unknown pin in the `next_state` of edfxtp_1 draws no message, and the enable register then falls back to dfxtp_1 as described above.

## Test inputs

| File | Contents |
|---|---|
| `tests/cases/yosys/mapping.v` | the design |
| `tests/cases/yosys/cells.lib` | a test library with the six cells, their pins, storage groups, functions and areas, and no timing |
| `tests/cases/yosys/async_load.il` | a design holding one async-load flip-flop that `dfflibmap` cannot map |
| `tests/cases/yosys/fake_yosys.sh` | a stand-in for Yosys that sleeps, crashes, prints a warning past the filter or stops early |

The cases are in `tests/unit/test_yosys.cpp`. Copies of the test library with a cell removed or a pin or polarity changed are written by the tests through the project's Liberty writer.
